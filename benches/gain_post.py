#!/usr/bin/env python3
"""Conversion gain and power of the gain bench"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import MeasureError, gain_db, read_wrdata, sample, tone  # noqa: E402

CLOCK_PERIOD = 10e-9
FIRST_CYCLE = 30
WINDOW_CYCLES = 200
INPUT_PEAK = 0.2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_wrdata(os.path.join(folder, "gain.txt"), ["outp", "outn", "ivdd", "vdd", "ready"])
    time = waves["time"]

    # check that the mixer was released before the window
    released = sample(time, waves["ready"], [FIRST_CYCLE * CLOCK_PERIOD])[0]
    if released < 0.5 * waves["vdd"][-1]:
        raise MeasureError("ready is still low when the measuring window opens")

    # sample the held output late in phase 1 of every cycle
    cycles = np.arange(FIRST_CYCLE, FIRST_CYCLE + WINDOW_CYCLES)
    instants = cycles * CLOCK_PERIOD + 4e-9
    differential = sample(time, waves["outp"] - waves["outn"], instants)
    amplitude, _ = tone(differential, 1)
    print(f"if_amplitude_mv = {amplitude * 1e3:.4f}")
    print(f"conv_gain_db = {gain_db(amplitude, INPUT_PEAK):.4f}")

    # average supply power over the same window
    start, stop = FIRST_CYCLE * CLOCK_PERIOD, (FIRST_CYCLE + WINDOW_CYCLES) * CLOCK_PERIOD
    inside = (time >= start) & (time <= stop)
    power = -waves["ivdd"][inside] * waves["vdd"][inside]
    mean_power = np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0])
    print(f"power_mw = {mean_power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"gain_post: {error}", file=sys.stderr)
        sys.exit(1)
