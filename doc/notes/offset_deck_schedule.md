# Schedule of the driven offset deck

The first run of the offset deck with the engine's pins driven from the bench drove two of those
pins wrongly. It was stopped after about a minute, and no figure from it is used.

## What was seen

`signoff sim signoff/lecsam.toml offset --corner tt --at vdd=1.08 --at temp=-40,85 --samples 2
-j 2` on the uncommitted first cut left an empty file named `0` in each run folder. A check deck
that held only the schedule's sources printed "dc value used for op instead of transient time=0
value" for every one of them.

## Cause

In ngspice's control language, `>` in a `let` line redirects the output to a file.
`let level[h] = n > 0` therefore set the latch reset's level to the cycle number, so that
source would have climbed to 50 times the supply, and wrote the empty file `0`. Separately,
ngspice solves the operating point with a source's DC value and not with the first point of a
PWL set by `alter`. With a DC value of 0 on every bridge node, the operating point had code 31,
both word forces, the strobe enable and the latch reset asserted at once, and the first time
step jumped to the scheduled state.

## Fix

The deck compares with `gt`, `ge` and `lt` only, and gives each engine-output source the DC
value of its state at time 0: code 16, latch reset, inputs on vcm, word 8 forced and the
chopper straight. The same note still appears for the LO bit 3 source of
`benches/harness.spice` in the decks of the whole circuit, whose word starts at 8 while the
source's DC value is 0. The decoder ignores the LO word until the engine releases it, so the
offset and cal benches are not affected.

## Run

`signoff sim signoff/lecsam.toml offset --corner tt --at vdd=1.08 --at temp=-40,85 --samples 3 -j
1` on commit 4185de4: no file `0`, no such note in any of the six logs, and every figure read
(design note on the CI's CPU budget, attempt 4).
