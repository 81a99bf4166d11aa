#!/usr/bin/env python3
"""CPU time of each bench in sign-off run folders"""

import argparse
import pathlib
import re
import sys
from collections import defaultdict

CPU_TIME = re.compile(r"^CPU time of this run \(seconds\) = ([0-9.]+)$", re.MULTILINE)
LOG_NAMES = ("run.log", "command.log")


def run_seconds(log):
    """CPU time (user and system) that one run printed at its end, or None when it printed none.

    Every deck ends with benches/cpu_time.sh, which reads its ngspice process's own CPU time, and
    the logic bench's script prints that of the programs it started. The figure counts from the
    start of the process, so where a log holds more than one, the last is the run's.
    ngspice's "Total analysis time" is not used: it counts elapsed time.
    """
    values = [float(value) for value in CPU_TIME.findall(log.read_text(errors="replace"))]
    return values[-1] if values else None


def bench_of(root, log):
    """Group label: the bench below 'spec', after the folders that lead to it"""
    parts = log.relative_to(root).parts
    if "spec" not in parts:
        return None
    index = parts.index("spec")
    if index + 1 >= len(parts) - 1:
        return None
    lead = "/".join(parts[:index])
    return f"{lead}: {parts[index + 1]}" if lead else parts[index + 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="sign-off output folders")
    args = parser.parse_args()

    # collect every run log below each folder
    groups = defaultdict(lambda: [0, 0, 0.0])
    for folder in args.folders:
        if not folder.is_dir():
            sys.exit(f"cpu_report: no folder {folder}")
        for log in sorted(path for name in LOG_NAMES for path in folder.rglob(name)):
            label = bench_of(folder, log)
            if label is None:
                continue
            label = f"{folder.name} {label}"
            seconds = run_seconds(log)
            groups[label][0] += 1
            if seconds is not None:
                groups[label][1] += 1
                groups[label][2] += seconds
    if not groups:
        sys.exit("cpu_report: no run logs found")

    # print one line a bench and the sum
    print(f"{'bench':<48} {'runs':>5} {'timed':>6} {'CPU min':>8}")
    total = 0.0
    for label in sorted(groups):
        runs, timed, seconds = groups[label]
        total += seconds
        print(f"{label:<48} {runs:>5} {timed:>6} {seconds / 60:>8.1f}")
    print(f"{'CPU time of the timed runs (user and system)':<61} {total / 60:>8.1f}")
    untimed = sum(runs - timed for runs, timed, _ in groups.values())
    if untimed:
        print(f"{untimed} runs printed no CPU time (a run that stopped before its deck's end), not in the sum")


if __name__ == "__main__":
    main()
