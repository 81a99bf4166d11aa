#!/usr/bin/env python3
"""Cal bench beside the transistor calibrations of the same seeds"""
import argparse
import pathlib
import re
import sys

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")

# figure names of each source: code after pass 1, after pass 2, released code, residual
TRANSISTOR_NAMES = ("code1", "code2", "code_final", "residual_mv")
BENCH_NAMES = ("code1", "code2", "final_code", "residual_mv", "mixer_step_mv")


def read_figures(folder):
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return figures


def read_runs(folder, bench, names):
    runs = {}
    base = folder / "spec" / bench
    if not base.is_dir():
        sys.exit(f"cal_compare: no runs of {bench} in {base}")
    for run in sorted(base.iterdir()):
        match = SAMPLE.search(run.name)
        if not match:
            continue
        figures = read_figures(run)
        runs[int(match.group(1))] = [figures.get(name) for name in names]
    if not runs:
        sys.exit(f"cal_compare: no sample folders in {base}")
    return runs


def spread(values):
    return f"{int(min(values))} to {int(max(values))} (sigma {np.std(values):.2f})"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("transistors", type=pathlib.Path, help="signoff sim folder of the transistor calibrations")
    parser.add_argument("bench", type=pathlib.Path, help="signoff sim folder of the cal bench on the same seeds")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--transistor-bench", default="cal")
    parser.add_argument("--model-bench", default="cal")
    args = parser.parse_args()

    # read both sets of draws
    transistor = read_runs(args.transistors, args.transistor_bench, TRANSISTOR_NAMES)
    bench = read_runs(args.bench, args.model_bench, BENCH_NAMES)
    steps = [figures[4] for figures in bench.values() if figures[4] is not None]
    if not steps:
        sys.exit("cal_compare: the cal bench printed no trim step")
    step_mv = float(np.mean(steps))
    seeds = sorted(set(transistor) | set(bench))
    print(f"cal_compare: {len(transistor)} transistor runs, {len(bench)} cal bench runs", file=sys.stderr)

    # one row a seed; a run that lacks any of the four figures is a failed draw
    lines = ["| Draw | code1 (tr / cal) | code2 (tr / cal) | final (tr / cal) | residual mV (tr / cal) |",
             "|---|---|---|---|---|"]
    columns = {"transistors": [[], [], [], []], "cal bench": [[], [], [], []]}
    for seed in seeds:
        cells = []
        for index in range(4):
            pair = []
            for label, runs in (("transistors", transistor), ("cal bench", bench)):
                figures = runs.get(seed, [None] * 4)[:4]
                value = None if None in figures else figures[index]
                if value is None:
                    pair.append("failed")
                else:
                    columns[label][index].append(value)
                    pair.append(f"{value:.3f}" if index == 3 else f"{int(value)}")
            cells.append(" / ".join(pair))
        lines.append(f"| {seed} | " + " | ".join(cells) + " |")

    # spreads, and the residual's statistics
    summary = ["| Source | draws | code1 | code2 | final code | residual least | largest | mean | sigma |",
               "|---|---|---|---|---|---|---|---|---|"]
    means = {}
    sigmas = {}
    for label, values in columns.items():
        residual = np.array(values[3])
        if residual.size == 0:
            summary.append(f"| {label} | 0 | | | | | | | |")
            continue
        means[label] = residual.mean()
        sigmas[label] = residual.std()
        summary.append(f"| {label} | {residual.size} | {spread(values[0])} | {spread(values[1])} | {spread(values[2])} | "
                       f"{residual.min():+.3f} | {residual.max():+.3f} | {residual.mean():+.3f} | {residual.std():.3f} |")

    # a quarter of a step in the mean or the spread asks for a design note
    verdict = []
    if len(means) == 2:
        quarter = 0.25 * step_mv
        mean_gap = means["cal bench"] - means["transistors"]
        sigma_gap = sigmas["cal bench"] - sigmas["transistors"]
        for what, gap in (("mean", mean_gap), ("sigma", sigma_gap)):
            state = "beyond" if abs(gap) > quarter else "within"
            verdict.append(f"The residual's {what} differs by {gap:+.3f} mV, {state} a quarter step ({quarter:.3f} mV at a "
                           f"{step_mv:.3f} mV step).")
        for index, name in enumerate(("code1", "code2", "the final code")):
            gap = np.std(columns["cal bench"][index]) - np.std(columns["transistors"][index])
            mean_gap = np.mean(columns["cal bench"][index]) - np.mean(columns["transistors"][index])
            state = "beyond" if abs(gap) > 0.25 or abs(mean_gap) > 0.25 else "within"
            verdict.append(f"The sigma of {name} differs by {gap:+.2f} codes and its mean by {mean_gap:+.2f} codes, "
                           f"{state} a quarter step.")
    else:
        verdict.append("One of the two sources has no residual, so the two are not compared.")

    print(f"## {args.corner}: cal bench beside the transistors\n")
    print("\n".join(summary))
    print()
    print(" ".join(verdict))
    print()
    print("\n".join(lines))


if __name__ == "__main__":
    main()
