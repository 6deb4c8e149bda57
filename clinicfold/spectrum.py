import numpy as np

COHERENCE_TOLERANCE = 1e-6
UNIFORM_TOLERANCE = 1e-6
MIN_SAMPLES_PER_PERIOD = 8


class WindowError(ValueError):
    pass


def select_window(time, volts, start, stop):
    """Return the samples in [start, stop) and their step, checking the grid."""
    time = np.asarray(time)
    volts = np.asarray(volts)
    if time.ndim != 1 or time.shape != volts.shape:
        raise WindowError("time and voltage must be 1-D vectors of equal length")
    if np.iscomplexobj(time) or np.iscomplexobj(volts):
        raise WindowError("time and voltage must be real (is this a transient plot?)")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise WindowError("non-finite sample in time or voltage")
    if len(time) < 2:
        raise WindowError("fewer than two samples")
    if not stop > start:
        raise WindowError(f"empty window [{start:g}, {stop:g})")

    # Samples are matched to the window edges to a small fraction of a step,
    # so that edges computed in floating point do not gain or lose a sample.
    nominal_step = (time[-1] - time[0]) / (len(time) - 1)
    if not nominal_step > 0:
        raise WindowError("time does not increase")
    slack = 1e-3 * nominal_step
    if start < time[0] - slack or stop > time[-1] + nominal_step + slack:
        raise WindowError(
            f"window [{start:g}, {stop:g}) is outside the data "
            f"[{time[0]:g}, {time[-1] + nominal_step:g})")

    inside = (time >= start - slack) & (time < stop - slack)
    t = time[inside]
    v = volts[inside]
    if len(t) < 2:
        raise WindowError(f"window [{start:g}, {stop:g}) holds fewer than two samples")

    # UNIFORM GRID
    steps = np.diff(t)
    step = (t[-1] - t[0]) / (len(t) - 1)
    if np.max(np.abs(steps - step)) > UNIFORM_TOLERANCE * step:
        raise WindowError("samples in the window are not uniform (linearize the transient)")
    if abs(len(t) * step - (stop - start)) > 1e-3 * step:
        raise WindowError(
            f"window [{start:g}, {stop:g}) holds {len(t)} samples of {step:g} s, "
            f"which do not span it")
    return t, v, step


def check_coherent(frequencies, length, step):
    for frequency in frequencies:
        if not frequency > 0:
            raise WindowError(f"frequency {frequency:g} Hz must be positive")
        cycles = frequency * length
        if round(cycles) < 1 or abs(cycles - round(cycles)) > COHERENCE_TOLERANCE * cycles:
            raise WindowError(
                f"window of {length:g} s holds {cycles:.6f} cycles of {frequency:g} Hz, "
                f"not a whole number")
        per_period = 1.0 / (frequency * step)
        if per_period < MIN_SAMPLES_PER_PERIOD:
            raise WindowError(
                f"{per_period:.2f} samples per period at {frequency:g} Hz, "
                f"at least {MIN_SAMPLES_PER_PERIOD} are needed")


def tone_amplitudes(time, volts, frequencies, start, stop):
    """Amplitude of each tone over [start, stop) by a single-bin DFT."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    t, v, step = select_window(time, volts, start, stop)
    count = len(t)
    check_coherent(frequencies, count * step, step)

    # Phase is taken from the first sample, so rounding in the absolute
    # time cannot leak into the projection.
    offsets = np.arange(count) * step
    kernel = np.exp(-2j * np.pi * np.outer(frequencies, offsets))
    return 2.0 / count * np.abs(kernel @ v)


def resample(time, volts, start, stop, step):
    """Uniform samples over [start, stop) from a transient with its own time points.

    The simulator's points inside the window must lie no further apart than the
    new step, so that linear interpolation adds no error of its own.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if step <= 0 or not start < stop:
        raise WindowError(f"window [{start:g}, {stop:g}) with step {step:g} is empty")
    if time[0] > start or time[-1] < stop:
        raise WindowError(f"window [{start:g}, {stop:g}) lies outside the run [{time[0]:g}, {time[-1]:g}]")
    inside = (time >= start) & (time <= stop)
    widest = np.max(np.diff(time[inside])) if inside.sum() > 1 else stop - start
    if widest > 1.01 * step:
        raise WindowError(f"the run's time points are up to {widest:g} s apart in the window, coarser than {step:g} s")
    count = int(round((stop - start) / step))
    grid = start + np.arange(count + 1) * step
    return grid, np.interp(grid, time, volts)
