# Dummy rows at unequal distances

## What was seen

The bottom dummy row stood 37.6 um below the plates of row 0, and the top dummy row one plate
pitch (11 um, a 2.84 um gap) above the plates of row 3. Only row 3 had plates that close.

## Cause

A capacitor row sits at the top of its tile, over the tile's switch strip. The inner rows have
plates 36.7 um above and below them and nothing within 28 um. The top dummy row was placed by the
plate pitch instead of the tile pitch, and the bottom one at a fixed -6 um.

## Fix

Both dummy rows continue the tile pitch: the bottom one 36.7 um below row 0 and the top one
36.7 um above row 3, so every unit row sees the same plate neighbours. A row one plate pitch below
row 0 cannot be drawn, because its Metal5 band would cover the plate-tap islands of tile 0. The
cell grows by 24.8 um in height, to 193.5 um. The TopMetal1 strap of each dummy row
is now tied to the vss band at both ends.

## Run

`signoff run signoff/lecsam_array.toml -j 2` on commit d5d7931: DRC clean, LVS match, and
array_linearity in the design note on the drawn mixing array.
