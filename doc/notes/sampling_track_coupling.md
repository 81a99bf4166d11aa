# Coupling between the sp and sn tracks

The extraction of the redrawn array gave a sampling time constant of 0.815 ns at vcm 0.35 V and
slow, about 0.11 ns more than the schematic array with a 9 um sampling NMOS (0.707 ns), although
the mux's wire estimate had dropped by 20 fF.

## What was seen

The extracted netlist put 87 fF between sp and sn and 45 fF between sp and vss. The input moves
sp and sn in opposite directions, so the driver of each side sees the coupling twice, about
0.17 pF, which is 35 ps through the 200 ohm source.

## Cause

In channel A the sp and sn tracks were neighbours (15.3 um and 15.85 um) over the whole width
of every row, and the sp and sn spines are neighbours at the left edge of the array.

## Fix

The sn track moved to 16.4 um and the unit's local p track to 15.85 um, so sp and sn have a
track between them in every row. The sampling PMOS and NMOS of the cn half both reach sn in
the same column, and the gating inverter's two drains both reach p, so no stub crosses a track
of another net. The coupling fell to 44.5 fF, nearly all of it in the spines, and the sampling
time constant at vcm 0.35 V to 0.800 ns (`signoff sim signoff/lecsam.toml switches --corner
slow --samples 0 -j 2 --at vcm=0.30,0.35` before commit 4d3e79f, with the sizes of that commit).
A vss spine between the sp and sn spines would take off most of the rest.

The move put sn beside the unit's vdd track in channel A (16.4 um against 17.5 um), and the
extraction of the CI run of commit 9a3443f gives sn 23.39 fF to vdd against 4.36 fF for sp.
That imbalance brings vdd ripple near the clock frequency onto the output; the design note on
the supply ripple bench gives the runs, and the fix is not drawn yet.
