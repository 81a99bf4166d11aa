# Calibration draws stopped by the run limit

The calibration sweep of 2026-12-24 (`make -j7 crossings cal-sweep` on commit d20dc27, "Run the
sweeps' corners and benches as make targets of their own") shared the eight cores with the CI
run of the same commit. Ten of its draws were stopped by the sign-off's run limit of 30 minutes
and left no figure: tt samples 1 to 3, slow samples 1 to 3 and 12, and fast samples 1 to 3. The
machine was then shut down before the sweep ended, so that run left no tables; doc/cal_sweep.md
kept those of the circuit before the repairs.

Cause: a draw is a whole-circuit transient of 213 clock cycles at 2.5 to 2.8 s of CPU a cycle,
10 to 11 minutes with a core to itself. The sweep ran nine draws at once (three corners of three
each) beside the CI run's own runs, more runs than cores, and the first draws of each corner
took more than 30 minutes of elapsed time. The limit counts elapsed time, not CPU.

Fix: the cal bench in `benches/cal_sweep.toml` sets `minutes = 60`, about three times the elapsed time
a draw takes with half a core (about 21 minutes). The limit stays a stop for a run that hangs, and no draw and no corner is
dropped. The sweep that followed, `make -j3 cal-sweep` on commit e05c4ef, "Give the calibration
sweep's draws a 60-minute run limit", shared the machine for 166 minutes with the CI run of commit
66a5d50; every one of its 120 draws gave a figure, and doc/cal_sweep.md keeps its
tables.
