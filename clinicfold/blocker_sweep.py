import re
import sys

from clinicfold import cli

# signoff names the swept parameters in alphabetical order, blocker before gain_low
LINE = re.compile(r"^blocker (\S+) blocker=(-?[\d.]+)(?: gain_low=([\d.]+))?: (.*)$")
FIGURES = ("gain_change_db", "wanted_gain_db", "blocker_out_dbm")


def read_sweep(text, corner, levels, gain_low=0):
    """Blocker level against the blocker bench's figures, from the lines of `signoff sim --at blocker=...`.

    A line without gain_low is of the high-gain mode, the deck's default.
    """
    points = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != corner or float(match.group(3) or 0) != gain_low:
            continue
        try:
            values = dict(pair.split("=") for pair in match.group(4).split(", "))
            points[float(match.group(2))] = {name: float(values[name]) for name in FIGURES}
        except (KeyError, ValueError) as error:
            raise ValueError(f"unreadable blocker line: {line.strip()}") from error
    missing = [level for level in levels if level not in points]
    if missing:
        raise ValueError(f"no value at {corner} for blocker level {', '.join(f'{level:g}' for level in missing)} dBm")
    extra = sorted(set(points) - set(levels))
    if extra:
        raise ValueError(f"the log holds levels that were not asked for: {', '.join(f'{level:g}' for level in extra)} dBm")
    return {level: points[level] for level in sorted(levels)}


def report(points):
    lines = ["| blocker (dBm) | gain change (dB) | wanted gain without the blocker (dB) | blocker out (dBm) | blocker gain (dB) |",
             "|---|---|---|---|---|"]
    lines += [f"| {level:g} | {p['gain_change_db']:+.2f} | {p['wanted_gain_db']:.2f} | {p['blocker_out_dbm']:.2f} | "
              f"{p['blocker_out_dbm'] - level:.2f} |" for level, p in points.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = cli.Parser(prog="clinicfold.blocker_sweep")
    parser.add_argument("log")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--levels", required=True, help="the blocker levels that were run, comma-separated, in dBm")
    parser.add_argument("--gain-low", type=int, choices=(0, 1), default=0, help="1 reads the low-gain mode's lines")
    args = parser.parse_args()
    levels = [float(level) for level in args.levels.split(",")]
    with open(args.log) as handle:
        text = handle.read()
    sys.stdout.write(report(read_sweep(text, args.corner, levels, args.gain_low)))


if __name__ == "__main__":
    cli.run(main, "clinicfold.blocker_sweep")
