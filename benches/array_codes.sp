* LECSAM mixing array static code weights

.include build/netlist/lecsam_array.spice
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_inmux.spice
.include build/netlist/lecsam_trim.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice

* supplies: vdd feeds the mixer blocks, vddb the bench drivers
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* vcm reference with its source resistance and decoupling
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
cvcm vcm 0 20p

* DC input of +200 mV differential, then -200 mV (set by the schedule below), through 200 ohm a side
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 200
rinn inn_src inn 200

* 100 MHz clock from a bench buffer
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xclkbuf1 clk_b clk_src vddb 0 sg13g2_inv_1
xclkbuf2 clk clk_b vddb 0 sg13g2_inv_4

* static controls through kit inverters: input selected, comparator idle, chopper straight
vstatic_high static_high 0 {vdd}
xcal cal static_high vddb 0 sg13g2_inv_2
xcomp_en comp_en static_high vddb 0 sg13g2_inv_1
xcomp_rst comp_rst cal vddb 0 sg13g2_inv_1
xchop chop static_high vddb 0 sg13g2_inv_1

* trim code 16, as stored at reset release
xtrim_t0 trim0 static_high vddb 0 sg13g2_inv_1
xtrim_t1 trim1 static_high vddb 0 sg13g2_inv_1
xtrim_t2 trim2 static_high vddb 0 sg13g2_inv_1
xtrim_t3 trim3 static_high vddb 0 sg13g2_inv_2
xtrim_t4 trim4 cal vddb 0 sg13g2_inv_2

* polarity lines from kit inverters, as the decoder's output stage; pb_i is low (straight)
* when the code is at least i, set by the schedule below
vpb1 pbs1 0 0
vpb2 pbs2 0 0
vpb3 pbs3 0 0
vpb4 pbs4 0 0
vpb5 pbs5 0 0
vpb6 pbs6 0 0
vpb7 pbs7 0 0
vpb8 pbs8 0 0
vpb9 pbs9 0 0
vpb10 pbs10 0 0
vpb11 pbs11 0 0
vpb12 pbs12 0 0
vpb13 pbs13 0 0
vpb14 pbs14 0 0
vpb15 pbs15 0 0
xpb1 pb1 pbs1 vddb 0 sg13g2_inv_1
xpb2 pb2 pbs2 vddb 0 sg13g2_inv_1
xpb3 pb3 pbs3 vddb 0 sg13g2_inv_1
xpb4 pb4 pbs4 vddb 0 sg13g2_inv_1
xpb5 pb5 pbs5 vddb 0 sg13g2_inv_1
xpb6 pb6 pbs6 vddb 0 sg13g2_inv_1
xpb7 pb7 pbs7 vddb 0 sg13g2_inv_1
xpb8 pb8 pbs8 vddb 0 sg13g2_inv_1
xpb9 pb9 pbs9 vddb 0 sg13g2_inv_1
xpb10 pb10 pbs10 vddb 0 sg13g2_inv_1
xpb11 pb11 pbs11 vddb 0 sg13g2_inv_1
xpb12 pb12 pbs12 vddb 0 sg13g2_inv_1
xpb13 pb13 pbs13 vddb 0 sg13g2_inv_1
xpb14 pb14 pbs14 vddb 0 sg13g2_inv_1
xpb15 pb15 pbs15 vddb 0 sg13g2_inv_1

* mixer blocks around the array, as in the top level
xclkgen clk comp_en phi1 phi1b phi2 phi2b strobeb vdd 0 lecsam_clkgen
xinmux inp inn vcm cal sp sn vdd 0 lecsam_inmux
xarray sp sn phi1 phi1b phi2b
+ pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 outp outn vdd 0 lecsam_array

* next stage: the trim DAC, the chopper and the idle comparator, and the output load
xtrim outp outn vcm phi1 phi2b trim0 trim1 trim2 trim3 trim4 vdd 0 lecsam_trim
xchopper outp outn chop cmp_p cmp_n vdd 0 lecsam_chopper
xcomparator cmp_p cmp_n strobeb comp_rst q vdd 0 lecsam_comparator
coutp outp 0 0.2p
coutn outn 0 0.2p

