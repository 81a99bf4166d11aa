* LECSAM model parameters from a short run

.include build/netlist/lecsam_array.spice
.include build/netlist/lecsam_trim.spice
.include build/netlist/lecsam_decoder.spice
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_inmux.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice
.include spice/lecsam_logic.spice
.include spice/lecsam.spice

* 10 and 29 MHz tones at 100 mV differential peak each, so the sum stays within 200 mV
vinp inp_tone 0 sin({vcm} 0.05 10meg)
vinp29 inp_src inp_tone sin(0 0.05 29meg)
vinn inn_tone 0 sin({vcm} -0.05 10meg)
vinn29 inn_src inn_tone sin(0 -0.05 29meg)

* stored trim 16 loaded at release
vrst rst_src 0 pwl(0 0 20.2n 0 20.25n 1.2)
vcalmode cal_mode 0 {vdd}
vtrim0 trim_in0 0 0
vtrim1 trim_in1 0 0
vtrim2 trim_in2 0 0
vtrim3 trim_in3 0 0
vtrim4 trim_in4 0 {vdd}

.control
* fixed pseudo-random word, one a cycle, so that the pole, the tones and the word's latency
* separate in a least-squares fit
compose lo_word values 15 15 15 15 15 15 15 0 9 11 2 14 4 7 1 12 5 10 3 13 0 8 6 15 2 11 9 4 14 1 7 12 3 10 5 13 8
.endc

.include benches/harness.spice

.tran 0.5n 375n
.control
save v(outp) v(outn) v(ready)
run
rusage
wrdata block.txt v(outp) v(outn) v(ready)
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
