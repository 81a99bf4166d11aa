# Comparator bench of the calibration loop

The cal bench models the calibration search with the engine's RTL around the real-number model,
so it needs the comparator's thresholds in both chopper states, its decision time and the kicks
that it leaves on the output pair, for every mismatch draw. `benches/cal_comparator.sp` measures
them on transistors at about a third of the CPU time of the chopper bench, whose figures
(offset_mv and residue_mv) it also prints.

## Design

The deck holds the chopper bench's circuit: the clock generator with the strobe enable, latch
reset and chopper line driven through the engine's inverters, the sampled network fed through
200 ohm a side, and the comparator behind the chopper. The output pair is the array's, five
28.9 um plates a side with the estimated wire and trim switch capacitance and the 0.2 pF output
load, and q drives the engine's input inverter over a 5 fF route. The four further plates of each
side are placed after the comparator, because the kit draws mismatch in instance order, and the
comparator then takes the same draw as in the chopper bench.

Every run of the control block is a transient of 8.5 ns that holds one share and one strobe. The
pair and the sampled plates start at the run's level (.ic), so the pair needs no ramp to reach
it, and every decision starts from the latch's reset state. A successive approximation brackets
the threshold with the chopper straight over ±12 mV, then with it swapped over ±1.5 mV around the
mirrored threshold, and stops at a bracket of 62.5 uV. The levels are read on the pair at the
strobe. A threshold beyond either range stops the run with an error, and nothing is clipped.

| Figure | Reading |
|---|---|
| threshold_0_mv | midpoint of the last bracket, chopper straight (q = 1 above it) |
| threshold_1_mv | the same, chopper swapped (q = 1 below it) |
| decision_1mv_ns, decision_tau_ns | fit of t = decision_1mv + tau ln(1 mV / overdrive) to the rising q of every run with 0.2 to 4 mV of overdrive |
| window_ns | strobe edge to the next rising clk, at which the engine reads q |
| strobe_ns | strobe edge to the end of the strobe |
| kick_strobe_0_below_mv, kick_strobe_0_above_mv | step of the pair from the strobe to the next share, at the two ends of the last bracket |
| kick_strobe_0_mv | mean of the two |
| kick_chop_mv | step of the pair when the chopper line swaps at the level of threshold_0 |
| offset_mv, residue_mv | threshold_0_mv, and the mean of the two thresholds |

The fit asks for an extra run at 0.4 mV or 2 mV of overdrive when the searches left no point
between 0.2 and 0.6 mV or between 1.2 and 4 mV, so it always spans a factor of 2. The deck prints
each point that the fit used. Points under 0.2 mV are left out, since the threshold itself is
known to 31 uV. Every rising q comes from the same latch path (outb, then qb, then q through the
PMOS stack), the slower of the two, so the fit is the conservative one for the loop.

q is read 1 ns after the strobe closes, when the StrongARM is reset and the latch holds its
state until the engine's clk edge. A decision that has not reached the latch by the end of the
strobe is lost, so strobe_ns, not window_ns, bounds the decision time on transistors. With the
fitted regeneration the two differ only for an overdrive far below a microvolt.

## Agreement with the chopper bench

`signoff sim signoff/lecsam.toml chopper --corner tt,slow,fast --samples 5 -j 1` and
`signoff sim signoff/lecsam.toml cal_comparator --corner tt,slow,fast --samples 5 -j 1`, the
latter with a [[bench]] entry for the deck, on commit a710cfa:

| Corner | Draw | offset_mv, chopper bench | offset_mv, this deck | residue_mv, chopper bench | residue_mv, this deck |
|---|---|---|---|---|---|
| tt | 1 | -0.457 | -0.530 | +0.025 | -0.036 |
| tt | 2 | -0.633 | -0.632 | -0.018 | +0.012 |
| tt | 3 | +1.485 | +1.528 | -0.043 | +0.011 |
| tt | 4 | +0.736 | +0.727 | -0.015 | -0.012 |
| tt | 5 | -0.803 | -0.782 | -0.060 | -0.010 |
| slow | 1 | -0.007 | -0.019 | +0.007 | -0.012 |
| slow | 2 | -1.108 | -1.101 | +0.016 | +0.012 |
| slow | 3 | +1.837 | +1.759 | +0.006 | -0.013 |
| slow | 4 | -0.327 | -0.397 | +0.025 | -0.011 |
| slow | 5 | -0.417 | -0.449 | +0.031 | -0.011 |
| fast | 1 | -1.360 | -1.372 | -0.045 | -0.035 |
| fast | 2 | +0.136 | +0.208 | -0.013 | -0.013 |
| fast | 3 | +0.804 | +0.827 | +0.002 | +0.012 |
| fast | 4 | +2.934 | +2.981 | -0.017 | -0.037 |
| fast | 5 | -0.997 | -0.928 | -0.046 | -0.010 |

The offsets agree within 0.08 mV and the residues within 0.061 mV. The chopper bench knows each
threshold to within 62.5 uV, and it reads the flip on a ramp where every strobe kicks the pair
by about 0.6 mV and the next share keeps three quarters of that kick, while this deck strobes
once from the reset state. Both differences are of the size of the chopper bench's resolution.

