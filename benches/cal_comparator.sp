Comparator thresholds and decision time for the calibration loop
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice

* charge tolerance ten times tighter than ngspice's own, as in the chopper bench: with 1e-14,
* about one draw in 50 stopped with a time step too small while the latch resolved a small input
.option chgtol=1e-15

* Skip the direct Newton iteration at each run's operating point. It fails against the held
* levels of the pair and leaves both gmin ramps a start from which they fail too, and the
* source stepping that then finds the point took about half of each run's time.
.option noopiter

* pair level, chopper line before and after the first rising clk edge, and strobe enable,
* set from the control block for each run
.param level = 0
.param chopped = 0
.param swapped = 0
.param strobed = 1

* supplies: vdd feeds the blocks, vddb the bench drivers
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* 100 MHz clock from a bench buffer, with its wires. The first rising edge comes at 2 ns, so
* each run opens with a share and strobes in the phase 1 after it.
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xclkbuf1 clk_b clk_src vddb 0 sg13g2_inv_1
xclkbuf2 clk clk_b vddb 0 sg13g2_inv_4
xwireclkb clk_b 0 cparasitic C=2f
xwireclk clk 0 cparasitic C=7.5f

* Engine outputs through its own inverters, launched 0.29 ns after the clk source's edges
* with 70 ps ramps. The latch reset holds through the operating point and is released in the
* first share, since the engine releases it long before its first strobe.
vcompen comp_en_n 0 pwl(0 {vdd} 2.29n {vdd} 2.36n {vdd*(1 - strobed)} 7.29n {vdd*(1 - strobed)} 7.36n {vdd})
xinvcompen comp_en comp_en_n vdd 0 sg13g2_inv_1
vcomprst comp_rst_n 0 pwl(0 0 0.3n 0 0.37n {vdd})
xinvcomprst comp_rst comp_rst_n vdd 0 sg13g2_inv_1
vchop chop_n 0 pwl(0 {vdd*(1 - chopped)} 2.29n {vdd*(1 - chopped)} 2.36n {vdd*(1 - swapped)})
xinvchop chop chop_n vdd 0 sg13g2_inv_1

* phases and strobe
xclkgen clk comp_en phi1 phi1b phi2 phi2b strobeb vdd 0 lecsam_clkgen

* rest of the phase loads: array, trim and decoder gates
xloadphi1 phi1 0 cparasitic C=0.24p
xloadphi1b phi1b 0 cparasitic C=0.24p
xloadphi2 phi2 0 cparasitic C=20f
xloadphi2b phi2b 0 cparasitic C=0.1p

* pair level through 200 ohm per side, at the pair's common mode at code 16
vsrcp srcp 0 {vcm - 0.01 + level/2}
vsrcn srcn 0 {vcm - 0.01 - level/2}
rsrcp srcp inp_s 200
rsrcn srcn inn_s 200

* Sampled charge: 15 units of 100 fF a side as one kit MIM plate of the same area, charged
* in phase 1 and shared in phase 2. Every run starts the plates and the pair at the same
* level, so the pole of this network does not enter the readings.
xmsamplepn sp phi1 inp_s 0 sg13_lv_nmos w=4u l=0.13u
xmsamplepp sp phi1b inp_s vdd sg13_lv_pmos w=4u l=0.13u
xmsamplenn sn phi1 inn_s 0 sg13_lv_nmos w=4u l=0.13u
xmsamplenp sn phi1b inn_s vdd sg13_lv_pmos w=4u l=0.13u
xcsampledp sp 0 cap_cmim w=31.62u l=31.62u
xcsampledn sn 0 cap_cmim w=31.62u l=31.62u
xmsharepn sp phi2 outp 0 sg13_lv_nmos w=4u l=0.13u
xmsharepp sp phi2b outp vdd sg13_lv_pmos w=4u l=0.13u
xmsharenn sn phi2 outn 0 sg13_lv_nmos w=4u l=0.13u
xmsharenp sn phi2b outn vdd sg13_lv_pmos w=4u l=0.13u

* Output pair of the array: five 28.9 um plates a side (the other four follow the comparator),
* the estimated 30 fF of trim switches and 50 fF of output bus, and the 0.2 pF output load
xcretainedp outp 0 cap_cmim w=28.9u l=28.9u
xcretainedn outn 0 cap_cmim w=28.9u l=28.9u
xwirep outp 0 cparasitic C=80f
xwiren outn 0 cparasitic C=80f
coutp outp 0 0.2p
coutn outn 0 0.2p

