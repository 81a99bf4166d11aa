#!/usr/bin/env python3
"""Static code weights against the ideal weight line"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import MeasureError, read_wrdata, sample, settle_fit, weight_line  # noqa: E402

CLOCK_PERIOD = 10e-9
FIRST_CYCLE = 10
SEGMENT_CYCLES = 6
INPUT_DIFFERENTIAL = 0.2


def settled(time, differential, first):
    """Final output of the segment whose first share is in cycle `first`"""
    cycles = np.arange(first, first + SEGMENT_CYCLES)
    samples = sample(time, differential, (cycles + 1) * CLOCK_PERIOD + 4e-9)
    return settle_fit(samples)[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "codes.txt"), ["outp", "outn", "ready", "vdd"])
    time = waves["time"]
    if sample(time, waves["ready"], [FIRST_CYCLE * CLOCK_PERIOD])[0] < 0.5 * waves["vdd"][-1]:
        raise MeasureError("ready is still low when the first code starts")
    differential = waves["outp"] - waves["outn"]

    # each code: a positive then a negative segment
    weights = []
    for code in range(16):
        first = FIRST_CYCLE + 2 * SEGMENT_CYCLES * code
        positive = settled(time, differential, first)
        negative = settled(time, differential, first + SEGMENT_CYCLES)
        weights.append((positive - negative) / (2 * INPUT_DIFFERENTIAL))

    gain, deviation, worst = weight_line(weights)
    for code, (weight, error) in enumerate(zip(weights, deviation)):
        print(f"weight_{code} = {weight:.5f}")
        print(f"deviation_{code}_pct = {error:.4f}")
    print(f"line_gain = {gain:.5f}")
    print(f"worst_deviation_pct = {abs(worst):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"codes_post: {error}", file=sys.stderr)
        sys.exit(1)
