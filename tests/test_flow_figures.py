"""Flow figure tests"""

import importlib.util
import json
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "flow" / "flow_figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

VIOLATION = """violation type: Metal Spacing
\tsrcs: net:VDD net:clk
\tbbox = (1.0600, 105.5200) - (1.3600, 105.7400) on Layer Metal3
"""


def make_run(work, setup=1.75, hold=0.03, errors=0, listed=None, corners=("slow", "fast")):
    run = work / flow_figures.RUN
    reports = work / flow_figures.REPORTS
    results = work / flow_figures.RESULTS
    for folder in (run, reports, results):
        folder.mkdir(parents=True, exist_ok=True)
    (results / "6_final.gds").write_bytes(b"\x00\x06\x00\x02")
    (run / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": errors}))
    (reports / "5_route_drc.rpt").write_text(VIOLATION * (errors if listed is None else listed))
    (run / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
    }))
    (reports / "6_finish.rpt").write_text(
        "finish report_worst_slack\nworst slack max 1.75\n"
        + "".join(f"Corner: {corner}\nTotal power\n" for corner in corners))
    return work


def test_known_figures(tmp_path):
    values = flow_figures.figures(make_run(tmp_path, setup=1.748, hold=0.027))
    assert values == {"route_violations": 0, "setup_slack_ns": 1.748, "hold_slack_ns": 0.027}


def test_setup_and_hold_are_not_swapped(tmp_path):
    values = flow_figures.figures(make_run(tmp_path, setup=-0.4, hold=0.2))
    assert values["setup_slack_ns"] == pytest.approx(-0.4)
    assert values["hold_slack_ns"] == pytest.approx(0.2)


def test_violations_are_counted(tmp_path):
    assert flow_figures.figures(make_run(tmp_path, errors=3))["route_violations"] == 3


def test_report_and_metric_must_agree(tmp_path):
    with pytest.raises(flow_figures.FlowError, match="lists 2 violations"):
        flow_figures.figures(make_run(tmp_path, errors=0, listed=2))


def test_one_corner_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError, match="no fast corner"):
        flow_figures.figures(make_run(tmp_path, corners=("slow",)))


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_metrics_fail(tmp_path, name):
    make_run(tmp_path)
    (tmp_path / flow_figures.RUN / name).unlink()
    with pytest.raises(flow_figures.FlowError, match="cannot read"):
        flow_figures.figures(tmp_path)


def test_missing_route_report_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / flow_figures.REPORTS / "5_route_drc.rpt").unlink()
    with pytest.raises(flow_figures.FlowError, match="no route check report"):
        flow_figures.figures(tmp_path)


def test_missing_gds_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / flow_figures.RESULTS / "6_final.gds").unlink()
    with pytest.raises(flow_figures.FlowError, match="no routed layout"):
        flow_figures.figures(tmp_path)


@pytest.mark.parametrize("value", ["N/A", None, float("nan"), True])
def test_garbled_slack_fails(tmp_path, value):
    make_run(tmp_path)
    path = tmp_path / flow_figures.RUN / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": value, "finish__timing__hold__ws": 0.1}))
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(tmp_path)


def test_truncated_metrics_fail(tmp_path):
    make_run(tmp_path)
    (tmp_path / flow_figures.RUN / "6_report.json").write_text('{"finish__timing__setup__ws": 1.7')
    with pytest.raises(flow_figures.FlowError, match="cannot read"):
        flow_figures.figures(tmp_path)


def test_command_prints_figures_or_fails(tmp_path):
    make_run(tmp_path, setup=2.5, hold=0.125)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                          capture_output=True, text=True, check=True)
    assert done.stdout.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 2.5000", "hold_slack_ns = 0.1250"]

    (tmp_path / flow_figures.RUN / "6_report.json").unlink()
    failed = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True)
    assert failed.returncode != 0
    assert "=" not in failed.stdout
