# Trim step too small after the array switches were widened

The trim step is the charge of the trim plates divided by the capacitance that the units reset
to vcm every cycle. That capacitance includes every junction and channel on a unit's capacitor
node, so the wider sampling, dummy and share switches (design note on the starved switches) also
move the trim step.

## What was seen

`signoff sim signoff/lecsam.toml trim --corner tt,slow --samples 0 -j 2` on commit 0e3d50b, with
the trim plates at 1.14 um by 1.145 um:

| Corner | Step | Smallest step | Range |
|---|---|---|---|
| tt | 0.872 mV | 0.818 mV | 13.51 mV |
| slow | 0.892 mV | 0.837 mV | 13.82 mV |

Both miss trim_step (1.0 to 1.2 mV) and trim_range (at least 15.5 mV). The last CI run gave
1.063 mV and 1.068 mV.

## Cause

The step fell by a factor of 1.22, so each unit's reset capacitance grew by about 30 fF, close
to the junction and channel load that the wider switches put on the capacitor node.

## Fix

Every trim plate is 1.32 um square, about 2.8 fF against 2.1 fF, which raises the plate node
with its switches and wire by about 1.25 times. Every bit is still a repeat of the LSB plate.
The trim capacitance on each output grows by about a quarter, which takes about 0.1 dB more
from the conversion gain.

`signoff sim signoff/lecsam.toml trim --corner tt,slow,fast --samples 0 -j 2` on commit a7b191b
met every trim row:

| Corner | Step | Smallest step | Largest step | DNL | Range |
|---|---|---|---|---|---|
| tt | 1.066 mV | 1.012 mV | 1.081 mV | 0.051 LSB | 16.52 mV |
| slow | 1.091 mV | 1.037 mV | 1.106 mV | 0.050 LSB | 16.92 mV |
| fast | 1.041 mV | 0.988 mV | 1.500 mV | 0.441 LSB | 16.14 mV |

The DNL at fast comes from the step from code 15 to 16, as before (0.132 LSB in the last CI run),
and now leaves less than 0.06 LSB to the 0.5 LSB of trim_dnl. The step is proportional to vcm,
so the window of trim_step holds only from about 0.33 V to 0.38 V of common mode by proportion
(not run with these plates; at slow with the smaller plates the step was 0.765 mV at vcm 0.30 V
and 1.015 mV at 0.40 V).
