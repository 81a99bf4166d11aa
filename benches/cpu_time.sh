#!/bin/sh
# Print the CPU time (user and system) of the ngspice process that runs a deck, for the CI's
# cost report (benches/cpu_report.py). A deck calls it last: shell sh $ROOT/benches/cpu_time.sh
# ngspice's own "Total analysis time" counts elapsed time (tests/cases/analysis_time.sp), so a
# bench that shares the machine would read long by it.

# walk up from the caller to the ngspice process (ngspice's shell command runs sh -c first)
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm)" != ngspice ]; do
  pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
if [ "$pid" -le 1 ]; then
  echo "cpu_time: no ngspice process above $$" >&2
  exit 1
fi

# fields 14 and 15 of /proc/PID/stat: user and system time in clock ticks
awk -v tick="$(getconf CLK_TCK)" \
  '{ printf "CPU time of this run (seconds) = %.2f\n", ($14 + $15) / tick }' /proc/"$pid"/stat