## 40 draws at each corner

`signoff sim signoff/lecsam.toml cal_comparator --corner tt,slow,fast --samples 40 -j 1` on
commit a710cfa ran every draw to its end, with no ngspice error and no reversed decisions. The
sigma is the sample sigma of the 40 draws. The chopper bench's figures are from the CI run of
eec6792.

| Figure | tt | slow | fast |
|---|---|---|---|
| offset sigma, this deck | 1.37 mV | 0.93 mV | 2.44 mV |
| offset sigma, chopper bench | 1.37 mV | 0.94 mV | 2.42 mV |
| offsets | -3.16 to +2.84 mV | -1.81 to +2.32 mV | -6.02 to +5.65 mV |
| residue, this deck | -0.037 to +0.037 mV | -0.037 to +0.060 mV | -0.060 to +0.084 mV |
| residue, chopper bench | -0.074 to +0.057 mV | -0.056 to +0.076 mV | -0.076 to +0.116 mV |
| decision_1mv_ns | 1.122 to 1.182 | 2.194 to 2.291 | 0.774 to 0.816 |
| decision_tau_ns | 0.049 to 0.053 | 0.094 to 0.104 | 0.031 to 0.036 |
| window_ns | 9.46 to 9.48 | 9.13 to 9.16 | 9.62 to 9.63 |
| strobe_ns | 4.72 to 4.74 | 4.41 to 4.45 | 4.79 to 4.81 |
| kick_strobe_0_below_mv | -0.80 to -0.42 | -0.39 to -0.07 | -0.87 to -0.37 |
| kick_strobe_0_above_mv | +0.38 to +0.91 | +0.11 to +0.49 | +0.34 to +0.88 |
| kick_strobe_0_mv | -0.18 to +0.21 | -0.12 to +0.21 | -0.26 to +0.22 |
| kick_chop_mv over threshold_0_mv (offsets beyond 0.3 mV) | -0.93 to -0.68 | -0.50 to -0.28 | -1.07 to -0.81 |
| runs a draw | 16 to 18 | 16 to 18 | 16 to 18 |
| CPU a draw | 9.5 to 11.6 s, mean 10.5 s | 10.9 to 12.7 s, mean 11.5 s | 10.0 to 12.1 s, mean 10.9 s |

The 120 draws took 1318 s of CPU (22 CPU-minutes), against 76.5 CPU-minutes for the chopper
bench in the CI run of eec6792.

At the ends of the vcm range the decision slows as the comparator note on a common mode of
0.40 V describes. `signoff sim signoff/lecsam.toml cal_comparator --corner slow --samples 0 --at
vcm=0.30,0.40 -j 1` on commit b3c1871 gives decision_1mv_ns of 1.99 and 2.79 ns and
decision_tau_ns of 0.098 and 0.096 ns, against a strobe of 4.43 ns, and threshold_0_mv of the
nominal circuit is -0.023 mV at both.

## Cost

In the five draws a corner above, the chopper bench took 34.1 to 35.6 s of CPU a draw and this
deck 9.5 to 11.2 s, with 16 or 17 runs a draw (one of them the chopper swap). Over 120 draws it
averaged 10.5 to 11.5 s a corner, about 0.18 CPU-minutes a draw.

## Operating point of the short runs

The first version spent about half of each run's time in its operating point. ngspice's direct
Newton iteration failed against the .ic levels, dynamic and true gmin stepping then failed from
the point it left, and source stepping found the point. The deck sets `noopiter`, and dynamic
gmin stepping then finds the point at once. The tt run of the nominal circuit went from 12.4 to
8.9 s of CPU with the same thresholds and decision times within 3 ps.

While the control block was written, `compose reading values` on a string of readings such as
"0 -0.0005" gave one value, their difference, and shifted the others. The deck passes each reading
through its own variable instead.

## Kicks

The strobe kicks the pair in the direction of its decision, by up to 0.9 mV at tt and fast and
0.5 mV at slow (table above). The mean of the two sides stays within ±0.26 mV, so the single
kick of the loop's interface hides most of it, and the deck prints both sides.

The chopper swap takes most of the pair's differential level with it (kick_chop_mv, table
above). The chopper's NMOS switches are 32 um wide and both its control lines are slow, chop
from the engine's sg13g2_inv_1 and chopb from the chopper's own inverter of 1 um and 0.5 um, so
the straight and the crossed switches conduct together and short outp to outn. In the deck of
tt draw 1, run with `ngspice -b` in a copy of its run folder as the swap run alone at a level of
1 mV, chop rises through 0.7 V at 2.67 ns and chopb falls through it
at 3.29 ns, and the pair falls from 1.005 mV to 0.191 mV in between. The engine swaps the chopper
with the pair near threshold_0 and then waits 19 shares before its first strobe of pass 2, which
leaves 0.4 % of the kick, and at the release 15 shares pass before the residual is read. No
change to the chopper is made here.
