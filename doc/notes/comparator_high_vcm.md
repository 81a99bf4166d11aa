# Comparator decisions at a common mode of 0.40 V

The PMOS-input StrongARM takes its inputs from the held output pair, whose common mode follows
vcm. While the range of vcm for the switches was checked, the comparator bench was also run
with the common mode moved.

## What was seen

`signoff sim signoff/lecsam.toml comparator --corner slow --samples 0 -j 2 --at vcm=0.30,0.40`
on commit 0e3d50b:

| vcm | Wrong decisions at ±0.5 mV | Delay |
|---|---|---|
| 0.30 V | 0 | 2543 ps |
| 0.40 V | 4 | 4126 ps |

At vcm 0.35 V the same commit makes no wrong decision at tt, slow or fast (delays 1540, 2860 and
1070 ps, `signoff sim signoff/lecsam.toml comparator --corner tt,slow,fast --samples 0 -j 1` on
commit a7b191b). The commit before the switch work (6855dfd) makes 12 wrong decisions at slow
and vcm 0.40 V with a delay of 4291 ps, so the switch work did not cause it. On commit 0a67da0,
`signoff sim benches/crossings.toml comparator --corner slow_high_vcm --samples 0 -j 1` gives 4
wrong decisions and a delay of 4097 ps, against a strobe of about 4.1 ns at slow.

## Cause

Two effects add up, one in the circuit and one in the simulation.

At slow with vcm 0.40 V the input pair sees only 0.68 V from the supply and works in weak
inversion, so the pair charges da and db slowly. The NOR latch then adds a long tail. A deck of
the comparator alone (ideal strobe of 4.1 ns with 50 ps edges, ideal inputs at ±0.5 mV after the
opposite decision, q into an sg13g2_inv_1 and 10 fF, reltol 1e-4 and a 5 ps step) shows where
the time goes, measured from the falling strobe:

| Node reaches half the supply | Time |
|---|---|
| outb | 2.12 ns |
| qb | 2.43 ns |
| q | 3.42 ns |

q rises through three 0.3 um PMOS in series (M12 to M14), which took 1 ns of the 3.4 ns.

The bench's own step control made it look worse than it is. With the sign-off settings and the
bench's 0.5 ns tstep, ngspice takes steps of about 0.3 ns while the latch regenerates from a
fraction of a millivolt, and the run resolves the latch late or the wrong way. The same deck of
commit 0a67da0, run with `ngspice -b` in its run folder with the step capped at 0.05 ns, makes
no wrong decision and gives a delay of 3392 ps, close to the 3.42 ns of the deck above. The
comparator therefore decided within the strobe before this change, but with 0.7 ns of margin.
The sign-off settings hold trtol 3 because it matched a run with a 0.05 ns step cap at tt
(design note on simulator accuracy). It does not at slow with vcm 0.40 V.

## Fix

The NOR latch is widened and the StrongARM is left as it was:

| Devices | Before | Now |
|---|---|---|
| M12 to M14, M18, M19 (PMOS stacks of the two NOR gates) | 0.3 um | 1 um |
| M15, M20 (pull-downs driven by outa and outb) | 0.3 um | 0.5 um |
| M22, M23 (hysteresis balance, half of M15 and M20) | 0.15 um | 0.25 um |

q now rises 0.4 ns after qb falls at slow instead of 1 ns. The larger gates add about 2 fF to
outa and outb, equal on both sides, and the threshold of the deck above moves by less than
30 uV between the two previous decisions at fast (-0.009 mV after a +10 mV decision, +0.018 mV
after a -10 mV one).

The comparator bench now caps its step at 0.05 ns, and so does the chopper bench (below). The
other benches keep the sign-off step control.

## Attempts

Each change was first tried in the deck above. The delay is the worst of q rising and falling
at slow with vcm 0.40 V. The referral is the threshold shift for 10 mV in series with one latch
gate at fast, for the PMOS and NMOS latch pairs (design note on the comparator offset at the
fast corner). The last two columns are the comparator bench at slow_high_vcm, with the sign-off
step control and with the 0.05 ns cap.

| Change | Delay in the deck | Referral at fast | Bench, sign-off step | Bench, 0.05 ns cap |
|---|---|---|---|---|
| none (commit 0a67da0) | 3.42 ns | 0.299, 0.215 | 4 wrong, 4097 ps | 0 wrong, 3392 ps |
| NOR latch of the fix (kept) | 2.87 ns | 0.299, 0.205 | 37 wrong | 0 wrong, 2835 ps |
| NOR latch and tail M1 5 um | not run | not run | 2 wrong, 2636 ps | 0 wrong, 2691 ps |
| NOR latch and tail M1 6 um | 2.61 ns | 0.342, 0.234 | 1 wrong, 2521 ps | 0 wrong, 2593 ps |
| NOR latch and tail M1 8 um | 2.47 ns | 0.371, 0.256 | not run | not run |
| NOR latch and input pair 30 um / 0.35 um | 2.86 ns | 0.289, 0.203 | not run | not run |
| NOR latch and input pair 40 um / 0.5 um | 4.5 ns, and no decision within the strobe for the other sign | 0.238, 0.156 | not run | not run |
| NOR latch and NMOS latch 4 um / 0.2 um | 2.85 ns | 0.293, 0.229 | not run | not run |
| NOR latch and PMOS latch 6 um / 0.2 um | 2.98 ns | 0.305, 0.232 | not run | not run |

