* LECSAM switch time constants at the top of the swing

.include build/netlist/lecsam_array.spice
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_inmux.spice
.include build/netlist/lecsam_trim.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice

* the tails below are a few mV, so the voltage tolerance is tightened for this short run
.options reltol=1e-4

* supplies: vdd feeds the mixer blocks, vddb the bench drivers
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* vcm reference with its source resistance and decoupling
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
cvcm vcm 0 20p

* Input through 200 ohm a side: vcm in cycle 0, 50 mV short of the swing's ends from 7 ns
* (phase 2, units off the input), and the ends themselves from 12 ns, 2 ns into phase 1. The
* top side (inp, cp) is the one measured.
vinp inp_src 0 pwl(0 {vcm} 7n {vcm} 7.02n {vcm + 0.05} 12n {vcm + 0.05} 12.02n {vcm + 0.1})
vinn inn_src 0 pwl(0 {vcm} 7n {vcm} 7.02n {vcm - 0.05} 12n {vcm - 0.05} 12.02n {vcm - 0.1})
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

* trim code 16
xtrim_t0 trim0 static_high vddb 0 sg13g2_inv_1
xtrim_t1 trim1 static_high vddb 0 sg13g2_inv_1
xtrim_t2 trim2 static_high vddb 0 sg13g2_inv_1
xtrim_t3 trim3 static_high vddb 0 sg13g2_inv_2
xtrim_t4 trim4 cal vddb 0 sg13g2_inv_2

* word 15: every polarity line low, every unit straight
xpb1 pb1 static_high vddb 0 sg13g2_inv_1
xpb2 pb2 static_high vddb 0 sg13g2_inv_1
xpb3 pb3 static_high vddb 0 sg13g2_inv_1
xpb4 pb4 static_high vddb 0 sg13g2_inv_1
xpb5 pb5 static_high vddb 0 sg13g2_inv_1
xpb6 pb6 static_high vddb 0 sg13g2_inv_1
xpb7 pb7 static_high vddb 0 sg13g2_inv_1
xpb8 pb8 static_high vddb 0 sg13g2_inv_1
xpb9 pb9 static_high vddb 0 sg13g2_inv_1
xpb10 pb10 static_high vddb 0 sg13g2_inv_1
xpb11 pb11 static_high vddb 0 sg13g2_inv_1
xpb12 pb12 static_high vddb 0 sg13g2_inv_1
xpb13 pb13 static_high vddb 0 sg13g2_inv_1
xpb14 pb14 static_high vddb 0 sg13g2_inv_1
xpb15 pb15 static_high vddb 0 sg13g2_inv_1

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

* The held outputs start 40 mV beyond the swing's ends. The units sample vcm in cycle 0, so
* their first share starts from 140 mV, far above the settled floor, and ends near the ends of
* the swing, where the share switches are weakest.
.ic v(outp)={vcm + 0.14} v(outn)={vcm - 0.14}

.tran 0.02n 26n

.control
save v(phi1) v(phi2b) v(inp_src) v(outp) v(xarray.xu1.cp) v(xarray.xu8.cp) v(xarray.xu1.gs) v(xarray.xu8.gs)
run
rusage

* The sampling time constant is the area under the remaining error over its window, divided
* by the drop of the error across that window, which is exact for a single exponential. The
* window stays clear of the settled tail because the input steps 0.1 V inside phase 1.

* sampling: error against the source, from 0.5 ns after the input step at 12 ns to 14.8 ns
let sample_start = 12.5e-9
let sample_end = 14.8e-9
let sample_tau = vector(2)
let unit = 0
foreach node xarray.xu1.cp xarray.xu8.cp
  let error = v(inp_src) - v($node)
  meas tran error_start find error at=$&sample_start
  meas tran error_end find error at=$&sample_end
  meas tran error_area integ error from=$&sample_start to=$&sample_end
  let sample_tau[unit] = error_area / (error_start - error_end)
  let unit = unit + 1
end

* held output 3.5 ns into the first share
let edge_mid = 0.5 * @vdd[dc]
meas tran share_phase when v(phi2b)=$&edge_mid td=3n fall=1
let share_end = share_phase + 3.5e-9
meas tran held_end find v(outp) at=$&share_end

* report the slower of the centre unit and the corner unit, and the held output's level
let sample_tau_ns = 1e9 * max(sample_tau[0], sample_tau[1])
let share_level_v = held_end
echo "sample_tau_ns = $&sample_tau_ns"
echo "share_level_v = $&share_level_v"

* share and phase waveforms for benches/switches_post.py
wrdata switches.txt v(phi1) v(outp) v(xarray.xu1.cp) v(xarray.xu8.cp) v(xarray.xu1.gs) v(xarray.xu8.gs)

* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
