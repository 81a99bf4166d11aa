* LECSAM conversion gain and power

.include build/netlist/lecsam_array.spice
.include build/netlist/lecsam_trim.spice
.include build/netlist/lecsam_decoder.spice
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_inmux.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice
.include spice/lecsam_logic.spice
.include spice/lecsam.spice

* 10 MHz at 200 mV differential peak around vcm
vinp inp_src 0 sin({vcm} 0.1 10meg)
vinn inn_src 0 sin({vcm} -0.1 10meg)

* stored trim 16 loaded at release
vrst rst_src 0 pwl(0 0 20.2n 0 20.25n 1.2)
vcalmode cal_mode 0 {vdd}
vtrim0 trim_in0 0 0
vtrim1 trim_in1 0 0
vtrim2 trim_in2 0 0
vtrim3 trim_in3 0 0
vtrim4 trim_in4 0 {vdd}

.control
* 9.5 MHz word from a DDS starting at phase 0. The phase is counted in whole
* steps of 2 pi / 200, so the zero crossing at cycle 200 gives word 8 exactly as at cycle 0.
let lo_cycle = vector(232)
let lo_step = 19 * lo_cycle - 200 * floor(19 * lo_cycle / 200)
let lo_word = floor(8 + 7.5 * sin(2 * pi * lo_step / 200))
.endc

.include benches/harness.spice

.tran 0.5n 2305n
.control
save v(outp) v(outn) i(vdd) v(vdd) v(ready)
run
rusage
wrdata gain.txt v(outp) v(outn) i(vdd) v(vdd) v(ready)
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