* start each run with the pair and the sampled plates at the run's level
.ic v(outp)={vcm - 0.01 + level/2} v(outn)={vcm - 0.01 - level/2}
+ v(sp)={vcm - 0.01 + level/2} v(sn)={vcm - 0.01 - level/2}

* chopper into the comparator, q into the engine's input bridge and its 5 fF route
xchopper outp outn chop cp cn vdd 0 lecsam_chopper
xcomparator cp cn strobeb comp_rst q vdd 0 lecsam_comparator
xqload q_engine q vdd 0 sg13g2_inv_1
xwireq q 0 cparasitic C=5f

* Further plates of the pair. They stand after the comparator because the kit draws mismatch
* in instance order, so the comparator takes the same draw as in the chopper bench.
xcretainedp2 outp 0 cap_cmim w=28.9u l=28.9u
xcretainedp3 outp 0 cap_cmim w=28.9u l=28.9u
xcretainedp4 outp 0 cap_cmim w=28.9u l=28.9u
xcretainedp5 outp 0 cap_cmim w=28.9u l=28.9u
xcretainedn2 outn 0 cap_cmim w=28.9u l=28.9u
xcretainedn3 outn 0 cap_cmim w=28.9u l=28.9u
xcretainedn4 outn 0 cap_cmim w=28.9u l=28.9u
xcretainedn5 outn 0 cap_cmim w=28.9u l=28.9u

.control
save v(q) v(outp) v(outn) v(strobeb) v(clk) v(phi2) v(chop)
let half = @vdd[dc]/2
let tenth = @vdd[dc]/10
let period = 10n

* Read q 1 ns after the strobe closes. The StrongARM is then reset and the latch holds its
* state until the engine reads it at the next rising clk, so the run stops there.
let tread = 8.4n
let tstop = 8.5n

* Each run holds one share and one strobe, so every decision starts from the latch's reset
* state and the pair's level is set directly, with no ramp to lag behind. A successive
* approximation on the level brackets each threshold: over +-12 mV with the chopper straight,
* which covers twice the largest offset of the 120 draws of the chopper bench (5.9 mV at
* fast), then over +-1.5 mV around the mirrored threshold with it swapped. The bracket stops
* at 62.5 uV, so its midpoint lies within 31 uV of the threshold and the residue is known to
* a tenth of its bound. Levels are read on the pair itself at the strobe. An end of a range
* is strobed only when every decision fell on one side of the threshold, and a threshold
* beyond it stops the run with an error.
let span_coarse = 12m
let span_fine = 1.5m
let resolution = 62.5u
let run_limit = 40

* decision points for the regeneration fit, kicks and results
let fit_level = vector(run_limit)*0
let fit_delay = vector(run_limit)*0
let fit_state = vector(run_limit)*0
let npoints = 0
let threshold = vector(2)*0
let kick_below = vector(2)*0
let kick_above = vector(2)*0
let window = 0
let strobe_width = 0
let kick_chop = 0

