import os
import re
import sys

import numpy as np

from clinicfold import cli, rawfile, spectrum, tone, twotone

# signoff names the swept parameters in alphabetical order, gain_low before pin
LINE = re.compile(r"^tone (\S+) (?:gain_low=([\d.]+) )?pin=(-?[\d.]+): (.*)$")
FIGURES = ("gain_db", "out_dbm")
REFERENCE = -40.0
LEVELS = tuple(float(level) for level in range(-40, -5, 5))  # of a record, as make linearity runs them
HEADER = "| Pin (dBm) | output power (dBm) | gain (dB) | gain less gain at -40 dBm (dB) |"


def post(rawpath, node, freq, pin_dbm, window):
    """Fundamental gain in dB and output power in dBm over the final window of a transient."""
    vectors = rawfile.read_raw(rawpath)
    time = rawfile.vector(vectors, "time", rawpath)
    volts = rawfile.vector(vectors, node, rawpath)
    if np.iscomplexobj(time) or len(time) < 2:
        raise ValueError(f"{rawpath}: not a transient plot")

    # The window includes the last sample and ends one step after it
    step = (time[-1] - time[0]) / (len(time) - 1)
    stop = time[-1] + step
    (amplitude,) = spectrum.tone_amplitudes(time, volts, [freq], stop - window, stop)
    return tone.gain_db(amplitude, pin_dbm), twotone.output_dbm(amplitude)


def read_sweep(text, corner, levels, gain_low=0):
    """Input level against gain_db and out_dbm, from the lines of `signoff sim tone --at pin=...`.

    Every line of the tone bench must be of this corner and mode and carry both
    figures, and every level asked for must be there.
    """
    points = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("tone "):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unreadable tone line: {line}")
        if match.group(1) != corner or float(match.group(2) or 0) != gain_low:
            raise ValueError(f"the log holds a run at {match.group(1)} gain_low={float(match.group(2) or 0):g}, "
                             f"not at {corner} gain_low={gain_low}: {line}")
        try:
            values = dict(pair.split("=") for pair in match.group(4).split(", "))
            level = float(match.group(3))
            point = {name: float(values[name]) for name in FIGURES}
        except (KeyError, ValueError) as error:
            raise ValueError(f"unreadable tone line: {line}") from error
        if not all(np.isfinite(value) for value in point.values()):
            raise ValueError(f"non-finite figure in tone line: {line}")
        if level in points:
            raise ValueError(f"the log holds {level:g} dBm twice")
        points[level] = point
    missing = [level for level in levels if level not in points]
    if missing:
        raise ValueError(f"no value at {corner} for {', '.join(f'{level:g}' for level in missing)} dBm")
    extra = sorted(set(points) - set(levels))
    if extra:
        raise ValueError(f"the log holds levels that were not asked for: {', '.join(f'{level:g}' for level in extra)} dBm")
    return {level: points[level] for level in sorted(levels)}


def departure(points, reference=REFERENCE, by_db=1.0):
    """Lowest input level where the gain first leaves its value at the reference by by_db.

    Returns (level, "expands" or "compresses") by linear interpolation between
    levels, or (highest level, None) where the sweep stays within by_db.
    """
    if reference not in points:
        raise ValueError(f"the sweep holds no level at {reference:g} dBm")
    anchor = points[reference]["gain_db"]
    above = [(level, point["gain_db"] - anchor) for level, point in sorted(points.items()) if level >= reference]
    if len(above) < 2:
        raise ValueError(f"the sweep holds no level above {reference:g} dBm")
    for (low, low_change), (high, high_change) in zip(above, above[1:]):
        if abs(high_change) >= by_db:
            target = by_db if high_change > 0 else -by_db
            words = "expands" if high_change > 0 else "compresses"
            # the change crosses target between low and high
            level = low + (high - low) * (target - low_change) / (high_change - low_change)
            return level, words
    return above[-1][0], None


def departure_line(points, reference=REFERENCE):
    level, words = departure(points, reference)
    if words is None:
        return f"The gain stays within 1 dB of its value at {reference:g} dBm up to {level:g} dBm."
    return f"The gain first departs by 1 dB from its value at {reference:g} dBm at {level:.1f} dBm, where it {words}."


def report(points, corner, gain_low=0):
    anchor = points[REFERENCE]["gain_db"]
    title = f"# Single-tone level sweep at {corner}" + (", low-gain mode" if gain_low else "")
    lines = [title, "", HEADER, "|---|---|---|---|"]
    lines += [f"| {level:g} | {p['out_dbm']:.2f} | {p['gain_db']:.3f} | {p['gain_db'] - anchor:+.3f} |"
              for level, p in points.items()]
    lines += ["", departure_line(points)]
    return "\n".join(lines) + "\n"


def read_record(path):
    """The levels of a recorded sweep (runs/tone_CORNER.md), with gain_db and out_dbm."""
    if not os.path.exists(path):
        raise ValueError(f"{path} does not exist (make linearity writes it)")
    points = {}
    header = False
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line == HEADER:
                header = True
                continue
            if not header or line.startswith("|---"):
                continue
            if not line.startswith("|"):
                if points:
                    break
                continue
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            try:
                level, out_dbm, gain, _ = (float(cell) for cell in cells)
            except ValueError:
                raise ValueError(f"{path}: unreadable row {line!r}") from None
            if level in points:
                raise ValueError(f"{path}: {level:g} dBm is tabled twice")
            points[level] = {"gain_db": gain, "out_dbm": out_dbm}
    if not header:
        raise ValueError(f"{path}: no single-tone table")
    missing = [level for level in LEVELS if level not in points]
    if missing:
        raise ValueError(f"{path}: no row at {', '.join(f'{level:g}' for level in missing)} dBm")
    extra = sorted(set(points) - set(LEVELS))
    if extra:
        raise ValueError(f"{path}: rows at {', '.join(f'{level:g}' for level in extra)} dBm, which make linearity does not run")
    return {level: points[level] for level in LEVELS}


def departure_dbm(path):
    """Input level in dBm where the recorded gain first departs by 1 dB from -40 dBm, None within 1 dB."""
    level, words = departure(read_record(path))
    return level if words else None


# COMMAND LINE

def main():
    parser = cli.Parser(prog="clinicfold.single_tone")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("post", help="gain and output power of one run of benches/tone.sp")
    bench.add_argument("rawfile")
    bench.add_argument("--node", required=True)
    bench.add_argument("--freq", type=float, required=True)
    bench.add_argument("--pin", type=float, required=True, help="available input power in dBm")
    bench.add_argument("--window", type=float, required=True, help="length of the final window in s")
    sweep = commands.add_parser("record", help="the table of a level sweep from the log of signoff sim")
    sweep.add_argument("log")
    sweep.add_argument("--corner", required=True)
    sweep.add_argument("--levels", required=True, help="the levels that were run, comma-separated, in dBm")
    sweep.add_argument("--gain-low", type=int, choices=(0, 1), default=0, help="the gain mode that the sweep ran")
    args = parser.parse_args()

    if args.command == "post":
        gain, out_dbm = post(args.rawfile, args.node, args.freq, args.pin, args.window)
        cli.report(gain_db=gain, out_dbm=out_dbm)
        return
    levels = [float(level) for level in args.levels.split(",")]
    with open(args.log) as handle:
        text = handle.read()
    sys.stdout.write(report(read_sweep(text, args.corner, levels, args.gain_low), args.corner, args.gain_low))


if __name__ == "__main__":
    cli.run(main, "clinicfold.single_tone")
