* LECSAM offset weighting of the calibration word against the mixing word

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

* stored trim 16 loaded at release
vrst rst_src 0 pwl(0 0 20.2n 0 20.25n 1.2)
vcalmode cal_mode 0 {vdd}
vtrim0 trim_in0 0 0
vtrim1 trim_in1 0 0
vtrim2 trim_in2 0 0
vtrim3 trim_in3 0 0
vtrim4 trim_in4 0 {vdd}

.control
* words 8 and 7 alternating for 30 cycles, as the decoder is forced during calibration,
* then the 9.5 MHz word from a DDS starting at phase 0
let lo_word = vector(70)
let lo_cycle = vector(70)
let lo_dds = floor(8 + 7.5 * sin(2 * pi * 0.095 * (lo_cycle - 30)))
let lo_alternate = 8 - (lo_cycle - 2 * floor(lo_cycle / 2))
let lo_word = lo_dds * (lo_cycle ge 30) + lo_alternate * (lo_cycle lt 30)
.endc

.include benches/harness.spice

.tran 0.5n 680n
.control
save v(outp) v(outn) v(ready) v(vdd)
run
rusage
wrdata weighting.txt v(outp) v(outn) v(ready) v(vdd)
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