* stage 0: chopper straight, 1: swapped, 2: extra points for the fit, 3: chopper swap alone
let stage = 0
let lo = -span_coarse
let hi = span_coarse
let lo_seen = 0
let hi_seen = 0
let lo_kick = 0
let hi_kick = 0
let deviation = 0
let ndeviation = 0
let fit_wanted = vector(2)
let fit_wanted[0] = 0.4m
let fit_wanted[1] = 2m
let runs = 0
while stage < 4

  * pick the next run, or close the stage
  let state = stage eq 1
  let ending = 0
  let want = 0
  let run_now = 1
  if stage < 2
    if (hi - lo) gt resolution
      let want = (lo + hi)/2
    else
      if lo_seen eq 0
        let want = lo
        let ending = -1
      else
        if hi_seen eq 0
          let want = hi
          let ending = 1
        else
          let run_now = 0
        end
      end
    end
  end
  if stage eq 2
    let run_now = 0
    let k = 0
    while k < 2
      if fit_wanted[k] gt 0
        let want = threshold[0] + fit_wanted[k]
        let fit_wanted[k] = 0
        let run_now = 1
        break
      end
      let k = k + 1
    end
  end
  if run_now eq 0
    if stage < 2
      let threshold[state] = (lo + hi)/2
      let kick_below[state] = lo_kick
      let kick_above[state] = hi_kick
      let found = threshold[state]*1000
      let width = (hi - lo)*1000
      echo "chop $&state: threshold $&found mV, bracket $&width mV"
    end
    if stage eq 0
      let lo = -threshold[0] - span_fine
      let hi = -threshold[0] + span_fine
      let lo_seen = 0
      let hi_seen = 0
    end
    if stage eq 1
      * ask for a point between 0.2 and 0.6 mV and one between 1.2 and 4 mV, unless the
      * searches gave them, so the fit spans at least a factor of 2 in overdrive
      let k = 0
      while k < npoints
        let overdrive = fit_level[k] - threshold[0]
        if fit_state[k] eq 1
          let overdrive = threshold[1] - fit_level[k]
        end
        if (overdrive ge 0.2m) and (overdrive le 0.6m)
          let fit_wanted[0] = 0
        end
        if (overdrive ge 1.2m) and (overdrive le 4m)
          let fit_wanted[1] = 0
        end
        let k = k + 1
      end
    end
    let stage = stage + 1
    if stage eq 3
      let run_now = 1
    end
  end
  if run_now eq 0
    continue
  end
  if runs ge run_limit
    echo "no result after $&runs runs"
    quit 1
  end

  * set the run: the level corrected by the mean offset of the levels read so far
  let setting = want - deviation
  let strobe_now = stage lt 3
  let swap_now = state
  if stage eq 3
    let setting = threshold[0] - deviation
    let swap_now = 1
  end
  alterparam level = $&setting
  alterparam chopped = $&state
  alterparam swapped = $&swap_now
  alterparam strobed = $&strobe_now
  reset

  * cap the step at 0.05 ns: with the sign-off step control alone, a decision near the
  * threshold depended on the run's history by more than the resolution
  tran 0.5n $&tstop 0 0.05n
  let vdiff = v(outp) - v(outn)
  meas tran phi2_rise when v(phi2)=$&half rise=1

  * Chopper swap alone: the pair's step from the chopper line leaving its rail to the next
  * share. The swap lands as the share ends, so the level is read on the line's edge.
  if stage eq 3
    meas tran chop_start when v(chop)=$&tenth rise=1
    meas tran pair_before find vdiff at=$&chop_start
    meas tran pair_after find vdiff at=$&phi2_rise
    let step = pair_after - pair_before
    set result = "$&step"
    destroy all
    setplot const
    let runs = runs + 1
    let kick_chop = $result
    let stage = 4
    continue
  end

  * strobe, the level on the pair, the decision read before the next rising clk, and the
  * step of the pair from the strobe to the next share
  meas tran strobe_fall when v(strobeb)=$&half fall=1
  meas tran strobe_rise when v(strobeb)=$&half rise=1
  meas tran clk_rise when v(clk)=$&half rise=1
  meas tran pair_strobe find vdiff at=$&strobe_fall
  meas tran pair_share find vdiff at=$&phi2_rise
  meas tran q_read find v(q) at=$&tread
  let decision = q_read gt half
  let delay = 0
  if decision
    meas tran q_rise when v(q)=$&half rise=1
    let delay = q_rise - strobe_fall
  end
  let step = pair_share - pair_strobe
  let edge = clk_rise + period - strobe_fall
  let width = strobe_rise - strobe_fall
  set read_level = "$&pair_strobe"
  set read_decision = "$&decision"
  set read_delay = "$&delay"
  set read_step = "$&step"
  set read_edge = "$&edge"
  set read_width = "$&width"
  destroy all
  setplot const
  let runs = runs + 1
  let read_level = $read_level
  let decision = $read_decision
  let delay = $read_delay
  let step = $read_step
  let window = $read_edge
  let strobe_width = $read_width
  let deviation = (deviation*ndeviation + read_level - setting)/(ndeviation + 1)
  let ndeviation = ndeviation + 1
  let shown = read_level*1000
  let shown_delay = delay*1e9
  echo "run $&runs, chop $&state: level $&shown mV, q $&decision, decision after $&shown_delay ns"

  * keep every rising q for the fit
  if decision
    let fit_level[npoints] = read_level
    let fit_delay[npoints] = delay
    let fit_state[npoints] = state
    let npoints = npoints + 1
  end
  if stage eq 2
    continue
  end

  * narrow the bracket: above the threshold is q = 1 with the chopper straight, q = 0 swapped
  let above = decision
  if state eq 1
    let above = 1 - decision
  end
  if (ending eq -1) and above
    echo "the chop $&state threshold lies below the ramp, under $&shown mV"
    quit 1
  end
  if (ending eq 1) and (above eq 0)
    echo "the chop $&state threshold lies above the ramp, over $&shown mV"
    quit 1
  end
  if above
    if (lo_seen eq 1) and (read_level le lo)
      * a reversed pair of decisions closes the bracket on them
      let hi = lo
      let lo = read_level
      let hi_kick = lo_kick
      let lo_kick = step
      let hi_seen = 1
      echo "decisions reverse between $&shown mV and the level below"
    else
      if read_level lt hi
        let hi = read_level
        let hi_kick = step
        let hi_seen = 1
      end
    end
  else
    if (hi_seen eq 1) and (read_level ge hi)
      let lo = hi
      let hi = read_level
      let lo_kick = hi_kick
      let hi_kick = step
      let lo_seen = 1
      echo "decisions reverse between $&shown mV and the level above"
    else
      if read_level gt lo
        let lo = read_level
        let lo_kick = step
        let lo_seen = 1
      end
    end
  end
