#!/usr/bin/env python3
"""Offset before calibration from the settled output and a trim ramp"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import (MeasureError, cycle_codes, falling_edges, ramp_offset, read_wrdata,  # noqa: E402
                            sample, settled_level, strobe_cycles, strobe_instants)

CLOCK_PERIOD = 10e-9
NAMES = ["outp", "outn", "t0", "t1", "t2", "t3", "t4", "q", "clk", "strobeb", "comp_en", "vdd"]

# A settled level whose first-order fit leaves more than this is not a plain settling. The
# widest bracket allowed is two trim steps at the largest step of 1.2 mV.
MAX_SETTLE_RESIDUAL = 20e-6
MAX_BRACKET = 2.4e-3
MIN_SETTLE_SAMPLES = 6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "offset.txt"), NAMES)
    time = waves["time"]
    half = 0.5 * float(np.median(waves["vdd"]))
    differential = waves["outp"] - waves["outn"]
    last_cycle = int((time[-1] - 5e-9) // CLOCK_PERIOD)
    cycles = np.arange(last_cycle + 1)

    # trim code shared in each cycle, read late in phase 1
    codes = cycle_codes(time, [waves[f"t{bit}"] for bit in range(5)], half, cycles * CLOCK_PERIOD + 4e-9)

    # strobed cycles, and the instant of each strobe
    strobes = strobe_cycles(time, waves["comp_en"], half, cycles, CLOCK_PERIOD)
    instants = strobe_instants(time, waves["strobeb"], half, strobes, CLOCK_PERIOD)
    edges = falling_edges(time, waves["strobeb"], half)
    if np.sum(edges < (last_cycle + 1) * CLOCK_PERIOD) != len(strobes):
        raise MeasureError("the comparator was strobed outside the ramp")
    strobe_delay = float(np.median(instants - np.asarray(strobes) * CLOCK_PERIOD))
    print(f"strobe_delay_ns = {strobe_delay * 1e9:.3f}")

    # settled level at code 16 after the ramp, read at the strobe's place in each idle cycle
    ramp = np.nonzero(codes != 16)[0]
    if ramp.size == 0:
        raise MeasureError("the trim code never leaves 16, so the deck ran no ramp")
    settle_start = int(ramp[-1]) + 1
    settling = np.arange(settle_start + 1, last_cycle + 1)
    settling = settling[settling * CLOCK_PERIOD + strobe_delay <= time[-1]]
    if settling.size < MIN_SETTLE_SAMPLES:
        raise MeasureError(f"the record holds {settling.size} shares at code 16 after the ramp, "
                           f"fewer than {MIN_SETTLE_SAMPLES}")
    if strobes[-1] > settle_start:
        raise MeasureError(f"the comparator was strobed in cycle {strobes[-1]}, inside the settling cycles")
    samples = sample(time, differential, settling * CLOCK_PERIOD + strobe_delay)
    level16, residual = settled_level(samples, MAX_SETTLE_RESIDUAL)
    print(f"level16_mv = {level16 * 1e3:.4f}")
    print(f"settle_residual_mv = {residual * 1e3:.5f}")

    # comparator threshold from its decisions against its input at each strobe, q read just
    # before the next rising edge
    levels = sample(time, differential, instants)
    decisions = (sample(time, waves["q"], [(k + 1) * CLOCK_PERIOD - 1e-9 for k in strobes]) > half).astype(int)
    for k, code, level, decision in zip(strobes, codes[np.asarray(strobes) - 1], levels, decisions):
        print(f"strobe in cycle {k}: code {code}, input {level * 1e3:.3f} mV, decided {'high' if decision else 'low'}",
              file=sys.stderr)
    total, threshold, lower, upper = ramp_offset(level16, levels, decisions, MAX_BRACKET)
    print(f"threshold_mv = {threshold * 1e3:.4f}")
    print(f"bracket_mv = {(upper - lower) * 1e3:.4f}")
    print(f"total_mv = {total * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        sys.exit(1)
