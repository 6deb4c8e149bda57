import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from clinicfold import sparams

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLOTS = ["sparams.png", "stability.png", "noise.png", "linearity.png", "power.png"]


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

@pytest.mark.parametrize("record", ["noise_sweep.md", "sparams_tt_wide.s2p", "power_sweep.md", "linearity_tt.md"])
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
