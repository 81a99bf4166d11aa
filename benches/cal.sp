* LECSAM calibration

.include build/netlist/lecsam_array.spice
.include build/netlist/lecsam_trim.spice
.include build/netlist/lecsam_decoder.spice
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_inmux.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice
.include spice/lecsam_logic.spice
.include spice/lecsam.spice

* inputs held at the common mode
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}

* calibrate at release
vrst rst_src 0 pwl(0 0 20.2n 0 20.25n 1.2)
vcalmode cal_mode 0 0
vtrim0 trim_in0 0 0
vtrim1 trim_in1 0 0
vtrim2 trim_in2 0 0
vtrim3 trim_in3 0 0
vtrim4 trim_in4 0 0

.control
* 9.5 MHz word from a DDS starting at phase 0; the decoder ignores it until release. The phase is counted in whole
* steps of 2 pi / 200, so the zero crossing at cycle 200 gives word 8 exactly as at cycle 0.
let lo_cycle = vector(220)
let lo_step = 19 * lo_cycle - 200 * floor(19 * lo_cycle / 200)
let lo_word = floor(8 + 7.5 * sin(2 * pi * lo_step / 200))
.endc

.include benches/harness.spice

.tran 0.5n 2130n
.control
save v(outp) v(outn) v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(xdut.q) v(clk) v(rst_n) v(ready) v(vdd) v(xdut.comp_en)
run
rusage
wrdata cal.txt v(outp) v(outn) v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(xdut.q) v(clk) v(rst_n) v(ready) v(vdd) v(xdut.comp_en)
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
