#!/usr/bin/env python3
"""Static code weights against the ideal weights scaled by their least-squares gain"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import (MeasureError, read_wrdata, sample, sweep_report, sweep_segments,  # noqa: E402
                            sweep_weights)

CLOCK_PERIOD = 10e-9
SAMPLE_DELAY = 4e-9
INPUT_DIFFERENTIAL = 0.2

# schedule of benches/codes.sp: ten lead cycles for the stored trim to load, then 8 cycles for
# the first code of each sweep and 2 for the others
LEAD_CYCLES = 10


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "codes.txt"), ["outp", "outn", "ready", "vdd"])
    time = waves["time"]
    if sample(time, waves["ready"], [LEAD_CYCLES * CLOCK_PERIOD])[0] < 0.5 * waves["vdd"][-1]:
        raise MeasureError("ready is still low when the first code starts")
    differential = waves["outp"] - waves["outn"]
    weights, pole, spread = sweep_weights(time, differential, sweep_segments(LEAD_CYCLES),
                                          INPUT_DIFFERENTIAL, CLOCK_PERIOD, SAMPLE_DELAY)

    for line in sweep_report(weights, pole, spread, INPUT_DIFFERENTIAL):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"codes_post: {error}", file=sys.stderr)
        sys.exit(1)
