Chopper and comparator offset
.include build/netlist/lecsam_comparator.spice
.include build/netlist/lecsam_chopper.spice

* Tolerances of this deck's own, set while the sign-off settings held reltol 2e-3 (a 0.34 V
* node solved to 0.7 mV only) and trtol 50 (the step stalled at the strobe edge). The settings
* now hold reltol 1e-3 and trtol 3; this deck still overrides them with the lines below.
.option reltol=1e-4 trtol=7

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* clock, strobe low in phase 1, reset before the first strobe
Vclk clk 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
Vstrobe strobe_drive 0 PULSE({vdd} 0 0.4n 50p 50p 4.6n 10n)
Rstrobe strobe_drive strobeb 100
Vrst rst_drive 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0)
Rrst rst_drive rst 100
Vchop chop_drive 0 0
Rchop chop_drive chop 100

* mixer output pair, ramp set from the control block
Vstart start 0 0
Vslope slope 0 0
Bdiff diff 0 V = v(start) + v(slope)*time
Bp srcp 0 V = {vcm - 0.01} + 0.5*v(diff)
Bn srcn 0 V = {vcm - 0.01} - 0.5*v(diff)
Rp srcp outp 1k
Rn srcn outn 1k
Cp outp 0 4.5p
Cn outn 0 4.5p

* chopper into the comparator, q loaded by a flop input
Xchopper outp outn chop inp inn vdd vss lecsam_chopper
Xcomparator inp inn strobeb rst q vdd vss lecsam_comparator
Cq q 0 5f

.control
save v(q) v(outp) v(outn)
let half = @vsupply[dc]/2
let period = 10n
let tstrobe = 0.425n

* set the ramps: coarse over +-12 mV, fine over +-0.6 mV about the coarse flip
* Ramp down with chop = 0 and up with chop = 1, so the comparator sees the same
* falling input in both states, as in the two calibration passes.
let ncoarse = 48
let nfine = 48
let span_coarse = 24m
let span_fine = 1.2m
let threshold = vector(2)

* find the flip in each chopper state
let state = 0
while state < 2
  alter vchop dc = state * @vsupply[dc]
  let direction = 1 - 2*state
  let center = 0
  let span = span_coarse
  let ncycles = ncoarse
  let pass = 0
  while pass < 2
    alter vstart dc = center + direction*span/2
    alter vslope dc = -direction*span/(ncycles*period)
    let tstop = (ncycles + 1)*period
    tran 0.5n $&tstop

    * read q at each rising clk until it changes
    meas tran qfirst find v(q) at=9.9n
    let first = qfirst gt half
    let flip = -1
    let k = 1
    while k < ncycles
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
      echo "no decision change in pass $&pass of chopper state $&state"
      quit 1
    end

    * take the midpoint of the inputs at the last two strobes
    let tnow = flip*period + tstrobe
    let tbefore = tnow - period
    let vdiff = v(outp) - v(outn)
    meas tran vnow find vdiff at=$&tnow
    meas tran vbefore find vdiff at=$&tbefore
    let flip_at = (vnow + vbefore)/2
    echo "chop $&state pass $&pass: first decision $&first, flip at strobe $&flip, $&flip_at V"
    set flip_value = "$&flip_at"

    * keep the result in the constant plot
    destroy all
    setplot const
    let center = $flip_value
    let span = span_fine
    let ncycles = nfine
    let pass = pass + 1
  end
  let threshold[state] = center
  let state = state + 1
end

* report, referred to outp/outn
let offset = threshold[0]*1000
let offset_chopped = -threshold[1]*1000
let residue = (threshold[0] + threshold[1])/2*1000
echo "offset_mv = $&offset"
echo "offset_chopped_mv = $&offset_chopped"
echo "residue_mv = $&residue"
quit
.endc
.end
