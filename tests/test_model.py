"""Tests of the real-number model and its figures"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lecsam.measure import MeasureError  # noqa: E402
from lecsam.model import (cmim_capacitance, fit_block, low_percentile, model_parameters,  # noqa: E402
                          read_capacitances, spice_number, tone_amplitudes, word_weights, worst_rejection)

MODEL = os.path.join(ROOT, "build", "model", "Vlecsam_model_tb")
UNIT = 100e-15


def ideal_parameters(**changes):
    parameters = {"vcm": 0.0, "latency": 0, "trim_code": 16, "pair_p": 45 * UNIT, "pair_n": 45 * UNIT,
                  "load_p": 0.0, "load_n": 0.0, "frequency": 10e6, "sampling_gain": 1.0,
                  "sampling_phase": 0.0, "harmonic_frequency": 29e6, "harmonic_sampling_gain": 1.0,
                  "harmonic_sampling_phase": 0.0, "input_amplitude": 0.2, "input_phase": 0.0}
    for unit in range(1, 16):
        parameters[f"unit_p{unit}"] = UNIT
        parameters[f"unit_n{unit}"] = UNIT
    for bit in range(5):
        parameters[f"trim_a{bit}"] = 0.0
        parameters[f"trim_b{bit}"] = 0.0
    parameters.update(changes)
    return parameters


def run_model(tmp_path, parameters):
    assert os.access(MODEL, os.X_OK), "build the model first (make build)"
    path = tmp_path / "model.par"
    path.write_text("".join(f"{key} {value!r}\n" for key, value in parameters.items()))
    output = tmp_path / "model.txt"
    result = subprocess.run([MODEL, f"+parameters={path}", f"+output={output}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(output)


def plain_recursion(cycles, latency, amplitude, frequency, phase, pole=0.75):
    k = np.arange(cycles)
    launched = np.floor(8 + 7.5 * np.sin(2 * np.pi * (k * 19 % 200) / 200)).astype(int)
    acting = np.concatenate([np.full(latency, launched[0]), launched[:cycles - latency]])
    weight = (2 * acting - 15) / 15
    samples = amplitude * np.sin(2 * np.pi * frequency * k * 10e-9 + phase)
    output, previous = np.zeros(cycles), 0.0
    for index in range(cycles):
        previous = pole * previous + (1 - pole) * weight[index] * samples[index]
        output[index] = previous
    return output


# Model against the plain recursion with ideal capacitors
@pytest.mark.parametrize("latency", [0, 1])
def test_model_follows_recursion(tmp_path, latency):
    print(f"checking the model against the recursion at latency {latency}")
    record = run_model(tmp_path, ideal_parameters(mode=0, cycles=120, latency=latency, input_phase=0.3))
    expected = plain_recursion(120, latency, 0.2, 10e6, 0.3)
    assert np.max(np.abs(record - expected)) < 1e-9
    assert np.max(np.abs(expected)) > 0.01


def test_model_pole_follows_the_pair(tmp_path):
    print("checking that a smaller output pair gives the smaller pole")
    parameters = ideal_parameters(mode=0, cycles=60, pair_p=15 * UNIT, pair_n=15 * UNIT)
    record = run_model(tmp_path, parameters)
    expected = plain_recursion(60, 0, 0.2, 10e6, 0.0, pole=0.5)
    assert np.max(np.abs(record - expected)) < 1e-9


def test_model_hr3_known_answer(tmp_path):
    # The exact DDS launches word 8 again at cycle 200. A word list from floor(8 + 7.5 sin(2 pi
    # 0.095 k)) in floating point, as the gain deck builds it, rounds sin(38 pi) below zero and
    # launches 7 there, which gives 34.71 dB at the cosine phase instead of 34.80 dB.
    print("checking the ideal HR3: 34.8 dB at the cosine phase, 42.5 dB at the sine phase")
    records = run_model(tmp_path, ideal_parameters(mode=1, draws=0, phases=4, cycles=230, window=200,
                                                   input_amplitude=1.0))
    amplitudes = tone_amplitudes(records.reshape(1, 4, 2, 200))
    rejection, worst, phase = worst_rejection(amplitudes[:, :, 0], amplitudes[:, :, 1])
    # phase index 0 is the sine, index 1 the cosine (a quarter period on)
    assert rejection[0, 0] == pytest.approx(42.46, abs=0.05)
    assert rejection[0, 1] == pytest.approx(34.80, abs=0.03)
    assert worst[0] == pytest.approx(34.80, abs=0.03)
    assert phase[0] in (1, 3)


def test_model_unit_eight_missing(tmp_path):
    print("checking that unit 8 left out takes HR3 under 28 dB")
    records = run_model(tmp_path, ideal_parameters(mode=1, draws=0, phases=8, cycles=230, window=200,
                                                   input_amplitude=1.0, unit_p8=0.0, unit_n8=0.0))
    amplitudes = tone_amplitudes(records.reshape(1, 8, 2, 200))
    _, worst, _ = worst_rejection(amplitudes[:, :, 0], amplitudes[:, :, 1])
    assert 24 < worst[0] < 28


def test_model_draws_repeat_and_spread(tmp_path):
    print("checking that the seeded draws repeat and differ from each other")
    parameters = ideal_parameters(mode=1, draws=3, phases=2, cycles=60, window=40, seed=7, unit_sigma=0.01,
                                  pair_sigma=0.0, input_amplitude=1.0)
    first = run_model(tmp_path, parameters).reshape(4, 2, 2, 40)
    second = run_model(tmp_path, parameters).reshape(4, 2, 2, 40)
    assert np.array_equal(first, second)
    assert not np.allclose(first[1], first[2])


def test_model_refuses_unknown_parameter(tmp_path):
    print("checking that an unknown parameter stops the model")
    path = tmp_path / "model.par"
    path.write_text("pole 0.75\n")
    result = subprocess.run([MODEL, f"+parameters={path}", f"+output={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0


# Percentile and worst-phase picker
def test_worst_phase_both_orders():
    print("checking the worst phase in both orders")
    wanted = np.array([[1.0, 1.0, 1.0], [1.0, 1.0, 1.0]])
    unwanted = np.array([[0.01, 0.02, 0.005], [0.005, 0.02, 0.01]])
    rejection, worst, phase = worst_rejection(wanted, unwanted)
    assert worst == pytest.approx([20 * np.log10(1 / 0.02)] * 2)
    assert list(phase) == [1, 1]
    _, worst, phase = worst_rejection(wanted[:, ::-1], unwanted[:, ::-1])
    assert list(phase) == [1, 1]
    _, worst, phase = worst_rejection(np.array([[1.0, 2.0]]), np.array([[0.01, 0.01]]))
    assert phase[0] == 0 and worst[0] == pytest.approx(40.0)
    _, worst, phase = worst_rejection(np.array([[2.0, 1.0]]), np.array([[0.01, 0.01]]))
    assert phase[0] == 1 and worst[0] == pytest.approx(40.0)


def test_low_percentile_both_orders():
    print("checking the 1st percentile of 500 values in both orders")
    values = np.arange(500, dtype=float) + 30.0
    assert low_percentile(values, 1) == 34.0
    assert low_percentile(values[::-1], 1) == 34.0
    assert low_percentile(np.array([5.0, 1.0, 3.0]), 0) == 1.0
    with pytest.raises(MeasureError):
        low_percentile(np.array([]), 1)
    with pytest.raises(MeasureError):
        low_percentile(np.array([1.0, np.nan]), 1)


def test_worst_rejection_refuses_zero_tone():
    with pytest.raises(MeasureError):
        worst_rejection(np.array([[1.0]]), np.array([[0.0]]))


# Block fit
def synthetic_run(weights, pole=0.7, latency=1, gains=((0.02, 0.4), (0.015, -1.1))):
    rng = np.random.default_rng(3)
    words = rng.integers(0, 16, 40)
    outputs = np.zeros(40)
    for k in range(1, 40):
        acting = weights[words[k - 1 - latency]] if k - 1 - latency >= 0 else 1.0
        instant = (k - 1) * 10e-9
        drive = sum(amplitude * np.sin(2 * np.pi * frequency * instant + phase)
                    for (amplitude, phase), frequency in zip(gains, (10e6, 29e6)))
        outputs[k] = pole * outputs[k - 1] + acting * drive + 1e-4 - 2e-4 * acting
    return outputs, words


def test_word_weights():
    assert word_weights(np.ones(15), np.ones(15)) == pytest.approx((2 * np.arange(16) - 15) / 15)
    missing = np.ones(15)
    missing[7] = 0.0
    weights = word_weights(missing, missing)
    assert weights[7] == pytest.approx(0.0) and weights[8] == pytest.approx(0.0)
    assert weights[15] == pytest.approx(1.0) and weights[0] == pytest.approx(-1.0)


def test_fit_block_known_answer():
    print("checking the block fit on a synthetic run")
    pole, latency, first = 0.7, 1, 6
    outputs, words = synthetic_run((2 * np.arange(16) - 15) / 15)
    fit = fit_block(outputs, words, (10e6, 29e6), first)
    assert fit["pole"] == pytest.approx(pole, abs=1e-9)
    assert fit["latency"] == latency
    assert fit["gains"][0][0] == pytest.approx(0.02, rel=1e-6)
    assert fit["gains"][0][1] == pytest.approx(0.4, abs=1e-6)
    assert fit["gains"][1][1] == pytest.approx(-1.1, abs=1e-6)
    assert fit["offset"] == pytest.approx(1e-4, rel=1e-6)
    assert fit["word_offset"] == pytest.approx(-2e-4, rel=1e-6)


def test_fit_block_takes_the_array_weights():
    print("checking the block fit with unit 8 left out")
    missing = np.ones(15)
    missing[7] = 0.1
    weights = word_weights(missing, missing)
    outputs, words = synthetic_run(weights)
    fit = fit_block(outputs, words, (10e6, 29e6), 6, weights)
    assert fit["pole"] == pytest.approx(0.7, abs=1e-9)
    assert fit["gains"][1][0] == pytest.approx(0.015, rel=1e-6)
    with pytest.raises(MeasureError):
        fit_block(outputs, words, (10e6, 29e6), 6)


def test_fit_block_refuses_noise():
    rng = np.random.default_rng(4)
    with pytest.raises(MeasureError):
        fit_block(rng.normal(size=40), rng.integers(0, 16, 40), (10e6, 29e6), 6)


# Netlist reading
def netlist_text(skip_unit=None, unit_size="8.16u"):
    lines = ["* cells", ".subckt lecsam_array sp sn outp outn vdd vss"]
    for unit in range(1, 16):
        for side in "pn":
            if unit != skip_unit:
                lines.append(f"X{unit}{side} xu{unit}_c{side} vss cap_cmim l={unit_size} w={unit_size}")
            lines.append(f"XS{unit}{side} s{side} phi1 xu{unit}_c{side} vss sg13_lv_nmos w=8.5u l=0.13u")
            lines.append(f"XD{unit}{side} xu{unit}_c{side} phi1b xu{unit}_c{side} vss sg13_lv_nmos w=4.25u l=0.13u")
            lines.append(f"XH{unit}{side} out{side} xu{unit}_gs xu{unit}_c{side} vss sg13_lv_nmos w=6u l=0.13u")
        lines.append(f"XN{unit} xu{unit}_gs pb{unit} vss vss sg13_lv_nmos w=0.5u l=0.13u")
    lines.append("Cw0 xu3_cp outn 2f")
    for plate in range(5):
        lines.append(f"Xo{plate}p outp vss cap_cmim l=24.6u w=24.6u")
        lines.append(f"Xo{plate}n outn vss cap_cmim l=24.6u w=24.6u")
    lines += [".ends", ".subckt lecsam_trim outp outn vcm phi1 phi2b t0 t1 t2 t3 t4 vdd vss"]
    for bit in range(5):
        for copy in range(2 ** bit):
            lines.append(f"XC{bit}A{copy} a{bit} vss cap_cmim w=1.32e-6 l=1.32e-6 m=1")
            lines.append(f"XC{bit}B{copy} b{bit} vss cap_cmim w=1.32e-6 l=1.32e-6 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_read_capacitances_known_values(tmp_path):
    print("checking the unit, pair and trim capacitances of a small netlist")
    path = tmp_path / "cells.spice"
    path.write_text(netlist_text())
    caps = read_capacitances(path, "typ")
    unit = 1.5e-15 * 8.16 ** 2 + 40e-18 * 4 * 8.16
    assert caps["unit_p"][0] == pytest.approx(unit)
    assert caps["unit_p"][2] == pytest.approx(unit + 2e-15)
    assert caps["unit_n"][2] == pytest.approx(unit)
    assert caps["pair_p"] == pytest.approx(5 * (1.5e-15 * 24.6 ** 2 + 40e-18 * 4 * 24.6))
    assert caps["trim_a"][4] == pytest.approx(16 * caps["trim_a"][0])
    assert caps["unit_sigma"] == pytest.approx(0.01 / 8.16)
    assert read_capacitances(path, "wcs")["unit_p"][0] > 1.09 * unit


def test_read_capacitances_unit_without_capacitor(tmp_path):
    print("checking that a unit plate left with its switches and wiring alone reads small")
    path = tmp_path / "cells.spice"
    text = netlist_text(skip_unit=8).replace(".ends\n.subckt lecsam_trim",
                                              "Cw1 xu8_cp vss 5f\nCw2 xu8_cn vss 5f\n.ends\n.subckt lecsam_trim", 1)
    path.write_text(text)
    caps = read_capacitances(path, "typ")
    assert caps["unit_p"][7] == pytest.approx(5e-15)


@pytest.mark.parametrize("text", [
    "",
    "* no cells\n",
    netlist_text().replace("l=8.16u w=8.16u", "l=8.16u", 1),
    netlist_text().replace("l=8.16u", "l=eight", 1),
    netlist_text().replace(".subckt lecsam_trim", ".subckt other_trim"),
    netlist_text().replace("xu5_gs pb5", "xu5_gs pb6"),
    netlist_text().replace("XS9p sp phi1", "XS9p sp phi1b"),
])
def test_read_capacitances_garbled(tmp_path, text):
    print("checking that a garbled netlist fails")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_capacitances(path, "typ")


def test_read_capacitances_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_capacitances(tmp_path / "none.spice", "typ")


def test_spice_numbers():
    assert spice_number("8.16u") == pytest.approx(8.16e-6)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spice_number("1.3e-6") == pytest.approx(1.3e-6)
    assert cmim_capacitance(1e-6, 1e-6, "bcs") == pytest.approx(0.9 * 1.5e-15 + 160e-18)


def test_bench_fails_on_garbled_netlist(tmp_path):
    print("checking that the model bench exits non-zero on a garbled netlist")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("garbage\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                       SIGNOFF_CAP="typ", SIGNOFF_VCM="0.35", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model_bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "lecsam_array" in result.stderr


# Parameters from the block fit
def ideal_caps():
    return {"unit_p": np.full(15, UNIT), "unit_n": np.full(15, UNIT), "pair_p": 45 * UNIT, "pair_n": 45 * UNIT,
            "trim_a": np.zeros(5), "trim_b": np.zeros(5)}


def test_model_parameters_known_answer():
    print("checking the sampling gain and the output node from an ideal fit")
    fit = {"pole": 0.75, "gains": [(0.025, 0.3), (0.0125, -0.2)], "offset": 2.5e-4, "word_offset": -5e-4,
           "latency": 1}
    parameters, derived = model_parameters(ideal_caps(), fit, 0.1, 0.35)
    assert parameters["sampling_gain"] == pytest.approx(1.0)
    assert parameters["harmonic_sampling_gain"] == pytest.approx(0.5)
    assert parameters["sampling_phase"] == pytest.approx(0.3)
    assert parameters["load_p"] == pytest.approx(0.0, abs=1e-18)
    assert derived["unit_extra"] == 0.0
    assert parameters["unit_offset"] == pytest.approx(-2e-3)
    assert parameters["fixed_offset"] == pytest.approx(1e-3)
    assert parameters["latency"] == 1


def test_model_parameters_pole_sets_output_node():
    print("checking that the pole sets the load or the unit plates")
    fit = {"pole": 0.8, "gains": [(0.02, 0.0), (0.02, 0.0)], "offset": 0.0, "word_offset": 0.0, "latency": 1}
    parameters, derived = model_parameters(ideal_caps(), fit, 0.1, 0.35)
    assert parameters["load_p"] == pytest.approx(15 * UNIT)
    assert derived["unit_extra"] == 0.0
    fit["pole"] = 0.6
    parameters, derived = model_parameters(ideal_caps(), fit, 0.1, 0.35)
    assert parameters["load_p"] == 0.0
    assert derived["unit_extra"] == pytest.approx(UNIT)
    assert parameters["unit_p"][0] == pytest.approx(2 * UNIT)
    assert parameters["sampling_gain"] == pytest.approx(0.02 / (0.4 * 0.1))
