# Calibration bench

The cal bench (`benches/cal_bench.py`) judges the calibration rows on every mismatch draw
without simulating the whole calibration on transistors. It measures the two parts of the
circuit that decide the search on transistors, the comparator behind its chopper and the driven
mixer, and then runs the engine's RTL in Icarus around the real-number model set up with those
figures. A draw costs about one CPU-minute, where the whole circuit's calibration costs 11 to 14.

## Steps

| Step | Deck or program | Circuit | Gives |
|---|---|---|---|
| 1 | `benches/cal_comparator.sp` | clock generator, chopper and comparator, loaded as in the circuit | thresholds on outp - outn in each chopper state, regeneration, reading window |
| 2 | `benches/cal_mixer.sp` | whole circuit without the engine (`spice/lecsam_driven.spice`), the engine's lines driven from the bench | pole, levels at code 16 under words 8 and 7, trim step, kicks of the strobe in each chopper state and of the chopper swap |
| 3 | `run_cal_loop` in `lecsam/model.py` | engine RTL in Icarus around the model | cycles, pass results, final code, residual |

Steps 1 and 2 run through the sign-off header and cells of the draw, as the model bench runs
its decks (`lecsam/decks.py`).

## The driven mixer

The mixer deck repeats the drivers of the offset bench in the same order, so every block of the
mixer keeps the draw it has in the decks of the whole circuit. Its output pair starts 24 mV
apart with its common mode 12 mV above vcm, near where it settles, and runs ten cycles:

| Cycles | Code | Strobe | Chopper | Gives |
|---|---|---|---|---|
| 0 | 16 | | straight | nothing: the first share starts from the operating point |
| 1 to 3 | 16 | | straight | pole and the levels at code 16 under words 8 and 7 |
| 4 | 0 | | straight | level at code 0 |
| 5 | 31 | | straight | level at code 31 |
| 6 | 16 | yes | straight | strobe kick, chopper straight |
| 7 | 16 | | straight | chopper swap kick, with the reading of cycle 8 |
| 8 | 16 | | swapped from the start of the cycle | pole and levels, with cycles 1 to 3 |
| 9 | 16 | yes | swapped | strobe kick, chopper swapped |

The held output is read at the strobe's place in phase 1 of every cycle. It follows

    r[k+1] = a (r[k] + s[k]) + (1 - a) L(k) + h[k+1]

where L(k) is the level of the code and word shared in cycle k, s[k] the kick of a strobe in
cycle k and h[k+1] that of a chopper swap at the start of cycle k + 1. The deck forces word 8 in
even cycles, and the decoder registers the forced word, so the shares of odd cycles take word 8.
A least-squares fit over the plain cycles at code 16 gives a, L8 and L7, and each other cycle
then gives its own unknown. Because each jump is read from one share, the levels at codes 0 and
31 depend on the pole: an error of 0.003 in a moves the mean step by about 1.2 %.

A strobe kick here is the whole step that the strobe leaves in the next reading: the
regeneration pulls the pair towards its decision (-0.107 mV after a high decision in the nominal
run at tt) and the comparator's reset at the end of phase 1 pushes it back (+0.31 mV, shared
onward), so the net kick is a few microvolts. That net step is what the model needs, since it
adds the kick to the held pair before its next share.

The chopper swap moves the pair by 1.2 to 3.6 mV as phi1 next rises (0.6 to 1.5 ns into the
cycle at tt), so the swap opens a cycle of its own with no strobe, read late in phase 1 (4 ns).
In the engine the swap comes 19 shares before the next strobe, which leaves less than 0.02 mV
of it there.

The run fails when the fit at code 16 leaves more than 20 uV rms, when the settling at code 16
or a jump spans less than 50 times the noise (the fit's residual, at least 2 uV), when the
trim lines or the strobes differ from the schedule, or when code 31 does not lie above code 0.
Nothing is clipped.

## The model's parameters

The capacitances come from the draw's netlist (`read_capacitances`). The bench then sets up the
model so that it reproduces the mixer's figures:

| Model parameter | Set from |
|---|---|
| trim plates a and b | the top bit and the four others each scaled by one factor, so that the model's jumps from code 16 to codes 0 and 31 equal the mixer's, and with them the step at the major carry from code 16 to 15 |
| output load | the mixer's pole (as `model_parameters` does with the block run's pole) |
| fixed and unit offsets | the mixer's levels at code 16 under words 8 and 7 |
| thresholds, regeneration, window | step 1 |
| kicks | step 2, since it holds the whole mixer; step 1's kicks are printed beside them |
| release level | the level at code 16 under word 8 (the state of reset) |

