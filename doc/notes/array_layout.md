# Drawn mixing array

The mixing array (`lecsam_array`) is drawn by `layout/lecsam_array.tcl`, a Magic script that
`make layout` runs into `build/layout/lecsam_array.gds`. Transistors and capacitors come from the
kit's Magic generators (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`). Everything else is plain
boxes: the gate contacts, the Metal2 stubs, the Metal3 tracks, the Metal4 links and spines, the
TopMetal1 plate taps and the tie rows. `make layout-plot` draws `doc/array_layout.png` from the
GDS.

![Drawn mixing array](../array_layout.png)

## Floorplan

The 15 units sit on a 4 by 4 grid of tiles. A tile is 22 um wide and 36.7 um tall and holds one
unit: its two 8.16 um plates (cp on the left, cn on the right) on an 11 um pitch, and below them
the switch strip. The cn half of the strip is the mirror image of the cp half, so both plates see
the same switches and the same stubs. The polarity gating (the inverter and both NOR2 gates)
sits in the middle of the strip. The phi2b pull-downs of both NOR2 gates are 2 um tall, and the
other gating devices 0.3 to 0.6 um (NMOS) and 0.6 to 2 um (PMOS), as in the unit's schematic
(design note on the share gates at fast).

| Strip, bottom to top | Contents |
|---|---|
| substrate tie row | ptap over the whole array width, tied to the vss track |
| gate channel B | NMOS gate tracks: phi1, phi1b, phi2b, the four pb lines of the row, p, gs, gx |
| NMOS row | sampling, dummy and share switches (up to 8.5 um tall, under channel A), gating NMOS |
| source and drain channel A | vss, outp, vss shield, outn, vss shield, gs, gx, cp and cn, sp, p, sn, stack nodes, vdd |
| PMOS row and well tie | sampling and dummy PMOS, gating PMOS, ntap row in the same well |
| gate channel C | PMOS gate tracks: phi1, phi1b, phi2b, pb, p |
| plate taps | TopMetal1 tab, TopVia1 on a Metal5 island, Via4 and Metal4 down to cp or cn |
| capacitor row | the unit plates; their Metal5 bottom plates form one vss band a row |

Units are placed in point-symmetric pairs about the grid centre, in the order of the thermometer
code, so the centroid of the units that are straight at any word stays near the centre:

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|---|---|
| 3 (top) | 8 | 14 | 10 | 6 |
| 2 | 12 | 4 | 2 | spare |
| 1 | 15 | 1 | 3 | 11 |
| 0 (bottom) | 5 | 9 | 13 | 7 |

The spare position holds two dummy plates, and its pb3 track, which reaches no unit, is tied to
vss. A ring of dummy plates surrounds the unit plates: a column at each side of every capacitor
row, and a row of ten one tile pitch below row 0 and one above row 3, so that every unit row has
plates at the same distances. Every dummy has both plates on vss.

The global nets reach the tracks through Metal4 spines. The two output spines are mirror images
about the array centre, each between two vss spines, and the spines of the other nets stand
beyond the outer vss spine at the left:

| Spine | x (um), left edge of the array at 0 |
|---|---|
| vss, outp, vss | -1.0, -2.4, -3.6 |
| sp, sn, phi1, phi1b, phi2b, vdd | -4.6, -5.6, -6.6, -7.6, -8.6, -9.6 |
| vss, outn, vss | 111.0, 112.4, 113.6 |

Every global track (phases, sp, sn, vdd, the polarity lines and the vss shields) runs on past
the outer vss spine at the right, so both output spines are crossed by the same tracks. The
output tracks are mirror images too, and each has vss on both sides. The output pair is five
28.9 um plates a side on a 30.7 um pitch in a column beyond the outermost spine, outp on the left and outn on the
right. The Metal5 bottom band of each column is widened toward its output spine, so the plates
and their tabs have vss under them where the other nets' spines run.

Each tile has its own substrate tie row, so every NMOS lies within 10 um of a tie. The well tie
row of a tile is 15.5 um from the tie row of the tile above.

| Figure | Value |
|---|---|
| cell, with spines and output pair | 191.6 um x 193.5 um, 0.0371 mm² |
| core: units, spare and dummy ring | 110 um x 192.9 um, 0.0212 mm² |
| devices | 330 MOS, 30 unit plates, 10 output plates, 30 dummy plates |
| output plates a side | 6.264 pF (45 unit values of 139 fF, design note on the output pole) |
| extracted wiring on outp and outn | 291.7 fF and 291.6 fF |
| extracted wiring on phi1, phi1b and phi2b | 293 fF, 391 fF and 349 fF |

## Coupling of the output pair

The table gives the extracted capacitance from each output to each net, summed over the
extracted capacitors between the two. Before is the layout of commit 6855dfd, after that of
commit d5d7931, each from `signoff run signoff/lecsam_array.toml --only drc,lvs,pex`. Now is
the present layout (28.9 um output plates, 2 um share-gate pull-downs) from the same command.

