import math
import subprocess
import sys

import numpy as np
import pytest

from clinicfold import twotone
from clinicfold.rawfile import write_raw
from clinicfold.spectrum import WindowError
from clinicfold.tone import emf_amplitude

F1 = 2.42e9
F2 = 2.46e9
PIN = -45.0
IIP3 = -8.0
GAIN = 10.0
TIME = np.arange(6000) * 10e-12  # 60 ns, the last 50 ns are coherent


# The cubic sees the voltage across a matched 50 ohm input, which is half the
# source EMF, so a tone of amplitude A there carries A^2 / (2 * 50) of
# available power. The intercept amplitude is sqrt(4/3 * |a1/a3|).
def input_amplitude(pin_dbm):
    return emf_amplitude(pin_dbm) / 2


def cubic_output(a3_sign, time=TIME):
    a3 = a3_sign * 4 / 3 * GAIN / input_amplitude(IIP3) ** 2
    amplitude = input_amplitude(PIN)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 1.0))
    return GAIN * x + a3 * x ** 3


def test_intercept_convention():
    a3 = 4 / 3 * GAIN / input_amplitude(IIP3) ** 2
    intercept = math.sqrt(4 / 3 * GAIN / a3)
    assert 10 * math.log10(intercept ** 2 / (2 * 50) / 1e-3) == pytest.approx(IIP3)


# CLOSED FORM

@pytest.mark.parametrize("a3_sign", [-1, 1])
def test_cubic_matches_closed_form(a3_sign):
    result = twotone.from_waveform(TIME, cubic_output(a3_sign), F1, F2, PIN, 10e-9, 60e-9)
    assert result.iip3_dbm == pytest.approx(IIP3, abs=0.1)
    assert result.im3_dbc == pytest.approx(2 * (PIN - IIP3), abs=0.2)
    assert result.fund_low == pytest.approx(GAIN * input_amplitude(PIN), rel=0.01)
    assert result.im3_low == pytest.approx(result.im3_high, rel=1e-6)


def test_compressive_and_expansive_agree():
    compressive = twotone.from_waveform(TIME, cubic_output(-1), F1, F2, PIN, 10e-9, 60e-9)
    expansive = twotone.from_waveform(TIME, cubic_output(1), F1, F2, PIN, 10e-9, 60e-9)
    assert compressive.iip3_dbm == pytest.approx(expansive.iip3_dbm, abs=0.05)


def test_tone_order_does_not_matter():
    volts = cubic_output(-1)
    forward = twotone.from_waveform(TIME, volts, F1, F2, PIN, 10e-9, 60e-9)
    reverse = twotone.from_waveform(TIME, volts, F2, F1, PIN, 10e-9, 60e-9)
    assert forward == reverse


def test_non_coherent_window():
    with pytest.raises(WindowError, match="whole number"):
        twotone.from_waveform(TIME, cubic_output(-1), F1, F2, PIN, 12.5e-9, 60e-9)


# WORST IM3 SIDE

@pytest.mark.parametrize("im3_low, im3_high", [(0.02, 0.01), (0.01, 0.02)])
def test_larger_im3_is_used(im3_low, im3_high):
    # Fundamentals at 0 dB and -6.0206 dB average to -3.0103 dB, and the
    # larger product at -33.9794 dB sits 30.9691 dB below them.
    iip3 = twotone.iip3_dbm(-40.0, 1.0, 0.5, im3_low, im3_high)
    assert iip3 == pytest.approx(-40.0 + 30.9691 / 2, abs=1e-4)
    dbc = twotone.im3_dbc(1.0, 0.5, im3_low, im3_high)
    assert dbc == pytest.approx(-30.9691, abs=1e-4)


def test_zero_im3_refused():
    with pytest.raises(ValueError, match="im3_high"):
        twotone.iip3_dbm(-40.0, 1.0, 1.0, 0.01, 0.0)


def test_equal_tones_refused():
    with pytest.raises(ValueError, match="differ"):
        twotone.from_waveform(TIME, cubic_output(-1), F1, F1, PIN, 10e-9, 60e-9)


# COMMAND LINE

def test_cli(tmp_path):
    path = tmp_path / "twotone.raw"
    write_raw(path, {"time": TIME, "v(rf_out)": cubic_output(-1)})
    expected = twotone.from_waveform(TIME, cubic_output(-1), F1, F2, PIN, 10e-9, 60e-9)

    command = [sys.executable, "-m", "clinicfold.twotone", str(path), "--node", "v(rf_out)",
               "--f1", "2.46e9", "--f2", "2.42e9", "--pin", "-45", "--window", "50e-9"]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert lines[:2] == [f"iip3_dbm = {expected.iip3_dbm:.4f}", f"im3_dbc = {expected.im3_dbc:.4f}"]

    # fundamental and IM3 in dBm into 50 ohm, and their difference is im3_dbc
    values = dict(line.split(" = ") for line in lines)
    fund = (twotone.output_dbm(expected.fund_low) + twotone.output_dbm(expected.fund_high)) / 2
    assert float(values["fund_dbm"]) == pytest.approx(fund, abs=1e-4)
    assert float(values["im3_dbm"]) - float(values["fund_dbm"]) == pytest.approx(expected.im3_dbc, abs=2e-4)


    command[command.index("--node") + 1] = "v(missing)"
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and "v(missing)" in result.stderr


def test_output_dbm_of_known_sine():
    # 0.316 V amplitude into 50 ohm is 1 mW
    assert twotone.output_dbm(0.1 * 10 ** 0.5) == pytest.approx(0.0, abs=1e-9)
    assert twotone.output_dbm(0.2 * 10 ** 0.5) == pytest.approx(6.0206, abs=1e-4)
