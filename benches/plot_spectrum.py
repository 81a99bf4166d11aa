#!/usr/bin/env python3
"""Output spectrum plot of the gain bench"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import read_wrdata, sample  # noqa: E402
# the gain bench's own window and input, so the plot shows what the gain row reads
from gain_post import CLOCK_PERIOD, FIRST_CYCLE, INPUT_PEAK, WINDOW_CYCLES  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py GAIN_WAVEFORM PNG")
    source, target = sys.argv[1:]
    print(f"plotting {source}")
    waves = read_wrdata(source, ["outp", "outn", "ivdd", "vdd", "ready"])

    # held output once a cycle over the measuring window
    cycles = np.arange(FIRST_CYCLE, FIRST_CYCLE + WINDOW_CYCLES)
    differential = sample(waves["time"], waves["outp"] - waves["outn"], cycles * CLOCK_PERIOD + 4e-9)

    # spectrum relative to the input amplitude
    spectrum = np.abs(np.fft.rfft(differential)) * 2 / WINDOW_CYCLES
    frequency = np.fft.rfftfreq(WINDOW_CYCLES, CLOCK_PERIOD)
    level = 20 * np.log10(np.maximum(spectrum, 1e-9) / INPUT_PEAK)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    top.plot(cycles * CLOCK_PERIOD * 1e6, differential * 1e3, ".-", markersize=2, linewidth=0.6)
    top.set_xlabel("time (us)")
    top.set_ylabel("outp - outn (mV)")
    top.grid(alpha=0.3)
    bottom.stem(frequency[1:] / 1e6, level[1:], basefmt=" ", bottom=-100)
    bottom.set_xlabel("frequency (MHz)")
    bottom.set_ylabel("level re input (dB)")
    bottom.set_ylim(-100, 0)
    bottom.grid(alpha=0.3)
    figure.suptitle("LECSAM output, 10 MHz in, 9.5 MHz word, typical corner (extracted array)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
