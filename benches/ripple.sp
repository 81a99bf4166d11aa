* LECSAM supply ripple at the output pair

.include build/netlist/lecsam_array.spice
.include build/netlist/lecsam_trim.spice
.include build/netlist/lecsam_decoder.spice
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_inmux.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice
.include spice/lecsam_logic.spice
.include spice/lecsam.spice

* supply with three ripple tones of 20 mV, kept equal to RIPPLE_TONES of benches/ripple_post.py
vsupply supply_2 0 sin({vdd} 20m 2meg)
vripple49 supply_49 supply_2 sin(0 20m 49meg)
vripple99 supply_board supply_49 sin(0 20m 99meg)

* package and bond wire to the mixer's vdd pin, and the decoupling at the pin
rpackage supply_board supply_bond 0.3
lbond supply_bond vdd 2n
cdecouple vdd decouple_esr 200p
rdecouple decouple_esr 0 1

* bench drivers on their own quiet supply
vddb vddb 0 {vdd}

* vcm reference with its source resistance and decoupling
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
cvcm vcm 0 20p

* both inputs at the common mode through 200 ohm a side
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 200
rinn inn_src inn 200

* 100 MHz clock from a bench buffer
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xclkbuf1 clk_b clk_src vddb 0 sg13g2_inv_1
xclkbuf2 clk clk_b vddb 0 sg13g2_inv_4

* word 15 held through DDS-like buffers: every unit shares straight, so a supply path through
* the units reaches the output with full weight. The 9.5 MHz word would put lines of the
* units' polarity-dependent offset on every multiple of 500 kHz of the sampled output.
vlo lo_src 0 {vdd}
xlobuf0a lo0_b lo_src vddb 0 sg13g2_inv_1
xlobuf0b lo0 lo0_b vddb 0 sg13g2_inv_1
xlobuf1a lo1_b lo_src vddb 0 sg13g2_inv_1
xlobuf1b lo1 lo1_b vddb 0 sg13g2_inv_1
xlobuf2a lo2_b lo_src vddb 0 sg13g2_inv_1
xlobuf2b lo2 lo2_b vddb 0 sg13g2_inv_1
xlobuf3a lo3_b lo_src vddb 0 sg13g2_inv_1
xlobuf3b lo3 lo3_b vddb 0 sg13g2_inv_1

* stored trim 16 loaded at release
vrst rst_src 0 pwl(0 0 20.2n 0 20.25n 1.2)
xrstbuf1 rst_b rst_src vddb 0 sg13g2_inv_1
xrstbuf2 rst_n rst_b vddb 0 sg13g2_inv_1
vcalmode cal_mode 0 {vdd}
vtrim0 trim_in0 0 0
vtrim1 trim_in1 0 0
vtrim2 trim_in2 0 0
vtrim3 trim_in3 0 0
vtrim4 trim_in4 0 {vdd}

* device under test, loaded by the next stage
xdut inp inn vcm outp outn clk lo0 lo1 lo2 lo3 rst_n cal_mode
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_out0 trim_out1 trim_out2 trim_out3 trim_out4
+ ready vdd 0 lecsam
coutp outp 0 0.2p
coutn outn 0 0.2p

* held outputs start at the common mode, so 30 lead cycles settle them
.ic v(outp)={vcm} v(outn)={vcm}

* 30 lead cycles and a window of 100, sampled 4 ns into phase 1
.tran 0.5n 1295n
.control
save v(outp) v(outn) v(vdd) v(ready)
run
rusage
wrdata ripple.txt v(outp) v(outn) v(vdd) v(ready)
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
