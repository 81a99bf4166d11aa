# Floating polarity track at the spare position

## What was seen

The extraction of the drawn array held a net of its own, `net_n7_5_78_18_m3`, with 24 fF of
coupling and no device: 16.4 fF of it to pb2, the track beside it.

## Cause

Every row draws four polarity tracks (pb0 to pb3, one a column) across the whole array, so every
unit sees the same neighbours. The spare position (row 2, column 3) has no unit, so the pb3 track
of row 2 reached no gate and no port.

## Fix

That track keeps its length, so its neighbours keep their surroundings, and is tied to vss
through Via3 at all four vss spines. pb2 now has 19.7 fF to vss, and the extraction holds no
floating net (commit d5d7931, `signoff run signoff/lecsam_array.toml --only drc,lvs,pex`).
