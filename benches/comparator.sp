Comparator decisions at 0.5 mV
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

* swap the chopper after strobe 24
Vchop chop_drive 0 PWL(0 0 245n 0 245.05n {vdd})
Rchop chop_drive chop 100

* mixer output pair, +-0.5 mV held and alternating
* Levels are pre-emphasized so that each 4.5 pF node reaches exactly +-0.5 mV at
* its strobe, although the source steps only 8.4 ns (1.9 tau) before it.
Vdiff diff 0 PWL(0.000n 0.5000m 2.000n 0.5000m 2.050n 0.5000m 12.000n 0.5000m
+ 12.050n 0.5000m 22.000n 0.5000m 22.050n 0.5000m 32.000n 0.5000m 32.050n 0.5000m
+ 42.000n 0.5000m 42.050n 0.5000m 52.000n 0.5000m 52.050n -0.6817m 62.000n -0.6817m
+ 62.050n -0.4902m 72.000n -0.4902m 72.050n -0.5005m 82.000n -0.5005m 82.050n -0.5000m
+ 92.000n -0.5000m 92.050n -0.5000m 102.000n -0.5000m 102.050n -0.5000m 112.000n -0.5000m
+ 112.050n 0.6817m 122.000n 0.6817m 122.050n -0.6915m 132.000n -0.6915m 132.050n 0.6920m
+ 142.000n 0.6920m 142.050n -0.6920m 152.000n -0.6920m 152.050n 0.6920m 162.000n 0.6920m
+ 162.050n -0.6920m 172.000n -0.6920m 172.050n 0.6920m 182.000n 0.6920m 182.050n -0.6920m
+ 192.000n -0.6920m 192.050n 0.6920m 202.000n 0.6920m 202.050n -0.6920m 212.000n -0.6920m
+ 212.050n 0.6920m 222.000n 0.6920m 222.050n -0.6920m 232.000n -0.6920m 232.050n 0.6920m
+ 242.000n 0.6920m 242.050n 0.4897m 252.000n 0.4897m 252.050n 0.5006m 262.000n 0.5006m
+ 262.050n 0.5000m 272.000n 0.5000m 272.050n 0.5000m 282.000n 0.5000m 282.050n 0.5000m
+ 292.000n 0.5000m 292.050n 0.5000m 302.000n 0.5000m 302.050n 0.5000m 312.000n 0.5000m
+ 312.050n 0.5000m 322.000n 0.5000m 322.050n 0.5000m 332.000n 0.5000m 332.050n -0.6817m
+ 342.000n -0.6817m 342.050n -0.4902m 352.000n -0.4902m 352.050n -0.5005m
+ 362.000n -0.5005m 362.050n -0.5000m 372.000n -0.5000m 372.050n -0.5000m
+ 382.000n -0.5000m 382.050n -0.5000m 392.000n -0.5000m 392.050n 0.6817m 402.000n 0.6817m
+ 402.050n -0.6915m 412.000n -0.6915m 412.050n 0.6920m 422.000n 0.6920m 422.050n -0.6920m
+ 432.000n -0.6920m 432.050n 0.6920m 442.000n 0.6920m 442.050n -0.6920m 452.000n -0.6920m
+ 452.050n 0.6920m 462.000n 0.6920m 462.050n -0.6920m 472.000n -0.6920m 472.050n 0.6920m
+ 482.000n 0.6920m 482.050n -0.6920m 492.000n -0.6920m 492.050n 0.6920m 502.000n 0.6920m
+ 502.050n -0.6920m 512.000n -0.6920m 512.050n 0.6920m)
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
tran 0.5n 530n

* expected sign at the chopper input, chop = 0 for strobes 0-24, 1 from 25;
* strobes 25-27 let the swap kick on the 4.5 pF nodes settle and are not counted
compose positive values 1 1 1 1 1 1 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let half = @vsupply[dc]/2
let period = 10n
let tstrobe = 0.425n
let vdiff = v(outp) - v(outn)
let wrong = 0
let delay = 0
let margin = 1
let previous_ok = 0
let previous_expected = 1

* check every strobe, q read at the next rising clk
let k = 0
while k < 53
  let tread = (k + 1)*period - 0.1n
  let tk = k*period + tstrobe
  meas tran qk find v(q) at=$&tread
  meas tran vk find vdiff at=$&tk
  let expected = positive[k]
  if k ge 25
    let expected = 1 - expected
  end
  let settling = (k ge 25) and (k le 27)
  let decision = qk gt half
  let ok = decision eq expected
  if (ok eq 0) and (settling eq 0)
    let wrong = wrong + 1
    echo "strobe $&k: wrong decision, input $&vk V, expected q $&expected"
  end

  * smallest input of the right sign seen at a strobe
  let seen = (2*positive[k] - 1)*vk*1000
  if (seen lt margin) and (settling eq 0)
    let margin = seen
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
quit
.endc
.end
