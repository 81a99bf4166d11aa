# Switches starved at the top of the swing

The sampling, share and input-mux switches were sized by hand estimates, which their comments
gave as 1 kohm, 2 kohm and about 60 ohm at slow. At slow (ss, 1.08 V, -40 C) they barely conduct
at the top of the input swing, and the units no longer settle within a phase.

## What was seen

A DC sweep at ss, -40 C and 1.08 V, with the bulks at the rails, gave these on-resistances:

| Switch | Comment in the schematic | 0.35 V | 0.45 V |
|---|---|---|---|
| sampling TG, 2 um N and 2 um P | 1 kohm at slow | 2.08 kohm | 7.21 kohm |
| share NMOS, 1 um | 2 kohm at slow | 4.90 kohm | 18.4 kohm |
| input mux NMOS, 40 um | about 60 ohm | 89 ohm | 282 ohm |

With the common mode at 0.40 V the gain bench at slow gave -7.41 dB against -6.65 dB at 0.35 V,
and the line gain of the codes bench fell to 0.839.

The switches bench (`benches/switches.sp`) measures both time constants on the extracted array
with the clock generator, the input mux and the blocks behind the array. The input steps to the
top of the swing (vcm + 0.1 V) in the middle of phase 1, and the time constant is the area under
the remaining error divided by the drop of that error across a window that starts 0.5 ns after
the step. The share is read the same way against the held output, which starts 40 mV above the
top so that the share ends near it. On the old sizes, `signoff sim signoff/lecsam.toml switches
--corner slow --samples 0 -j 2` on commit 4241c6f gave:

| vcm | Top of swing | Sampling time constant | Share time constant |
|---|---|---|---|
| 0.30 V | 0.40 V | 1.160 ns | 0.735 ns |
| 0.35 V | 0.45 V | 1.823 ns | 1.417 ns |
| 0.40 V | 0.50 V | 3.668 ns | 3.432 ns |

The budgets are 0.75 ns and 0.5 ns (architecture, budgets table).

## Cause

At slow the NMOS is near its threshold at the top of the swing: its gate is at 1.08 V, and its
source at 0.45 to 0.50 V raises the threshold through the body effect. The PMOS of the sampling
gate is off there, so the gate is an NMOS switch at slow. The NMOS also conducts much less per
width in narrow fingers. Resistance times width at ss, -40 C and 1.08 V:

| Device | 0.40 V | 0.45 V | 0.50 V |
|---|---|---|---|
| NMOS, 1 um finger | 8.5 kohm um | 18.6 kohm um | 62.2 kohm um |
| NMOS, 2 um finger | 7.0 kohm um | 14.6 kohm um | 44.7 kohm um |
| NMOS, 6 um finger | 5.2 kohm um | 9.8 kohm um | 25.0 kohm um |
| NMOS, 8.5 um finger | 4.7 kohm um | 8.6 kohm um | 20.5 kohm um |
| NMOS, 40 um finger | 3.2 kohm um | 5.2 kohm um | 10.0 kohm um |
| PMOS, bulk at vdd | 148 Mohm um | 18 Mohm um | 2.3 Mohm um |

Widening does not help without limit. The 200 ohm driver charges the 15 unit capacitors (111 fF
each at wcs) and everything attached to them, and a wider switch adds junction and channel
capacitance there. Seen from the input, an 8.5 um sampling NMOS that is on adds about 21 fF, its
dummy 8 fF and each off share switch 6 fF a unit. With the extracted wiring the driver sees
about 2.9 pF at slow, which alone is 0.58 ns, and the 15 unit capacitors by themselves already
take 0.33 ns. Runs of the switches bench on the schematic array, edited between runs, over
sampling NMOS of 9 to 18 um (one or two fingers) and muxes of 200 to 400 um all came to 0.84 to
0.90 ns at vcm 0.40 V, against 0.75 ns.

## Fix

| Device | Old | New | Reason |
|---|---|---|---|
| sampling NMOS (M1, M3) | 2 um | 8.5 um, one finger | 1.0 kohm at 0.45 V; the tallest finger that keeps 1 um from the buried n-layer under the PMOS row (design note on the sampling NMOS and the buried layer) |
| sampling dummies (M5, M7) | 1 um | 4.25 um | half of the sampling NMOS |
| sampling PMOS and its dummies | 2 um, 1 um | unchanged | above 1 Mohm up to 0.50 V at slow, so width there only adds load |
| share switches (M12 to M15) | 1 um | 6 um | 1.6 kohm at 0.45 V, 4.2 kohm at 0.50 V; meets the share budget up to vcm 0.40 V |
| NOR2 pull-ups of the share gates | 1.5 um | 2 um | six times the gate load, limited by the PMOS row |
| input mux (M2, M3) | 40 um in 4 um fingers | 200 um in 40 um fingers | 26 ohm at 0.45 V; wider adds more junction on both sides than it saves |
| calb inverter of the mux | 1 um and 2 um | 2 um and 4 um | five times the gate load, static while mixing |
| sp and sn wire estimate of the mux | 40 fF | 20 fF | the bus along the units is now in the array's extraction |
| phi1 driver and its NAND | 10/20 um, 2 um | 20/40 um, 4 um | 30 sampling gates of 8.5 um |
| phi1b driver | 10/20 um | 16/32 um | 30 dummies of 4.25 um |

