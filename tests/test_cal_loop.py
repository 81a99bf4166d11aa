"""Tests of the calibration loop runner and the logic bench's readers"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from lecsam.measure import MeasureError  # noqa: E402
from lecsam.model import LOOP_FIGURES, read_figures, run_cal_loop  # noqa: E402
from logic_bench import sdf_for_icarus  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "loop_model_tt.par")


def case_parameters(**changes):
    parameters = {}
    with open(CASE, encoding="utf-8") as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                parameters[name] = float(value)
    parameters.update(changes)
    return parameters


def trim_step(parameters):
    """Settled step of one code: bit 0 moves its plate a from one side to the other"""
    shared = sum(parameters[f"unit_p{unit}"] for unit in range(1, 16))
    shared += sum(parameters[f"trim_a{bit}"] for bit in range(5))
    return 2 * parameters["trim_a0"] * parameters["vcm"] / shared


@pytest.fixture(scope="module")
def centred(tmp_path_factory):
    """Parameters whose output at code 16 lies at zero, and the step in mV"""
    folder = str(tmp_path_factory.mktemp("loop"))
    parameters = case_parameters()
    first = run_cal_loop(parameters, folder, "start")
    parameters["fixed_offset"] -= 1e-3 * first["level16_mv"]
    return parameters, 1e3 * trim_step(parameters), folder


@pytest.mark.parametrize("steps, codes", [(-0.2, (16, 15, 16)), (0.2, (15, 15, 16))])
def test_small_total_ends_at_code_16(centred, steps, codes):
    parameters, step, folder = centred
    shifted = dict(parameters, fixed_offset=parameters["fixed_offset"] + 1e-3 * steps * step)
    result = run_cal_loop(shifted, folder, f"small{steps:+}")
    print(f"total of {steps:+} steps:", result)
    assert abs(result["level16_mv"] - steps * step) < 0.02 * step
    assert (result["code1"], result["code2"], result["final_code"]) == codes
    assert abs(result["residual_mv"] - steps * step) < 0.05 * step
    assert result["cycles"] == 173 and result["failures"] == 0


@pytest.mark.parametrize("steps, code1, final", [(5.3, 10, 11), (-5.3, 21, 21)])
def test_total_moves_the_code_against_it(centred, steps, code1, final):
    parameters, step, folder = centred
    shifted = dict(parameters, fixed_offset=parameters["fixed_offset"] + 1e-3 * steps * step)
    result = run_cal_loop(shifted, folder, f"total{steps:+}")
    print(f"total of {steps:+} steps:", result)
    assert abs(result["level16_mv"] - steps * step) < 0.1 * step
    assert result["code1"] == code1 and result["final_code"] == final
    assert abs(result["residual_mv"]) < 0.75 * step


def test_comparator_offset_is_chopped_out(centred):
    parameters, step, folder = centred
    shifted = dict(parameters, fixed_offset=parameters["fixed_offset"] + 1e-3 * 2.3 * step,
                   threshold_0_mv=3.1 * step, threshold_1_mv=-3.1 * step)
    result = run_cal_loop(shifted, folder, "chopped")
    print("comparator offset of 3.1 steps:", result)
    assert result["code1"] in (16, 17) and result["code2"] in (10, 11)
    assert result["final_code"] in (13, 14)
    assert abs(result["residual_mv"]) < 0.75 * step


def test_release_far_off_still_settles(centred):
    parameters, step, folder = centred
    result = run_cal_loop(dict(parameters, release_mv=-120 * step), folder, "release")
    assert result["final_code"] == 16 and result["failures"] == 0


def test_unknown_parameter_fails(centred):
    parameters, _, folder = centred
    with pytest.raises(MeasureError):
        run_cal_loop(dict(parameters, nokit_offset=1.0), folder, "unknown")


def test_figures_are_read_strictly():
    text = "\n".join(f"{name} = 3" for name in LOOP_FIGURES)
    assert read_figures(text, LOOP_FIGURES)["final_code"] == 3
    with pytest.raises(MeasureError):
        read_figures(text.replace("final_code = 3", "final_code = three"), LOOP_FIGURES)
    with pytest.raises(MeasureError):
        read_figures(text.replace("cycles = 3", ""), LOOP_FIGURES)
    with pytest.raises(MeasureError):
        read_figures(text + "\ncycles = 4", LOOP_FIGURES)
    with pytest.raises(MeasureError):
        read_figures(text.replace("residual_mv = 3", "residual_mv = nan"), LOOP_FIGURES)


def test_delay_file_keeps_plain_paths_only():
    raw = """(DELAYFILE
 (CELL
  (CELLTYPE "lecsam_cal")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk x/A (0.000::0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_a21o_1")
  (INSTANCE _286_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 X (0.100::0.120) (0.103::0.103))
    (COND B1 == 1'b0
     (IOPATH A1 X (0.100::0.100) (0.103::0.103)))
   )
  )
 )
)
"""
    text = sdf_for_icarus(raw)
    assert "(IOPATH A1 X (0.100:0.100:0.120) (0.103:0.103:0.103))" in text
    assert "COND" not in text and "INTERCONNECT" not in text and "lecsam_cal" not in text
    assert text.count("(") == text.count(")")
    with pytest.raises(MeasureError):
        sdf_for_icarus(raw.replace("(IOPATH A1 X (0.100::0.120) (0.103::0.103))", ""))
