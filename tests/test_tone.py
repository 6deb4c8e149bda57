import math
import subprocess
import sys

import numpy as np
import pytest

from clinicfold import tone
from clinicfold.rawfile import write_raw


def test_emf_of_minus_45_dbm():
    assert tone.emf_amplitude(-45) == pytest.approx(3.5566e-3, rel=1e-4)
    assert tone.emf_amplitude(-45, rs=200) == pytest.approx(2 * 3.5566e-3, rel=1e-4)


@pytest.mark.parametrize("gain", [17.5, -3.0])
def test_gain_of_matched_stage(gain):
    # A matched 50 ohm load sees half the EMF at unity gain
    vout = tone.emf_amplitude(-45) / 2 * 10 ** (gain / 20)
    assert tone.gain_db(vout, -45) == pytest.approx(gain, abs=1e-9)
    assert tone.gain_db(vout, -45, rl=100) == pytest.approx(gain - 10 * math.log10(2), abs=1e-9)


def test_gain_refuses_zero_amplitude():
    with pytest.raises(ValueError):
        tone.gain_db(0.0, -45)


def test_cli(tmp_path):
    time = np.arange(7000) * 10e-12
    amplitude = tone.emf_amplitude(-45) / 2 * 10 ** (15 / 20)
    volts = 0.9 + amplitude * np.sin(2 * np.pi * 2.44e9 * time)
    path = tmp_path / "tran.raw"
    write_raw(path, {"time": time, "v(rf_out)": volts})

    command = [sys.executable, "-m", "clinicfold.tone", str(path), "--node", "v(rf_out)",
               "--freq", "2.44e9", "--pin", "-45", "--start", "20e-9", "--stop", "70e-9"]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    assert result.stdout == "gain_db = 15.0000\n"

    command[command.index("--freq") + 1] = "2.441e9"
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "whole number" in result.stderr