The drawn array keeps its tile. The taller switches grow under the Metal3 tracks of channel A,
and the sn track moved two places away from sp (design note on the coupling between sp and sn).

## Result

`signoff sim signoff/lecsam.toml switches --corner slow --samples 0 -j 2` on the extracted array
of commit d18e257 (12 s of CPU a run):

| vcm | Top of swing | Sampling time constant | Share time constant |
|---|---|---|---|
| 0.30 V | 0.40 V | 0.728 ns | 0.103 ns |
| 0.35 V | 0.45 V | 0.800 ns | 0.183 ns |
| 0.40 V | 0.50 V | 1.003 ns | 0.401 ns |

The share time constant now meets its budget over the whole range. The sampling time constant
meets 0.75 ns up to vcm 0.32 V (0.738 ns at 0.31 V, 0.749 ns at 0.32 V and 0.764 ns at 0.33 V,
from the same command with `--at vcm=0.31,0.32,0.33`), and the row sampling_time_constant stays
open for 0.35 and 0.40 V (`signoff/pending`).

The whole circuit, on the same commit, with the extracted array and the other blocks'
schematics:

| Command | vcm 0.30 V | vcm 0.40 V |
|---|---|---|
| `signoff sim signoff/lecsam.toml gain --corner slow --samples 0 -j 2 --at vcm=0.30,0.40` | -6.081 dB, 0.341 mW | -6.240 dB, 0.338 mW |
| `signoff sim signoff/lecsam.toml codes --corner slow --samples 0 -j 2 --at vcm=0.30,0.40` | 0.338 %FS, line gain 0.991 | 0.168 %FS, line gain 0.974 |

At vcm 0.40 V the gain was -7.41 dB and the line gain 0.839 before. The gain at 0.40 V is now
0.16 dB below that at 0.30 V, and both lie within the architecture's -7.1 dB. At tt,
`signoff sim signoff/lecsam.toml gain --corner tt --samples 0 -j 1` gave -6.083 dB and 0.430 mW
(0.334 mW in the last CI run). The extra 0.1 mW goes into the larger gates on phi1, phi1b and the
share gate lines, about 0.7 pF switched every cycle.

The wider switches also took the trim step below its row, and the trim plates were enlarged
after these runs (design note on the trim step after the array switches were widened). The
gain, codes and switches figures above are from the smaller trim plates. With the larger plates
(commit a7b191b), `signoff sim signoff/lecsam.toml gain --corner slow --samples 0 -j 1
--at vcm=0.40` gave -6.318 dB and 0.338 mW (-6.161 dB and 0.341 mW with `--at vcm=0.30`), and `signoff sim signoff/lecsam.toml codes --corner
slow --samples 0 -j 1 --at vcm=0.40,0.30` gave 0.174 %FS (line gain 0.966) at 0.40 V and
0.345 %FS (line gain 0.982) at 0.30 V.

## Attempts on the sampling budget

| Attempt | Change | Sampling time constant at slow | Run |
|---|---|---|---|
| 1 | sampling NMOS 2 to 8.5 um in one finger, input mux 40 to 200 um, share switches 1 to 6 um | 0.800 ns at vcm 0.35 V, 1.003 ns at 0.40 V | switches bench on the extracted array, commit d18e257 |
| 2 | sampling NMOS 9 to 18 um in one or two fingers | 0.84 to 0.90 ns at vcm 0.40 V | switches bench on the schematic array, the netlist edited between runs (not kept) |
| 3 | input mux 200 to 400 um with those switches | within the same 0.84 to 0.90 ns at vcm 0.40 V | as attempt 2 |

Each attempt misses 0.75 ns at vcm 0.35 and 0.40 V, and the row stays listed as unmet with the
figures of attempt 1, which the circuit keeps.

## What is left

Sizing cannot reach 0.75 ns above a common mode of 0.32 V at slow, because the switches
at the top of the swing are in weak inversion and every width added loads the 200 ohm driver.
A bootstrapped sampling switch, a lower common mode, or a stronger driver would each close the
gap. The sp and sn spines still run side by side at the left edge of the array and couple 45 fF,
which costs about 18 ps.

The estimates of a code's final value from its two cycles now differ by more at slow
(settle_spread_pct 1.04 %FS in array_codes, 1.42 and 0.87 %FS in the codes runs above, against
0.154 %FS with the old switches). The worst deviations stay far inside their limit, and the
cause was not looked into.
