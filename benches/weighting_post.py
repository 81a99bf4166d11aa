#!/usr/bin/env python3
"""Output offset under the calibration word and under the mixing word"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import MeasureError, read_wrdata, settled_level, window_mean  # noqa: E402

CLOCK_PERIOD = 10e-9
LO_PERIOD = 1 / 9.5e6
ALTERNATE_CYCLES = (14, 30)
MIXING_START = 46

# The pair is still settling from its state at release while the word alternates (415 mV off
# at release at fast), so the alternating level is the final value of a fit to the mean of
# each cycle. A fit that leaves more than this is not a plain settling.
MAX_SETTLE_RESIDUAL = 20e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "weighting.txt"), ["outp", "outn", "ready", "vdd"])
    time = waves["time"]
    differential = waves["outp"] - waves["outn"]

    # words 8 and 7 alternating: settled level of the cycle means
    means = [window_mean(time, differential, cycle * CLOCK_PERIOD, (cycle + 1) * CLOCK_PERIOD)
             for cycle in range(*ALTERNATE_CYCLES)]
    alternate, residual = settled_level(means, MAX_SETTLE_RESIDUAL)

    # 9.5 MHz word: two whole LO periods after 15 cycles of settling
    start = MIXING_START * CLOCK_PERIOD
    mixing = window_mean(time, differential, start, start + 2 * LO_PERIOD)

    print(f"alternate_mv = {alternate * 1e3:.4f}")
    print(f"alternate_fit_residual_mv = {residual * 1e3:.5f}")
    print(f"mixing_mv = {mixing * 1e3:.4f}")
    print(f"error_mv = {(mixing - alternate) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"weighting_post: {error}", file=sys.stderr)
        sys.exit(1)
