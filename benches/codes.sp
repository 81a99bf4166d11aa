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

* DC input of -200 mV differential in the lead, +200 mV from cycle 10 and -200 mV from
* cycle 48. Each step lands 0.5 ns into phase 1 of its first cycle: a step in phase 2 reaches
* the held outputs through the off sampling switches while the units share.
vinp inp_src 0 pwl(0 {vcm - 0.1} 100.5n {vcm - 0.1} 100.51n {vcm + 0.1} 480.5n {vcm + 0.1} 480.51n {vcm - 0.1})
vinn inn_src 0 pwl(0 {vcm + 0.1} 100.5n {vcm + 0.1} 100.51n {vcm - 0.1} 480.5n {vcm - 0.1} 480.51n {vcm + 0.1})

* stored trim 16 loaded at release
vrst rst_src 0 pwl(0 0 20.2n 0 20.25n 1.2)
vcalmode cal_mode 0 {vdd}
vtrim0 trim_in0 0 0
vtrim1 trim_in1 0 0
vtrim2 trim_in2 0 0
vtrim3 trim_in3 0 0
vtrim4 trim_in4 0 {vdd}

.control
* codes 0 to 15 with the positive input, then 15 to 0 with the negative one: 8 cycles for the
* first code of each sweep, 2 for the others; the word acts one cycle after its launch
let lo_word = vector(86)
let lo_cycle = 0
while lo_cycle < 86
  let lo_next = lo_cycle + 1
  let lo_up = floor((lo_next - 18) / 2) + 1
  let lo_up = lo_up * (lo_up gt 0)
  let lo_up = lo_up * (lo_up le 15) + 15 * (lo_up gt 15)
  let lo_down = 15 - (floor((lo_next - 56) / 2) + 1) * (lo_next ge 56)
  let lo_down = lo_down * (lo_down gt 0)
  let lo_word[lo_cycle] = lo_up * (lo_next lt 48) + lo_down * (lo_next ge 48)
  let lo_cycle = lo_cycle + 1
end
.endc

.include benches/harness.spice

.tran 0.5n 865n
.control
save v(outp) v(outn) v(ready) v(vdd)
run
rusage
wrdata codes.txt v(outp) v(outn) v(ready) v(vdd)
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
