import subprocess
import sys
from pathlib import Path

import pytest

from clinicfold import gain_step, sparams

CASES = Path(__file__).parent / "cases"
HIGH = CASES / "step_high.s2p"  # |S21| = 3 across the band
LOW = CASES / "step_low.s2p"  # |S21| = 0.75 across the band


def command(high, low, *extra):
    return [sys.executable, "-m", "clinicfold.gain_step", str(high), str(low), "--f0", "2.44e9", *extra]


def figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def refused(arguments):
    result = subprocess.run(arguments, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("clinicfold.gain_step: error:")
    return result.stderr


# KNOWN ANSWERS

def test_known_step():
    result = subprocess.run(command(HIGH, LOW), capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == [
        "step_db = 12.0412",
        "s21_high_db = 9.5424",
        "s21_low_db = -2.4988",
    ]


def test_swapped_modes_give_a_negative_step():
    # a control of the wrong polarity must read as a miss, never as an error
    result = subprocess.run(command(LOW, HIGH), capture_output=True, text=True, check=True)
    values = figures(result)
    assert values["step_db"] == pytest.approx(-12.0412)
    assert values["s21_high_db"] == pytest.approx(-2.4988)


def test_equal_modes_give_no_step():
    step, high, low = gain_step.gain_step(sparams.read_network(HIGH), sparams.read_network(HIGH), 2.44e9)
    assert step == 0.0 and high == low


# DAMAGED FILES

@pytest.mark.parametrize("which", [0, 1])
def test_missing_file(tmp_path, which):
    paths = [HIGH, LOW]
    paths[which] = tmp_path / "missing.s2p"
    assert "No such file" in refused(command(*paths))


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("name, message", [
    ("garbled_columns.s2p", "8 columns"),
    ("garbled_field.s2p", "non-numeric"),
    ("garbled_empty.s2p", "no data"),
    ("garbled_option.s2p", "option line"),
    ("garbled_nan.s2p", "non-finite"),
])
def test_garbled_file(which, name, message):
    paths = [HIGH, LOW]
    paths[which] = CASES / name
    stderr = refused(command(*paths))
    assert name in stderr and message in stderr


@pytest.mark.parametrize("which", [0, 1])
def test_frequency_off_the_grid(which):
    # the low-gain file runs 2.40, 2.45 and 2.4835 GHz
    paths = [HIGH, LOW]
    paths[which] = CASES / "step_off_grid.s2p"
    assert "no point within 1 kHz of 2.44e+09 Hz" in refused(command(*paths))


def test_frequency_within_a_kilohertz():
    result = subprocess.run(command(HIGH, LOW)[:-1] + ["2.4400005e9"], capture_output=True, text=True, check=True)
    assert figures(result)["step_db"] == pytest.approx(12.0412)