* held outputs start at the common mode
.ic v(outp)={vcm} v(outn)={vcm}

* 78 cycles and the last sample
.tran 0.5n 795n

.control
* schedule, kept equal to benches/array_codes_post.py: two lead cycles, then codes 0 to 15
* with +200 mV and codes 15 to 0 with -200 mV; each segment is 2 cycles, the first of each
* sweep 8. The lines step 0.25 ns and the input 0.5 ns after the rising clock that opens the
* segment, both in phase 1: an input step in phase 2 reaches the held outputs through the off
* sampling switches while the units share.
let period = 10e-9
let segment_start = vector(32)
let segment_code = vector(32)
let segment_sign = vector(32)
let start = 2
let k = 0
while k < 32
  let segment_start[k] = start
  if k < 16
    let segment_code[k] = k
    let segment_sign[k] = 1
  else
    let segment_code[k] = 31 - k
    let segment_sign[k] = -1
  end
  if (k = 0) | (k = 16)
    let start = start + 8
  else
    let start = start + 2
  end
  let k = k + 1
end

* input waveform: a step at each segment, from the level before to the new one
let vcm_level = @vvcm[dc]
let in_pwl = vector(4 * 32)
let k = 0
while k < 32
  let edge = segment_start[k] * period + 0.5e-9
  let previous = k - 1
  if k = 0
    let previous = 0
  end
  let in_pwl[4 * k] = edge
  let in_pwl[4 * k + 1] = segment_sign[previous] * 0.1
  let in_pwl[4 * k + 2] = edge + 10e-12
  let in_pwl[4 * k + 3] = segment_sign[k] * 0.1
  let k = k + 1
end
let in_pwl[0] = 0
let in_pwl[2] = 10e-12
let inp_pwl = in_pwl
let inn_pwl = in_pwl
let k = 0
while k < 32
  let inp_pwl[4 * k + 1] = vcm_level + in_pwl[4 * k + 1]
  let inp_pwl[4 * k + 3] = vcm_level + in_pwl[4 * k + 3]
  let inn_pwl[4 * k + 1] = vcm_level - in_pwl[4 * k + 1]
  let inn_pwl[4 * k + 3] = vcm_level - in_pwl[4 * k + 3]
  let k = k + 1
end
alter @vinp[pwl] = inp_pwl
alter @vinn[pwl] = inn_pwl

* polarity lines: source i high (pb_i low) while the code is at least i
let line_level = @vddb[dc]
let unit = 1
while unit < 16
  let pb_pwl = vector(4 * 32)
  let k = 0
  while k < 32
    let edge = segment_start[k] * period + 0.25e-9
    let previous = k - 1
    if k = 0
      let previous = 0
    end
    let pb_pwl[4 * k] = edge
    let pb_pwl[4 * k + 1] = line_level * (segment_code[previous] ge unit)
    let pb_pwl[4 * k + 2] = edge + 50e-12
    let pb_pwl[4 * k + 3] = line_level * (segment_code[k] ge unit)
    let k = k + 1
  end
  let pb_pwl[0] = 0
  let pb_pwl[2] = 50e-12
  if unit = 1
    alter @vpb1[pwl] = pb_pwl
  end
  if unit = 2
    alter @vpb2[pwl] = pb_pwl
  end
  if unit = 3
    alter @vpb3[pwl] = pb_pwl
  end
  if unit = 4
    alter @vpb4[pwl] = pb_pwl
  end
  if unit = 5
    alter @vpb5[pwl] = pb_pwl
  end
  if unit = 6
    alter @vpb6[pwl] = pb_pwl
  end
  if unit = 7
    alter @vpb7[pwl] = pb_pwl
  end
  if unit = 8
    alter @vpb8[pwl] = pb_pwl
  end
  if unit = 9
    alter @vpb9[pwl] = pb_pwl
  end
  if unit = 10
    alter @vpb10[pwl] = pb_pwl
  end
  if unit = 11
    alter @vpb11[pwl] = pb_pwl
  end
  if unit = 12
    alter @vpb12[pwl] = pb_pwl
  end
  if unit = 13
    alter @vpb13[pwl] = pb_pwl
  end
  if unit = 14
    alter @vpb14[pwl] = pb_pwl
  end
  if unit = 15
    alter @vpb15[pwl] = pb_pwl
  end
  let unit = unit + 1
