"""Mixer fit and loop parameters of the calibration bench"""

import os

import numpy as np
import pytest

from lecsam.calibration import (MID_CODE, fit_mixer, loop_parameters, mixer_readings, model_level, read_schedule,
                                word_error)
from lecsam.measure import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCHEDULE = read_schedule(os.path.join(ROOT, "benches", "cal_mixer.sp"))


# Build the readings that the recursion of the driven mixer gives for known figures
def readings(start, pole, level8, level7, step, kick_strobe, kick_chop, schedule=SCHEDULE):
    code, strobe, chop = schedule["code"], schedule["strobe"], schedule["chop"]
    values = [start]
    for k in range(code.size):
        # the deck forces word 8 in even cycles, and a share takes the word forced a cycle before
        level = (level8 if (k - 1) % 2 == 0 else level7) + (code[k] - MID_CODE) * step
        held = values[-1] + (kick_strobe[chop[k]] if strobe[k] else 0.0)
        after = pole * held + (1 - pole) * level
        if k + 1 < code.size and chop[k + 1] != chop[k]:
            after += kick_chop
        values.append(after)
    return np.array(values)


CASES = [
    # start, pole, level8, level7, step, strobe kicks in states 0 and 1, swap kick (volts)
    (24e-3, 0.7502, 0.92e-3, 1.06e-3, 1.070e-3, (0.02e-3, -2.1e-3), -0.64e-3),
    (24e-3, 0.7474, -12.3e-3, -12.1e-3, 1.047e-3, (-0.4e-3, 0.3e-3), 0.5e-3),
    (-30e-3, 0.7520, 13.5e-3, 13.2e-3, 1.188e-3, (0.1e-3, 0.0), 0.0),
]


@pytest.mark.parametrize("case", CASES)
def test_known_figures(case):
    print(f"fitting the mixer readings of {case}")
    start, pole, level8, level7, step, kick_strobe, kick_chop = case
    fit = fit_mixer(readings(start, pole, level8, level7, step, kick_strobe, kick_chop), SCHEDULE)
    assert fit["pole"] == pytest.approx(pole, abs=1e-9)
    assert fit["level16_force8"] == pytest.approx(level8, abs=1e-9)
    assert fit["level16_force7"] == pytest.approx(level7, abs=1e-9)
    assert fit["level16"] == pytest.approx(0.5 * (level8 + level7), abs=1e-9)
    assert fit["step"] == pytest.approx(step, rel=1e-6)
    assert fit["kick_strobe_0"] == pytest.approx(kick_strobe[0], abs=1e-9)
    assert fit["kick_strobe_1"] == pytest.approx(kick_strobe[1], abs=1e-9)
    assert fit["kick_chop"] == pytest.approx(kick_chop, abs=1e-9)


def test_first_share_gives_no_figure():
    print("the share from the operating point does not enter the fit")
    values = readings(24e-3, 0.7502, 0.92e-3, 1.06e-3, 1.07e-3, (0.02e-3, -2.1e-3), -0.64e-3)
    values[0] += 0.5e-3
    fit = fit_mixer(values, SCHEDULE)
    assert fit["pole"] == pytest.approx(0.7502, abs=1e-9)
    assert fit["level16"] == pytest.approx(0.99e-3, abs=1e-9)


def test_noise_within_floor():
    print("fitting readings with 3 uV of seeded noise")
    clean = readings(24e-3, 0.75, 1e-3, 1.1e-3, 1.07e-3, (0.0, 0.0), 0.0)
    noisy = clean + 3e-6 * np.random.default_rng(16).standard_normal(clean.size)
    fit = fit_mixer(noisy, SCHEDULE)
    assert fit["pole"] == pytest.approx(0.75, abs=3e-3)
    assert fit["level16"] == pytest.approx(1.05e-3, abs=0.05e-3)
    assert fit["step"] == pytest.approx(1.07e-3, rel=0.01)


def test_settling_under_noise_fails():
    print("a pair that starts at its level and a trim that barely moves it show nothing to read")
    flat = readings(0.99e-3, 0.75, 0.99e-3, 0.99e-3, 1e-7, (0.0, 0.0), 0.0)
    with pytest.raises(MeasureError, match="under"):
        fit_mixer(flat, SCHEDULE)


