#!/usr/bin/env python3
"""Supply ripple at the sampled output pair"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import MeasureError, read_wrdata, ripple_transfer, sample  # noqa: E402

CLOCK_PERIOD = 10e-9
SAMPLE_DELAY = 4e-9
FIRST_CYCLE = 30
WINDOW_CYCLES = 100

# ripple sources of benches/ripple.sp, in Hz
RIPPLE_TONES = {"2mhz": 2e6, "49mhz": 49e6, "99mhz": 99e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "ripple.txt"), ["outp", "outn", "vdd", "ready"])
    time = waves["time"]

    # check that the mixer was released before the window
    released = sample(time, waves["ready"], [FIRST_CYCLE * CLOCK_PERIOD])[0]
    if released < 0.5 * np.mean(waves["vdd"]):
        raise MeasureError("ready is still low when the measuring window opens")

    # read every tone at the pin and at its alias in the sampled output
    rejections = []
    for name, frequency in RIPPLE_TONES.items():
        output, ripple = ripple_transfer(time, waves["outp"], waves["outn"], waves["vdd"], frequency,
                                         CLOCK_PERIOD, FIRST_CYCLE, WINDOW_CYCLES, SAMPLE_DELAY)
        ratio = output / ripple
        print(f"pin_ripple_{name}_mv = {ripple * 1e3:.4f}")
        print(f"output_{name}_uv = {output * 1e6:.4f}")
        print(f"output_per_volt_{name} = {ratio:.4e}")
        print(f"rejection_{name}_db = {-20 * np.log10(ratio):.2f}")
        rejections.append(-20 * np.log10(ratio))

    print(f"supply_rejection_db = {min(rejections):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"ripple_post: {error}", file=sys.stderr)
        sys.exit(1)