The 4 um tail switch drops about 30 mV at slow, and with its gates at 0.40 V the pair works in
weak inversion, where that drop costs a large part of its current. A wider tail is therefore
the one front-end change that helps. At fast it lets the pair run at a higher overdrive and
raises both referrals by about 14 % at 6 um, against an offset sigma with the least margin of
the three corners. The NOR latch alone meets the aim of about 3.3 ns with 0.45 ns to spare, so the tail
stays at 4 um. The bench runs with the sign-off step alone are listed to show the simulator's
error, not the circuit: every one of them makes no wrong decision with the cap.

## Runs that show the fix

On commit b929efb, two runs at a time on a shared machine:

| Command | Corner | Wrong decisions | Delay |
|---|---|---|---|
| `signoff sim benches/crossings.toml comparator --corner slow_high_vcm,slow_low_vcm --samples 0 -j 2` | slow_high_vcm (vcm 0.40 V) | 0 | 2835 ps |
| | slow_low_vcm (vcm 0.30 V) | 0 | 2047 ps |
| `signoff sim signoff/lecsam.toml comparator --corner tt,slow,fast --samples 0 -j 2` | tt | 0 | 1218 ps |
| | slow | 0 | 2294 ps |
| | fast | 0 | 866 ps |

The delays at vcm 0.35 V are not comparable with the 1540, 2854 and 1073 ps of the rows before
the change, which came from the bench without the step cap.

The chopper bench with the sign-off step control (`signoff sim signoff/lecsam.toml chopper
--corner fast -j 2`) ran all 40 draws at fast on commit b929efb: sigma 2.41 mV, offsets from
-6.03 to +5.56 mV, residue from -0.093 to +0.122 mV. At tt and slow (`--corner tt,slow -j 2`)
three draws stopped with "no decision change in pass 1" (tt draws 6 and 28, slow draw 27), so
both chopper rows were not measured there.

Tt draw 6 shows why. Its coarse pass flipped at strobe 18, where the pair held -2.127 mV
(-1.136 mV at strobe 17), and put the midpoint at -1.63 mV. The fine pass then ramped the
wanted level from -0.63 to -2.63 mV, whose last levels the pair reaches three cycles late, and
found no flip. The same deck, run with `ngspice -b` in a copy of its run folder with the step
capped at 0.05 ns, read -2.122 mV at strobe 18 as above the threshold, flipped at strobe 19,
and gave an offset of -2.11 mV and a residue of +0.006 mV. With the NOR latch of commit 0a67da0
and no cap it gives -2.23 mV and +0.006 mV. The draw's threshold lies within a few tens of
microvolts of a coarse level, where a decision error of a tenth of a millivolt leaves the fine
ramp short. The chopper bench therefore caps its step at 0.05 ns as well, which costs about
29 s of CPU a draw instead of 22.6 s.

With the cap, on commit 2a09aa3, `signoff sim signoff/lecsam.toml chopper --corner tt,slow,fast -j 2`
ran every draw at tt and fast and all but one at slow:

| Corner | Offset sigma | Offsets | Residue |
|---|---|---|---|
| tt | 1.35 mV | -3.11 to +2.83 mV | -0.064 to +0.063 mV |
| slow | 0.92 mV (39 draws) | -1.74 to +2.38 mV | -0.043 to +0.086 mV |
| fast | 2.41 mV | -6.03 to +5.56 mV | -0.093 to +0.122 mV |

Slow draw 18 stopped with "no decision change in pass 1". Its coarse pass flipped at 1.189 mV
(2.159 mV at the strobe before) and put the midpoint at 1.674 mV. The threshold lies at about
1.15 mV, 0.52 mV under the midpoint, and the pair, three cycles behind the fine ramp, had not
reached it at the last strobe. With the NOR latch of commit 0a67da0 and the cap, the same deck
flips at strobe 16, the last, at 1.27 mV. The two passes agree to within 40 uV, and the fine
span of ±1 mV is what falls short. The fine ramps now cover ±1.5 mV in 24 steps of 125 uV
(commit da4eade). Draw 18 then flips at strobe 21 and gives an offset of 1.153 mV and a residue
of +0.022 mV. The longer ramps add about a quarter to the bench's CPU time.

On commit da4eade, `signoff sim signoff/lecsam.toml chopper --corner slow -j 2` ran all 40
draws at slow: sigma 0.94 mV, offsets from -1.86 to +2.39 mV, residue from -0.056 to
+0.076 mV. Tt and fast were not rerun with the wider ramps.

`make crossings` was not rerun, so the comparator sections of the corner crossings record still
show commit 9a3443f.

## CPU time

The comparator bench takes 52 to 54 s of CPU a corner with the step cap, against about 40 s
without it. The chopper bench took 21.6 s a draw without the cap (863 s for 40 draws at fast)
and 28.2, 29.0 and 28.8 s a draw with it at tt, slow and fast (1127, 1133 and 1151 s), with
the fine ramps over ±1 mV. With the ramps over ±1.5 mV it took 35.1 s a draw at slow (1404 s
for 40 draws).
