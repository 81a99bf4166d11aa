# Calibration rows too long for CI on transistors

The calibration rows (cal_cycles and cal_residual) take 40 mismatch draws at each of tt, slow and
fast, and each draw is a whole-circuit transient of 208 clock cycles. The CI run of 2026-12-24
(commit "Read each calibration trial in the cycle whose strobe the engine used", reltol 2e-3)
took 546 s, 446 s and 447 s of CPU a draw at tt, slow and fast. At the present reltol of 1e-3,
about 1.2 times more, the 120 draws cost about 1150 CPU-minutes, that is 144 minutes of 8
cores. That alone is more than the 100 minutes CI must stay within, and more than the two hours
after which a CI run is stopped. The next submission, which still held the cal bench, did not
finish within those two hours.

Cause: the cost table of the architecture assumed 1 s of CPU a clock cycle. The circuit costs
2.1 to 2.8 s. A profile of the cal deck of draw 1 at tt, cut to 150 ns and run alone with
`rusage all` and `perf record`, spent 89% of its analysis time loading the devices, and 57% of
all CPU samples in the PSP model's evaluation. The same deck cut to 400 ns took 145 time points
a clock cycle from 200 ns on, most of them within 1.5 ns of a clock edge. Over the first 150 ns
it needed 4.7 Newton iterations an accepted time point, and 547 of its 2648 time points (21%)
were rejected. The cost therefore lies in the transistor edges of each cycle and not in the
solver.

Attempts to make the whole circuit cheaper, each recorded:

| Attempt | Gain in CPU | Outcome |
|---|---|---|
| xtrtol 20 in place of 3 | 1.3 times | wrong comparator decisions (design note on simulator accuracy) |
| reltol 2e-3 in place of 1e-3 | 1.2 times | three of 120 draws stopped with a time step too small |
| KLU in place of Sparse 1.3 | 1.07 times (115 s against 123 s for 40 cycles, two runs sharing the machine) | kept out, too small to matter |
| step cap, trap, itl4, rshunt, gmin, abstol, sine clock | none over 10% | design note on simulator speed |

None of these, nor all of them together, brings 1150 CPU-minutes under 100 minutes of 8 cores.

Fix: the specification puts calibration records too long for CI on the model. The cal bench now
lives in `benches/cal_sweep.toml`, which includes the sign-off configuration, and `make
cal-sweep` runs its 40 draws at each corner and keeps the tables that the sign-off command
wrote in `doc/cal_sweep.md`. In CI the two rows stand open in the list of open items until the
model's calibration bench carries them. The offset bench (80 draws of 101 cycles, about 400
CPU-minutes) stays in CI, because it is the only run that senses the comparator through the
chopper on the whole circuit (design review, finding 5).

Run: the CI run of 2026-12-24 on the commit "Run the calibration rows' 120 transistor draws
from make cal-sweep instead of CI" (`.ci/run` in a fresh clone with an empty HOME) took 85
minutes for the configuration and ended SIGNOFF OPEN, with the offset bench's 80 draws at
326 s of CPU each on average.
