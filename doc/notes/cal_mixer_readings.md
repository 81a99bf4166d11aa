# Mixer deck readings after the chopper swap and the first share

The first cut of the mixer deck swapped the chopper at the start of the strobed cycle and fitted
the pole and levels from the first four shares. Both gave wrong figures without failing.

## What was seen

In the nominal run at tt (`signoff sim signoff/lecsam.toml cal --corner tt --samples 0`), the
strobe kick in chopper state 1 came out at -2.14 mV, against 0.02 mV in state 0. The waveform
showed the pair falling by 2.8 mV between 0.6 and 1.5 ns into the first swapped cycle whether it
was strobed or not, and no such step in the next swapped cycle. The fit of the first four shares
left 5 uV rms at tt, 16 uV at slow and 15 uV at fast, against a limit of 20 uV, and gave a pole of
0.7531 at tt where the codes bench fits 0.7502.

## Cause

The swap moves the pair once, as phi1 next rises, by 1.2 mV at slow to 3.6 mV at fast. The
reading at the strobe caught it halfway, and the rest was taken for the strobe's kick. The first
share starts from the operating point, and it alone fell 13 to 27 uV off the recursion that the
later shares follow within 2.5 uV.

## Fix

The swap opens a cycle of its own with no strobe, read late in phase 1 (4 ns), and the strobe in
state 1 comes in the cycle after it. The first share gives no figure, and the swapped idle cycle
joins the fit of the pole and levels. The deck runs ten cycles instead of nine.

## Run

The same command at tt, slow and fast with the fix:

| Figure | tt | slow | fast | Reference |
|---|---|---|---|---|
| mixer_pole | 0.7509 | 0.7524 | 0.7481 | codes bench 0.7502, 0.7520, 0.7474 |
| mixer_step_mv | 1.0702 | 1.0840 | 1.0487 | trim bench 1.0701, 1.0876, 1.0473 |
| mixer_level16_mv | 1.1014 | 1.0132 | 1.1728 | 1.100 at tt, settling fit of the cal deck before its first strobe; 1.014 and 1.182 at slow and fast, weighting bench |
| mixer_kick_strobe_1_mv | -0.0045 | 0.0008 | 0.0016 | |
| mixer_kick_chop_mv | -2.819 | -1.173 | -3.555 | |
| mixer_noise_mv | 0.0020 | 0.0020 | 0.0020 | the floor |
