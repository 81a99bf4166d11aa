#!/usr/bin/env python3
"""Nominal calibration on transistors against the cal bench's steps on the same circuit"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from cal_bench import calibration_steps  # noqa: E402
from lecsam.decks import children_cpu, environment, own_cpu, run_ngspice  # noqa: E402
from lecsam.measure import MeasureError  # noqa: E402
from lecsam.model import read_figures  # noqa: E402

TRANSISTOR_FIGURES = ("cycles", "residual_mv", "code1", "code2", "code_final")
MODEL_NAMES = {"cycles": "model_cycles", "residual_mv": "model_residual_mv", "code1": "model_code1",
               "code2": "model_code2", "final_code": "model_final_code"}

SOURCES = """figure sources of this run:
  transistor_*                       transistors: whole circuit with the engine in d_cosim, benches/cal.sp
  model_*, loop_*                    model: the engine's RTL in Icarus around the real-number model
  mixer_*, comparator_*              transistors: benches/cal_mixer.sp and benches/cal_comparator.sp
  word_error_mv                      transistors: nominal circuit at this corner, weighting bench
  code_mismatches, residual_difference_mv   the two calibrations compared"""


def figure(name, value, digits):
    print(f"{name} = {value:.{digits}f}", flush=True)


def model_figure(name, value, digits):
    figure(MODEL_NAMES.get(name, name), value, digits)


def transistor_calibration(header, netlist):
    """The whole circuit's calibration, read by the cal deck's own script"""
    folder = run_ngspice("benches/cal.sp", "transistor", header, netlist)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "calibration_post.py")], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True, check=False)
    with open(os.path.join(folder, "post.log"), "w", encoding="utf-8") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"calibration_post failed: {result.stderr.strip()[-400:]}")
    return read_figures(result.stdout, {name: float for name in TRANSISTOR_FIGURES})


def main():
    print(SOURCES, file=sys.stderr, flush=True)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # calibration of the whole circuit on transistors
    start = children_cpu()
    transistor = transistor_calibration(header, netlist)
    figure("transistor_cycles", transistor["cycles"], 0)
    figure("transistor_residual_mv", transistor["residual_mv"], 4)
    figure("transistor_code1", transistor["code1"], 0)
    figure("transistor_code2", transistor["code2"], 0)
    figure("transistor_final_code", transistor["code_final"], 0)
    figure("transistor_cpu_s", children_cpu() - start, 1)

    # steps 1 to 3 of the cal bench on the same circuit
    model = calibration_steps(model_figure)

    # the two compared
    pairs = [("code1", "code1"), ("code2", "code2"), ("final_code", "code_final")]
    mismatches = sum(int(model[ours] != int(transistor[theirs])) for ours, theirs in pairs)
    figure("code_mismatches", mismatches, 0)
    figure("residual_difference_mv", model["residual_mv"] - transistor["residual_mv"], 4)
    print(f"CPU time of this run (seconds) = {children_cpu() + own_cpu():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"cal nominal bench: {error}", file=sys.stderr)
        sys.exit(1)
