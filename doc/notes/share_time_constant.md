# Share time constant read from noise

The switches bench holds the output pair 140 mV above vcm (and outn as far below) while the
units sample vcm in cycle 0, so their first share starts from a large error near the top of the
swing. The row share_time_constant reads how fast that share settles.

## What was seen

`signoff sim signoff/lecsam.toml switches --corner tt --samples 2` on commit 295df54 printed
share_tau_ns of 0.418 at vcm 0.35 V, -0.078 at vcm 0.40 V and 1.039 on draw 1, against 0.185 at
slow. A negative time constant, and a slow corner faster than tt, cannot be a settling.

## Cause

The bench took the area under the error (held output less the unit's plate) from 0.5 ns after
phi2b fell, divided by the drop of the error across 3 ns. The share gate rises with phi2b, and at
tt the share was over before that window opened: of a step of about 130 mV, 0.6 to 0.9 mV was
left at its start at vcm 0.35 V and 3 to 4 mV at 0.40 V, and nothing at its end. What the window
held was the tail of the charge kicks and the settled floor, so the area method divided noise by
noise. At slow the gate rises later and about 100 mV was still left at the window's start, so
slow read a plausible figure while tt did not.

## Fix

The share is now timed from the share gate's own edge. `benches/switches.sp` writes phi1, outp,
the plates and the gs lines of units 1 and 8, and `benches/switches_post.py` reads, for each unit:

- the instant that gs rises through 0.6 V, the gate level where the share NMOS starts to conduct
  near the top of the swing, and the error there (about 126 to 130 mV);
- the time from that instant until the error has fallen to 1/e of its start.

It prints the larger of the two units. The reading fails, with no figure and a non-zero exit,
when the error at the edge is under 20 mV, or when it has not fallen under a tenth of its start
by the end of the share, because the 1/e point could then lie within the floor (under 0.5 mV
here at the end of a share). The tests in `tests/test_measure.py` give known exponentials from 140 mV (read to 1 %)
and from 5 mV (refused), an edge taken 0.2 ns early (read as twice the time constant), a share
that has not settled, the worst of two units in both orders, and garbled waveforms.

`signoff sim signoff/lecsam.toml switches --corner tt,slow,fast --samples 0 -j 3` on commit
1e2aa9c gave, in ns:

| vcm | tt | slow | fast |
|---|---|---|---|
| 0.30 V | 0.133 | 0.282 | 0.079 |
| 0.35 V | 0.155 | 0.376 | 0.089 |
| 0.40 V | 0.181 | 0.591 | 0.100 |

Slow is the slowest corner, as it must be. At slow and vcm 0.40 V the share misses the row's
0.5 ns. That share ends at 0.508 V, where a 6 um share switch at 1.08 V has little overdrive, and
a fit of the error's logarithm between 30 % and 3 % of its start gives 0.56 ns, so the miss is
the switch's own resistance and not the rise of its gate (0.15 ns from 0.6 V to 90 % of vdd). At
vcm 0.35 V the same fit gives 0.21 ns. The sampling switch misses its row at the same point for
the same reason (design note on the starved switches).

The deck's step cap is 0.02 ns, against 0.1 ns before, so that the 1/e point falls between close
time points, and its record runs to 26 ns to hold three falls of the share gates (design note on
the share gates at fast). A run now takes 15 to 20 s of CPU, about twice as long. The sampling
time constant, read as before, moved with the finer steps to 0.738, 0.810 and 1.019 ns at slow
and vcm 0.30, 0.35 and 0.40 V, against 0.732, 0.803 and 1.007 ns in the CI run of commit
559198b.
