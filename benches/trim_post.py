#!/usr/bin/env python3
"""Levels, step and DNL of the trim DAC sweep"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import MeasureError, dac_steps, read_wrdata, sample, settle_fit  # noqa: E402

CLOCK_PERIOD = 10e-9
FIRST_CYCLE = 20
CODE_CYCLES = 5


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "trim.txt"), ["outp", "outn"])
    differential = waves["outp"] - waves["outn"]

    # settled level of every code, fitted to its five shares
    levels = []
    for code in range(32):
        cycles = FIRST_CYCLE + CODE_CYCLES * code + np.arange(CODE_CYCLES)
        samples = sample(waves["time"], differential, (cycles + 1) * CLOCK_PERIOD + 4e-9)
        levels.append(settle_fit(samples)[0])
        print(f"level_{code} = {levels[-1] * 1e3:.4f}")

    mean, steps, dnl = dac_steps(levels)
    print(f"step_mv = {mean * 1e3:.4f}")
    print(f"min_step_mv = {steps.min() * 1e3:.4f}")
    print(f"max_step_mv = {steps.max() * 1e3:.4f}")
    print(f"dnl_max = {abs(dnl):.4f}")
    print(f"range_mv = {(levels[-1] - levels[0]) / 2 * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        sys.exit(1)
