#!/usr/bin/env python3
"""Static code weights of the mixing array against the ideal weights scaled by their least-squares gain"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import MeasureError, read_wrdata, sweep_report, sweep_segments, sweep_weights  # noqa: E402

CLOCK_PERIOD = 10e-9
SAMPLE_DELAY = 4e-9
INPUT_DIFFERENTIAL = 0.2

# schedule of benches/array_codes.sp: two lead cycles, then 8 cycles for the first code of each
# sweep and 2 for the others
LEAD_CYCLES = 2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "array_codes.txt"), ["outp", "outn", "vdd"])
    differential = waves["outp"] - waves["outn"]
    weights, pole, spread = sweep_weights(waves["time"], differential, sweep_segments(LEAD_CYCLES),
                                          INPUT_DIFFERENTIAL, CLOCK_PERIOD, SAMPLE_DELAY)

    for line in sweep_report(weights, pole, spread, INPUT_DIFFERENTIAL):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"array_codes_post: {error}", file=sys.stderr)
        sys.exit(1)