The calibration word weights the units' offsets differently from the 9.5 MHz word (design
note on the calibration word's offset weighting). The draws do not simulate their own units'
part of that difference, so the bench adds the corner's difference on the nominal circuit
(word_error_mv) to the loop's residual. The model's own weighting of its offsets is below a
microvolt, since the 9.5 MHz word's mean weight is 0.0007.

| Corner | word_error_mv |
|---|---|
| tt | -0.0175 |
| slow | -0.0122 |
| fast | -0.0234 |

## Figures

| Figure | Source |
|---|---|
| cycles, code1, code2, final_code | model loop |
| residual_mv | model loop plus word_error_mv (cal_residual, cal_residual_stretch) |
| loop_residual_mv, loop_level16_mv, loop_failures | model loop |
| loop_trim_scale_top, loop_trim_scale_low, loop_unit_offset_mv, loop_fixed_offset_mv | model parameters of the draw |
| word_error_mv | transistors, nominal circuit of the corner, weighting bench |
| mixer_pole, mixer_level16_mv, mixer_level16_force8_mv, mixer_level16_force7_mv, mixer_step_mv | transistors, step 2 |
| mixer_kick_strobe_0_mv, mixer_kick_strobe_1_mv, mixer_kick_chop_mv, mixer_strobe_0_decision, mixer_strobe_1_decision, mixer_noise_mv | transistors, step 2 |
| comparator_threshold_0_mv, comparator_threshold_1_mv, comparator_decision_1mv_ns, comparator_decision_tau_ns, comparator_window_ns, comparator_kick_strobe_0_mv, comparator_kick_strobe_1_mv, comparator_kick_chop_mv | transistors, step 1 |
| comparator_offset_mv, comparator_residue_mv | transistors, step 1 (comparator_offset_sigma, chopper_residue) |
| mixer_cpu_s, comparator_cpu_s, loop_cpu_s | CPU time of each step |

ngspice assigns mismatch in instance order. The mixer deck holds the whole circuit's instances
in their order, so its blocks carry the whole circuit's draw n. The comparator deck holds fewer
instances, so its comparator and chopper are a fair sample of the population but not those of
the whole circuit's draw n. A draw of the cal bench therefore pairs two independent samples.

## Nominal calibration

The cal_nominal bench (`benches/cal_nominal.py`) runs the whole circuit's calibration with the
engine in d_cosim (`benches/cal.sp`, read by `benches/calibration_post.py`) on the nominal
circuit, and then steps 1 to 3 on the same circuit. Its rows ask for the transistor run within
300 cycles and ±2 mV, for the same pass results and final code in both (code_mismatches = 0),
and for the two residuals within 0.3 mV of each other.

## Results

These runs were made on this branch from the commit "Cal bench: the decoder registers the
forced word" on, whose later commits change no figure. They are `signoff sim` runs, not a CI run.

`signoff sim signoff/lecsam.toml cal_nominal --corner CORNER`, one corner at a time:

| Figure | tt | slow | fast |
|---|---|---|---|
| transistor_cycles and model_cycles | 173, 173 | 173, 173 | 173, 173 |
| transistor code1, code2, final code | 14, 14, 15 | 15, 14, 15 | 14, 14, 15 |
| model code1, code2, final code | 14, 14, 15 | 15, 14, 15 | 14, 14, 15 |
| transistor_residual_mv | +0.0654 | -0.0290 | +0.1607 |
| model_residual_mv (loop, word error) | +0.0596 (+0.0771, -0.0175) | -0.0264 (-0.0142, -0.0122) | +0.1482 (+0.1716, -0.0234) |
| residual_difference_mv | -0.0058 | +0.0026 | -0.0125 |
| CPU seconds: transistor run, mixer, comparator | 641.9, 34.5, 10.8 | 653.2, 44.1, 12.7 | 628.7, 32.1, 10.4 |

`signoff sim signoff/lecsam.toml cal --corner tt --samples 10 -j 1`, and `--samples 3` at slow
and fast: every draw took 173 cycles and released code 15, and the residuals were

| Corner | Draws | residual_mv | comparator_offset_mv, sigma | CPU seconds a draw |
|---|---|---|---|---|
| tt | 1 to 10 | -0.1855 to +0.2483 | 1.03 | 41.2 to 50.4 |
| slow | 1 to 3 | -0.1270 to -0.0671 | 1.44 | 45.7 to 56.6 |
| fast | 1 to 3 | -0.0604 to +0.2485 | 1.13 | 45.1 to 48.6 |

Of each draw's CPU time the mixer deck took 30 to 44 s, the comparator deck 10 to 13 s and the
loop less than 0.2 s. The 40 draws at each corner have not been run.
