import math
import subprocess
import sys

import numpy as np
import pytest

from clinicfold import mode_change
from clinicfold.rawfile import write_raw
from clinicfold.tone import emf_amplitude

FREQUENCY = 2.44e9
PIN = -45.0
STEP = 10e-12
EDGE = 30e-9
WINDOW = 25e-9
TOLERANCE_DB = 0.5
HIGH_DB = 10.0
LOW_DB = -2.0


def amplitude(gain_db):
    return emf_amplitude(PIN) / 2 * 10 ** (gain_db / 20)


def waveform(before_db, after_db, start_ratio, tau, length=630e-9):
    """A tone that steps at the edge to start_ratio times its final amplitude and settles with tau.

    The carrier's phase jumps at the edge, as a change of mode turns it, and a
    DC offset rides along.
    """
    time = np.arange(int(round(length / STEP))) * STEP
    since = np.clip(time - EDGE, 0, None)
    envelope = np.where(
        time < EDGE - STEP / 2,
        amplitude(before_db),
        amplitude(after_db) * (1 + (start_ratio - 1) * np.exp(-since / tau)))
    phase = np.where(time < EDGE - STEP / 2, 0.4, 1.9)
    return time, 0.02 + envelope * np.sin(2 * np.pi * FREQUENCY * time + phase)


def expected_settle(start_ratio, tau):
    # The window's amplitude is the mean of the envelope across it, so the
    # window that starts x after the edge departs from the final amplitude by
    # (start_ratio - 1) k exp(-x / tau).
    k = tau / WINDOW * (1 - math.exp(-WINDOW / tau))
    band = 10 ** (TOLERANCE_DB / 20) - 1 if start_ratio > 1 else 1 - 10 ** (-TOLERANCE_DB / 20)
    return tau * math.log(abs(start_ratio - 1) * k / band) + WINDOW


@pytest.fixture
def record(tmp_path):
    def write(time, volts, name="mode_change.raw"):
        path = tmp_path / name
        write_raw(path, {"time": time, "v(rf_out)": volts})
        return path
    return write


def command(path, *extra, edge=EDGE):
    return [sys.executable, "-m", "clinicfold.mode_change", str(path), "--node", "v(rf_out)",
            "--freq", "2.44e9", "--pin", "-45", f"--edge={edge!r}", *extra]


def figures(arguments):
    result = subprocess.run(arguments, capture_output=True, text=True, check=True)
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def refused(arguments):
    result = subprocess.run(arguments, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("clinicfold.mode_change: error:")
    return result.stderr


# SETTLING

@pytest.mark.parametrize("before_db, after_db, start_ratio, tau", [
    (HIGH_DB, LOW_DB, 10 ** (-3 / 20), 40e-9),  # to low gain, undershoots by 3 dB
    (LOW_DB, HIGH_DB, 0.5, 60e-9),  # to high gain, rises from 6 dB short
    (LOW_DB, HIGH_DB, 1.4, 30e-9),  # to high gain, overshoots by 2.9 dB
])
def test_exponential_settling(record, before_db, after_db, start_ratio, tau):
    path = record(*waveform(before_db, after_db, start_ratio, tau))
    values = figures(command(path))
    assert values["settle_ns"] == pytest.approx(expected_settle(start_ratio, tau) * 1e9, abs=0.1)
    assert values["gain_before_db"] == pytest.approx(before_db, abs=1e-3)
    assert values["gain_after_db"] == pytest.approx(after_db, abs=1e-3)


def test_settles_at_once(record):
    path = record(*waveform(HIGH_DB, LOW_DB, 1.0, 1e-9))
    values = figures(command(path))
    assert values == pytest.approx({"settle_ns": 0.0, "gain_before_db": HIGH_DB, "gain_after_db": LOW_DB}, abs=1e-3)


def test_never_settles(record):
    # Still 1.2 dB from its end value across the last 100 ns, so the final
    # gain is no settled value and the whole 200 ns after the edge is given.
    path = record(*waveform(LOW_DB, HIGH_DB, 0.1, 1e-6, length=EDGE + 200e-9))
    values = figures(command(path))
    assert values["settle_ns"] == pytest.approx(200.0, abs=1e-6)
    assert values["gain_before_db"] == pytest.approx(LOW_DB, abs=1e-3)


def test_tolerance_moves_the_settling_time(record):
    time, volts = waveform(HIGH_DB, LOW_DB, 10 ** (-3 / 20), 40e-9)
    settle_narrow = figures(command(record(time, volts), "--tolerance", "0.25"))["settle_ns"]
    settle_wide = figures(command(record(time, volts), "--tolerance", "1"))["settle_ns"]
    assert settle_wide < expected_settle(10 ** (-3 / 20), 40e-9) * 1e9 < settle_narrow


def test_sliding_windows_match_single_windows():
    time, volts = waveform(HIGH_DB, LOW_DB, 0.5, 40e-9, length=100e-9)
    count = int(round(WINDOW / STEP))
    sliding = mode_change.sliding_amplitudes(volts, FREQUENCY, count, STEP)
    for start in (0, 1234, len(time) - count):
        window = volts[start:start + count]
        single = 2 / count * abs(np.sum(window * np.exp(-2j * np.pi * FREQUENCY * time[start:start + count])))
        assert sliding[start] == pytest.approx(single, rel=1e-9)


# DAMAGED RUNS

def test_missing_record(tmp_path):
    assert "No such file" in refused(command(tmp_path / "mode_change.raw"))


def test_truncated_record(record):
    path = record(*waveform(HIGH_DB, LOW_DB, 1.0, 1e-9))
    path.write_bytes(path.read_bytes()[:-8])
    assert str(path) in refused(command(path))


def test_record_too_short_after_the_edge(record):
    path = record(*waveform(HIGH_DB, LOW_DB, 1.0, 1e-9, length=EDGE + 120e-9))
    assert "too short" in refused(command(path))


def test_record_too_short_before_the_edge(record):
    path = record(*waveform(HIGH_DB, LOW_DB, 1.0, 1e-9))
    assert "before the edge" in refused(command(path, edge=20e-9))


@pytest.mark.parametrize("edge", [-1e-9, 630e-9, 2e-6])
def test_edge_outside_the_record(record, edge):
    path = record(*waveform(HIGH_DB, LOW_DB, 1.0, 1e-9))
    assert "outside the record" in refused(command(path, edge=edge))


def test_uneven_record(record):
    time, volts = waveform(HIGH_DB, LOW_DB, 1.0, 1e-9)
    time[1000] += STEP / 3
    assert "linearize" in refused(command(record(time, volts)))


def test_window_must_be_coherent(record):
    path = record(*waveform(HIGH_DB, LOW_DB, 1.0, 1e-9))
    assert "whole number" in refused(command(path, "--window", "20e-9"))


def test_missing_vector(record):
    arguments = command(record(*waveform(HIGH_DB, LOW_DB, 1.0, 1e-9)))
    arguments[arguments.index("--node") + 1] = "v(missing)"
    assert "v(missing)" in refused(arguments)
