# Share gates overlapping phi1 at fast

Each unit's share gates (gs for the straight pair, gx for the crossed pair) come from NOR2 gates
of phi2b and the unit's polarity line. When phi2b rises at the end of phase 2, the NOR's phi2b
pull-down (M10NA for gs, M11NA for gx) discharges two 6 um share-switch gates and the gate track
of the tile. The share switches must be off before phi1 turns the sampling switches on.

## What was seen

At fast (ff, 1.32 V, 85 C) the gs line of units 1 and 8 fell through 0.6 V at 50.467 ns, the
instant that phi1 rose through 0.6 V. The share and sampling switches of a unit were then on
together, with no non-overlap left between the output pair and the input.

## Cause

The pull-downs were 0.5 um, the size of a NOR that drives a minimum gate. The trim DAC met the
same fault on its two largest bits (design note on the trim MSB at fast), whose NOR gates carry
about 1 um of pull-down per 8 um of share gate.

## Fix

M10NA and M11NA are 2 um, for 12 um of share gate and the gs or gx track. The pb and p
pull-downs (M10NB, M11NB) stay at 0.5 um, because the polarity lines change in phase 1 only,
while phi2b already holds the share gates low. The NOR's PMOS stack (2 um and 2 um) is
unchanged: it sets when a share starts, not the gap to phi1. Each size is given beside its
device in the unit's schematic, and the tile's gating is redrawn with the taller devices.

The switches bench now prints share_gap_ps, the smallest time from gs of units 1 and 8 falling
through 0.6 V to phi1 rising through 0.6 V, over the three falls of each gate in its 26 ns
record. The row share_gate_gap asks for at least 50 ps at every corner, about a third of phi1's
own 10 to 90 % rise at
fast (158 ps), so that a unit's share switch is off while its sampling switch turns on.

| Pull-downs | tt | slow | fast |
|---|---|---|---|
| 2 um | 150.3 ps | 251.6 ps | 100.8 ps |
| 0.5 um | not run | not run | -0.6 ps |

The 2 um figures come from `signoff sim signoff/lecsam.toml switches --corner tt,slow,fast
--samples 0 -j 3` on commit 1e2aa9c, and vary by less than 1 ps with vcm from 0.30 to 0.40 V.
The 0.5 um figure comes from `signoff sim signoff/lecsam.toml switches --corner fast --samples 0
-j 3` on a copy of that commit with M10NA and M11NA at 0.5 um in the schematic and the layout.
There the post script stops with no figure, because the sampling switch has already pulled the
plate away from the held output when the share gate falls (the share error is still -0.134 of
its start). The gap was read from that run's waveforms with the same function, and gives -0.6
ps at vcm 0.35 V, -1.5 ps at 0.30 V and 0.5 ps at 0.40 V. Both copies hold the redrawn output
pair.
