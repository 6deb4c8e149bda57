import math
import subprocess
import sys

import numpy as np
import pytest

from clinicfold import noise
from clinicfold.rawfile import RawFileError, read_raw, write_raw

SOURCE = math.sqrt(4 * 1.380649e-23 * 290 * 50)  # 50 ohm at 290 K in V/sqrt(Hz)


def test_noiseless_amplifier():
    assert noise.nf_db(SOURCE) == pytest.approx(0.0, abs=1e-9)


def test_twice_the_source_noise():
    assert noise.nf_db(math.sqrt(2) * SOURCE) == pytest.approx(3.0103, abs=1e-4)


def test_source_resistance_and_temperature():
    assert noise.nf_db(SOURCE * 2, rs=200) == pytest.approx(0.0, abs=1e-9)
    assert noise.nf_db(SOURCE, t0=145) == pytest.approx(3.0103, abs=1e-4)


def noise_plot(path, names=("frequency", "inoise_spectrum", "onoise_spectrum")):
    # ngspice can write the frequency of the noise plot as a complex vector
    frequency = np.array([2.40e9, 2.44e9, 2.48e9]) + 0j
    density = np.array([1.0, math.sqrt(2), 3.0]) * SOURCE
    columns = {"frequency": frequency, "inoise_spectrum": density,
               "onoise_spectrum": 5 * density}
    write_raw(path, {name: columns[name] for name in names},
              plotname="Noise Spectral Density Curves")
    return path


def test_point_at_frequency(tmp_path):
    vectors = read_raw(noise_plot(tmp_path / "noise.raw"))
    assert noise.density_at(vectors, 2.44e9) == pytest.approx(math.sqrt(2) * SOURCE)
    assert noise.density_at(vectors, 2.48e9 - 900) == pytest.approx(3 * SOURCE)
    with pytest.raises(ValueError, match="1 kHz"):
        noise.density_at(vectors, 2.44e9 + 1.5e3)


def test_missing_inoise(tmp_path):
    vectors = read_raw(noise_plot(tmp_path / "noise.raw", ("frequency", "onoise_spectrum")))
    with pytest.raises(RawFileError, match="inoise_spectrum"):
        noise.density_at(vectors, 2.44e9)


def test_cli(tmp_path):
    path = noise_plot(tmp_path / "noise.raw")
    command = [sys.executable, "-m", "clinicfold.noise", str(path), "--freq", "2.44e9"]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    assert result.stdout == "nf_db = 3.0103\n"

    path = noise_plot(tmp_path / "totals.raw", ("frequency", "onoise_spectrum"))
    command[3] = str(path)
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and "inoise_spectrum" in result.stderr
