# Offset readout one cycle late

The first CI run with the tighter time-step control stopped the `offset` bench of draw 23
(tt, -40 C, 1.08 V) with "decisions are not monotonic in the output level (2.701 mV decided low,
1.433 mV decided high)".

Cause: the readout took each trial's level and decision from the last cycle in which the trim
lines showed the trial's code. The engine reads its decision one cycle earlier, at the edge that
opens that last cycle, from the strobe of the cycle before, and the new code reaches the trim
lines only after phase 1 of the following cycle. In the last trial of pass 1 the engine swaps
the chopper at that same edge, and the chopper's switching moved the held outputs of draw 23 by
-2.4 mV inside that last cycle, so the level read there was wrong. In the other draws the same
error shifted the bracket without stopping the run: draw 1 read 5.4362 mV, and 4.9666 mV with
the fix. The word alternates between 8 and 7 every cycle as well, so a level read one cycle off
also sat on the other half of the ripple.

Fix: `benches/calibration_post.py` reads each trial's level in phase 1 of the cycle whose strobe
the engine used, and the comparator's latch just before the edge at which the engine reads it.
The docstring of the trial finder in the measurement module says when the engine reads.

Run: the post script run again on the waveforms of that CI run (draws 1 and 23) and of the
nominal `signoff sim signoff/lecsam.toml cal --corner tt --samples 0` and `--corner slow` runs:
draw 23 now reads -2.7440 mV with a bracket of 1.1076 mV; the nominal cal at tt keeps code1 15,
code2 15, 168 cycles and a residual of -0.4916 mV.
