#!/usr/bin/env python3
"""Static code weights of the mixing array against the ideal weight line"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import (MeasureError, read_wrdata, sample, settle_fit, settle_known_pole,  # noqa: E402
                            weight_line)

CLOCK_PERIOD = 10e-9
INPUT_DIFFERENTIAL = 0.2

# Schedule of benches/array_codes.sp: two lead cycles, codes 0 to 15 at +200 mV, then codes 15
# to 0 at -200 mV. The first segment of each sweep has 8 cycles, the others 2.
LEAD_CYCLES = 2
LONG_SEGMENT_CYCLES = 8
SHORT_SEGMENT_CYCLES = 2
POLE_AGREEMENT = 0.02


def schedule():
    """(code, sign, first cycle, cycles) of every segment"""
    segments, start = [], LEAD_CYCLES
    for index in range(32):
        code, sign = (index, 1) if index < 16 else (31 - index, -1)
        cycles = LONG_SEGMENT_CYCLES if index in (0, 16) else SHORT_SEGMENT_CYCLES
        segments.append((code, sign, start, cycles))
        start += cycles
    return segments


def held(time, differential, first, cycles):
    """Held output in phase 1 after each share of the cycles first to first + cycles - 1"""
    instants = [(cycle + 1) * CLOCK_PERIOD + 4e-9 for cycle in range(first, first + cycles)]
    return sample(time, differential, instants)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "array_codes.txt"), ["outp", "outn", "vdd"])
    differential = waves["outp"] - waves["outn"]
    segments = schedule()
    samples = [held(waves["time"], differential, first, cycles) for _, _, first, cycles in segments]

    # Pole of the output pair from the two long segments. The output pair keeps the same fraction
    # every cycle whatever the code, so the settling is first order with this pole throughout.
    long_fits = [settle_fit(samples[index]) for index, segment in enumerate(segments)
                 if segment[3] == LONG_SEGMENT_CYCLES]
    poles = [pole for _, pole in long_fits]
    if max(poles) - min(poles) > POLE_AGREEMENT:
        raise MeasureError(f"the settling poles of the long segments disagree: {poles}")
    pole = float(np.mean(poles))

    # Two-cycle segments: the final value follows from each share with the known pole
    finals, spreads = {}, []
    for index, (code, sign, _, cycles) in enumerate(segments):
        if cycles == LONG_SEGMENT_CYCLES:
            finals[code, sign] = settle_fit(samples[index])[0]
        else:
            final, spread = settle_known_pole(samples[index], pole, previous=samples[index - 1][-1])
            finals[code, sign] = final
            spreads.append(spread)
    weights = [(finals[code, 1] - finals[code, -1]) / (2 * INPUT_DIFFERENTIAL) for code in range(16)]

    gain, deviation, worst = weight_line(weights)
    for code, (weight, error) in enumerate(zip(weights, deviation)):
        print(f"weight_{code} = {weight:.5f}")
        print(f"deviation_{code}_pct = {error:.4f}")
    print(f"settling_pole = {pole:.4f}")
    print(f"settle_spread_pct = {100 * max(spreads) / (2 * gain * INPUT_DIFFERENTIAL):.4f}")
    print(f"line_gain = {gain:.5f}")
    print(f"worst_deviation_pct = {abs(worst):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"array_codes_post: {error}", file=sys.stderr)
        sys.exit(1)
