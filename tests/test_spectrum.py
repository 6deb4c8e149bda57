import numpy as np
import pytest

from clinicfold import spectrum
from clinicfold.spectrum import WindowError, tone_amplitudes

STEP = 10e-12
TIME = np.arange(6000) * STEP  # 60 ns


def wave(time):
    return (0.2
            + 0.37 * np.cos(2 * np.pi * 2.44e9 * time + 0.4)
            + 0.011 * np.sin(2 * np.pi * 2.40e9 * time))


def test_known_amplitudes():
    amplitudes = tone_amplitudes(TIME, wave(TIME), [2.44e9, 2.40e9, 2.48e9], 10e-9, 60e-9)
    np.testing.assert_allclose(amplitudes[:2], [0.37, 0.011], rtol=1e-9)
    assert amplitudes[2] < 1e-12


def test_window_offset_does_not_matter():
    first = tone_amplitudes(TIME, wave(TIME), [2.44e9], 0.0, 25e-9)
    second = tone_amplitudes(TIME, wave(TIME), [2.44e9], 35e-9, 60e-9)
    np.testing.assert_allclose(first, second, rtol=1e-9)
    np.testing.assert_allclose(first, 0.37, rtol=1e-9)


def test_non_coherent_window():
    with pytest.raises(WindowError, match="whole number"):
        tone_amplitudes(TIME, wave(TIME), [2.44e9], 10e-9, 59.9e-9)


def test_window_outside_data():
    with pytest.raises(WindowError, match="outside"):
        tone_amplitudes(TIME, wave(TIME), [2.44e9], 20e-9, 70e-9)
    with pytest.raises(WindowError, match="outside"):
        tone_amplitudes(TIME, wave(TIME), [2.44e9], -10e-9, 40e-9)


def test_window_off_the_grid():
    with pytest.raises(WindowError, match="span"):
        tone_amplitudes(TIME, wave(TIME), [2.44e9], 10.005e-9, 60e-9)


def test_non_uniform_samples():
    time = TIME.copy()
    time[3000] += 0.3 * STEP
    with pytest.raises(WindowError, match="uniform"):
        tone_amplitudes(time, wave(time), [2.44e9], 10e-9, 60e-9)


def test_too_few_samples_per_period():
    time = np.arange(600) * 100e-12
    with pytest.raises(WindowError, match="samples per period"):
        tone_amplitudes(time, wave(time), [2.44e9], 10e-9, 60e-9)


def test_complex_input_refused():
    with pytest.raises(WindowError, match="real"):
        tone_amplitudes(TIME, wave(TIME) + 0j, [2.44e9], 10e-9, 60e-9)


def test_every_tone_must_be_coherent():
    with pytest.raises(WindowError, match="2.41e"):
        tone_amplitudes(TIME, wave(TIME), [2.44e9, 2.41e9], 10e-9, 60e-9)


# RESAMPLING A VARIABLE-STEP RUN

def test_resample_recovers_amplitude_from_uneven_points():
    rng = np.random.default_rng(7)
    steps = rng.uniform(1e-12, 5e-12, 20000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    volts = 0.25 * np.sin(2 * np.pi * 2.44e9 * time + 0.3)
    grid, samples = spectrum.resample(time, volts, 10e-9, 35e-9, 5e-12)
    (amplitude,) = spectrum.tone_amplitudes(grid, samples, [2.44e9], 10e-9, 35e-9)
    assert amplitude == pytest.approx(0.25, rel=2e-3)


def test_resample_refuses_coarse_points():
    time = np.arange(0, 50e-9, 20e-12)
    with pytest.raises(ValueError, match="coarser"):
        spectrum.resample(time, np.sin(time), 10e-9, 35e-9, 5e-12)


def test_resample_refuses_window_outside_run():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError, match="outside"):
        spectrum.resample(time, np.sin(time), 10e-9, 35e-9, 5e-12)
