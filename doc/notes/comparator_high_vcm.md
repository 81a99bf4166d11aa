# Comparator decisions at a common mode of 0.40 V

The PMOS-input StrongARM takes its inputs from the held output pair, whose common mode follows
vcm. While the range of vcm for the switches was checked, the comparator bench was also run
with the common mode moved.

## What was seen

`signoff sim signoff/lecsam.toml comparator --corner slow --samples 0 -j 2 --at vcm=0.30,0.40`
on commit 0e3d50b:

| vcm | Wrong decisions at ±0.5 mV | Delay |
|---|---|---|
| 0.30 V | 0 | 2543 ps |
| 0.40 V | 4 | 4126 ps |

At vcm 0.35 V the same commit makes no wrong decision at tt, slow or fast (delays 1540, 2860 and
1070 ps, `signoff sim signoff/lecsam.toml comparator --corner tt,slow,fast --samples 0 -j 1` on
commit a7b191b). The commit before the switch work (6855dfd) makes 12 wrong decisions at slow
and vcm 0.40 V with a delay of 4291 ps, so the switch work did not cause it.

## Cause

Not analysed. The delay grows from 2.5 ns to 4.1 ns between 0.30 V and 0.40 V, which points to
the input pair: its source sits about one PMOS threshold above the inputs, so a higher common
mode leaves it less overdrive at slow.

## Fix

None yet. The comparator limits the common mode at slow to below 0.40 V, and its bench does not
run at other common modes in CI.
