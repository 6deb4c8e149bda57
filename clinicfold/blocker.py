import math

import numpy as np

from clinicfold import cli, rawfile, spectrum, tone, twotone

# The reference run must hold the blocker this far below the wanted tone, and
# the blocker run must not
SWITCHED_OFF_DB = 60.0


def _db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def gain_change_db(wanted_with, wanted_without):
    """Wanted-tone gain with the blocker less without it, in dB (negative is compression)."""
    for name, amplitude in (("with the blocker", wanted_with), ("without the blocker", wanted_without)):
        if not amplitude > 0:
            raise ValueError(f"wanted amplitude {name} is {amplitude:g} V, it must be positive")
    return 20 * math.log10(wanted_with / wanted_without)


def read_run(path, node):
    """Time and voltage of one linearized transient."""
    vectors = rawfile.read_raw(path)
    time = rawfile.vector(vectors, "time", path)
    volts = rawfile.vector(vectors, node, path)
    if np.iscomplexobj(time) or len(time) < 2:
        raise ValueError(f"{path}: not a transient plot")
    return time, volts


def last_window(time, length):
    # The window includes the last sample and ends one step after it
    step = (time[-1] - time[0]) / (len(time) - 1)
    stop = time[-1] + step
    return stop - length, stop


def tones(time, volts, wanted, blocker, length):
    start, stop = last_window(time, length)
    wanted_amplitude, blocker_amplitude = spectrum.tone_amplitudes(time, volts, [wanted, blocker], start, stop)
    return float(wanted_amplitude), float(blocker_amplitude)


def measure(blocker_run, reference_run, wanted, blocker, length):
    """Wanted and blocker amplitudes of both runs, from (time, volts) pairs."""
    time, reference_time = blocker_run[0], reference_run[0]
    step = (time[-1] - time[0]) / (len(time) - 1)
    if len(time) != len(reference_time) or np.max(np.abs(time - reference_time)) > 1e-3 * step:
        raise spectrum.WindowError(
            f"the two runs lie on different time grids ({len(time)} points to {time[-1]:g} s "
            f"with the blocker, {len(reference_time)} to {reference_time[-1]:g} s without)")
    return tones(*blocker_run, wanted, blocker, length), tones(*reference_run, wanted, blocker, length)


def check_blocker(with_blocker, without_blocker, blocker_path, reference_path, blocker):
    """The blocker must stand in the first run and be switched off in the second."""
    wanted_with, blocker_with = with_blocker
    wanted_without, blocker_without = without_blocker
    level = _db(blocker_with / wanted_with)
    if not level > -SWITCHED_OFF_DB:
        raise ValueError(
            f"{blocker_path}: the {blocker:g} Hz tone lies {-level:.1f} dB below the wanted tone, "
            f"so the run holds no blocker")
    level = _db(blocker_without / wanted_without)
    if not level < -SWITCHED_OFF_DB:
        raise ValueError(
            f"{reference_path}: the {blocker:g} Hz tone lies {-level:.1f} dB below the wanted tone, "
            f"less than {SWITCHED_OFF_DB:g} dB, so the blocker was not switched off")


def main():
    parser = cli.Parser(prog="clinicfold.blocker")
    parser.add_argument("blocker_raw", help="the run with the blocker")
    parser.add_argument("reference_raw", help="the same run with the blocker's amplitude at zero")
    parser.add_argument("--node", required=True)
    parser.add_argument("--wanted", type=float, required=True, help="wanted tone in Hz")
    parser.add_argument("--blocker", type=float, required=True, help="blocker in Hz")
    parser.add_argument("--pin", type=float, required=True, help="available power of the wanted tone in dBm")
    parser.add_argument("--window", type=float, required=True, help="length of the final window in s")
    parser.add_argument("--rl", type=float, default=50.0)
    args = parser.parse_args()
    if args.wanted == args.blocker:
        raise ValueError("the wanted tone and the blocker must differ")

    blocker_run = read_run(args.blocker_raw, args.node)
    reference_run = read_run(args.reference_raw, args.node)
    with_blocker, without_blocker = measure(blocker_run, reference_run, args.wanted, args.blocker, args.window)
    change = gain_change_db(with_blocker[0], without_blocker[0])
    check_blocker(with_blocker, without_blocker, args.blocker_raw, args.reference_raw, args.blocker)

    cli.report(
        gain_change_db=change,
        wanted_gain_db=tone.gain_db(without_blocker[0], args.pin, rl=args.rl),
        blocker_out_dbm=twotone.output_dbm(with_blocker[1], rl=args.rl))


if __name__ == "__main__":
    cli.run(main, "clinicfold.blocker")
