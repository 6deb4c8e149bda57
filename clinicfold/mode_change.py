import math

import numpy as np

from clinicfold import blocker, cli, spectrum, tone


class RecordError(ValueError):
    pass


def _samples(length, step, name):
    count = int(round(length / step))
    if count < 1 or abs(count * step - length) > 1e-3 * step:
        raise spectrum.WindowError(f"the {name} of {length:g} s is not a whole number of {step:g} s steps")
    return count


def sliding_amplitudes(volts, frequency, count, step):
    """Tone amplitude in every window of count samples, one per starting sample.

    Each window is a single-bin DFT, taken as the difference of two running
    sums, so the whole record costs one pass.
    """
    phasors = np.asarray(volts) * np.exp(-2j * np.pi * frequency * step * np.arange(len(volts)))
    sums = np.concatenate(([0], np.cumsum(phasors)))
    return 2.0 / count * np.abs(sums[count:] - sums[:-count])


def settle(time, volts, frequency, edge, window, final, tolerance):
    """Amplitudes before and after the edge and the settling time in s.

    The settling time runs from the edge to the end of the last window, among
    those that start at or after the edge, whose amplitude differs from the
    final one by more than tolerance in dB. It is zero if no window does. If a
    window that reaches into the final stretch still differs, the amplitude is
    still moving at the end of the record, and the settling time is the whole
    record after the edge.
    """
    if len(time) < 2:
        raise RecordError("the record holds fewer than two samples")
    # the record must be uniform, as linearize leaves it
    end = time[-1] + (time[-1] - time[0]) / (len(time) - 1)
    time, volts, step = spectrum.select_window(time, volts, time[0], end)
    count = _samples(window, step, "window")
    final_count = _samples(final, step, "final stretch")
    spectrum.check_coherent([frequency], count * step, step)
    spectrum.check_coherent([frequency], final_count * step, step)

    # RECORD LIMITS
    if not time[0] <= edge < end:
        raise RecordError(f"the edge at {edge:g} s lies outside the record [{time[0]:g}, {end:g}) s")
    first = int(math.ceil((edge - time[0]) / step - 1e-3))
    if first < count:
        raise RecordError(
            f"the record holds {first * step:g} s before the edge, "
            f"too short for a {count * step:g} s window")
    after = len(time) - first
    if after < count + final_count:
        raise RecordError(
            f"the record ends {after * step:g} s after the edge, too short for a "
            f"{count * step:g} s window and the {final_count * step:g} s final stretch")

    amplitudes = sliding_amplitudes(volts, frequency, count, step)
    before = float(amplitudes[first - count])
    (after_amplitude,) = spectrum.tone_amplitudes(time, volts, [frequency], end - final_count * step, end)
    if not after_amplitude > 0:
        raise ValueError("the tone has no amplitude in the final stretch")

    # SETTLING
    with np.errstate(divide="ignore"):
        deviation = 20 * np.log10(amplitudes[first:] / after_amplitude)
    outside = np.flatnonzero(~(np.abs(deviation) <= tolerance))
    if not len(outside):
        return before, float(after_amplitude), 0.0
    last_end = time[first + outside[-1]] + count * step
    if last_end > end - final_count * step + 1e-3 * step:
        return before, float(after_amplitude), end - edge
    return before, float(after_amplitude), last_end - edge


def main():
    parser = cli.Parser(prog="clinicfold.mode_change")
    parser.add_argument("rawfile", help="linearized transient across the mode change")
    parser.add_argument("--node", required=True)
    parser.add_argument("--freq", type=float, required=True, help="tone in Hz")
    parser.add_argument("--pin", type=float, required=True, help="available input power in dBm")
    parser.add_argument("--edge", type=float, required=True, help="time of the control edge in s")
    parser.add_argument("--window", type=float, default=25e-9, help="sliding window in s")
    parser.add_argument("--final", type=float, default=100e-9, help="stretch at the end that gives the final gain, in s")
    parser.add_argument("--tolerance", type=float, default=0.5, help="settling band in dB")
    parser.add_argument("--rl", type=float, default=50.0)
    args = parser.parse_args()
    if not args.tolerance > 0:
        raise ValueError("the tolerance must be positive")

    time, volts = blocker.read_run(args.rawfile, args.node)
    before, after, settle_time = settle(time, volts, args.freq, args.edge, args.window, args.final, args.tolerance)
    cli.report(
        settle_ns=settle_time * 1e9,
        gain_before_db=tone.gain_db(before, args.pin, rl=args.rl),
        gain_after_db=tone.gain_db(after, args.pin, rl=args.rl))


if __name__ == "__main__":
    cli.run(main, "clinicfold.mode_change")