def test_glitch_fails():
    print("a glitch in a settling reading leaves a residual above the limit")
    values = readings(24e-3, 0.75, 1e-3, 1e-3, 1.07e-3, (0.0, 0.0), 0.0)
    values[2] += 0.5e-3
    with pytest.raises(MeasureError, match="rms"):
        fit_mixer(values, SCHEDULE)


def test_reversed_trim_fails():
    print("a trim DAC whose code 31 lies below code 0 fails")
    values = readings(24e-3, 0.75, 1e-3, 1e-3, -1.07e-3, (0.0, 0.0), 0.0)
    with pytest.raises(MeasureError, match="not above"):
        fit_mixer(values, SCHEDULE)


def test_garbled_readings_fail():
    print("short, non-finite and misplaced readings fail")
    values = readings(24e-3, 0.75, 1e-3, 1e-3, 1.07e-3, (0.0, 0.0), 0.0)
    with pytest.raises(MeasureError):
        fit_mixer(values[:-1], SCHEDULE)
    broken = values.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        fit_mixer(broken, SCHEDULE)
    one_word = dict(SCHEDULE, code=np.where(np.arange(SCHEDULE["code"].size) % 2 == 1, 0, SCHEDULE["code"]))
    with pytest.raises(MeasureError):
        fit_mixer(values, one_word)


def test_schedule_without_code_line_fails(tmp_path):
    print("a deck without its code schedule fails")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\ncompose strobe values 0 1\ncompose chop values 0 0\n")
    with pytest.raises(MeasureError, match="code"):
        read_schedule(str(deck))


def capacitances():
    unit = np.full(15, 139e-15) * (1 + 0.002 * np.arange(15))
    return {"unit_p": unit, "unit_n": unit[::-1].copy(), "pair_p": 5.5e-12, "pair_n": 5.5e-12,
            "trim_a": 2.0e-15 * 2.0 ** np.arange(5), "trim_b": 2.0e-15 * 2.0 ** np.arange(5),
            "unit_sigma": 0.00123, "pair_sigma": 0.0005}


COMPARATOR = {"threshold_0_mv": 1.5, "threshold_1_mv": -1.3, "decision_1mv_ns": 0.8, "decision_tau_ns": 0.05,
              "window_ns": 9.0}


@pytest.mark.parametrize("levels", [(0.92e-3, 1.06e-3), (-6.1e-3, -6.4e-3)])
def test_loop_parameters_reproduce_the_mixer(levels):
    print(f"model levels, step and pole from the mixer figures {levels}")
    mixer = {"pole": 0.7502, "level16_force8": levels[0], "level16_force7": levels[1], "step": 1.07e-3,
             "level0": levels[0] - 17.10e-3, "level31": levels[0] + 16.08e-3,
             "kick_strobe_0": 0.02e-3, "kick_strobe_1": -2.1e-3, "kick_chop": -0.6e-3}
    parameters, derived = loop_parameters(capacitances(), mixer, COMPARATOR, 0.35)
    assert model_level(parameters, MID_CODE, 8) == pytest.approx(levels[0], abs=1e-9)
    assert model_level(parameters, MID_CODE, 7) == pytest.approx(levels[1], abs=1e-9)
    assert model_level(parameters, 0, 8) == pytest.approx(levels[0] - 17.10e-3, abs=1e-8)
    assert model_level(parameters, 31, 8) == pytest.approx(levels[0] + 16.08e-3, abs=1e-8)
    carry = model_level(parameters, MID_CODE, 8) - model_level(parameters, 15, 8)
    assert carry == pytest.approx(17.10e-3 - 16.08e-3, abs=1e-8)
    shared = parameters["unit_p"].sum() + parameters["trim_a"].sum()
    held = parameters["pair_p"] + parameters["load_p"]
    assert held / (held + shared) == pytest.approx(0.7502, abs=1e-9)
    assert parameters["threshold_1_mv"] == -1.3
    assert parameters["kick_strobe_1_mv"] == pytest.approx(-2.1)
    assert parameters["release_mv"] == pytest.approx(1e3 * levels[0])
    assert parameters["input_amplitude"] == 0.0
    assert derived["trim_scale_top"] > 0 and derived["trim_scale_low"] > 0


