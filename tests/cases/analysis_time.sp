* Timing case: does ngspice's "Total analysis time" count CPU time or elapsed time?
* Run it on a core that a busy loop also holds and compare with the process's own CPU time:
*   taskset -c 7 sh -c 'while :; do :; done' &
*   /usr/bin/time -f "user %U sys %S wall %e" taskset -c 7 ngspice -b tests/cases/analysis_time.sp
*   kill %1
* An RC low-pass driven by a 1 MHz sine, 20 ms at a 1 ns step: about 50 s of CPU on its own.
V1 a 0 SIN(0 1 1e6)
R1 a b 1k
C1 b 0 1n
.control
tran 1n 20m
rusage all
.endc
.end