| Net (fF) | outp, before | outn, before | outp, after | outn, after | outp, now | outn, now |
|---|---|---|---|---|---|---|
| vss | 164.620 | 178.560 | 201.860 | 202.550 | 208.57 | 208.47 |
| vdd | 21.937 | 0.286 | 0.266 | 0.279 | 0.406 | 0.407 |
| the other output | 1.190 | 1.190 | 0.467 | 0.467 | 1.038 | 1.038 |
| phi1 | 0.399 | 0.229 | 0.414 | 0.412 | 0.438 | 0.437 |
| phi1b | 0.477 | 0.186 | 0.297 | 0.296 | 0.317 | 0.318 |
| phi2b | 0.627 | 0.028 | 0.386 | 0.385 | 0.351 | 0.350 |
| sp | 0.560 | 0.547 | 0.467 | 0.465 | 0.573 | 0.570 |
| sn | 0.619 | 0.542 | 0.453 | 0.453 | 0.535 | 0.534 |
| pb1 to pb15 | 0.606 | 0.420 | 0.988 | 0.988 | 0.958 | 0.958 |
| floating pb3 track of the spare position | 0.048 | 0.005 | | |  |  |
| unit plates cp and cn, 15 units | 28.016 | 35.066 | 28.016 | 35.066 | 73.881 | 73.798 |
| gs and gx of the units | 2.497 | 2.483 | 2.497 | 2.483 | 3.805 | 3.774 |
| p of the units | 0.805 | 0.849 | 0.805 | 0.849 | 0.850 | 0.906 |
| total | 222.40 | 220.39 | 236.92 | 244.69 | 291.72 | 291.56 |

The supply, phase, input and polarity couplings now agree within 0.013 fF. The unit plates
remain 7.05 fF heavier on outn, 0.47 fF a unit, and set the difference of the totals. That
coupling lies in the tile (the outn track runs 2.2 um from the cp and cn track, the outp track
3.3 um), where each output couples equally to cp and cn, so it loads outn more without favouring
either plate. The supply ripple bench reads the balance (design note on the supply ripple bench).
On the present layout the unit plates couple 73.88 fF to outp and 73.80 fF to outn, and the two
totals agree within 0.2 fF. The same command on commit 295df54, before the output pair and the
pull-downs were redrawn, gives the same plate couplings (73.881 and 73.798 fF) and totals of
287.39 and 287.24 fF, so the plates were balanced before this redraw. The layouts between
d5d7931 and 295df54 were not extracted for this table.

## Checks

`signoff run signoff/lecsam_array.toml -j 2` runs DRC (the kit's main and maximal KLayout decks,
which hold LU.b), LVS against `build/netlist/lecsam_array.spice` and the bench `array_codes` on
the extracted netlist, at the three corners of the array's limits file. The CI run of commit 9a3443f
ran the whole `signoff run signoff/lecsam_array.toml` on the present layout (wider switches,
mirrored output pair, pb3 spare tied to vss, dummy rows one tile pitch away) and ended SIGNOFF
PASS:

| Check | Result |
|---|---|
| DRC | 0 errors |
| LVS | pass |
| area | 35410 um² |
| array_linearity, tt | 0.1243 %FS |
| array_linearity, slow | 0.2586 %FS |
| array_linearity, fast | 0.1200 %FS |
| fault array_unit8_share_track | caught at every corner (below) |

The layout of commit 1e2aa9c (28.9 um output plates, 2 um share-gate pull-downs) ended SIGNOFF
PASS in a whole `signoff run signoff/lecsam_array.toml -j 2`:

| Check | tt | slow | fast |
|---|---|---|---|
| DRC | 0 errors | | |
| LVS | 370 devices and 24 ports match | | |
| area | 37075 um² | | |
| array_linearity | 0.0361 %FS | 0.2075 %FS | 0.0464 %FS |
| line gain | 0.9864 | 0.9734 | 0.9902 |
| settling pole | 0.7502 | 0.7518 | 0.7468 |
| fault array_unit8_share_track | 7.0674 %FS | 7.0669 %FS | 7.0628 %FS |

The two repairs were first drawn apart, and each was checked on its own:

| Layout | Commit | array_linearity tt, slow, fast (%FS) | Line gain tt, slow, fast |
|---|---|---|---|
| 2 um switches, output pair as first drawn | 6855dfd | 0.0416, 0.3264, 0.0415 | 0.9635, 0.9347, 0.9635 |
| 2 um switches, mirrored output pair | d5d7931 | 0.0399, 0.3314, 0.0424 | 0.9596, 0.9301, 0.9602 |
| wider switches, output pair as first drawn | 4d3e79f | 0.1050, 0.2493, 0.1182 | 0.9918, 0.9863, 0.9785 |
| both, merged | 9a3443f (CI) | 0.1243, 0.2586, 0.1200 | 0.9803, 0.9769, 0.9662 |

The run of d5d7931 was a whole `signoff run signoff/lecsam_array.toml -j 2`, which ended
SIGNOFF PASS, and the figures of 6855dfd come from the same command on that commit; that of
4d3e79f was `--only drc,lvs,pex` with `signoff sim signoff/lecsam_array.toml array_codes
--corner tt,slow,fast -j 2`. The runs of d5d7931 and 4d3e79f gave 0 DRC errors and LVS matching
uniquely with 386 devices and 129 nets a side. Mirroring lowered the line gain by 0.4
to 0.5 %, and its cause has not been traced; the mirrored layout adds 14.5 fF of wiring to outp
and 24.3 fF to outn.

