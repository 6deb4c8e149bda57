import subprocess
import sys

import numpy as np
import pytest

from clinicfold import blocker, blocker_sweep
from clinicfold.rawfile import write_raw
from clinicfold.tone import emf_amplitude

WANTED = 2.44e9
BLOCKER = 2.40e9
PIN = -60.0
GAIN = 10.0
TIME = np.arange(6000) * 10e-12  # 60 ns, the last 50 ns are coherent
WANTED_OUT = emf_amplitude(PIN) / 2 * 10 ** (GAIN / 20)


def output(wanted_scale, blocker_amplitude):
    # The blocker's third-order products at 2.36 and 2.48 GHz ride along, as in
    # the amplifier, and fall on their own bins of the coherent window.
    phase = 2 * np.pi * TIME
    volts = 0.02 + wanted_scale * WANTED_OUT * np.sin(WANTED * phase + 0.7)
    volts += blocker_amplitude * np.sin(BLOCKER * phase)
    volts += 1e-3 * blocker_amplitude * np.sin((2 * BLOCKER - WANTED) * phase)
    volts += 1e-3 * blocker_amplitude * np.sin((2 * WANTED - BLOCKER) * phase)
    return volts


@pytest.fixture
def runs(tmp_path):
    def write(wanted_scale, blocker_amplitude=0.1, reference=None):
        blocked = tmp_path / "blocker.raw"
        clean = tmp_path / "reference.raw"
        write_raw(blocked, {"time": TIME, "v(rf_out)": output(wanted_scale, blocker_amplitude)})
        write_raw(clean, reference or {"time": TIME, "v(rf_out)": output(1.0, 0.0)})
        return blocked, clean
    return write


def command(blocked, clean, *extra):
    return [sys.executable, "-m", "clinicfold.blocker", str(blocked), str(clean),
            "--node", "v(rf_out)", "--wanted", "2.44e9", "--blocker", "2.40e9",
            "--pin", "-60", "--window", "50e-9", *extra]


def figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def refused(arguments):
    result = subprocess.run(arguments, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("clinicfold.blocker: error:")
    return result.stderr


# KNOWN ANSWERS

@pytest.mark.parametrize("wanted_scale, change", [(0.5, -6.0206), (2.0, 6.0206)])
def test_known_gain_change(runs, wanted_scale, change):
    # the blocker stands 56 dB above the wanted tone at the output
    result = subprocess.run(command(*runs(wanted_scale)), capture_output=True, text=True, check=True)
    values = figures(result)
    assert values["gain_change_db"] == pytest.approx(change, abs=0.01)
    assert values["wanted_gain_db"] == pytest.approx(GAIN, abs=0.01)
    # a 0.1 V sine into 50 ohm carries 0.1 mW
    assert values["blocker_out_dbm"] == pytest.approx(-10.0, abs=0.01)


def test_no_change_without_effect(runs):
    result = subprocess.run(command(*runs(1.0)), capture_output=True, text=True, check=True)
    assert figures(result)["gain_change_db"] == pytest.approx(0.0, abs=1e-4)


def test_orders_give_opposite_signs(runs):
    blocked, clean = (blocker.read_run(path, "v(rf_out)") for path in runs(0.5))
    forward = blocker.measure(blocked, clean, WANTED, BLOCKER, 50e-9)
    reverse = blocker.measure(clean, blocked, WANTED, BLOCKER, 50e-9)
    assert blocker.gain_change_db(forward[0][0], forward[1][0]) == pytest.approx(-6.0206, abs=0.01)
    assert blocker.gain_change_db(reverse[0][0], reverse[1][0]) == pytest.approx(6.0206, abs=0.01)


def test_swapped_files_refused(runs):
    blocked, clean = runs(0.5)
    assert "holds no blocker" in refused(command(clean, blocked))


def test_reference_with_blocker_refused(runs):
    blocked, clean = runs(0.5, reference={"time": TIME, "v(rf_out)": output(1.0, 0.1)})
    assert "switched off" in refused(command(blocked, clean))


# DAMAGED RUNS

@pytest.mark.parametrize("which", [0, 1])
def test_truncated_file(runs, which):
    paths = runs(0.5)
    data = paths[which].read_bytes()
    paths[which].write_bytes(data[:-8])
    assert str(paths[which]) in refused(command(*paths))


@pytest.mark.parametrize("which", [0, 1])
def test_missing_file(runs, which):
    paths = list(runs(0.5))
    paths[which].unlink()
    assert "No such file" in refused(command(*paths))


def test_missing_vector(runs):
    arguments = command(*runs(0.5))
    arguments[arguments.index("--node") + 1] = "v(missing)"
    assert "v(missing)" in refused(arguments)


@pytest.mark.parametrize("window, message", [("37.5e-9", "whole number"), ("75e-9", "outside")])
def test_window(runs, window, message):
    arguments = command(*runs(0.5))
    arguments[arguments.index("--window") + 1] = window
    assert message in refused(arguments)


def test_different_grids(runs):
    shorter = {"time": TIME[:-500], "v(rf_out)": output(1.0, 0.0)[:-500]}
    assert "time grids" in refused(command(*runs(0.5, reference=shorter)))


# LEVEL SWEEP

SWEEP = """\
blocker tt blocker=-35.0: gain_change_db=-0.0500, wanted_gain_db=9.7986, blocker_out_dbm=-25.2
blocker tt blocker=-25.0: gain_change_db=-0.1274, wanted_gain_db=9.7986, blocker_out_dbm=-15.794
row blocker_gain_change, met: -0.1274 dB (at least -1, at most 1) at tt
"""


def test_sweep_table():
    points = blocker_sweep.read_sweep(SWEEP, "tt", [-35.0, -25.0])
    assert points[-25.0]["gain_change_db"] == pytest.approx(-0.1274)
    table = blocker_sweep.report(points)
    assert "| -25 | -0.13 | 9.80 | -15.79 | 9.21 |" in table


@pytest.mark.parametrize("corner, levels, message", [
    ("tt", [-35.0, -25.0, -15.0], "no value at tt for blocker level -15"),
    ("ss_cold", [-35.0, -25.0], "no value at ss_cold"),
    ("tt", [-25.0], "not asked for"),
])
def test_sweep_without_a_level_fails(corner, levels, message):
    with pytest.raises(ValueError, match=message):
        blocker_sweep.read_sweep(SWEEP, corner, levels)
