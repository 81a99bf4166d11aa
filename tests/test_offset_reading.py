"""Offset bench reading on synthetic waveforms"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
POST = os.path.join(ROOT, "benches", "offset_post.py")

PERIOD = 10e-9
SUPPLY = 1.08
COMMON_MODE = 0.343


# Read the schedule and the pair's start from the deck itself, so the test follows it
def deck_schedule():
    with open(os.path.join(ROOT, "benches", "offset.sp"), encoding="utf-8") as handle:
        deck = handle.read()
    ramp = re.search(r"^compose ramp_codes values ([\d ]+)$", deck, re.MULTILINE)
    idle = re.search(r"^let cycles = ramp_cycles \+ (\d+)$", deck, re.MULTILINE)
    start = re.search(r"^\.ic v\(outp\)=(\S+) v\(outn\)=(\S+)$", deck, re.MULTILINE)
    assert ramp and idle and start, "benches/offset.sp has no ramp, idle shares or .ic line"
    codes = [int(code) for code in ramp.group(1).split()]
    return codes, len(codes) + int(idle.group(1)), float(start.group(1)) - float(start.group(2))


RAMP, CYCLES, START = deck_schedule()


def write_record(folder, total, step=1.0214e-3, pole=0.75, level16=2.0e-3, start=START, ripple=50e-6):
    """offset.txt of a pair that settles as a first-order recursion, seen by a comparator
    whose threshold lies at level16 - total"""
    codes = RAMP + [16] * (CYCLES - len(RAMP))
    threshold = level16 - total
    time = np.arange(0.0, CYCLES * PERIOD + 5e-9, 0.02e-9)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time - cycle * PERIOD

    # held level after the share of each cycle (0.5 ns into phase 2), with the word's ripple
    held = np.empty(CYCLES + 1)
    held[0] = start
    for k, code in enumerate(codes):
        target = level16 + (code - 16) * step + ripple * (-1) ** k
        held[k + 1] = pole * held[k] + (1 - pole) * target
    shares = cycle + (phase >= 5.5e-9)
    differential = held[np.minimum(shares, CYCLES)]

    # trim lines change 1 ns into phase 1
    code_now = np.array([codes[min(max(k, 0), CYCLES - 1)] for k in cycle - (phase < 1e-9)])
    bits = [SUPPLY * ((code_now >> bit) & 1) for bit in range(5)]

    # strobe enable in phase 1, strobe 1 ns into it, decision held until the next strobe
    strobed = (cycle > 0) & (cycle <= len(RAMP)) & (cycle < CYCLES)
    enable = SUPPLY * (strobed & (phase > 0.29e-9) & (phase < 5.29e-9))
    strobeb = SUPPLY * ~(strobed & (phase > 1e-9) & (phase < 4.5e-9))
    decided = np.zeros(CYCLES + 1)
    for k in range(1, len(RAMP) + 1):
        decided[k] = float(held[k] > threshold)
    last_strobe = np.where(phase > 1.2e-9, cycle, cycle - 1)
    last_strobe = np.clip(last_strobe, 0, len(RAMP))
    q = SUPPLY * decided[last_strobe]

    clk = SUPPLY * (phase < 5e-9)
    columns = [COMMON_MODE + differential / 2, COMMON_MODE - differential / 2, *bits, q, clk, strobeb,
               enable, np.full(time.size, SUPPLY)]
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(os.path.join(folder, "offset.txt"), data)


def read(folder):
    result = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("total", [-14.5e-3, -14.0e-3, -9.3e-3, 0.0, 2.3e-3, 13.5e-3, 14.0e-3, 14.5e-3])
@pytest.mark.parametrize("step", [1.0214e-3, 1.2e-3])
def test_known_total_is_read_within_one_step(tmp_path, total, step):
    write_record(tmp_path, total, step=step)
    status, figures = read(tmp_path)
    assert status == 0
    assert figures["level16_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["total_mv"] == pytest.approx(total * 1e3, abs=step * 1e3)
    assert figures["bracket_mv"] <= 2 * step * 1e3 + 1e-3


@pytest.mark.parametrize("pole", [0.69, 0.76])
def test_ends_are_read_at_other_poles(tmp_path, pole):
    for total in (-14.5e-3, 14.5e-3):
        write_record(tmp_path, total, pole=pole)
        status, figures = read(tmp_path)
        assert status == 0
        assert figures["total_mv"] == pytest.approx(total * 1e3, abs=1.03)


def test_total_beyond_the_window_fails(tmp_path):
    write_record(tmp_path, 19e-3)
    status, figures = read(tmp_path)
    assert status != 0
    assert "total_mv" not in figures


def test_missing_or_garbled_record_fails(tmp_path):
    status, figures = read(tmp_path)
    assert status != 0 and not figures
    (tmp_path / "offset.txt").write_text("0 0.3 0 0.3\n1e-9 nan 1e-9 0.3\n")
    status, figures = read(tmp_path)
    assert status != 0 and "total_mv" not in figures
