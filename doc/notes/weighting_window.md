# Weighting bench read before the pair had settled

The weighting bench read the output under the alternating calibration word as its mean over
cycles 22 to 30. The pair was still settling there from its state at release, so the mean read
high and the error read low.

## What was seen

`signoff sim benches/weighting.toml weighting --corner CORNER --samples 0` on the present
circuit gave error_mv of -0.0651 mV at tt, -0.0116 mV at slow and -0.3004 mV at fast. The held
output at release (cycle 0) was 64.8 mV at tt, -0.14 mV at slow and 415.2 mV at fast, and at
fast it still fell from 1.89 mV to 1.27 mV across the window (cycles 22 to 30, even cycles).

## Cause

The run starts from the operating point, where nothing sets the held pair's differential
level, and holds reset for two cycles only. With a pole of 0.75, 415 mV decays to 0.5 mV only
after 24 shares, and the window began at cycle 22. The same start leaves the mean of -0.066 mV
in the design note on the calibration word's offset weighting in doubt, since those draws
started from the same operating point at tt.

## Fix

`benches/weighting_post.py` now takes the alternating level as the final value of a settling
fit (first order with the alternating ripple) to the mean of each of cycles 14 to 29, and fails
when the fit leaves more than 20 uV rms. The mixing window, from cycle 46, was already settled.

## Run

The waveforms of the three runs above, read again:

| Corner | error_mv, window mean | error_mv, settled fit | fit residual |
|---|---|---|---|
| tt | -0.0651 | -0.0175 | 0.12 uV |
| slow | -0.0116 | -0.0122 | 0.01 uV |
| fast | -0.3004 | -0.0234 | 0.10 uV |

The 40 draws of `make weighting` have not been run again with the fix.