end

* fit t = decision_1mv + tau ln(1 mV / overdrive) on the rising q between 0.2 and 4 mV
if npoints < 2
  echo "only $&npoints rising decisions"
  quit 1
end
let x = vector(npoints)*0
let y = vector(npoints)*0
let nfit = 0
let k = 0
while k < npoints
  let overdrive = fit_level[k] - threshold[0]
  if fit_state[k] eq 1
    let overdrive = threshold[1] - fit_level[k]
  end
  if (overdrive ge 0.2m) and (overdrive le 4m)
    let x[nfit] = ln(1m/overdrive)
    let y[nfit] = fit_delay[k]
    let nfit = nfit + 1
    let shown = overdrive*1000
    let shown_delay = fit_delay[k]*1e9
    let shown_state = fit_state[k]
    echo "fit point: chop $&shown_state, overdrive $&shown mV, decision after $&shown_delay ns"
  end
  let k = k + 1
end
if nfit < 2
  echo "only $&nfit decision points between 0.2 and 4 mV"
  quit 1
end
let xmean = 0
let ymean = 0
let k = 0
while k < nfit
  let xmean = xmean + x[k]/nfit
  let ymean = ymean + y[k]/nfit
  let k = k + 1
end
let sxy = 0
let sxx = 0
let k = 0
while k < nfit
  let sxy = sxy + (x[k] - xmean)*(y[k] - ymean)
  let sxx = sxx + (x[k] - xmean)^2
  let k = k + 1
end
if sxx lt 0.1
  echo "decision points span too little overdrive for a fit"
  quit 1
end
let tau = sxy/sxx
let delay_1mv = ymean - tau*xmean

* report, on outp - outn
let threshold_0_mv = threshold[0]*1000
let threshold_1_mv = threshold[1]*1000
let decision_1mv_ns = delay_1mv*1e9
let decision_tau_ns = tau*1e9
let window_ns = window*1e9
let strobe_ns = strobe_width*1e9
let kick_strobe_0_mv = (kick_below[0] + kick_above[0])/2*1000
let kick_strobe_1_mv = (kick_below[1] + kick_above[1])/2*1000
let kick_strobe_0_below_mv = kick_below[0]*1000
let kick_strobe_0_above_mv = kick_above[0]*1000
let kick_strobe_1_below_mv = kick_below[1]*1000
let kick_strobe_1_above_mv = kick_above[1]*1000
let kick_chop_mv = kick_chop*1000
let offset_mv = threshold_0_mv
let residue_mv = (threshold_0_mv + threshold_1_mv)/2
echo "threshold_0_mv = $&threshold_0_mv"
echo "threshold_1_mv = $&threshold_1_mv"
echo "decision_1mv_ns = $&decision_1mv_ns"
echo "decision_tau_ns = $&decision_tau_ns"
echo "window_ns = $&window_ns"
echo "strobe_ns = $&strobe_ns"
echo "kick_strobe_0_mv = $&kick_strobe_0_mv"
echo "kick_strobe_1_mv = $&kick_strobe_1_mv"
echo "kick_strobe_0_below_mv = $&kick_strobe_0_below_mv"
echo "kick_strobe_0_above_mv = $&kick_strobe_0_above_mv"
echo "kick_strobe_1_below_mv = $&kick_strobe_1_below_mv"
echo "kick_strobe_1_above_mv = $&kick_strobe_1_above_mv"
echo "kick_chop_mv = $&kick_chop_mv"
echo "offset_mv = $&offset_mv"
echo "residue_mv = $&residue_mv"
echo "runs = $&runs"
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
