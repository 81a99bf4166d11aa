# Cal bench against the transistor sweep at tt

Over the 40 draws at tt the cal bench and the transistor calibration agree on the residual, but
the mean of code1 differs by more than a quarter step, and one transistor draw leaves a residual
that the cal bench never gives.

## What was seen

The tt sweep on transistors (commit e10fc61) and the cal bench on the same seeds (commit c392bf8)
gave these figures (doc/cal_sweep.md):

| Figure | Transistors | Cal bench |
|---|---|---|
| code1, mean and sigma | 14.33, 1.35 | 14.60, 1.22 |
| code2, mean and sigma | 14.10, 1.34 | 13.93, 1.35 |
| final code | 15 in 39 draws, 16 in draw 33 | 15 in all 40 |
| residual, mean and sigma | +0.076 mV, 0.153 mV | +0.033 mV, 0.119 mV |
| residual, least and largest | -0.059, +0.956 mV | -0.270, +0.248 mV |

## Cause of the code means

Pass 1 ends near the level at code 16 less the comparator's straight threshold, and pass 2 near
the level plus the swapped one, so a shift of the mean threshold moves code1 and code2 in opposite
directions, as seen. The comparator of the cal bench is a different sample from the whole
circuit's draw of the same seed, because its deck holds fewer instances and ngspice assigns
mismatch in instance order. With a threshold sigma of 1.36 mV, the means of two independent sets
of 40 differ by 0.30 mV (0.28 step) at one sigma, which is the size of the difference.

The level that calibration_post prints as level16_mv is not the settled level. It is read 2 ns
into the cycle of the first strobe, which fires about 0.5 ns into that cycle, so it holds the
strobe's pull towards its decision. It sits near +1.5 mV after a high decision and near +0.4 mV
after a low one, against +0.7 to +1.3 mV from the mixer deck of the cal bench, which reads the
pair before any strobe. Its threshold_mv and pre_offset_mv carry the same pull. None of the three
is judged.

## Draw 33

Passes at 15 and 15 can follow from one null only when the two passes' thresholds differ by at
least about a third of a step, since code1 + code2 cannot exceed 2 x - 0.5 for a null at x. The
chopper leaves a residue within ±0.04 mV on the comparator deck. This run did not find the cause.
Candidates are the strobe's pull from pass 1's last decision (0.075 of it is left after nine
shares), the weighting of the calibration word on this draw, and a late or wrong resolution of the
latch under the sign-off step control (design note on the comparator at a common mode of 0.40 V).
The residual is within the stretch row's ±1 mV, and the cal bench's model does not give such a
draw, so its tail is narrower than the transistors'.