The extracted wiring figures in the tables above are the sums of the extracted capacitors on each
net in that run's netlist, to every other net. No mismatch was simulated, since the array's
limits file asks for none. Antenna rules are not run by the sign-off command, and density rules
were not run because this configuration does not set density = true for the array.

The estimated wire loads of the schematic (50 fF on each output) are gone, because the
extraction now gives the wiring.

## The array_codes bench

`benches/array_codes.sp` holds the array with the blocks around it in the top level: the clock
generator and the input mux in front, the trim DAC at code 16, the chopper and the idle
comparator behind, and 0.2 pF a side. The polarity lines come from kit inverters. The input is
±200 mV differential through 200 ohm a side. Codes 0 to 15 run at +200 mV and back at -200 mV,
two cycles a code. The first code of each sweep runs for eight cycles, and the post script fits
the settling pole of the output pair there (0.750 at tt with the present output pair). It then
takes each two-cycle code's final value from that pole, using the sample before the code as well. The two estimates of a
code differ by at most 0.089 %FS at tt, 1.044 %FS at slow and 0.121 %FS at fast
(settle_spread_pct). The bench costs 78 clock cycles, 131 s of CPU at tt, 158 s at slow and
137 s at fast. array_linearity, like static_linearity of the codes bench, is the worst deviation
of the 16 code weights from the ideal weights scaled by their least-squares gain (line gain), in
% of the scaled span, so the static gain error is not in it.

## Clock phases on the drawn load

The clock generator carried 60 fF on phi1, phi1b and phi2b for a route of about 300 um across the
array and the trim DAC. The extraction now holds the array's own share of that wiring, which is
larger than the whole estimate (286 to 387 fF a line, most of it coupling to the neighbouring
tracks). The clock generator keeps only 20 fF a line, for about 100 um from its drivers to the
array's ports, the trim DAC and the decoder, so the array's wiring is not counted twice.

`array_codes` prints the phase edges at the array's ports (10 to 90 %) and the two non-overlap
gaps, from the cycle after 400 ns. The same run gave, with the phi1 driver at 20/40 um and the
phi1b driver at 16/32 um:

| Figure | tt | slow | fast |
|---|---|---|---|
| phi1 rise, fall (ps) | 193, 162 | 236, 218 | 158, 143 |
| phi1b rise, fall (ps) | 153, 143 | 212, 201 | 118, 118 |
| phi2b rise, fall (ps) | 268, 244 | 380, 350 | 197, 203 |
| phi1 low (10 %) to phi2b below 90 % (ps) | 242 | 414 | 145 |
| phi2b above 10 % to phi1 above 10 % (ps) | 270 | 445 | 184 |
| phi2b sag while phi1 is high (mV) | 174 | 143 | 185 |

Every edge is under 0.4 ns at slow, against phases of about 4 ns, and both gaps stay open at every
corner. The falling phi1b couples into the adjacent phi2b track in the gate channels and pulls
phi2b down by up to 0.19 V during phase 1. That leaves phi2b well above the switching point of
the NOR2 gates that it drives, and the linearity figures above include it.

When the array was first drawn, with 2 um sampling switches, two whole-circuit benches of
`signoff/lecsam.toml` were run with the extracted array and the new clock generator load, one
corner each:

| Command | Figures |
|---|---|
| `signoff sim signoff/lecsam.toml gain --corner tt -j 1` | conversion gain -6.345 dB, power 0.330 mW |
| `signoff sim signoff/lecsam.toml codes --corner slow -j 1` | static_linearity 0.408 %FS |

Both meet their rows. On the schematic array the CI run gave 0.158 mW and 0.217 %FS. The phase
lines now carry about 0.8 pF more wiring than their old estimates, which is about 0.12 mW at
1.2 V and 100 MHz, so most of the rise in power comes from the drawn wiring. The design note on
the starved switches gives the whole-circuit runs with the present switches.

## Fault

`tests/faults/array_unit8_share_track.patch` draws the drain of the straight share switch of
unit 8 (M12) to the outn track instead of outp. Its mirror image then lands on outp, so unit 8
shares crossed whatever its polarity line says, and every code from 8 up loses two units of
weight. The sign-off command applies the patch to a copy, rebuilds the layout with `make layout`
and reruns array_linearity alone on the extracted copy. With the switches of commit d18e257,
`signoff run signoff/lecsam_array.toml --only faults -j 1` gave:

| Corner | worst_deviation_pct | Code |
|---|---|---|
| tt | 7.092 | 8 |
| slow | 7.088 | 8 |
| fast | 7.086 | 8 |

In the CI run of commit 9a3443f, on the present layout, the fault gave 7.089, 7.082 and 7.092
%FS at tt, slow and fast. Each is far beyond the 1.5 %FS limit, so the fault is caught at every
corner.
