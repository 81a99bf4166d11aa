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

The decision outlasts the strobe. At slow with vcm 0.40 V the StrongARM takes 4.10 ns to
regenerate (`signoff sim benches/crossings.toml comparator --corner slow_high_vcm --samples 0`
on commit 73a921e: 4 wrong decisions, delay 4097 ps), and the strobe lasts only while phi1 is
high, about 4.1 ns at slow. When the strobe ends first, the reset pulls both StrongARM outputs
low, which is the hold state of the NOR latch, so q keeps the previous decision. The delay
grows from 2.5 ns at 0.30 V because the input pair's source sits about one PMOS threshold above
its gates, and a higher common mode leaves the 30 um pair less overdrive from the 1.08 V supply
at -40 C.

## Fix

None in the circuit. A faster decision at that corner needs more pair current, which the tail
switch and the pair's W/L set, and both also set the offset at fast, where comparator_offset_sigma
has the least margin (2.43 mV against 3 mV). The common mode must therefore stay below 0.40 V at
slow, which is stated under Ports in the README, and the case stays listed as
comparator_high_vcm. The comparator bench runs at vcm 0.40 V in `make crossings`, not in CI.
