Comparator decisions at 0.5 mV
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice

* supplies: vdd feeds the blocks, vddb the bench drivers
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* 100 MHz clock from a bench buffer, with its wires
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xclkbuf1 clk_b clk_src vddb 0 sg13g2_inv_1
xclkbuf2 clk clk_b vddb 0 sg13g2_inv_4
cclkb clk_b 0 2f
cclk clk 0 7.5f

* engine outputs through its own inverters: comparator enabled from cycle 1, chopper
* swapped just after the rising clk of cycle 25, when the engine would swap it
vcompen comp_en_n 0 pwl(0 {vdd} 9n {vdd} 9.07n 0)
xinvcompen comp_en comp_en_n vdd 0 sg13g2_inv_1
xinvcomprst comp_rst comp_en vdd 0 sg13g2_inv_1
vchop chop_n 0 pwl(0 {vdd} 250.22n {vdd} 250.29n 0)
xinvchop chop chop_n vdd 0 sg13g2_inv_1

* phases and strobe
xclkgen clk comp_en phi1 phi1b phi2 phi2b strobeb vdd 0 lecsam_clkgen

* rest of the phase loads: array, trim and decoder gates
cphi1 phi1 0 0.24p
cphi1b phi1b 0 0.24p
cphi2 phi2 0 20f
cphi2b phi2b 0 0.1p

* wanted level on the sampled pair through 200 ohm per side, set from the control block
vwanted diff 0 pwl(0 0 1n 0)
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

* start with the pair at the first input, +0.5 mV
.ic v(outp)={vcm - 0.01 + 0.25m} v(outn)={vcm - 0.01 - 0.25m}
+ v(sp)={vcm - 0.01 + 0.25m} v(sn)={vcm - 0.01 - 0.25m}

* chopper into the comparator, q into the engine's input bridge over about 50 um of Metal2
xchopper outp outn chop cp cn vdd 0 lecsam_chopper
xcomparator cp cn strobeb comp_rst q vdd 0 lecsam_comparator
xqload q_engine q vdd 0 sg13g2_inv_1
cqwire q 0 10f

.control
save v(q) v(outp) v(outn) v(strobeb)
let half = @vdd[dc]/2
let period = 10n
let nstrobes = 52

* sign of the input at strobes 1 to 52 at the chopper input; q follows it until the
* swap and its complement from strobe 25, and strobes 25 to 27 are not counted
compose positive values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0
let target = (2*positive - 1)*0.5m

* wanted level of each cycle for the pair's a of about 0.76: the level sampled in
* cycle k reaches the pair for strobe k + 1
let a = 0.76
let wanted = vector(nstrobes + 1)*0
let wanted[0] = target[1]
let k = 1
while k < nstrobes
  let wanted[k] = (target[k + 1] - a*target[k])/(1 - a)
  let k = k + 1
end
let inputs = vector(nstrobes + 1)*0

* run, then correct the levels by the inputs seen at the strobes, twice
let attempt = 0
while attempt < 3
  let wave = vector(4*(nstrobes + 1))
  let k = 0
  while k le nstrobes
    let wave[4*k] = k*period + 1n
    let wave[4*k + 1] = wanted[k]
    let wave[4*k + 2] = (k + 1)*period + 0.9n
    let wave[4*k + 3] = wanted[k]
    let k = k + 1
  end
  alter @vwanted[pwl] = wave
  let tstop = (nstrobes + 1)*period + 5n

  * cap the step at 0.05 ns: with the sign-off step control alone, the step grows to about
  * 0.3 ns while the latch regenerates, and at slow with vcm 0.40 V decisions came late or wrong
  tran 0.5n $&tstop 0 0.05n

  * strobe time within its cycle, from the first strobe
  meas tran tfirst when v(strobeb)=$&half fall=1
  let tstrobe = tfirst - period

  * input at each strobe
  let vdiff = v(outp) - v(outn)
  let k = 1
  while k le nstrobes
    let tk = k*period + tstrobe
    meas tran vk find vdiff at=$&tk
    let inputs[k] = vk
    let k = k + 1
  end
  if attempt < 2
    let error = target - inputs
    let error[0] = 0
    let k = 0
    while k < nstrobes
      let wanted[k] = wanted[k] + (error[k + 1] - a*error[k])/(1 - a)
      let k = k + 1
    end
    destroy all
  end
  let attempt = attempt + 1
end

* check every strobe, q read before the next rising clk
let wrong = 0
let delay = 0
let margin = 1
let excess = 0
let previous_ok = 0
let previous_expected = 1
let k = 1
while k le nstrobes
  let tread = (k + 1)*period - 0.1n
  let tk = k*period + tstrobe
  meas tran qk find v(q) at=$&tread
  let expected = positive[k]
  if k ge 25
    let expected = 1 - expected
  end
  let settling = (k ge 25) and (k le 27)
  let decision = qk gt half
  let ok = decision eq expected
  if (ok eq 0) and (settling eq 0)
    let wrong = wrong + 1
    let input_now = inputs[k]
    echo "strobe $&k: wrong decision, input $&input_now V, expected q $&expected"
  end

  * smallest and largest input of the right sign seen at a strobe
  let seen = (2*positive[k] - 1)*inputs[k]*1000
  if settling eq 0
    if seen lt margin
      let margin = seen
    end
    if seen gt excess
      let excess = seen
    end
  end

  * delay where q had to change
  let toggled = expected ne previous_expected
  if ok and previous_ok and toggled
    meas tran tq when v(q)=$&half cross=1 td=$&tk
    if tq - tk gt delay
      let delay = tq - tk
    end
  end
  let previous_ok = ok
  let previous_expected = expected
  let k = k + 1
end

let delay_ps = delay*1e12
echo "wrong_decisions = $&wrong"
echo "delay_ps = $&delay_ps"
echo "input_min_mv = $&margin"
echo "input_max_mv = $&excess"
rusage
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
quit
.endc
.end
