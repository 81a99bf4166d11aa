Chopper and comparator offset
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice

* charge tolerance ten times tighter than ngspice's own: with 1e-14, about one draw in 50
* stopped with a time step too small while the latch resolved a small input
.option chgtol=1e-15

* ramp of the wanted level and chopper state, set from the control block
.param start = 0
.param slope = 0
.param chopped = 0

* supplies: vdd feeds the blocks, vddb the bench drivers
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* 100 MHz clock from a bench buffer, with its wires
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xclkbuf1 clk_b clk_src vddb 0 sg13g2_inv_1
xclkbuf2 clk clk_b vddb 0 sg13g2_inv_4
cclkb clk_b 0 2f
cclk clk 0 7.5f

* engine outputs through its own inverters, comparator enabled from cycle 1
vcompen comp_en_n 0 pwl(0 {vdd} 9n {vdd} 9.07n 0)
xinvcompen comp_en comp_en_n vdd 0 sg13g2_inv_1
xinvcomprst comp_rst comp_en vdd 0 sg13g2_inv_1
vchop chop_n 0 {vdd * (1 - chopped)}
xinvchop chop chop_n vdd 0 sg13g2_inv_1

* phases and strobe
xclkgen clk comp_en phi1 phi1b phi2 phi2b strobeb vdd 0 lecsam_clkgen

* rest of the phase loads: array, trim and decoder gates
cphi1 phi1 0 0.24p
cphi1b phi1b 0 0.24p
cphi2 phi2 0 20f
cphi2b phi2b 0 0.1p

* wanted level on the sampled pair through 200 ohm per side
bdiff diff 0 v = {start} + {slope}*time
bsrcp srcp 0 v = {vcm - 0.01} + 0.5*v(diff)
bsrcn srcn 0 v = {vcm - 0.01} - 0.5*v(diff)
rsrcp srcp inp_s 200
rsrcn srcn inn_s 200

* sampled charge: 15 units of 100 fF a side as one kit MIM plate of the same area,
* charged in phase 1 and shared in phase 2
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

* retained pair: 45 units of 100 fF as one kit MIM plate of the same area; the ideal
* capacitors are the estimated 30 fF of trim switches and 50 fF of output bus, and the
* 0.2 pF output load
xcretainedp outp 0 cap_cmim w=54.77u l=54.77u
xcretainedn outn 0 cap_cmim w=54.77u l=54.77u
cparasiticp outp 0 80f
cparasiticn outn 0 80f
coutp outp 0 0.2p
coutn outn 0 0.2p

* start each ramp with the pair at its first level
.ic v(outp)={vcm - 0.01 + start/2} v(outn)={vcm - 0.01 - start/2}
+ v(sp)={vcm - 0.01 + start/2} v(sn)={vcm - 0.01 - start/2}

* chopper into the comparator, q into the engine's input bridge over about 50 um of Metal2
xchopper outp outn chop cp cn vdd 0 lecsam_chopper
xcomparator cp cn strobeb comp_rst q vdd 0 lecsam_comparator
xqload q_engine q vdd 0 sg13g2_inv_1
cqwire q 0 10f

.control
save v(q) v(outp) v(outn) v(strobeb)
let half = @vdd[dc]/2
let period = 10n

* set the ramps: coarse over +-12 mV with chop = 0 in 1 mV steps, then fine over +-1.5 mV
* in each state in 125 uV steps. The coarse range is 4 sigma of the offset budget (3 mV)
* and twice the largest of the 120 draws (5.9 mV at fast); a draw outside it stops the
* run with an error. The coarse midpoint is within 0.5 mV of the threshold, and each fine
* midpoint within 62.5 uV, a fifth of the residue's bound. The fine span is wider than
* twice 0.5 mV because the pair lags the ramp: with +-1 mV, a threshold just under a
* coarse level was out of reach at the last strobe.
* Ramp down with chop = 0 and up with chop = 1, so the comparator sees the same
* falling input in both states, as in the two calibration passes. The pair lags
* the wanted level by three cycles, so every level is read on the pair itself.
* The fine pass with chop = 1 starts from the threshold with chop = 0, reversed.
let ncoarse = 24
let nfine = 24
let span_coarse = 24m
let span_fine = 3m
let threshold = vector(2)

* find the flip: coarse and fine with chop = 0, fine with chop = 1
let center = 0
let pass = 0
while pass < 3
  let state = pass ge 2
  let direction = 1 - 2*state
  let span = span_fine
  let ncycles = nfine
  if pass eq 0
    let span = span_coarse
    let ncycles = ncoarse
  end
  let first_level = center + direction*span/2
  let ramp = -direction*span/(ncycles*period)
  alterparam chopped = $&state
  alterparam start = $&first_level
  alterparam slope = $&ramp
  rusage
  reset
  let tstop = (ncycles + 2)*period

  * cap the step at 0.05 ns: with the sign-off step control alone, a decision near the
  * threshold depended on the run's history by more than the fine ramp's reach
  tran 0.5n $&tstop 0 0.05n

  * strobe time within its cycle, from the first strobe
  meas tran tfirst when v(strobeb)=$&half fall=1
  let tstrobe = tfirst - period

  * read q before each rising clk from strobe 1 until it changes
  meas tran qfirst find v(q) at=19.9n
  let first = qfirst gt half
  let flip = -1
  let k = 2
  while k le ncycles
    let tread = (k + 1)*period - 0.1n
    meas tran qk find v(q) at=$&tread
    let decision = qk gt half
    if decision ne first
      let flip = k
      break
    end
    let k = k + 1
  end
  if flip < 0
    echo "no decision change in pass $&pass"
    quit 1
  end

  * take the midpoint of the pair at the last two strobes
  let tnow = flip*period + tstrobe
  let tbefore = tnow - period
  let vdiff = v(outp) - v(outn)
  meas tran vnow find vdiff at=$&tnow
  meas tran vbefore find vdiff at=$&tbefore
  let flip_at = (vnow + vbefore)/2
  echo "pass $&pass, chop $&state: first decision $&first, flip at strobe $&flip, $&flip_at V"
  set flip_value = "$&flip_at"

  * keep the result in the constant plot
  destroy all
  setplot const
  let center = $flip_value
  if pass ge 1
    let threshold[state] = center
    let center = -center
  end
  let pass = pass + 1
end

* report, referred to outp/outn
let offset = threshold[0]*1000
let offset_chopped = -threshold[1]*1000
let residue = (threshold[0] + threshold[1])/2*1000
echo "offset_mv = $&offset"
echo "offset_chopped_mv = $&offset_chopped"
echo "residue_mv = $&residue"
rusage
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
