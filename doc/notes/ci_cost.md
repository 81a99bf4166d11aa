# CI over its CPU budget

CI must finish within 240 CPU-minutes, so that it also passes on a machine with two cores. The
CI run of the commit "Run the calibration rows' 120 transistor draws from make cal-sweep instead
of CI" spent about 600 CPU-minutes in its benches, by the analysis times in its logs:

| Bench | Runs | CPU-minutes |
|---|---|---|
| offset | 80 draws of 101 cycles | 435 |
| codes, and the planted fault that reruns it | 3 + 3 runs of 331 cycles | 100 |
| gain | 3 runs of 231 cycles | 40 |
| trim | 3 | 20 |
| chopper, comparator, logic | 40 + 2 + 1 | 11 |

Cause: a whole-circuit run costs 2.1 to 2.8 s of CPU a clock cycle (design note on simulator
speed), and the row offset_before_cal asks for 80 whole-circuit runs of the calibration's first
pass. Since then the review of the first cut added 80 chopper draws (tt and fast) and the drawn
array's configuration, and the settling schedule lengthened the first pass.

## Attempts

Every attempt keeps each row, sample and corner, and cuts clock cycles in a bench.

| Attempt | Change | Cycles a run | CPU a run at tt | Run |
|---|---|---|---|---|
| 1 | codes bench: six cycles a sign and code instead of ten | 331 to 203 | 979 s to 640 s | `signoff sim signoff/lecsam.toml codes --corner tt -j 1` on the commit "Read each static code from six cycles a sign" |
| 2 | offset bench: waits derived from the settling bound and strobes only in decision cycles | 101 to 81 | 326 s to 255 to 270 s | `signoff sim signoff/lecsam.toml offset --corner tt --samples 2 -j 2`, engine with a first wait of 16 shares |
| 3 | codes bench: two cycles a code, read with the settling pole of its two long segments | 203 to 86 | 640 s to 221 s | `signoff sim signoff/lecsam.toml codes --corner tt -j 1` on the commit "Step the codes bench's input in phase 1" |
| 4 | offset bench: the engine's pins driven from the bench, the settled level at code 16 and one trim ramp in place of pass 1 of the search | 91 to 35 | 340 s to 138 and 144 s, side by side | the decks of `signoff sim signoff/lecsam.toml offset --corner tt --at vdd=1.08 --at temp=-40,85 --samples 3` on commits 6855dfd and 4185de4, run again with `ngspice -b` beside each other |
| 5 | offset bench: seven settling shares, a lift of three shares and the ramp from code 22 | 35 to 33 | 115 to 144 s, two runs at a time | `signoff sim signoff/lecsam.toml offset --corner tt --at vdd=1.08 --at temp=-40,85 --samples 3 -j 2` on commit 6515d90 |
| 6 | trim bench: each code fitted from five shares instead of eight | 277 to 181 | 559 and 587 s to 439 and 445 s at tt and fast, on a shared machine | `signoff sim signoff/lecsam.toml trim --corner tt,slow,fast --samples 0` on commits 052dfba (eight shares, tt and fast) and 7cde680 (five shares) |
| 7 | chopper bench: coarse ramp over ±12 mV instead of ±18 mV, fine ramps in 16 steps of 125 uV instead of 32 of 62.5 uV | 106 to 62 | 45 s to 28 s at tt; 40 to 43 s to 22 to 24 s at fast, four runs at a time | `signoff sim signoff/lecsam.toml chopper --corner tt --samples 0 -j 1` and `--corner fast --samples 4 -j 4` on commit d0b4d19 (old ramps) and on the same commit with the new ramps |

Attempt 2 did not hold. The first trial of the search must allow a start 120 steps from its
level, which needs 26 shares instead of 16 (design note on the settling schedule), and the offset
bench now runs 91 cycles at 288 to 301 s a draw. Every wait of pass 1 is the least that meets the
settling bound, so no shorter schedule is left.

Attempt 3 keeps the figure within the bench's own spread: static_linearity at tt reads 0.0389 %FS
(against the ideal weights scaled by their least-squares gain) from 86 cycles with the extracted
array, and the estimates of each two-cycle code agree within 0.024 %FS. The planted circuit
fault reruns the same bench, so it gains as much again.

