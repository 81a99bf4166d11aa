# Cal bench against the transistor calibration at tt

The nominal cal bench at tt ended pass 1 at code 15, where the whole circuit's calibration
with the engine in d_cosim ended it at code 14. Both released code 15.

## What was seen

The transistor run (cal_nominal at tt) strobed trial code 15 at -0.0105 mV and decided high,
against a threshold of -0.023 mV from the comparator step, so the trial lay 12 uV above it. The
model took the other decision. Its unit offset came out at -1.235 mV, where the model bench's
block fit of the whole circuit gives +1.258 mV.

## Cause

Two errors of a few tens of microvolts at the trial. The mixer fit took the share of cycle k
under the word forced in cycle k, but the decoder registers the forced word, so a share takes
the word forced a cycle earlier and the levels under words 8 and 7 were swapped. The level the
engine strobes after a share of word 7 was therefore about 20 uV low in the model ((1 - a) / (1 + a) of the 0.158 mV between the two levels). The trim plates were
scaled by one factor to the mean step over codes 0 to 31, which left the step at the major carry
from code 16 to code 15 at 1.070 mV in the model, against 1.022 mV on transistors.

## Fix

`lecsam/calibration.py` takes word 8 in the shares of odd cycles, and scales the trim's top bit
and its four other bits apart, from the jumps to codes 0 and 31. The unit offset is now +1.235 mV.

## Run

`signoff sim signoff/lecsam.toml cal_nominal --corner tt` with the fix: codes 14 and 14 and
final code 15 in both, 173 cycles in both, residual +0.0654 mV on transistors and +0.0596 mV in
the cal bench (loop +0.0771 mV and word error -0.0175 mV).
