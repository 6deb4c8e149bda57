import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "fold_currents.py"


def write_log(root, corner, text):
    folder = root / "powerup" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def run(root, corners):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), corners], capture_output=True, text=True)


def test_rows_follow_the_corners_in_order(tmp_path):
    write_log(tmp_path, "tt", "power_mw = 0.69\nreference_a         =  2.063493e-05 from=  4.8e-06 to=  5e-06\n"
              "i1_ma = 5.0e-01\ni2_ma = 6.0e-01\ni2_over_i1 = 1.2e+00\n")
    write_log(tmp_path, "ss_cold", "reference_a = 1.3e-05 from= 4.8e-06 to= 5e-06\n"
              "i1_ma = 3.5e-01\ni2_ma = 2.3e-01\ni2_over_i1 = 6.6e-01\n")
    result = run(tmp_path, "ss_cold,tt")
    assert result.returncode == 0
    rows = result.stdout.splitlines()[2:]
    assert rows == ["| ss_cold | 0.350 | 0.230 | 0.660 | 13.00 |", "| tt | 0.500 | 0.600 | 1.200 | 20.63 |"]


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, "tt", "reference_a = 2e-05 from= 4.8e-06 to= 5e-06\ni1_ma = 5.0e-01\ni2_over_i1 = 1.2e+00\n")
    result = run(tmp_path, "tt")
    assert result.returncode != 0
    assert "no i2_ma" in result.stderr


def test_missing_reference_current_fails(tmp_path):
    write_log(tmp_path, "tt", "i1_ma = 5.0e-01\ni2_ma = 6.0e-01\ni2_over_i1 = 1.2e+00\n")
    result = run(tmp_path, "tt")
    assert result.returncode != 0
    assert "no reference_a" in result.stderr


def test_missing_corner_fails(tmp_path):
    write_log(tmp_path, "tt", "i1_ma = 5.0e-01\ni2_ma = 6.0e-01\ni2_over_i1 = 1.2e+00\n")
    assert run(tmp_path, "tt,ss_cold").returncode != 0
