"""CPU report tests"""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "cpu_report.py"
spec = importlib.util.spec_from_file_location("cpu_report", SCRIPT)
cpu_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_report)


def test_run_seconds_adds_the_figures_between_resets(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 0\nTotal analysis time (seconds) = 30\n"
                   "noise\nTotal analysis time (seconds) = 4.5\nTotal analysis time (seconds) = 25\n")
    assert cpu_report.run_seconds(log) == pytest.approx(59.5)


def test_run_seconds_without_rusage(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wrong_decisions = 0\n")
    assert cpu_report.run_seconds(log) is None


def test_bench_of_names_the_bench_below_spec(tmp_path):
    log = tmp_path / "faults" / "latch" / "spec" / "comparator" / "slow" / "run.log"
    assert cpu_report.bench_of(tmp_path, log) == "faults/latch: comparator"
    assert cpu_report.bench_of(tmp_path, tmp_path / "spec" / "gain" / "tt" / "run.log") == "gain"
    assert cpu_report.bench_of(tmp_path, tmp_path / "lvs" / "run.log") is None
