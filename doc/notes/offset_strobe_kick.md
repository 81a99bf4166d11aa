# Offset levels read after the comparator's kick

The offset bench of the whole circuit read each trial's level 2 ns into phase 1 of the strobed
cycle. By then the comparator has decided, and its kick has moved the held output pair, so the
levels it bracketed were not the inputs the comparator decided on.

## What was seen

On draw 1 at -40 C of the search-based bench (`signoff sim signoff/lecsam.toml offset --corner
tt --at vdd=1.08 --at temp=-40,85 --samples 3 -j 2` on commit 6855dfd), the differential output
at code 16 was 1.090 mV 1.0 ns after the clk source's edge and 1.049 mV from 1.5 ns on in the idle
cycles. In the first strobed cycle, decided high, it read 1.145 mV at 2 ns. In the second, decided
low, it was -7.364 mV at 1.0 ns, -7.730 mV at 2 ns and -7.153 mV at 4.5 ns. The common mode rose
by 6 to 9 mV while the comparator was strobed and was back at the next share. At tt and 1.2 V the
kick is larger: in the nominal cal_nominal run (`signoff sim signoff/lecsam.toml cal_nominal
--corner tt -j 1` on commit 4185de4) the held pair read 1.248 mV at 0.8 ns in the idle cycle
before the first strobe and 1.660 mV at 2 ns in the strobed cycle, decided high.

## Cause

The strobe starts where phi1 rises, about 1.0 ns after the clk source's edge at tt and 1.08 V.
The StrongARM resolves within about 1.5 ns, and its regeneration couples back through the input
pair's gate capacitance and the chopper onto the held pair. The kick depends on the decision
(+0.1 mV after a high decision and -0.37 mV after a low one on this draw), so a level read at
2 ns widens the bracket and moves both the level at code 16 and the threshold.

## Fix

The offset bench now reads every level at the strobe itself, where strobeb falls, and the
settled level of the idle cycles at the same place in the cycle (strobe_delay_ns, 1.00 to 1.03
ns at 1.08 V in the runs below, 0.81 ns at 1.2 V). The cal bench still prints pre_offset_mv from
the 2 ns reading, as a reference figure that no row judges, so it reads high by about the kick.

## Run

The waveforms of the run above, read again at the strobe delay of the new bench, give the totals
below. The shift lies between -0.26 and -0.04 mV and stays within the bench's half step.

| Draw | total_mv read at 2 ns | total_mv read at the strobe |
|---|---|---|
| -40 C, 1 | 1.612 | 1.561 |
| -40 C, 2 | 2.609 | 2.550 |
| -40 C, 3 | 1.687 | 1.643 |
| 85 C, 1 | 2.835 | 2.573 |
| 85 C, 2 | 2.738 | 2.554 |
| 85 C, 3 | 2.859 | 2.637 |
