# Final code at the bottom of the range

A total beyond the bottom of the trim's range ends at code 1, not at code 0 as the issue asks.

## What was seen

The loop bench (`signoff sim signoff/lecsam.toml logic`) ran totals of +25 mV and +40 mV, whose
null lies below code 0. Both passes ended at code 0 and the engine released code 1, at every
pole, on the RTL and on the netlist (6 failed checks on each). Totals of -25 and -40 mV ended at
code 31 from passes at 31, as required.

## Cause

The final rule is min((code1 + code2 + 2) >> 1, 31) (design note on the final-code rule), so
passes at 0 and 0 give code 1. Pass 2 judges a level half a step above its trial code, and its
last trial (code 1) judges the level at 1.5, so code2 = 0 only says that the null lies below
about one step. With equal thresholds, a null between 0.5 and 1 needs code 1, and a null below
0.5 needs code 0, and the two passes cannot tell them apart. At the top there is no such doubt,
because code 31 carries no half step.

## Options

Releasing code 0 when both passes end at 0 would meet the check beyond the range, but would
leave up to one step inside the range for nulls between 0.5 and 1. Telling the two apart needs
one more trial at code 0 in pass 2 (two cycles and a state) or a trim range that never puts the
null within a step of code 0. The engine is left as it is, and the check stays as the issue
gives it. Its six cases are listed misses of the loop bench
(tests/cases/logic_listed_misses.txt), printed in each run and kept on the open list.
