# Calibration word's offset weighting

While the engine calibrates, the decoder alternates the word between 8 and 7. Units 1 to 7 then
share straight every cycle, unit 8 alternates and units 9 to 15 share crossed, so the offset that
each unit samples reaches the output with a mean weight of +1, 0 or -1. While mixing, the 9.5 MHz
word weights the units 0.77, 0.59, 0.47, 0.35, 0.27, 0.17, 0.09 and 0.01 for units 1 to 8, and
the same values with the opposite sign for units 15 down to 8. The calibration therefore trims a
slightly different offset from the one that remains while mixing.

## Size

With independent unit offsets of sigma s, each unit's share of the output is 1/15, and the
difference of the weights gives an error of sigma s x sqrt(sum of squared weight differences) /
15 = 0.163 s. No static word can do better, since a word gives each unit a weight of +1 or -1
and the mixing weights lie between. Matching them would need the calibration to run through the
whole LO sequence and average the output over whole LO periods, which the comparator, deciding
on one cycle's output, cannot do.

The weighting bench holds the whole circuit at stored trim 16 with its inputs at the common mode,
runs the alternating word for 30 cycles and then the 9.5 MHz word. It prints the mean output
under each word and their difference (error_mv), read over whole word periods.

`make weighting` (`signoff sim benches/weighting.toml weighting --corner tt`) was run on the
commit "Add make crossings and make weighting", with the schematic array:

| Figure over 40 draws at tt | Value |
|---|---|
| error_mv, sigma (row cal_word_error, at most 0.12 mV) | 0.038 mV |
| error_mv, mean | -0.066 mV |
| error_mv, least and greatest | -0.132 mV and +0.024 mV |
| output offset under the alternating word, sigma | 0.065 mV |
| CPU a draw | 189 s |

The mean of -0.066 mV is common to every draw, so it comes from the switching itself rather than
from mismatch. Unit 8 changes polarity every cycle under the alternating word and seldom under
the mixing word, and its switches inject charge accordingly.

## Consequence

The error is kept and listed, not designed out. It adds to the calibration residual of each draw
at most 0.13 mV in these 40 draws. Together with three quarters of a trim step (0.81 mV at the
1.08 mV step) and the settling error of the decisions (below 0.09 mV), the worst case of every
term stacked is 1.03 mV, over the 1 mV of the stretch row, although the terms seldom align. The
row cal_residual_stretch is judged on the transistor draws of `make cal-sweep`. The 2 mV row
cal_residual keeps ample margin.
