import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from clinicfold import sparams

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLOTS = ["sparams.png", "stability.png", "noise.png", "linearity.png", "power.png", "modes.png", "blocker.png",
         "mode_change.png"]


def datasheet(runs, out):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), MPLBACKEND="Agg")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--root", str(ROOT),
                           "--runs", str(runs), "--out", str(out)],
                          capture_output=True, text=True, env=environment, timeout=120)


@pytest.fixture
def runs(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(ROOT / "runs", copy)
    return copy


def layout_beside(out):
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "doc" / "lna_core_layout.png", out)


# COMMITTED RECORDS

def test_committed_records_give_the_committed_datasheet(tmp_path):
    out = tmp_path / "doc"
    layout_beside(out)
    result = datasheet(ROOT / "runs", out)
    assert result.returncode == 0, result.stderr

    # doc/ must be what make datasheet writes from the records in runs/
    for name in ("datasheet.md", "clinicfold_tt.s2p"):
        assert (out / name).read_text() == (ROOT / "doc" / name).read_text(), f"doc/{name} is stale: run make datasheet"
    for name in PLOTS:
        assert 0 < (out / name).stat().st_size < 100_000
        assert (ROOT / "doc" / name).exists()

    network = sparams.read_network(out / "clinicfold_tt.s2p")
    assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
    assert sparams.s21_db(network, 2.44e9) > 9


def test_touchstone_says_where_it_came_from():
    head = (ROOT / "doc" / "clinicfold_tt.s2p").read_text().splitlines()[:4]
    assert all(line.startswith("!") for line in head)
    text = " ".join(head)
    for words in ("make datasheet", "runs/sparams_tt_wide.s2p", "extracted", "50 ohm"):
        assert words in text


# MISSING AND OPTIONAL RECORDS

@pytest.mark.parametrize("record", ["noise_sweep.md", "sparams_tt_wide.s2p", "power_sweep.md", "linearity_tt.md",
                                    "sparams_ss_cold_low_gain_wide.s2p", "blocker_tt_low_gain.md", "blocker_ss_cold.md",
                                    "mode_transient.md", "model_low_gain.md", "model_low_gain_check.md"])
def test_missing_record_fails_in_one_line(runs, tmp_path, record):
    (runs / record).unlink()
    result = datasheet(runs, tmp_path / "doc")
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and record in lines[0] and "missing" in lines[0]
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_model_lines_drawn_when_the_model_exists(runs, tmp_path):
    shutil.copy(CASES / "datasheet_model.md", runs / "model.md")
    shutil.copy(CASES / "datasheet_power_model.md", runs / "power_sweep_model.md")
    out = tmp_path / "doc"
    layout_beside(out)
    result = datasheet(runs, out)
    assert result.returncode == 0, result.stderr
    text = (out / "datasheet.md").read_text()
    assert "IM3 out = 3 Pin - 2 (-4.00 dBm) + 9.80 dB" in text
    assert "model lines are missing" not in text
    assert "IIP3 model, runs/power_sweep_model.md" in text


def test_missing_model_is_stated(runs, tmp_path):
    for name in ("model.md", "power_sweep_model.md"):
        (runs / name).unlink(missing_ok=True)
    out = tmp_path / "doc"
    layout_beside(out)
    result = datasheet(runs, out)
    assert result.returncode == 0, result.stderr
    text = (out / "datasheet.md").read_text()
    assert "The model lines are missing" in text
    assert "IIP3 against power is missing" in text


def test_model_without_its_columns_fails(runs, tmp_path):
    text = (CASES / "datasheet_model.md").read_text().replace("iip3_dbm", "iip3")
    (runs / "model.md").write_text(text)
    result = datasheet(runs, tmp_path / "doc")
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "model.md" in lines[0]


# LOW-GAIN MODE

def within_one_db():
    sys.path.insert(0, str(ROOT / "scripts"))
    import datasheet as script
    return script.within_one_db


@pytest.mark.parametrize("points, expected", [
    ([(-35, 0.1), (-30, 0.5), (-25, 1.5), (-20, 3.0)], (-27.5, True)),
    ([(-35, -0.2), (-30, -2.2), (-25, -5.0)], (-33.0, True)),
    ([(-35, 0.2), (-30, -0.4), (-25, 0.9)], (-25, False)),
    ([(-35, 1.2), (-30, 0.4)], (-35, True)),
])
def test_blocker_level_within_one_db(points, expected):
    level, crossed = within_one_db()(points)
    assert crossed == expected[1] and level == pytest.approx(expected[0])


def test_blocker_record_of_the_other_mode_fails(runs, tmp_path):
    path = runs / "blocker_tt_low_gain.md"
    path.write_text(path.read_text().replace("low-gain mode", "high-gain mode"))
    result = datasheet(runs, tmp_path / "doc")
    assert result.returncode != 0 and "blocker_tt_low_gain.md" in result.stderr and "low-gain mode" in result.stderr


def test_blocker_record_short_of_minus_5_dbm_fails(runs, tmp_path):
    path = runs / "blocker_ss_cold_low_gain.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("| -5 ")) + "\n")
    result = datasheet(runs, tmp_path / "doc")
    assert result.returncode != 0 and "not -35 to -5" in result.stderr


def test_mode_transient_needs_both_directions(runs, tmp_path):
    path = runs / "mode_transient.md"
    path.write_text(path.read_text().replace("ss_cold, to high gain (dB)", "ss_hot, to high gain (dB)"))
    result = datasheet(runs, tmp_path / "doc")
    assert result.returncode != 0 and "mode_transient.md" in result.stderr and "both directions" in result.stderr


def test_mode_transient_must_agree_with_readme_on_settling(runs, tmp_path):
    path = runs / "mode_transient.md"
    text, count = re.subn(r"^\| bench's settle_ns \| \d+ \|", "| bench's settle_ns | 1720 |", path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)
    result = datasheet(runs, tmp_path / "doc")
    assert result.returncode != 0 and "settling time to low gain at tt" in result.stderr
