# Whole-circuit transient three times slower than planned

The cost table of the architecture assumes about 1 s of CPU a clock cycle for the whole
circuit. The first whole-circuit gain bench took 3.1 s a cycle at tt, and the CI estimate came
to several hours.

Cause: ngspice lowers trtol to 1 for the whole circuit as soon as one XSPICE device is present
(the log says "Reducing trtol to 1 for xspice 'A' devices"). The calibration engine runs through
d_cosim and its bridges, so `trtol=50` in the options had no effect on any bench that holds the
engine. The same options on the blocks without the engine gave about 1 s a cycle.

Fix: the sign-off settings set the control variable `xtrtol`, which ngspice uses in place of 1
for such circuits. At 20 it cut the CPU time by about 1.5 times, but the comparator then took
wrong decisions, and the settings now hold 3, about 1.3 times faster than 1 (design note on
simulator accuracy).

Runs: the gain deck that `signoff sim signoff/lecsam.toml gain --corner tt` wrote, cut to 40
cycles and run with `ngspice -b` on this machine. The decks are not kept. The first three ran together
with eleven simulations on eight cores, the last three together with one other, so compare
times within a batch only.

| Batch | Setting | CPU s for 40 cycles | Newton iterations | Largest sample error | Mean sample error |
|---|---|---|---|---|---|
| 1 | trtol 1 (ngspice default with XSPICE) | 284 | not printed | reference | reference |
| 1 | xtrtol 50 | 140 | not printed | 0.50 mV | -0.19 mV |
| 1 | xtrtol 20 | 186 | not printed | 0.14 mV | -0.10 mV |
| 2 | xtrtol 50 | 96 | 11210 | | |
| 2 | xtrtol 20 (first chosen) | 109 | 13577 | | |
| 2 | xtrtol 10 | 106 | 15621 | 0.13 mV | -0.06 mV |

The sample errors are those of the 18 output samples of cycles 22 to 39 against the trtol 1 run.
xtrtol 20 was kept over 50 because the calibration rows resolve offsets of a fraction of a
millivolt. The sample errors of this gain deck did not show what the calibration deck later
did: the comparator's decisions need xtrtol 3 or less (design note on simulator accuracy).

## What did not help

With xtrtol in place the transient still needs about 270 Newton iterations a cycle at about
7.5 ms each for roughly 715 MOS (the mixer, the engine's inverters and the bench buffers), so
the whole circuit costs about 2.4 s a cycle when eight runs share the machine. None of these
moved the iteration count by more than 10%: reltol 5e-3 and 1e-2 (which also shift the samples
by 0.9 mV), a 1 ns step cap, method=trap, itl4 = 40, rshunt of 1e12 and 1e9 ohm, gmin 1e-10,
abstol 1e-10 with vntol 1e-5, and a sine bench clock with slower word ramps (half the time
points, 11% more iterations). The static logic run, with the engine replaced by fixed sources,
needed as many iterations as the run with d_cosim, so the cost lies in the circuit's own edges
rather than in the bridges.

The CI run of 2026-12-24 (xtrtol 3, reltol 2e-3) took 184 minutes for the configuration on 8
cores against the 100 minutes CI must stay below; its whole-circuit runs cost 2.1 to 2.7 s of
CPU a clock cycle. The calibration rows, 120 of its whole-circuit runs, have since left CI for
`make cal-sweep`, and the next CI run took 85 minutes (design note on the cost of the
calibration rows).
