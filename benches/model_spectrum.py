#!/usr/bin/env python3
"""Long output spectrum of the real-number model"""

import os
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lecsam.measure import MeasureError  # noqa: E402
from lecsam.model import run_model  # noqa: E402

MODEL_BINARY = os.path.join(ROOT, "build", "model", "Vlecsam_model_tb")
CLOCK_PERIOD = 10e-9
CYCLES = 2 ** 16
PEAK = 0.2

# Input tones, each 200 mV differential peak, placed so that each lands at its own output
# frequencies: the wanted 10 MHz at 500 kHz, 29.2 MHz against the word's lines at 28.5 and
# 29.5 MHz at 700 and 300 kHz, 48.4 MHz against those at 47.5 and 48.5 MHz at 900 and 100 kHz
TONES = [("wanted", 10e6, (0.5e6,)), ("HR3", 29.2e6, (0.7e6, 0.3e6)), ("HR5", 48.4e6, (0.9e6, 0.1e6))]
SPUR_BAND = 5e6


def read_parameters(path):
    parameters = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if len(words) != 2:
                sys.exit(f"model_spectrum: unreadable line in {path}: {line.strip()}")
            parameters[words[0]] = words[1]
    return parameters


def run_record(parameters, frequency, offsets, folder):
    # the sampling loss above 29 MHz is taken as that measured at 29 MHz
    settings = dict(parameters, mode="0", cycles=str(CYCLES), input_amplitude=str(PEAK), input_phase="0",
                    frequency=repr(frequency))
    if frequency > 20e6:
        settings["sampling_gain"] = settings["harmonic_sampling_gain"]
        settings["sampling_phase"] = settings["harmonic_sampling_phase"]
    if not offsets:
        settings.update(unit_offset="0", fixed_offset="0", trim_code="16", vcm="0")
    try:
        record = run_model(MODEL_BINARY, settings, folder, f"tone_{frequency:.0f}")
    except MeasureError as error:
        sys.exit(f"model_spectrum: {error}")
    if record.size != CYCLES:
        sys.exit(f"model_spectrum: the model wrote {record.size} samples, not {CYCLES}")
    return record


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: model_spectrum.py MODEL_PARAMETERS PNG RUN_NAME")
    source, target, run_name = sys.argv[1:]
    parameters = read_parameters(source)

    # one record a tone; the model is linear, so their sum is the record of the three together
    print(f"running the model for {CYCLES} cycles at each of {len(TONES)} tones")
    with tempfile.TemporaryDirectory() as folder:
        record = sum(run_record(parameters, frequency, index == 0, folder)
                     for index, (_, frequency, _) in enumerate(TONES))

    # flat-top window, so that a line between bins keeps its level within 0.01 dB
    window = signal.windows.flattop(CYCLES)
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(CYCLES, CLOCK_PERIOD)
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / PEAK)

    def peak_near(target_frequency, span=5e3):
        inside = np.abs(frequency - target_frequency) <= span
        index = np.flatnonzero(inside)[np.argmax(level[inside])]
        return frequency[index], level[index]

    # each named tone at the stronger of its output lines
    named = {}
    for name, _, outputs in TONES:
        named[name] = max((peak_near(output) for output in outputs), key=lambda line: line[1])
    wanted = named["wanted"][1]

    # largest spur in the low-IF band, away from DC and from the named lines
    free = (frequency > 20e3) & (frequency < SPUR_BAND)
    for _, _, outputs in TONES:
        for output in outputs:
            free &= np.abs(frequency - output) > 20e3
    spur_index = np.flatnonzero(free)[np.argmax(level[free])]
    spur = (frequency[spur_index], level[spur_index])

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    axis.semilogx(frequency[1:], level[1:], linewidth=0.5, color="tab:blue")
    labels = [("wanted", f"wanted {wanted:.2f} dB", named["wanted"]),
              ("HR3", f"HR3 line {wanted - named['HR3'][1]:.1f} dBc", named["HR3"]),
              ("HR5", f"HR5 line {wanted - named['HR5'][1]:.1f} dBc", named["HR5"]),
              ("spur", f"largest spur below 5 MHz {wanted - spur[1]:.1f} dBc", spur)]
    for tag, _, (where, height) in labels:
        axis.plot(where, height, "o", markersize=3, color="tab:red")
        axis.annotate(tag, (where, height), xytext=(3, 3), textcoords="offset points", fontsize=7)
    summary = "\n".join(f"{text} at {where / 1e6:.2f} MHz" for _, text, (where, _) in labels)
    axis.text(0.02, 0.03, summary, transform=axis.transAxes, fontsize=7, va="bottom",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axis.set_xlim(1e4, 5e7)
    axis.set_ylim(-160, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level re input peak (dB)")
    axis.grid(alpha=0.3)
    axis.set_title("Model output: 10, 29.2 and 48.4 MHz in, 9.5 MHz word, 2^16 cycles", fontsize=9)
    figure.text(0.01, 0.01, f"Generated by benches/model_spectrum.py from the real-number model, {run_name}",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=80)
    print(f"wanted {wanted:.2f} dB, HR3 {wanted - named['HR3'][1]:.2f} dB, HR5 {wanted - named['HR5'][1]:.2f} dB, "
          f"largest spur {wanted - spur[1]:.2f} dBc at {spur[0] / 1e6:.3f} MHz")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
