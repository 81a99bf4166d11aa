"""Weighting bench reading on synthetic waveforms"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
POST = os.path.join(ROOT, "benches", "weighting_post.py")
PERIOD = 10e-9


# Held output settling from its release state under the alternating word, then a fixed level
def write_record(folder, start, alternate, ripple, mixing):
    time = np.arange(0, 68 * PERIOD, 0.1e-9)
    cycle = (time // PERIOD).astype(int)
    level = np.where(cycle < 30, alternate + (start - alternate) * 0.75 ** cycle + ripple * (-1.0) ** cycle, mixing)
    columns = [time, 0.35 + 0.5 * level, time, 0.35 - 0.5 * level, time, np.full(time.size, 1.2), time,
               np.full(time.size, 1.2)]
    np.savetxt(os.path.join(folder, "weighting.txt"), np.column_stack(columns))


def run_post(folder):
    return subprocess.run([sys.executable, POST], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, check=False)


@pytest.mark.parametrize("start, error", [(415e-3, -0.02e-3), (-60e-3, 0.05e-3), (0.0, -0.30e-3)])
def test_error_read_from_the_settled_level(tmp_path, start, error):
    print(f"release state {start * 1e3:.0f} mV, word error {error * 1e3:.3f} mV")
    write_record(tmp_path, start, 1.18e-3, 0.05e-3, 1.18e-3 + error)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_mv"]) == pytest.approx(error * 1e3, abs=2e-3)
    assert float(figures["alternate_mv"]) == pytest.approx(1.18, abs=2e-3)


def test_missing_or_garbled_record_fails(tmp_path):
    print("a missing record and a record of the wrong width both fail")
    assert run_post(tmp_path).returncode != 0
    np.savetxt(os.path.join(tmp_path, "weighting.txt"), np.ones((10, 3)))
    assert run_post(tmp_path).returncode != 0
