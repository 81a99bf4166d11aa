# Sampling NMOS too close to the buried layer

The first redraw with the wider switches gave the sampling NMOS a 9 um finger. The NMOS row
grows upwards from its gate channel, under the Metal3 tracks of channel A, towards the PMOS row.

## What was seen

`signoff run signoff/lecsam_array.toml --only drc,lvs,pex -j 2` passed LVS and extraction, and
the kit's main deck reported 30 errors of NBL.e (minimum space of 1.0 um from nBuLay to unrelated
N+ Activ), one at the top of every sampling NMOS, for example at (12.6, 17.45) in row 0.

## Cause

The well strip of the PMOS row starts 17.7 um above the tile's bottom edge, and Magic writes
nBuLay over the whole strip. A 9 um finger from the NMOS edge at 8.2 um ends at 17.2 um, 0.5 um
below it. The sampling PMOS sits in the same column, so the well cannot move up without moving the
PMOS row and its tracks.

## Fix

The sampling NMOS is 8.5 um (top at 16.7 um, exactly 1.0 um from the strip) and its dummy
4.25 um. The 6 um share switches and the 4.25 um dummies sit in columns without a tall neighbour.
The same check then reported no error, and LVS matched (commit 4d3e79f).
