import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clinicfold import sparams
from clinicfold.sparams import TouchstoneError

CASES = Path(__file__).parent / "cases"


def write_s2p(path, frequency, s11, s21, s12, s22):
    rows = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for values in zip(frequency, *(np.broadcast_to(np.asarray(s, complex), len(frequency))
                                   for s in (s11, s21, s12, s22))):
        fields = [f"{values[0]:.6e}"]
        for value in values[1:]:
            fields += [f"{value.real:.9e}", f"{value.imag:.9e}"]
        rows.append(" " + "   ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.fixture
def attenuator(tmp_path):
    # Matched 6 dB pad: K = (1 + 0.25^2) / (2 * 0.25) = 2.125
    frequency = [2.40e9, 2.44e9, 2.48e9]
    path = write_s2p(tmp_path / "pad.s2p", frequency, 0, 0.5, 0.5, 0)
    return sparams.read_network(path)


@pytest.fixture
def amplifier(tmp_path):
    # Delta = 0.05 and 0.15, K = 0.5025 / 0.4 and 0.2825 / 0.4
    frequency = [1e9, 2e9]
    path = write_s2p(tmp_path / "amp.s2p", frequency, [0.5, 0.7], 2.0, 0.1, 0.5)
    return sparams.read_network(path)


# ATTENUATOR

def test_attenuator(attenuator):
    assert sparams.s21_db(attenuator, 2.44e9) == pytest.approx(-6.0206, abs=1e-4)
    np.testing.assert_allclose(sparams.delta(attenuator), -0.25)
    assert sparams.k_min([attenuator]) == pytest.approx(2.125)
    assert sparams.delta_max([attenuator]) == pytest.approx(0.25)


def test_s21_point_must_exist(attenuator):
    assert sparams.s21_db(attenuator, 2.44e9 + 500) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(ValueError, match="1 kHz"):
        sparams.s21_db(attenuator, 2.44e9 + 2e3)


def test_k_matches_skrf(amplifier):
    assert sparams.rollett_k(amplifier) == pytest.approx([0.5025 / 0.4, 0.2825 / 0.4])
    np.testing.assert_allclose(sparams.rollett_k(amplifier), amplifier.stability, rtol=1e-12)
    np.testing.assert_allclose(np.abs(sparams.delta(amplifier)), [0.05, 0.15], rtol=1e-12)


# WORST VALUES

@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_s11_in_band(tmp_path, first, second):
    # The point at 2.6 GHz is worse still but lies outside the band
    frequency = [2.3e9, 2.40e9, 2.44e9, 2.4835e9, 2.6e9]
    s11 = [0.2, first, 0.15, second, 0.9]
    network = sparams.read_network(write_s2p(tmp_path / "band.s2p", frequency, s11, 1, 0.1, 0))
    assert sparams.worst_s11_db(network, 2.4e9, 2.4835e9) == pytest.approx(20 * math.log10(0.3))


def test_worst_s11_needs_a_point(attenuator):
    with pytest.raises(ValueError, match="no point"):
        sparams.worst_s11_db(attenuator, 2.41e9, 2.43e9)


@pytest.mark.parametrize("reverse", [False, True])
def test_k_min_and_delta_max_over_files(attenuator, amplifier, reverse):
    networks = [amplifier, attenuator][::-1 if reverse else 1]
    # The lowest K comes from the amplifier, the largest Delta from the pad
    assert sparams.k_min(networks) == pytest.approx(0.2825 / 0.4)
    assert sparams.delta_max(networks) == pytest.approx(0.25)


def test_unilateral_k_is_infinite(tmp_path):
    network = sparams.read_network(write_s2p(tmp_path / "uni.s2p", [1e9], 0.1, 3, 0, 0.1))
    assert sparams.k_min([network]) == math.inf


# DAMAGED FILES

@pytest.mark.parametrize("name, message", [
    ("garbled_option.s2p", "option line"),
    ("garbled_columns.s2p", "8 columns"),
    ("garbled_field.s2p", "non-numeric"),
    ("garbled_empty.s2p", "no data"),
    ("garbled_no_option.s2p", "before the option line"),
    ("garbled_late_option.s2p", "before the option line"),
    ("garbled_second_option.s2p", "second option line"),
    ("garbled_nan.s2p", "non-finite"),
    ("garbled_repeated_frequency.s2p", "increasing"),
])
def test_garbled_touchstone(name, message):
    with pytest.raises(TouchstoneError, match=message):
        sparams.read_network(CASES / name)


def test_frequencies_must_increase(tmp_path):
    path = write_s2p(tmp_path / "order.s2p", [2e9, 1e9], 0, 0.5, 0.5, 0)
    with pytest.raises(TouchstoneError, match="increasing"):
        sparams.read_network(path)


# COMMAND LINE

def test_cli(tmp_path):
    wide = write_s2p(tmp_path / "wide.s2p", [1e9, 2.44e9, 5e9], 0.2, [3.0, 2.0, 0.5],
                     [0.05, 0.1, 0.3], 0.2)
    band = write_s2p(tmp_path / "band.s2p", [2.40e9, 2.44e9, 2.48e9], [0.1, 0.25, 0.2],
                     2.0, 0.1, 0.2)
    networks = [sparams.read_network(wide), sparams.read_network(band)]
    command = [sys.executable, "-m", "clinicfold.sparams", str(wide), str(band),
               "--f0", "2.44e9", "--band", "2.4e9", "2.4835e9"]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == [
        "s21_db = 6.0206",
        f"s11_db = {20 * math.log10(0.25):.4f}",
        f"k_min = {sparams.k_min(networks):.4f}",
        f"delta_max = {sparams.delta_max(networks):.4f}",
    ]

    command[4] = str(CASES / "garbled_columns.s2p")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and "columns" in result.stderr
