# Settling schedule of the trim search

The engine's waits were short by one share, and two of them left a settling error of a fifth
of a step at the decision.

## What was seen

The readme and the architecture stated 16, 14, 12, 12 and 12 cycles of settling before the five
decisions of a pass. In the RTL a code set at a decision edge reaches the trim lines only after
phase 1 of the next cycle, the comparator is strobed in phase 1 and the engine reads the latch at
the following rising clock edge. A timer load of D therefore gives D + 2 edges between decisions
but only D - 1 shares of the output pair between the trim change and the strobe. The loads of
14, 12 and 12 gave 13, 11 and 11 shares, and pass 2's first trial had 15 shares after the jump
back to code 16, not 16. The first decision saw about 40 shares from the release (24 of wait and
16 of settling), as stated.

With a = 0.75 each share leaves 0.75 of the previous error, so the old schedule left 8 x 0.75^13
= 0.19 step after the 8-step change, 0.17 step after the 4-step change and 0.25 step after the
jump back to code 16 with the chopper swap.

A first cut of the derived schedule gave the first trial 16 shares and assumed the output within
6 steps of the code-16 level at release. The cal bench on transistors (`signoff sim
benches/cal_sweep.toml cal --corner tt --samples 2 -j 2`) showed the pair 61 mV off at release
and still settling at the first strobe. It read 0.98 mV there in draw 1, against 0.60 mV once
settled, an error of 0.33 step.

## Derivation

A decision is wrong only where the level lies within its settling error of the threshold, and
the pass then ends as if the threshold had moved by that error. Every decision must therefore
see an error well below the half step that the final rule resolves (design note on the
final-code rule). The bound used is 0.08 step, that is 0.1 mV at the largest allowed step of
1.2 mV, the settling share of the residual budget in the architecture.

The shares n before a decision that follows a change of D steps must meet D x 0.75^n <= 0.08:

| Decision | Change before it | Shares | Error left |
|---|---|---|---|
| pass 1, first | output at release, up to 120 steps from the code-16 level | 26 | 0.068 step |
| pass 1, 2nd to 5th | 8, 4, 2, 1 steps | 17, 14, 12, 9 | 0.060, 0.071, 0.063, 0.075 step |
| pass 2, first | jump back to code 16 (up to 16 steps) and the chopper's kick (up to 2.5 steps) | 19 | 0.078 step |
| pass 2, 2nd to 5th | 8, 4, 2, 1 steps plus the half step of the pattern | 17, 15, 12, 11 | 0.064, 0.060, 0.079, 0.063 step |

Pass 2 judges levels half a step above its trial codes, so its trials start up to half a step
further from their target. The chopper's kick is the largest move of the held outputs seen on
transistors when the chopper swapped (2.4 mV, design note on the offset readout cycle).

The first trial starts from the state at release. While rst_n is low the mixer already runs in
the calibration state (inputs on vcm, trim at code 16), but the reset may be short. The output
pair can hold about 0.13 V differential after mixing, and in the benches the DC operating point
is solved before the engine drives its reset values, so the trim lines show code 31 there and
the pair starts 115 mV off (cal bench, draw 1 at tt). At the smallest trim step of 1.097 mV,
0.13 V is 118 steps, so the first trial allows 120 steps and needs 26 shares. No length of reset
is then required beyond the two cycles of the synchroniser.

The schedule is stated once, as the localparams FIRST_SHARES, PASS1_SHARES_* and PASS2_SHARES_*
in `rtl/lecsam_cal.sv`. With the two shares of the reset synchroniser and nine decisions of two
pipeline edges each, ready rises 173 cycles after release (168 with the old schedule), and the
last decision of pass 1 is read at the 88th rising edge after release (the 96th before).

## Check

The checks below were made with the older engine testbench. The loop testbench around the
model now holds them (Calibration loop and logic bench, section Self-checking sweep).

`bash tests/logic/run_cal_tb.sh` runs the engine against a behavioural output with a = 0.75 and a
start 6 or 120 steps off the code-16 level either way, and fails when a strobe sees a level more
than 0.085 step from its settled target (0.08 step plus the 0.003 step of the half-step pattern).
The worst it found in 579 calibrations was 0.078 step, and every check passed. A copy of the engine
with PASS1_SHARES_4 cut from 14 to 12, compiled with the same testbench (`iverilog -g2012 -s
lecsam_cal_tb`), failed 581 checks and found 0.128 step, and a copy with FIRST_SHARES at 16 failed
391 checks and found 0.677 step. Each count in the table is the least n that meets D x 0.75^n <=
0.08, so no wait can be shortened without a looser bound.

## Cost of the offset bench

The offset bench needs pass 1 alone, whose last decision is read at the 88th rising edge after
release. With the release at 20 ns its transient runs 91 clock cycles (101 with the old
schedule). `signoff sim signoff/lecsam.toml offset --corner tt --samples 2 -j 2 --out
build/eng_offset` took 293, 301, 289 and 288 s of CPU a draw (draws 1 and 2 at -40 C and 85 C,
1.08 V), against 326 s a draw on average in the CI run of the old schedule. The 80 draws of
offset_before_cal therefore cost about 390 CPU-minutes. Every wait of pass 1 is already the least
that meets the settling bound, so the schedule allows no fewer cycles. The cycles could only
come down with a looser bound or a start closer to the code-16 level than 120 steps.

The same run with 16 shares in the first trial (81 cycles, 255 to 270 s a draw) read the
output at code 16 as 1.354 mV in draw 1 at 85 C, against 0.429 mV with 26 shares, because the
pair had not settled from its start.
