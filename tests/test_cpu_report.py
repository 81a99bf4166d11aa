"""CPU report tests"""

import importlib.util
import pathlib
import shutil
import subprocess

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "cpu_report.py"
spec = importlib.util.spec_from_file_location("cpu_report", SCRIPT)
cpu_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_report)


def test_run_seconds_takes_the_last_cpu_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 90\nCPU time of this run (seconds) = 12.5\n"
                   "noise\nCPU time of this run (seconds) = 30.25\n")
    assert cpu_report.run_seconds(log) == pytest.approx(30.25)


def test_run_seconds_ignores_the_analysis_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 90\n")
    assert cpu_report.run_seconds(log) is None


def test_cpu_time_reads_the_ngspice_process(tmp_path):
    """benches/cpu_time.sh, called from a deck through ngspice's shell, prints a CPU figure"""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "busy.sp"
    deck.write_text(f"""* busy deck
V1 a 0 SIN(0 1 1e6)
R1 a b 1k
C1 b 0 1n
.control
tran 1n 200u
shell sh {SCRIPT.parent / "cpu_time.sh"}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300, check=True)
    log = tmp_path / "run.log"
    log.write_text(result.stdout)
    seconds = cpu_report.run_seconds(log)
    assert seconds is not None and seconds > 0


def test_run_seconds_without_a_cpu_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wrong_decisions = 0\n")
    assert cpu_report.run_seconds(log) is None


def test_bench_of_names_the_bench_below_spec(tmp_path):
    log = tmp_path / "faults" / "latch" / "spec" / "comparator" / "slow" / "run.log"
    assert cpu_report.bench_of(tmp_path, log) == "faults/latch: comparator"
    assert cpu_report.bench_of(tmp_path, tmp_path / "spec" / "gain" / "tt" / "run.log") == "gain"
    assert cpu_report.bench_of(tmp_path, tmp_path / "lvs" / "run.log") is None
