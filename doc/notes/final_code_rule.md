# Final trim code truncated instead of rounded

The calibration could leave almost a whole trim step of offset, although the transistor sweep
showed only about half a step.

## What was seen

Each pass of the search keeps the highest code whose level the comparator finds low, so a pass
truncates. Take the level at code k as Vm + (k - 16) steps, write t = 16 - Vm for the code that
would null the output and y for the comparator offset in steps at the output. Pass 1 (chopper
straight) gives c1 = floor(t - y), pass 2 (chopper swapped) gives c2 = ceil(t + y) - 1, and the
old rule (c1 + c2 + 1) >> 1 lands on floor(t) or ceil(t). With no comparator offset both passes
give floor(t) and so does the rule, so the residual spans -1 to 0 step. With the output at code
16 at +0.05 step and y = 0 both passes end at 15 and the final code 15 leaves -0.95 step, that is
-1.03 mV at tt with the 1.08 mV step of the sweep, over the 1 mV of cal_residual_stretch.

## Why the sweep looked symmetric

Working the two floors through, the old rule lands on ceil(t) exactly when frac(t) >=
max(frac(y), 1 - frac(y)), so the code depends on the fractional part of the comparator offset.
The mixer's own output at code 16 is nearly the same in every draw and sits about half a step
above code 15 (+0.49 mV in draw 1 at tt, -40 C, 1.08 V, against a step of 1.08 mV, so frac(t) is
about 0.55). Code 15 then leaves about -0.56 mV and code 16 about +0.5 mV, whichever the
comparator's draw picks. The truncation only set how many draws landed on code 15. A mixer
whose offset sits near a whole step would have shown residuals down to -1 step.

## What two passes can guarantee

Two passes cannot guarantee ±0.5 step when the comparator has an offset that is not a whole
number of steps. The best bound they allow is 0.75 step, plus the settling error of the decisions
and the DNL of the trim DAC.

Proof: pass 1 places t - y within an interval one step wide and pass 2 places t + y within
another, so their mean places t within an interval one step wide. Because y is unknown and can
take any value, every point of that interval is possible. Its centre moves in half steps with
c1 + c2. With no shift between the passes, the centre falls half a step between two codes
whenever c1 + c2 is odd, and the best code then lies up to 1 step from one end of the interval.
A relative shift h between the passes moves every centre by h / 2. With h = 0.5 step every centre
lies a quarter step from a code, so no residual exceeds 0.5 + 0.25 = 0.75 step. No shift does
better, because the centres form a grid of half a step, and one of any two neighbouring centres
lies at least a quarter step from the nearest code. With no comparator offset (or one of a whole
number of steps) both passes see the same threshold, and the rule below gives ±0.5 step plus
settling.

At the trim steps of the final netlist the bound is 0.835 x 1.171 mV = 0.98 mV at tt and
0.835 x 1.189 mV = 0.99 mV at fast, including 0.085 step of settling, against the 1 mV of
cal_residual_stretch. The step from code 15 to 16 is 1.467 mV at fast (design note on the trim
wire loads), so a draw whose null lies in that step and whose comparator offset has a fraction
near a quarter step can leave up to 1.1 mV. The 2 mV of cal_residual holds in every case.

## Fix

Pass 2 judges levels half a step above its trial codes. The engine raises the trim code by one
in the 1st, 2nd and 6th share before each strobe of pass 2, so the strobed level is code +
0.25 x (1 + 0.75 + 0.75^5) = code + 0.497 step with a = 0.75 (code + 0.510 at a = 0.74). The
pattern needs no new element in the trim DAC. Its lowest plate could not be halved anyway, since
it sits at the MIM area minimum. Pass 2 then gives c2 = ceil(t + y - 0.5) - 1, t lies within
one step centred three quarters of a step above (c1 + c2) / 2, and the nearest code is
(c1 + c2 + 2) >> 1, held at 31. In the case above c1 = c2 = 15 and the final code is 16,
leaving +0.05 step. Pass 1 is unchanged, so the offset bench still reads the output at code 16
in its first trial.

The residual is -0.25 to +0.75 step when c1 + c2 is even and -0.75 to +0.25 step when it is odd.
In the transistor draws, whose output at code 16 lies about half a step above code 15, the new
rule still lands on 15 or 16, so their residuals stay near ±0.5 step.

## Check

The checks below were made with the older engine testbench. The loop testbench around the
model now holds them (Calibration loop and logic bench, section Self-checking sweep).

`bash tests/logic/run_cal_tb.sh` runs the engine against a behavioural output with a = 0.75 and a
comparator whose offset reverses with the chopper. It fails when a residual exceeds 0.75 step
plus 0.085 step of settling, or 0.5 step plus settling with no comparator offset. The case above
and its mirror (-0.05 step) must end at code 16. Mixer offsets of -14.9 to +14.9 step are swept
at comparator offsets of -3.62, -0.5, -0.23, 0, +0.31, +0.5 and +2.77 steps. Every check passed.
The worst residual was 0.745 step, and 0.550 step with no comparator offset. A copy of the engine
with the old rule and no half-step pattern, compiled with the same testbench (`iverilog -g2012 -s
lecsam_cal_tb`), left residuals up to 1.058 step, failed 48 residual checks and ended the case
above at code 15.

On transistors, `signoff sim benches/cal_sweep.toml cal --corner tt --samples 2 -j 2 --out
build/eng_cal` gave:

| Draw | code1 | code2 | Final code | Residual | Cycles | CPU a draw |
|---|---|---|---|---|---|---|
| 1 | 16 | 14 | 16 | +0.5749 mV | 173 | 618 s |
| 2 | 14 | 16 | 16 | +0.5563 mV | 173 | 645 s |

Both draws put the null about half a step above code 15, so either code leaves about half a step,
as in the sweep of the old rule. A draw of the cal bench costs 213 clock cycles of transient
(208 with the old schedule, 546 s of CPU a draw at tt in the CI run with reltol 2e-3).

The whole sweep after the repairs, `make -j3 cal-sweep` on commit e05c4ef (doc/cal_sweep.md, 40
draws at each of tt, slow and fast on the extracted array), ended every draw at code 14 or 15 at
tt and fast and at code 15 at slow. Its residuals lie from -0.916 to +0.207 mV at tt, +0.005 to
+0.125 mV at slow and -0.903 to +0.293 mV at fast: no longer symmetric about zero as in the sweep
of the old rule, and inside the 1 mV of the stretch row by 0.084 mV at the worst (tt sample 10).
Why the draws at tt and fast that end at code 14 leave close to a whole step below zero was not
analysed here; the open item cal_residual_bound holds the margin.
