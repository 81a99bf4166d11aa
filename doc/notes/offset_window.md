# Window of the offset bench

The offset bench reads the comparator's threshold from its decisions on a trim ramp, so it can
only read totals whose threshold lies between the highest and lowest strobed levels. That window
was narrower than the ±14 mV of offset_before_cal.

## What was seen

The old schedule held code 16 for seven shares, code 31 for three, then ramped down one code a
cycle from code 22 with a strobe in every cycle (33 cycles). At the pole of the array with its
wider switches (0.687 to 0.697, codes bench), the strobed levels spanned about +8.8 to -12.8
steps around the level at code 16. A total between -14 and -9.3 mV, or above +13.5 mV, would
have stopped the run for want of a bracket although the circuit met the row there.

## Cause

Three shares at code 31 lift the pair only part of the way from its level at code 16 towards
+15 steps, and the pair trails a falling ramp by a/(1 - a) steps for every code a cycle. The
window was centred on the totals seen so far (about +2 mV) instead of on the row.

## Fix

The output pair starts 24 mV above its common mode differentially (.ic), and the ramp runs
first: code 31 down to code 0, two codes a cycle with three single steps near code 23, then
code 0 for eight shares, with a strobe in every cycle. Nine idle shares at code 16 follow, and
the level at code 16 is fitted from them as a first-order settling with the calibration word's
ripple. The pair climbs from code 16 to the top of the window in about eleven shares, so
starting high saves those shares. The deck runs 34 cycles instead of 33.

The strobed levels are at most two steps apart, so the threshold is known to within one step
(the reading's resolution is the bracket's half width). A worked recursion over poles of 0.73 to
0.77, steps of 1.0 to 1.2 mV and levels at code 16 within ±8 mV puts the window beyond +15.7 and
-14.6 mV.

## Runs

`signoff sim signoff/lecsam.toml offset --corner tt --samples 0 --at vdd=1.08 --at temp=-40
-j 1` on the array with the pole of 0.69 (commit 73a921e, and its parent with the old deck):

| Deck | level16_mv | threshold_mv | bracket_mv | total_mv | CPU |
|---|---|---|---|---|---|
| old schedule | 0.9918 | -0.2552 | 1.0877 | 1.247 | |
| new schedule | 0.9992 | 0.3414 | 2.0695 | 0.658 | 96 s |

Both brackets hold totals from 0.70 to 1.69 mV, and the new strobes ran from +21.2 to -16.7 mV
around the level at code 16. `tests/test_offset_reading.py` feeds the post script synthetic
records of a first-order pair with known totals of ±14.5, ±14.0, -9.3, 0, 2.3 and 13.5 mV at
steps of 1.021 and 1.2 mV and poles of 0.69, 0.75 and 0.76, and a total of 19 mV that must fail.

On the array with the larger output pair and the widened comparator latch (commit 484783d),
`signoff sim signoff/lecsam.toml offset --corner tt --samples 0 --at vdd=1.08 --at temp=-40,85
-j 2` gave level16_mv 1.054 and 1.052, brackets of 2.037 and 2.024 mV and totals of 1.356 and
1.361 mV at -40 and 85 C. The strobes ran from 22.5 to -15.2 mV, that is from 21.5 mV above the
level at code 16 to 16.2 mV below it. The same run on the larger output pair with the
comparator's old latch (commit 58d7d0d) gave totals of 1.357 and 1.361 mV, brackets of 2.037 and
2.024 mV.