end

save v(outp) v(outn) v(vdd) v(phi1) v(phi1b) v(phi2b)
run
rusage
wrdata array_codes.txt v(outp) v(outn) v(vdd)

* phase edges at the array's ports, 10 to 90 %: rises after the clock edge at 400 ns, falls
* after the one at 405 ns. Coupling from the falling phi1b dips phi2b by 0.11 to 0.15 V in phase 1,
* so a fall window that opens at 400 ns would catch that dip.
let edge_low = 0.1 * @vdd[dc]
let edge_mid = 0.5 * @vdd[dc]
let edge_high = 0.9 * @vdd[dc]
meas tran phi1_rise trig v(phi1) val=$&edge_low td=400n rise=1 targ v(phi1) val=$&edge_high td=400n rise=1
meas tran phi1_fall trig v(phi1) val=$&edge_high td=403n fall=1 targ v(phi1) val=$&edge_low td=403n fall=1
meas tran phi1b_rise trig v(phi1b) val=$&edge_low td=403n rise=1 targ v(phi1b) val=$&edge_high td=403n rise=1
meas tran phi1b_fall trig v(phi1b) val=$&edge_high td=400n fall=1 targ v(phi1b) val=$&edge_low td=400n fall=1
meas tran phi2b_rise trig v(phi2b) val=$&edge_low td=400n rise=1 targ v(phi2b) val=$&edge_high td=400n rise=1
meas tran phi2b_fall trig v(phi2b) val=$&edge_high td=403n fall=1 targ v(phi2b) val=$&edge_low td=403n fall=1

* non-overlap: sampling off before the share starts, share off before sampling starts
meas tran sample_to_share trig v(phi1) val=$&edge_low td=403n fall=1 targ v(phi2b) val=$&edge_high td=403n fall=1
meas tran share_to_sample trig v(phi2b) val=$&edge_low td=400n rise=1 targ v(phi1) val=$&edge_low td=400n rise=1

* lowest phi2b while phi1 is high
meas tran phase1_start when v(phi1)=$&edge_mid td=400n rise=1
meas tran phase1_end when v(phi1)=$&edge_mid td=400n fall=1
meas tran phi2b_phase1_low min v(phi2b) from=$&phase1_start to=$&phase1_end

let phi1_rise_ps = phi1_rise * 1e12
let phi1_fall_ps = phi1_fall * 1e12
let phi1b_rise_ps = phi1b_rise * 1e12
let phi1b_fall_ps = phi1b_fall * 1e12
let phi2b_rise_ps = phi2b_rise * 1e12
let phi2b_fall_ps = phi2b_fall * 1e12
let sample_to_share_ps = sample_to_share * 1e12
let share_to_sample_ps = share_to_sample * 1e12
let phi2b_sag_mv = (@vdd[dc] - phi2b_phase1_low) * 1e3
echo "phi1_rise_ps = $&phi1_rise_ps"
echo "phi1_fall_ps = $&phi1_fall_ps"
echo "phi1b_rise_ps = $&phi1b_rise_ps"
echo "phi1b_fall_ps = $&phi1b_fall_ps"
echo "phi2b_rise_ps = $&phi2b_rise_ps"
echo "phi2b_fall_ps = $&phi2b_fall_ps"
echo "sample_to_share_ps = $&sample_to_share_ps"
echo "share_to_sample_ps = $&share_to_sample_ps"
echo "phi2b_sag_mv = $&phi2b_sag_mv"
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