Attempt 7 moves the chopper's figures by less than one fine step (62.5 uV): at fast, draws 1 to
4 gave offsets of -1.283, 0.230, 0.719 and 2.905 mV with the old ramps and -1.280, 0.244, 0.751
and 2.924 mV with the new, and residues of -0.036, -0.004, 0.011 and -0.040 mV against -0.036,
-0.005, 0.010 and -0.009 mV. The coarse range of ±12 mV is twice the largest offset of the
120 draws in the CI run of commit 9a3443f (5.94 mV, at fast, where the sigma is 2.43 mV); a draw
outside it stops the run, which fails the rows.

Attempt 6 keeps every trim figure within 0.004 mV of the eight-share bench at tt, slow and fast
(step 1.0638, 1.0921 and 1.0214 mV, DNL 0.049, 0.050 and 0.049 LSB, range 16.488, 16.928 and
15.831 mV, against the CI run of commit b57fa45).

Attempts 4 and 5 read the same figure as pass 1 of the search, the output at code 16 less the
comparator's threshold, without waiting for settled trials. The deck instantiates the blocks of
the whole circuit without the engine (`spice/lecsam_driven.spice`). It keeps the engine's kit
inverters and input loads in their order, so every block gets the same mismatch draw as in the
whole circuit, and sources with the engine's timing and 70 ps edges drive those inverters. The
output pair starts at its common mode of 0.343 V. The level at code 16 is fitted to a
first-order settling with the calibration word's ripple over the idle shares, and the threshold
is bracketed by the comparator's decisions against its input at each strobe of a ramp that falls
about one trim step a cycle. Both are read where strobeb falls, before the comparator's kick
(design note on offset levels read after the comparator's kick). The bench fails when the ramp
does not bracket the threshold, when the bracket is wider than 2.4 mV or when the settling fit
leaves more than 0.02 mV rms.

The ramp brackets totals from about 8 steps below zero to 12 steps above (-8.5 to +12.7 mV at
the 1.06 mV step of these runs), about 10 mV either way from the systematic total of +2 mV. The
80 draws of the CI run of 66a5d50 lay between -1.95 and +4.11 mV. A draw outside the window fails
for want of a bracket, so the window must be widened, at about one cycle a step, before totals
come near it.

On the same six draws the new figure agrees with the search-based bench. The level at code 16
lies 0.013 to 0.023 mV below that bench's idle level read at the same place in the cycle, and the
two brackets of the threshold overlap in every draw. The totals differ from the search's, as
printed, by -0.80 to +0.21 mV. That is within the bracket quantization of the two benches, up to
half a step each (about 1.1 mV together), plus the kick that the old bench read at 2 ns. Draw 2
at -40 C shows the largest difference: the threshold lies in the 0.28 mV that both brackets
share, at one end of either.

| Draw | Search, total as printed | Search at the strobe, level at 16 | bracket | total | Ramp, level at 16 | bracket | total | Bracket in common |
|---|---|---|---|---|---|---|---|---|
| -40 C, 1 | 1.612 | 1.079 | -1.022 to 0.058 | 1.561 | 1.057 | -1.299 to -0.229 | 1.821 | -1.022 to -0.229 |
| -40 C, 2 | 2.609 | 1.125 | -1.902 to -0.949 | 2.550 | 1.104 | -1.228 to -0.174 | 1.805 | -1.228 to -0.949 |
| -40 C, 3 | 1.687 | 1.208 | -0.977 to 0.107 | 1.643 | 1.191 | -1.209 to -0.152 | 1.871 | -0.977 to -0.152 |
| 85 C, 1 | 2.835 | 1.101 | -1.938 to -1.007 | 2.573 | 1.082 | -2.346 to -1.285 | 2.897 | -1.938 to -1.285 |
| 85 C, 2 | 2.738 | 1.128 | -1.903 to -0.947 | 2.554 | 1.105 | -2.301 to -1.231 | 2.871 | -1.903 to -1.231 |
| 85 C, 3 | 2.859 | 1.216 | -1.875 to -0.966 | 2.637 | 1.203 | -2.269 to -1.203 | 2.939 | -1.875 to -1.203 |

Search: `signoff sim signoff/lecsam.toml offset --corner tt --at vdd=1.08 --at temp=-40,85 --samples
3 -j 2` on commit 6855dfd; its post script needed scipy, which was installed afterwards, and was
run again by hand on the same waveforms. Ramp: the run of attempt 5. Every figure in mV.

On the nominal circuit at tt (1.2 V, 27 C) the ramp bench (`signoff sim signoff/lecsam.toml
offset --corner tt --samples 0 -j 1` on commit 6c5e961, 137 s of CPU) reads a level at code 16
of 1.222 mV, a threshold bracket of -0.117 to +0.942 mV and a total of 0.810 mV. Pass 1 of the
engine on the same circuit (the cal_nominal run) shows 1.248 mV in its last idle cycle at the
same place, a bracket of -1.360 to +0.728 mV, and prints 1.976 mV as pre_offset_mv, which reads
its level at 2 ns, 0.41 mV after the kick. The brackets overlap.

CPU time follows the load on the machine, so only runs made side by side compare. In attempt 4
the search-based deck of draw 1 at -40 C and the ramp decks of draws 1 and 2, one after the
other, ran beside each other on a machine that four workers shared: 340.3 s against 143.9 and
138.3 s, that is 3.74 s a cycle against 4.0 s, the strobe in every ramp cycle costing about 8 %
more a cycle. The six draws of attempt 5, two at a time on the same shared machine, took 115 to
144 s, 125.5 s on average, which gives about 167 CPU-minutes for 80 draws at that load.

## Where it stands

The CI run of commit f21c364, "State how static_linearity and array_linearity are read", in a
fresh clone with an empty HOME on a machine that ran nothing else, took 564.2 CPU-minutes and
100 minutes on eight cores, and exited 0, over the 500 CPU-minutes of CI. Its decks and circuits
are those of c0bd401 and it gave the same figures, yet the logic bench took as long, the
comparator 7 % more, the flow 10 %, the cal bench 13 % and the other benches 26 to 39 %. The codes
bench at tt took 312.7 CPU-seconds within that run and 286.8 run alone afterwards on the same
commit, so contention between the runs accounts for a part of the rise only; the rest was not
traced. No bench was cut under this run, and the item stays on the list of open items
(ci_cpu_budget).

The CI run of commit c0bd401, with the cal bench, in a fresh clone with an empty HOME on a
machine that ran nothing else, took 441.5 CPU-minutes and 78 minutes on eight cores, and exited
0. The cal bench took 94.7 CPU-minutes for its 120 draws and the nominal calibrations at three
corners 31.8, while the chopper bench (76.5) and the single nominal calibration at tt (11.3) left
CI. The benches that did not change took 8 to 12 % less than in the run of eec6792 below, so the
two runs differ by the machine as well. The README's Cost section gives the table. The gap to the
240 CPU-minutes of a two-core machine is 202.

The CI run of commit eec6792 ("Design review rows of the repaired array"), in a fresh clone with
an empty HOME on a machine that ran nothing else, took 446.3 CPU-minutes and 74 minutes on eight
cores, and exited 0. It adds the model bench and its fault (44.2 and 38.6 CPU-minutes, each run
about 2 minutes of block run and 12 of transistor gain) and the flow (2.2) to the decks below.
The chopper bench rose from 47.8 to 76.5 CPU-minutes with its 0.05 ns step cap and fine ramps
over ±1.5 mV (design note on the comparator at a common mode of 0.40 V), and the offset bench
took 153.5 for 34 cycles a draw. The budget of CI is now 500 CPU-minutes, which this run meets
with 54 to spare, and the next addition is the calibration bench, expected at about 80. The README's
Cost section gives the table. The gap to the 240 CPU-minutes of a two-core machine is 206.

The earlier runs, before the model and the flow:


The CI run of commit 9a3443f ("Chopper bench: coarse ramp over ±12 mV and fine ramps in 16
steps of 125 uV"), in a fresh clone with an empty HOME on a machine that ran nothing else, took
340.2 CPU-minutes in all and 58 minutes on eight cores, and exited 0:

| Configuration and bench | Runs | CPU-minutes |
|---|---|---|
| lecsam cal_nominal | 1 | 11.1 |
| lecsam chopper | 120 | 53.1 |
| lecsam codes | 3 | 14.9 |
| lecsam comparator | 3 | 2.1 |
| lecsam fault unit8_polarity_line, codes | 3 | 12.0 |
| lecsam gain | 3 | 40.4 |
| lecsam logic | 1 | 0.0 |
| lecsam offset | 80 | 165.6 |
| lecsam ripple | 1 | 5.9 |
| lecsam switches | 3 | 0.6 |
| lecsam trim | 3 | 17.5 |
| lecsam_array array_codes | 3 | 7.1 |
| lecsam_array fault array_unit8_share_track, array_codes | 3 | 7.4 |
| all benches | | 337.6 |
| whole CI run, every process | | 340.2 |

The CI run of commit 559198b, which holds the ripple rows at tt, slow and fast, gave the same
figures in 316.1 CPU-minutes and 61 minutes, with the offset bench at 146.3 and the three ripple
runs at 16.6 CPU-minutes. It shared the machine with layout runs that held up to two cores. The
two runs show that the same decks vary by about 10 % in CPU time from run to run.

Both met the 400 CPU-minutes that CI then had. The run of 559198b leaves about 84 for the model, its fault
and the flow, against the 75 that they are expected to need, and meets the 330 aimed at; the
run of 9a3443f, with two ripple runs fewer, would not, so the margin is within the spread of
the machine. The offset bench (1.83 and 2.07 CPU-minutes a draw) is close to its aim of 160.
Both runs are 76 to 100 CPU-minutes over the 240 that a machine with two cores would need. Closing that gap needs a cheaper whole circuit a
clock cycle (the array's 330 MOS and the decoder's 170 switch at every edge), or a calibration
model that carries the offset row, as the specification allows for records too long for CI. The
gap stays open in the list of open items (ci_cpu_budget).

## The per-bench figures are elapsed time

The CI run of commit d20dc27, "Run the sweeps' corners and benches as make targets of their
own", shared the eight cores with `make cal-sweep` at nice 10 and took 143 minutes. Its whole
run took 549.2 CPU-minutes by the shell's account, while the per-bench report summed 1089.9
minutes (offset 774.8, chopper 144.7, gain 70.3, trim 48.2, codes 25.1, the codes fault 11.9,
comparator 3.8, array_codes 5.8 and its fault 5.3), twice the figures of the previous run for the
same decks.

Cause: `benches/cpu_report.py` sums ngspice's "Total analysis time", and this ngspice counts it
as elapsed time. `tests/cases/analysis_time.sp`, run on a core that a busy loop also held,
printed an analysis time of 102.4 s and an elapsed time of 102.4 s, while `/usr/bin/time` gave
32.5 s user and 18.8 s system. On a machine that runs nothing else the two agree, which is why the
previous runs' tables held.

Fix: every deck ends with `shell sh $ROOT/benches/cpu_time.sh`, which walks up from the shell
to the ngspice process and prints its user and system time from /proc ("CPU time of this run
(seconds) = ..."); the logic bench's script prints that of the compiler and simulator it started,
and `benches/cpu_report.py` sums these figures and no longer reads the analysis time.
`tests/test_cpu_report.py` runs the script under ngspice on a small deck. On a single comparator
run at tt that shared the machine with the calibration sweep (`signoff sim signoff/lecsam.toml
comparator --corner tt --samples 0`), the deck printed 36.9 s of CPU against 42.7 s of analysis
time and 38.1 s of user and system time for the whole `signoff sim` command. The first CI run with
the fix, of commit 66a5d50 ("Print each run's own CPU time at the end of every deck"), shared the
machine with `make -j3 cal-sweep` and summed 580.1 CPU-minutes by bench against 583.6 for the
whole run by the shell's account; the README's Cost section gives its table.
