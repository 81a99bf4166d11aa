#!/usr/bin/env python3
"""Calibration result on the whole circuit"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import (MeasureError, cycle_codes, final_code, pass_offset, read_wrdata,  # noqa: E402
                            rising_edges, sample, sar_passes, strobe_cycles, trial_codes)

CLOCK_PERIOD = 10e-9
LO_PERIOD = 1 / 9.5e6
NAMES = ["outp", "outn", "t0", "t1", "t2", "t3", "t4", "q", "clk", "rst_n", "ready", "vdd", "comp_en"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "cal.txt"), NAMES)
    time = waves["time"]
    half = 0.5 * float(np.median(waves["vdd"]))
    differential = waves["outp"] - waves["outn"]

    # find the release and the clock edges after it
    releases = rising_edges(time, waves["rst_n"], half)
    if releases.size != 1:
        raise MeasureError(f"expected one release of rst_n, found {releases.size}")
    release = releases[0]
    edges = rising_edges(time, waves["clk"], half)
    first_cycle = int(np.ceil((release + 1e-9) / CLOCK_PERIOD))
    last_cycle = int((time[-1] - 5e-9) // CLOCK_PERIOD)

    # trim code during each cycle, read late in phase 1
    cycles = np.arange(last_cycle + 1)
    codes = cycle_codes(time, [waves[f"t{bit}"] for bit in range(5)], half, cycles * CLOCK_PERIOD + 4e-9)

    # one trial for each strobe: the level in its phase 1, the latch just before the rising edge
    # at which the engine reads it, and the trial code of the shares before it
    strobes = strobe_cycles(time, waves["comp_en"], half, np.arange(first_cycle, last_cycle), CLOCK_PERIOD)
    levels = sample(time, differential, [k * CLOCK_PERIOD + 2e-9 for k in strobes])
    decisions = (sample(time, waves["q"], [(k + 1) * CLOCK_PERIOD - 1e-9 for k in strobes]) > half).astype(int)
    trial_code_list = trial_codes(codes, strobes)
    for k, code, level, decision in zip(strobes, trial_code_list, levels, decisions):
        print(f"strobe in cycle {k}: code {code}, output {level * 1e3:.3f} mV, decided {'high' if decision else 'low'}",
              file=sys.stderr)

    # pass 1, and the offset before calibration for reference
    if len(strobes) < 5:
        raise MeasureError(f"only {len(strobes)} strobes after the release")
    first = sar_passes(trial_code_list[:5], decisions[:5])[0]
    print(f"level16_mv = {levels[0] * 1e3:.4f}")
    print(f"code1 = {first[2]}")
    try:
        total, threshold, lower, upper = pass_offset(levels[:5], decisions[:5], levels[0])
    except MeasureError as error:
        print(f"calibration_post: no pre_offset_mv: {error}", file=sys.stderr)
    else:
        print(f"threshold_mv = {threshold * 1e3:.4f}")
        print(f"bracket_mv = {(upper - lower) * 1e3:.4f}")
        print(f"pre_offset_mv = {total * 1e3:.4f}")

    # pass 2 runs with the chopper swapped, so its decisions count inverted
    if len(strobes) != 10:
        raise MeasureError(f"{len(strobes)} strobes, two passes need exactly 10")
    second = sar_passes(trial_code_list[5:10], 1 - decisions[5:10])[0]
    print(f"code2 = {second[2]}")

    # cycles from release to ready
    readies = rising_edges(time, waves["ready"], half)
    if readies.size != 1:
        raise MeasureError(f"expected one rise of ready, found {readies.size}")
    ready = readies[0]
    print(f"cycles = {int(np.sum((edges > release) & (edges < ready)))}")

    # the final code must follow the engine's rule from the two passes
    final = int(cycle_codes(time, [waves[f"t{bit}"] for bit in range(5)], half, [ready + 5e-9])[0])
    print(f"code_final = {final}")
    if final != final_code(first[2], second[2]):
        raise MeasureError(f"final code {final} does not follow from pass results {first[2]} and {second[2]}")

    # residual: mean over two LO periods, 15 cycles after ready, with the word running
    start = (np.ceil(ready / CLOCK_PERIOD) + 15) * CLOCK_PERIOD
    stop = start + 2 * LO_PERIOD
    if stop > time[-1]:
        raise MeasureError("the run ends before the residual window closes")
    grid = np.linspace(start, stop, 4001)
    residual = np.trapezoid(sample(time, differential, grid), grid) / (stop - start)
    print(f"residual_mv = {residual * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"calibration_post: {error}", file=sys.stderr)
        sys.exit(1)
