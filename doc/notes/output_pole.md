# Output pole below 0.75 after the switches were widened

The output pair keeps a = Cout/(Cout + 15 Ci + Ct) of its charge every cycle. The engine's waits
and the half-step pattern of its second pass are derived for a = 0.75 (design notes on the
settling schedule and on the final-code rule).

## What was seen

On commit 295df54 the codes bench fitted a settling pole (settling_pole) of 0.687 to 0.697 over
tt, slow and fast, against 0.730 before the sampling, dummy and share switches were widened.
Pass 2 holds code + 1 in shares 0, 1 and 5 before its strobe and the trial code otherwise, so it
strobes the level

    (1 - a) (1 + a + a^5) steps above the trial code

which is 0.497 step at a = 0.75 and 0.564 to 0.576 step at a = 0.697 to 0.687. The residual
bound of the final-code rule grows by the same amount.

## Cause

Each unit's capacitor node carries about 30 fF of junction and overlap from its switches, on top
of its 100 fF plate. Charge sharing sees that node as the unit, so 15 units weigh about 15 x 130 fF
against an output pair that was drawn as 45 plate values of 100 fF.

## Fix

The unit value now counts the switch capacitance on its plate. Every output plate is 28.9 um
square (1.25 pF, 9 unit values of 139 fF), against 24.6 um before, so the pair is 45 of those
unit values, about 38 % more plate. Both columns are redrawn as before, mirrored about the array
centre, and the schematic's plates match for LVS. The RTL is unchanged.

| Figure | 295df54 | Now |
|---|---|---|
| output plate | 24.6 um, 0.908 pF | 28.9 um, 1.253 pF |
| plate per side | 4.539 pF | 6.264 pF |
| extracted wiring per side | 287.4 fF (outp), 287.2 fF (outn) | 291.7 fF (outp), 291.6 fF (outn) |
| output pair per side, plates and wiring | 4.826 pF | 6.556 pF |
| array cell | 183.0 um x 193.5 um, 0.0354 mm² | 191.6 um x 193.5 um, 0.0371 mm² |

The extracted figures come from `signoff run signoff/lecsam_array.toml --only lvs,pex` on each
layout, and the wiring is the sum of the extracted capacitors on each output.

`signoff sim signoff/lecsam.toml codes --corner tt,slow,fast --samples 0 -j 3` on the redrawn
array (the circuits of commit 1e2aa9c) gave:

| Corner | settling_pole | Pass 2 level above the trial code | worst_deviation_pct |
|---|---|---|---|
| tt | 0.7502 | 0.497 step | 0.0306 |
| slow | 0.7520 | 0.494 step | 0.2423 |
| fast | 0.7474 | 0.500 step | 0.0353 |

worst_deviation_pct is taken against the ideal weights scaled by their least-squares gain.

The row output_pole (0.74 to 0.76 at every corner) holds the pole from now on. A first cut with
28.66 um plates gave 0.7474, 0.7493 and 0.7446, and the plates were enlarged by 0.8 % to centre
the pole. The trim step is the trim charge over the capacitance that the units reset each cycle,
so to first order it does not follow Cout (design note on the trim step and the array switches).

`signoff sim signoff/lecsam.toml trim --corner tt,slow,fast --samples 0 -j 3` on the same array
met every trim row, so the trim plates keep their size:

| Corner | Step | Smallest step | Largest step | DNL | Range |
|---|---|---|---|---|---|
| tt | 1.070 mV | 1.017 mV | 1.085 mV | 0.050 LSB | 16.59 mV |
| slow | 1.088 mV | 1.035 mV | 1.106 mV | 0.048 LSB | 16.86 mV |
| fast | 1.047 mV | 0.996 mV | 1.062 mV | 0.049 LSB | 16.23 mV |

`signoff sim signoff/lecsam.toml gain --corner tt --samples 0 -j 1` on the same array gave a
conversion gain of -6.159 dB and 0.466 mW, against -6.184 dB and 0.450 mW in the CI run of
commit 559198b. The pole hardly moves the gain at 500 kHz, where the recursion's loss is
(1 - a)/|1 - a e^(-j 2 pi 0.005)|, that is -0.03 dB at a = 0.69 and -0.05 dB at a = 0.75. The
gain rests on the units' share of the charge, which the output pair does not change. The rise
of 0.016 mW in power was not traced.
