"""Cal bench beside the transistor sweep"""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def write_runs(folder, bench, log, draws):
    for seed, lines in draws.items():
        run = folder / "spec" / bench / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / log).write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))


def compare(tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cal_compare.py"), str(tmp_path / "tr"),
                           str(tmp_path / "cal"), "--corner", "tt"], capture_output=True, text=True, check=False)


def test_statistics_and_a_failed_draw(tmp_path):
    write_runs(tmp_path / "tr", "cal", "post.log", {
        1: {"code1": 14, "code2": 14, "code_final": 15, "residual_mv": 0.1},
        2: {"code1": 12, "code2": 13, "code_final": 13, "residual_mv": -0.3},
        3: {"code1": 13}})
    write_runs(tmp_path / "cal", "cal", "command.log", {
        seed: {"code1": 14, "code2": 14, "final_code": 15, "residual_mv": 0.5, "mixer_step_mv": 1.0}
        for seed in (1, 2, 3)})
    result = compare(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| transistors | 2 | 12 to 14 (sigma 1.00) |" in result.stdout
    assert "+0.100 | -0.100 | 0.200 |" in result.stdout
    assert "| 3 | failed / 14 | failed / 14 | failed / 15 | failed / 0.500 |" in result.stdout
    # mean +0.5 against -0.1 is beyond a quarter of a 1 mV step, sigma 0 against 0.2 within it
    assert "mean differs by +0.600 mV, beyond" in result.stdout
    assert "sigma differs by -0.200 mV, within" in result.stdout


def test_no_runs_fails(tmp_path):
    (tmp_path / "tr").mkdir()
    (tmp_path / "cal").mkdir()
    assert compare(tmp_path).returncode != 0