def test_loop_parameters_need_the_comparator():
    print("a comparator figure left out fails")
    mixer = {"pole": 0.75, "level16_force8": 1e-3, "level16_force7": 1e-3, "step": 1.07e-3,
             "level0": -16e-3, "level31": 17e-3, "kick_strobe_0": 0.0, "kick_strobe_1": 0.0, "kick_chop": 0.0}
    with pytest.raises(KeyError):
        loop_parameters(capacitances(), mixer, {"threshold_0_mv": 0.0}, 0.35)


def test_unknown_corner_fails():
    print("a corner with no recorded word error fails")
    with pytest.raises(MeasureError):
        word_error("nokit_corner")


def test_mixer_keeps_the_offset_bench_drivers():
    print("the mixer deck instantiates what the offset deck does, in the same order")

    def instances(name):
        with open(os.path.join(ROOT, "benches", name), encoding="utf-8") as handle:
            netlist = handle.read().split("\n.control")[0].splitlines()
        return [line.split()[0].lower() for line in netlist if line[:1].lower() in ("x", "v", "r", "c")]

    assert instances("cal_mixer.sp") == instances("offset.sp")


# Waveforms of the mixer deck: the pair held at each reading through phase 1 and moved by the share
def waveforms(values, decisions, schedule=SCHEDULE, supply=1.2, delay=0.9e-9):
    period = 10e-9
    cycles = schedule["code"].size
    time = np.arange(0, (cycles + 1) * period + 1.5e-9, 0.05e-9)
    cycle = np.minimum((time // period).astype(int), cycles)
    phase = time - cycle * period
    shared = np.where(phase >= 6e-9, np.minimum(cycle + 1, cycles), cycle)
    differential = np.asarray(values)[shared]

    # the swap moves the pair once more as phi1 rises, and it has settled by 1.5 ns
    chop = np.append(schedule["chop"], schedule["chop"][-1])
    opens_swap = (cycle > 0) & (chop[cycle] != chop[np.maximum(cycle - 1, 0)])
    differential = differential + 2.8e-3 * (opens_swap & (phase < 1.5e-9))
    codes = np.append(schedule["code"], MID_CODE)[cycle]
    strobed = np.append(schedule["strobe"], 0)[cycle] == 1
    waves = {"time": time, "outp": 0.35 + 0.5 * differential, "outn": 0.35 - 0.5 * differential,
             "vdd": np.full(time.size, supply)}
    for bit in range(5):
        waves[f"t{bit}"] = supply * ((codes >> bit) & 1)
    waves["comp_en"] = supply * (strobed & (phase > 0.3e-9) & (phase < 5.3e-9))
    waves["strobeb"] = supply * ~(strobed & (phase > delay) & (phase < 5.5e-9))
    latched = np.zeros(time.size, dtype=bool)
    for index, k in enumerate(np.nonzero(schedule["strobe"])[0]):
        latched |= (cycle == k) & (phase > delay + 1e-9) & bool(decisions[index])
    waves["q"] = supply * latched
    waves["chop_n"] = supply * (1 - np.append(schedule["chop"], 1)[cycle])
    return waves


@pytest.mark.parametrize("decisions", [(1, 0), (0, 1)])
def test_readings_at_the_strobe_place(decisions):
    print(f"readings and decisions {decisions} of a synthetic mixer record")
    values = readings(24e-3, 0.75, 1e-3, 1.1e-3, 1.07e-3, (0.02e-3, -2.1e-3), -0.6e-3)
    found, latched, delay = mixer_readings(waveforms(values, decisions), SCHEDULE)
    assert delay == pytest.approx(0.9e-9, abs=0.03e-9)
    assert found == pytest.approx(values, abs=1e-12)
    assert list(latched) == list(decisions)


def test_unplanned_strobe_or_code_fails():
    print("a strobe or a code where the schedule has none fails")
    values = readings(24e-3, 0.75, 1e-3, 1.1e-3, 1.07e-3, (0.0, 0.0), 0.0)
    other = dict(SCHEDULE, strobe=np.roll(SCHEDULE["strobe"], -1))
    with pytest.raises(MeasureError, match="strobed"):
        mixer_readings(waveforms(values, (1, 1), other), SCHEDULE)
    other = dict(SCHEDULE, code=np.where(SCHEDULE["code"] == 31, 30, SCHEDULE["code"]))
    with pytest.raises(MeasureError, match="codes"):
        mixer_readings(waveforms(values, (1, 1), other), SCHEDULE)
