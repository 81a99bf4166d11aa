* LECSAM static code weights

.include build/netlist/lecsam_array.spice
.include build/netlist/lecsam_trim.spice
.include build/netlist/lecsam_decoder.spice
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_inmux.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice
.include spice/lecsam_logic.spice
.include spice/lecsam.spice

* DC input of +200 mV and -200 mV differential, six cycles each from cycle 10;
* the steps land in phase 2, ahead of the next sampling phase
vinp inp_src 0 pulse({vcm + 0.1} {vcm - 0.1} 157.5n 0.5n 0.5n 59.5n 120n)
vinn inn_src 0 pulse({vcm - 0.1} {vcm + 0.1} 157.5n 0.5n 0.5n 59.5n 120n)

* stored trim 16 loaded at release
vrst rst_src 0 pwl(0 0 20.2n 0 20.25n 1.2)
vcalmode cal_mode 0 {vdd}
vtrim0 trim_in0 0 0
vtrim1 trim_in1 0 0
vtrim2 trim_in2 0 0
vtrim3 trim_in3 0 0
vtrim4 trim_in4 0 {vdd}

.control
* code A for 12 cycles from cycle 10 + 12 A; the word acts one cycle after its launch
let lo_word = vector(203)
let lo_word = floor((lo_word - 9) / 12)
let lo_word = lo_word * (lo_word ge 0) * (lo_word le 15) + 15 * (lo_word gt 15)
.endc

.include benches/harness.spice

.tran 0.5n 2030n
.control
save v(outp) v(outn) v(ready) v(vdd)
run
rusage
wrdata codes.txt v(outp) v(outn) v(ready) v(vdd)
.endc
.end
