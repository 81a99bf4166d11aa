"""Cal comparator bench reading on a stand-in comparator with known answers"""

import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "benches", "cal_comparator.sp")
STANDIN = os.path.join(ROOT, "tests", "cases", "cal_comparator_standin.sp")

# the stand-in's own settings, in V and s
THRESHOLD_0 = 2.3e-3
THRESHOLD_1 = -1.9e-3
DECISION_1MV = 1.5e-9
TAU = 0.2e-9
KICK_ABOVE = 0.6e-3
KICK_BELOW = -0.4e-3
CHOP_SHARE = 0.75
STROBE_EDGE = 2.6e-9
# first rising clk through half the supply (2 ns and half the 50 ps edge), a period on
CLK_EDGE = 2.025e-9 + 10e-9
RESOLUTION = 0.032e-3


def control_block():
    with open(DECK, encoding="utf-8") as handle:
        text = handle.read()
    match = re.search(r"^\.control$.*^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert match, f"{DECK} has no control block"
    return match.group(0)


def run_bench(folder, **settings):
    """Run the bench's control block on the stand-in with some of its .param lines changed,
    and return the exit code, the figures and the whole output"""
    with open(STANDIN, encoding="utf-8") as handle:
        netlist = handle.read()
    for name, value in settings.items():
        netlist, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", netlist,
                                 flags=re.MULTILINE)
        assert count == 1, f"the stand-in has no .param {name}"
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(netlist + "\n" + control_block() + "\n.end\n")
    print(f"running the bench's control block on the stand-in with {settings or 'its own settings'}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": ROOT}, timeout=120, check=False)
    output = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+_(?:mv|ns)) = (\S+)$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return result.returncode, figures, output


def failed(code, figures, output):
    """A run fails as the sign-off and cal bench runners see it: an exit code, an Error line
    or no thresholds"""
    error_line = re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE)
    return code != 0 or bool(error_line) or "threshold_0_mv" not in figures


def test_known_comparator(tmp_path):
    code, figures, output = run_bench(tmp_path)
    assert not failed(code, figures, output), output[-2000:]
    assert figures["threshold_0_mv"] == pytest.approx(THRESHOLD_0 * 1e3, abs=RESOLUTION * 1e3)
    assert figures["threshold_1_mv"] == pytest.approx(THRESHOLD_1 * 1e3, abs=RESOLUTION * 1e3)
    assert figures["offset_mv"] == figures["threshold_0_mv"]
    assert figures["residue_mv"] == pytest.approx((THRESHOLD_0 + THRESHOLD_1) / 2 * 1e3, abs=RESOLUTION * 1e3)
    assert figures["decision_1mv_ns"] == pytest.approx(DECISION_1MV * 1e9, rel=0.05)
    assert figures["decision_tau_ns"] == pytest.approx(TAU * 1e9, rel=0.2)
    assert figures["window_ns"] == pytest.approx((CLK_EDGE - STROBE_EDGE) * 1e9, abs=0.01)
    assert figures["strobe_ns"] == pytest.approx(4.8, abs=0.01)
    for state in "01":
        assert figures[f"kick_strobe_{state}_above_mv"] == pytest.approx(KICK_ABOVE * 1e3, abs=1e-3)
        assert figures[f"kick_strobe_{state}_below_mv"] == pytest.approx(KICK_BELOW * 1e3, abs=1e-3)
        assert figures[f"kick_strobe_{state}_mv"] == pytest.approx((KICK_ABOVE + KICK_BELOW) / 2 * 1e3, abs=1e-3)
    # the swap is made at the level of the chopper-straight threshold
    assert figures["kick_chop_mv"] == pytest.approx(-CHOP_SHARE * figures["threshold_0_mv"], abs=1e-3)


def test_thresholds_follow_their_chopper_state(tmp_path):
    # swap the two thresholds: a reading that mixed up the states or a sign would not follow
    code, figures, output = run_bench(tmp_path, threshold_0="-1.9m", threshold_1="2.3m")
    assert not failed(code, figures, output), output[-2000:]
    assert figures["threshold_0_mv"] == pytest.approx(-1.9, abs=RESOLUTION * 1e3)
    assert figures["threshold_1_mv"] == pytest.approx(2.3, abs=RESOLUTION * 1e3)


def test_slower_regeneration(tmp_path):
    code, figures, output = run_bench(tmp_path, decision_1mv="3n", tau="0.4n")
    assert not failed(code, figures, output), output[-2000:]
    assert figures["decision_1mv_ns"] == pytest.approx(3.0, rel=0.05)
    assert figures["decision_tau_ns"] == pytest.approx(0.4, rel=0.2)


@pytest.mark.parametrize("threshold_0, threshold_1", [("12.5m", "-12.5m"), ("-12.5m", "12.5m")])
def test_threshold_outside_the_ramp_fails(tmp_path, threshold_0, threshold_1):
    code, figures, output = run_bench(tmp_path, threshold_0=threshold_0, threshold_1=threshold_1)
    assert failed(code, figures, output)
    assert "threshold_0_mv" not in figures
    assert "lies" in output and "the ramp" in output


def test_swapped_threshold_outside_its_ramp_fails(tmp_path):
    # a residue of 1 mV puts the swapped threshold 2 mV off the mirrored one, beyond +-1.5 mV
    code, figures, output = run_bench(tmp_path, threshold_1="-0.3m")
    assert failed(code, figures, output)
    assert "threshold_1_mv" not in figures


def test_comparator_that_never_decides_fails(tmp_path):
    code, figures, output = run_bench(tmp_path, decides="0")
    assert failed(code, figures, output)


def test_missing_strobe_fails(tmp_path):
    code, figures, output = run_bench(tmp_path, strobe_swing="0")
    assert failed(code, figures, output)
