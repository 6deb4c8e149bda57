import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clinicfold import single_tone, tone
from clinicfold.rawfile import write_raw

CASES = Path(__file__).parent / "cases"
LEVELS = list(single_tone.LEVELS)


def log(gains, corner="tt", gain_low=0):
    lines = ["Not a sign-off. Configured netlists; runs in build/tone_tt/spec"]
    lines += [f"tone {corner} gain_low={gain_low:.1f} pin={level:.1f}: gain_db={gain:.5g}, out_dbm={level + gain:.5g}"
              for level, gain in zip(LEVELS, gains)]
    return "\n".join(lines) + "\n"


# SWEEP LOG

def test_sweep_reads_every_level():
    points = single_tone.read_sweep(log([9.4] * 7), "tt", LEVELS)
    assert list(points) == LEVELS
    assert points[-20.0] == {"gain_db": 9.4, "out_dbm": pytest.approx(-10.6)}


def test_sweep_missing_level_fails():
    text = "\n".join(line for line in log([9.4] * 7).splitlines() if "pin=-25.0" not in line)
    with pytest.raises(ValueError, match="no value at tt for -25 dBm"):
        single_tone.read_sweep(text, "tt", LEVELS)


def test_sweep_failed_run_fails():
    text = log([9.4] * 7).replace("gain_db=9.4, out_dbm=-10.6",
                                  "the post step failed: clinicfold.single_tone: error: bad window; see build/x/post.log")
    with pytest.raises(ValueError, match="unreadable tone line"):
        single_tone.read_sweep(text, "tt", LEVELS)


@pytest.mark.parametrize("figures", ["gain_db=9.4", "gain_db=none, out_dbm=-10.6", "gain_db=nan, out_dbm=-10.6"])
def test_sweep_missing_figure_fails(figures):
    text = log([9.4] * 7).replace("gain_db=9.4, out_dbm=-10.6", figures)
    with pytest.raises(ValueError, match="tone line"):
        single_tone.read_sweep(text, "tt", LEVELS)


def test_sweep_of_the_other_mode_fails():
    text = log([9.4] * 7) + "tone tt gain_low=1.0 pin=-40.0: gain_db=-5.2, out_dbm=-45.2\n"
    with pytest.raises(ValueError, match="gain_low=1"):
        single_tone.read_sweep(text, "tt", LEVELS)


# DEPARTURE

def points(changes, gain=9.0):
    return {level: {"gain_db": gain + change, "out_dbm": level + gain + change} for level, change in zip(LEVELS, changes)}


@pytest.mark.parametrize("sign, words", [(1, "expands"), (-1, "compresses")])
def test_departure_either_way(sign, words):
    level, said = single_tone.departure(points([0, 0, 0.1 * sign, 0.4 * sign, 0.6 * sign, 1.4 * sign, 3 * sign]))
    assert said == words and level == pytest.approx(-20 + 5 * 0.4 / 0.8)


def test_departure_is_the_first_crossing():
    level, said = single_tone.departure(points([0, 0, 0.5, 1.5, -2, -3, -4]))
    assert said == "expands" and level == pytest.approx(-27.5)


def test_within_one_db_gives_the_highest_level():
    assert single_tone.departure(points([0, 0.2, -0.3, 0.5, -0.9, 0.9, 0.99])) == (-10, None)
    assert "stays within 1 dB of its value at -40 dBm up to -10 dBm" in single_tone.report(points([0] * 7), "tt")


# RECORDS

@pytest.mark.parametrize("name, level", [("tone_expansion.md", -17.5), ("tone_compression.md", -16.25),
                                         ("tone_within.md", None)])
def test_departure_of_records(name, level):
    assert single_tone.departure_dbm(str(CASES / name)) == (level if level is None else pytest.approx(level))


@pytest.mark.parametrize("name, message", [("tone_malformed.md", "unreadable row"), ("tone_missing_level.md", "no row at -10"),
                                           ("linearity_tt.md", "no single-tone table"), ("absent.md", "does not exist")])
def test_unreadable_records_fail(name, message):
    with pytest.raises(ValueError, match=message):
        single_tone.departure_dbm(str(CASES / name))


def test_report_reads_back(tmp_path):
    path = tmp_path / "tone_ss_cold.md"
    path.write_text(single_tone.report(points([0, 0.1, 0.3, 0.8, 1.2, -0.5, -2]), "ss_cold"))
    assert path.read_text().startswith("# Single-tone level sweep at ss_cold\n")
    assert single_tone.departure_dbm(str(path)) == pytest.approx(-22.5)


# COMMAND LINE

def test_record_cli(tmp_path):
    path = tmp_path / "tone_tt_low_gain.log"
    path.write_text(log([-5.2, -5.2, -5.1, -4.8, -4.0, -2.3, -1.0], gain_low=1))
    command = [sys.executable, "-m", "clinicfold.single_tone", "record", str(path), "--corner", "tt",
               "--levels=" + ",".join(f"{level:g}" for level in LEVELS), "--gain-low", "1"]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    assert result.stdout.splitlines()[0] == "# Single-tone level sweep at tt, low-gain mode"
    assert result.stdout.splitlines()[-1] == "The gain first departs by 1 dB from its value at -40 dBm at -21.2 dBm, where it expands."

    path.write_text(log([-5.2] * 6, gain_low=1))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == "" and "no value at tt for -10 dBm" in result.stderr


def test_post_cli(tmp_path):
    time = np.arange(150000) * 1e-12
    amplitude = tone.emf_amplitude(-20) / 2 * 10 ** (9.5 / 20)
    volts = 0.3 + amplitude * np.sin(2 * np.pi * 2.44e9 * time)
    path = tmp_path / "tone.raw"
    write_raw(path, {"time": time, "v(rf_out)": volts})
    command = [sys.executable, "-m", "clinicfold.single_tone", "post", str(path), "--node", "v(rf_out)",
               "--freq", "2.44e9", "--pin", "-20", "--window", "50e-9"]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    assert result.stdout == "gain_db = 9.5000\nout_dbm = -10.5000\n"

    command[command.index("--window") + 1] = "50.2e-9"
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == "" and "whole number" in result.stderr
