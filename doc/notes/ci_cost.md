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

Attempt 2 did not hold. The first trial of the search must allow a start 120 steps from its
level, which needs 26 shares instead of 16 (design note on the settling schedule), and the offset
bench now runs 91 cycles at 288 to 301 s a draw. Every wait of pass 1 is the least that meets the
settling bound, so no shorter schedule is left.

Attempt 3 keeps the figure within the bench's own spread: static_linearity at tt reads 0.0389 %FS
from 86 cycles with the extracted array, and the estimates of each two-cycle code agree within
0.024 %FS. The planted circuit fault reruns the same bench, so it gains as much again.

## Where it stands

The CI run of the commit "Hold the chopper's two mismatch rows at tt, slow and fast, and add the trim
figures with the extracted array" took 594.3 CPU-minutes in all, 81 minutes on eight cores:

| Configuration and bench | Runs | CPU-minutes |
|---|---|---|
| lecsam chopper | 120 | 90.1 |
| lecsam codes | 3 | 13.1 |
| lecsam comparator | 3 | 2.8 |
| lecsam fault unit8_polarity_line, codes | 3 | 11.6 |
| lecsam gain | 3 | 37.2 |
| lecsam logic | 1 | 0.0 |
| lecsam offset | 80 | 396.6 |
| lecsam trim | 3 | 22.4 |
| lecsam_array array_codes | 3 | 7.2 |
| lecsam_array fault array_unit8_share_track, array_codes | 3 | 7.3 |
| all benches, ngspice analysis time | | 588.2 |
| whole CI run, every process | | 594.3 |

The offset bench alone needs about 390 CPU-minutes, more than the whole budget. The gap stays
open in the list of open items (ci_cpu_budget). Closing it needs a cheaper whole circuit a
clock cycle (the array's 330 MOS and the decoder's 170 switch at every edge), or a calibration
model that carries the offset row, as the specification allows for records too long for CI.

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
