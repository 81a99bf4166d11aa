#!/usr/bin/env python3
"""Model bench: block run, real-number model and transistor gain at one corner"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lecsam.decks import children_cpu, environment, own_cpu, run_ngspice  # noqa: E402
from lecsam.measure import MeasureError, gain_db, read_wrdata, sample, tone  # noqa: E402
from lecsam.model import (fit_block, low_percentile, model_parameters, read_capacitances,  # noqa: E402
                          run_model, tone_amplitudes, word_weights, worst_rejection)

CLOCK_PERIOD = 10e-9
READ_DELAY = 4e-9
BLOCK_TONES = (10e6, 29e6)
BLOCK_PEAK = 0.1  # differential peak of each tone
GAIN_PEAK = 0.2
GAIN_FIRST, GAIN_WINDOW = 30, 200
HR3_CYCLES, HR3_WINDOW = 230, 200
MODEL_BINARY = os.path.join(ROOT, "build", "model", "Vlecsam_model_tb")
SEED_FILE = os.path.join(ROOT, "tests", "cases", "model_seeds.txt")


def progress(message):
    print(f"model bench: {message}", file=sys.stderr, flush=True)


def deck_words(deck):
    with open(os.path.join(ROOT, deck), encoding="utf-8") as handle:
        match = re.search(r"^compose lo_word values ([\d ]+)$", handle.read(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{deck} has no word list")
    return np.array([int(word) for word in match.group(1).split()])


def read_seeds():
    settings = {}
    with open(SEED_FILE, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                settings[words[0]] = int(words[1])
    for key in ("base", "draws", "phases"):
        if key not in settings:
            raise MeasureError(f"{SEED_FILE} gives no {key}")
    return settings


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner_cap = environment("SIGNOFF_CAP")
    vcm = float(environment("SIGNOFF_VCM"))
    folder = environment("SIGNOFF_DIR")
    if not os.access(MODEL_BINARY, os.X_OK):
        raise MeasureError(f"no model binary {MODEL_BINARY}; run make build")

    # capacitances from the extracted array and the trim schematic
    caps = read_capacitances(netlist, corner_cap)
    unit_all = np.concatenate([caps["unit_p"], caps["unit_n"]])
    progress(f"unit plates {unit_all.min() * 1e15:.2f} to {unit_all.max() * 1e15:.2f} fF, "
             f"output pair {caps['pair_p'] * 1e12:.3f} and {caps['pair_n'] * 1e12:.3f} pF")

    # block run: pole, sampling loss at both tones and the word's latency
    start = children_cpu()
    block = run_ngspice("benches/model_block.sp", "block", header, netlist)
    waves = read_wrdata(os.path.join(block, "block.txt"), ["outp", "outn", "ready"])
    words = deck_words("benches/model_block.sp")
    instants = np.arange(words.size) * CLOCK_PERIOD + READ_DELAY
    outputs = sample(waves["time"], waves["outp"] - waves["outn"], instants)
    ready = sample(waves["time"], waves["ready"], instants) > 0.5 * waves["ready"].max()
    if not ready.any() or waves["ready"].max() < 0.5:
        raise MeasureError("the block run never released the mixer")
    first = int(np.argmax(ready)) + 2
    fit = fit_block(outputs, words, BLOCK_TONES, first, word_weights(caps["unit_p"], caps["unit_n"]))

    # model parameters of this corner; the capacitance that the pole adds to every plate
    # changes the word's weights where a plate is short, so the fit is made again with it
    parameters, derived = model_parameters(caps, fit, BLOCK_PEAK, vcm)
    fit = fit_block(outputs, words, BLOCK_TONES, first, word_weights(parameters["unit_p"], parameters["unit_n"]))
    parameters, derived = model_parameters(caps, fit, BLOCK_PEAK, vcm)
    cpu_block = children_cpu() - start
    pole = fit["pole"]
    parameters.update({"word_periods": 19, "word_cycles": 200, "frequency": BLOCK_TONES[0], "harmonic_frequency": BLOCK_TONES[1]})
    unit_p = parameters["unit_p"]

    # model conversion gain under the gain bench's stimulus
    start = children_cpu()
    record = run_model(MODEL_BINARY, dict(parameters, mode=0, cycles=GAIN_FIRST + GAIN_WINDOW, input_amplitude=GAIN_PEAK,
                            input_phase=0.0), folder, "gain")
    model_gain = gain_db(tone(record[GAIN_FIRST - 1:GAIN_FIRST - 1 + GAIN_WINDOW], 1)[0], GAIN_PEAK)

    # HR3 over the drawn array and the mismatch draws, at every input phase
    seeds = read_seeds()
    records = run_model(MODEL_BINARY, dict(parameters, mode=1, cycles=HR3_CYCLES, window=HR3_WINDOW, draws=seeds["draws"],
                             phases=seeds["phases"], seed=seeds["base"], unit_sigma=caps["unit_sigma"],
                             pair_sigma=caps["pair_sigma"], input_amplitude=1.0, input_phase=0.0), folder, "hr3")
    expected = (seeds["draws"] + 1) * seeds["phases"] * 2 * HR3_WINDOW
    if records.size != expected:
        raise MeasureError(f"the HR3 record holds {records.size} values, not {expected}")
    amplitudes = tone_amplitudes(records.reshape(seeds["draws"] + 1, seeds["phases"], 2, HR3_WINDOW))
    os.remove(os.path.join(folder, "hr3.txt"))
    _, worst, worst_phase = worst_rejection(amplitudes[:, :, 0], amplitudes[:, :, 1])
    cpu_model = children_cpu() - start

    # figures of the block run and the model
    print(f"pole = {pole:.5f}")
    print(f"latency_cycles = {fit['latency']}")
    print(f"fit_residual_pct = {100 * fit['residual']:.3f}")
    print(f"sampling_gain_10mhz = {parameters['sampling_gain']:.5f}")
    print(f"sampling_gain_29mhz = {parameters['harmonic_sampling_gain']:.5f}")
    print(f"unit_extra_ff = {1e15 * derived['unit_extra']:.3f}")
    print(f"unit_plate_ff = {1e15 * unit_p.mean():.3f}")
    print(f"unit_spread_pct = {100 * (unit_all.max() - unit_all.min()) / unit_all.mean():.3f}")
    print(f"unit_offset_mv = {1e3 * parameters['unit_offset']:.4f}")
    print(f"fixed_offset_mv = {1e3 * parameters['fixed_offset']:.4f}")
    print(f"hr3_drawn_db = {worst[0]:.3f}")
    print(f"hr3_drawn_worst_phase_deg = {360 * worst_phase[0] / seeds['phases']:.1f}")
    print(f"hr3_min_db = {worst[1:].min():.3f}")
    print(f"hr3_p1_db = {low_percentile(worst[1:], 1):.3f}")
    print(f"gain_db = {model_gain:.4f}")
    sys.stdout.flush()

    # transistor conversion gain of this corner, from the gain bench's own deck and script
    start = children_cpu()
    gain_folder = run_ngspice("benches/gain.sp", "gain", header, netlist)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gain_post.py")], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=gain_folder), capture_output=True, text=True, check=False)
    match = re.search(r"^conv_gain_db = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise MeasureError(f"gain_post failed: {result.stderr.strip()}")
    transistor_gain = float(match.group(1))
    cpu_gain = children_cpu() - start

    print(f"transistor_gain_db = {transistor_gain:.4f}")
    print(f"gain_error_db = {model_gain - transistor_gain:.4f}")
    print(f"cpu_block_s = {cpu_block:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_gain_s = {cpu_gain:.1f}")
    print(f"CPU time of this run (seconds) = {children_cpu() + own_cpu():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
