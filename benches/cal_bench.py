#!/usr/bin/env python3
"""Calibration bench: comparator and mixer on transistors, engine and loop in the model"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lecsam.calibration import (fit_mixer, loop_parameters, mixer_readings, read_schedule,  # noqa: E402
                                word_error)
from lecsam.decks import children_cpu, environment, own_cpu, run_ngspice  # noqa: E402
from lecsam.measure import MeasureError, read_wrdata  # noqa: E402
from lecsam.model import read_capacitances, read_figures, run_cal_loop  # noqa: E402

COMPARATOR_DECK = "benches/cal_comparator.sp"
MIXER_DECK = "benches/cal_mixer.sp"
MIXER_NAMES = ["outp", "outn", "t0", "t1", "t2", "t3", "t4", "q", "strobeb", "comp_en", "chop_n", "vdd"]
COMPARATOR_FIGURES = ("threshold_0_mv", "threshold_1_mv", "decision_1mv_ns", "decision_tau_ns", "window_ns",
                      "offset_mv", "residue_mv")
COMPARATOR_KICKS = ("kick_strobe_0_mv", "kick_strobe_1_mv", "kick_chop_mv")

SOURCES = """figure sources of this run:
  cycles, residual_mv, code1, code2, final_code, loop_*   model: the engine's RTL in Icarus around the real-number model
  mixer_*                                                 transistors: benches/cal_mixer.sp on this draw
  comparator_*                                            transistors: benches/cal_comparator.sp on this draw
  word_error_mv                                           transistors: nominal circuit at this corner, weighting bench
  residual_mv is loop_residual_mv plus word_error_mv, since the draw's own weighting of the calibration word is not simulated
  the loop takes its kicks from the driven mixer (mixer_kick_*); comparator_kick_* are printed beside them"""


def progress(message):
    print(f"cal bench: {message}", file=sys.stderr, flush=True)


def figure(name, value, digits):
    print(f"{name} = {value:.{digits}f}", flush=True)


def comparator_step(header, netlist):
    """Step 1: thresholds, regeneration and window of the comparator behind its chopper"""
    folder = run_ngspice(COMPARATOR_DECK, "comparator", header, netlist)
    with open(os.path.join(folder, "ngspice.log"), encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    return read_figures(text, {name: float for name in COMPARATOR_FIGURES + COMPARATOR_KICKS})


def mixer_step(header, netlist):
    """Step 2: pole, levels at code 16, trim step and kicks of the driven mixer"""
    folder = run_ngspice(MIXER_DECK, "mixer", header, netlist)
    waves = read_wrdata(os.path.join(folder, "cal_mixer.txt"), MIXER_NAMES)
    schedule = read_schedule(os.path.join(ROOT, MIXER_DECK))
    readings, decisions, delay = mixer_readings(waves, schedule)
    for cycle, reading in enumerate(readings):
        progress(f"mixer reading {cycle}: {reading * 1e3:.4f} mV")
    fit = fit_mixer(readings, schedule)
    fit["decisions"] = decisions
    fit["strobe_delay"] = delay
    return fit


def calibration_steps(figure=figure):
    """Steps 1 to 3 on the draw that signoff set up; figure(name, value, digits) prints each result"""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    corner_cap = environment("SIGNOFF_CAP")
    vcm = float(environment("SIGNOFF_VCM"))
    folder = environment("SIGNOFF_DIR")

    # step 2: the driven mixer
    start = children_cpu()
    mixer = mixer_step(header, netlist)
    cpu_mixer = children_cpu() - start
    figure("mixer_pole", mixer["pole"], 5)
    figure("mixer_level16_mv", 1e3 * mixer["level16"], 4)
    figure("mixer_level16_force8_mv", 1e3 * mixer["level16_force8"], 4)
    figure("mixer_level16_force7_mv", 1e3 * mixer["level16_force7"], 4)
    figure("mixer_step_mv", 1e3 * mixer["step"], 4)
    figure("mixer_kick_strobe_0_mv", 1e3 * mixer["kick_strobe_0"], 4)
    figure("mixer_kick_strobe_1_mv", 1e3 * mixer["kick_strobe_1"], 4)
    figure("mixer_kick_chop_mv", 1e3 * mixer["kick_chop"], 4)
    figure("mixer_strobe_0_decision", mixer["decisions"][0], 0)
    figure("mixer_strobe_1_decision", mixer["decisions"][1], 0)
    figure("mixer_noise_mv", 1e3 * mixer["noise"], 5)
    figure("mixer_cpu_s", cpu_mixer, 1)

    # step 1: the comparator behind its chopper
    start = children_cpu()
    comparator = comparator_step(header, netlist)
    cpu_comparator = children_cpu() - start
    for name, value in comparator.items():
        figure(f"comparator_{name}", value, 4)
    figure("comparator_cpu_s", cpu_comparator, 1)

    # step 3: the engine's RTL around the model, with this draw's figures
    start = children_cpu()
    caps = read_capacitances(netlist, corner_cap)
    parameters, derived = loop_parameters(caps, mixer, comparator, vcm)
    result = run_cal_loop(parameters, folder, "loop")
    cpu_loop = children_cpu() - start
    error = word_error(corner)
    figure("loop_trim_scale_top", derived["trim_scale_top"], 5)
    figure("loop_trim_scale_low", derived["trim_scale_low"], 5)
    figure("loop_unit_offset_mv", 1e3 * parameters["unit_offset"], 4)
    figure("loop_fixed_offset_mv", 1e3 * parameters["fixed_offset"], 4)
    figure("loop_level16_mv", result["level16_mv"], 4)
    figure("loop_residual_mv", result["residual_mv"], 4)
    figure("loop_failures", result["failures"], 0)
    figure("word_error_mv", error, 4)
    figure("code1", result["code1"], 0)
    figure("code2", result["code2"], 0)
    figure("final_code", result["final_code"], 0)
    figure("cycles", result["cycles"], 0)
    figure("residual_mv", result["residual_mv"] + error, 4)
    figure("loop_cpu_s", cpu_loop, 1)
    return dict(result, residual_mv=result["residual_mv"] + error)


def main():
    print(SOURCES, file=sys.stderr, flush=True)
    calibration_steps()
    print(f"CPU time of this run (seconds) = {children_cpu() + own_cpu():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"cal bench: {error}", file=sys.stderr)
        sys.exit(1)
