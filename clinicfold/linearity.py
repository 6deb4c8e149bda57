import math
import os
import re
import sys

import numpy as np

from clinicfold import cli

# signoff names the swept parameters in alphabetical order, gain_low before pin
LINE = re.compile(r"^twotone (\S+) (?:gain_low=([\d.]+) )?pin=(-?[\d.]+): (.*)$")


def read_sweep(text):
    """Input level against the two-tone figures, from the lines of `signoff sim --at pin=...`."""
    points = {}
    modes = set()
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        modes.add(float(match.group(2) or 0))
        values = dict(pair.split("=") for pair in match.group(4).split(", "))
        try:
            points[float(match.group(3))] = {name: float(values[name]) for name in ("iip3_dbm", "fund_dbm", "im3_dbm")}
        except (KeyError, ValueError) as error:
            raise ValueError(f"unreadable two-tone line: {line.strip()}") from error
    if len(modes) > 1:
        raise ValueError("the sweep mixes both gain modes")
    if len(points) < 3:
        raise ValueError(f"the sweep holds {len(points)} levels, at least 3 are needed")
    return dict(sorted(points.items()))


def sweep_mode(text):
    """gain_low of the sweep's lines, 0 where they name none."""
    modes = {float(match.group(2) or 0) for match in map(LINE.match, (line.strip() for line in text.splitlines())) if match}
    if len(modes) != 1:
        raise ValueError(f"the sweep must hold one gain mode, it holds gain_low {sorted(modes)}")
    return int(modes.pop())


def sweep_corner(text):
    """The one corner that every two-tone line of the sweep names."""
    corners = {match.group(1) for match in map(LINE.match, (line.strip() for line in text.splitlines())) if match}
    if len(corners) != 1:
        raise ValueError(f"the sweep must hold one corner, it holds {sorted(corners)}")
    return corners.pop()


def slopes(points, name):
    levels = np.array(list(points))
    powers = np.array([point[name] for point in points.values()])
    return levels[:-1], levels[1:], np.diff(powers) / np.diff(levels)


def departure(points, reference=-45.0, by_db=1.0):
    """Input level per tone where IM3 leaves its 3:1 line through the reference level by by_db.

    Returns (level, True) where the sweep crosses it, by linear interpolation
    between levels, or (highest level, False) where it never does.
    """
    if reference not in points:
        raise ValueError(f"the sweep holds no level at {reference:g} dBm, the reference of its 3:1 line")
    anchor = points[reference]["im3_dbm"]
    above = [(level, point["im3_dbm"] - anchor - 3 * (level - reference)) for level, point in points.items() if level >= reference]
    if len(above) < 2:
        raise ValueError(f"the sweep holds no level above {reference:g} dBm")
    for (low, low_error), (high, high_error) in zip(above, above[1:]):
        if abs(high_error) >= by_db:
            # the error grows from low_error at low to high_error at high
            target = math.copysign(by_db, high_error)
            if abs(low_error) >= by_db or high_error == low_error:
                return low, True
            return low + (high - low) * (target - low_error) / (high_error - low_error), True
    return above[-1][0], False


def departure_line(points, reference=-45.0):
    level, crossed = departure(points, reference)
    if crossed:
        return f"IM3 leaves its 3:1 line through {reference:g} dBm by 1 dB at {level:.1f} dBm per tone"
    return f"IM3 stays within 1 dB of its 3:1 line through {reference:g} dBm up to {level:g} dBm per tone, the highest level swept"


def model_departure(points, reference=-45.0, by_db=2.0):
    """Input level per tone where the model's IM3 first lies by_db from the sweep's, from the reference up.

    Returns (level, True) where it crosses, by linear interpolation between
    levels, or (highest level, False) where it never does. A level where the
    model has no solution ends its range at the level below. Below the
    reference, the two-tone testbench's level, the sweep may reach its
    numerical floor, so those levels are not compared.
    """
    if not all("model_im3_dbm" in point for point in points.values()):
        raise ValueError("the sweep holds no model column (make linearity writes it from make model's table)")
    if reference not in points:
        raise ValueError(f"the sweep holds no level at {reference:g} dBm, where the comparison starts")
    previous = None
    for level, point in points.items():
        if level < reference:
            continue
        if point["model_im3_dbm"] is None:
            if previous is None:
                raise ValueError(f"the model has no solution at {level:g} dBm, the lowest level")
            return previous[0], True
        error = point["model_im3_dbm"] - point["im3_dbm"]
        if abs(error) >= by_db:
            if previous is None:
                return level, True
            low, low_error = previous
            target = math.copysign(by_db, error)
            if abs(low_error) >= by_db or error == low_error:
                return low, True
            return low + (level - low) * (target - low_error) / (error - low_error), True
        previous = (level, error)
    return previous[0], False


def model_line(points):
    level, crossed = model_departure(points)
    if crossed:
        return f"from -45 dBm up, the model's IM3 lies 2 dB from the sweep's at {level:.1f} dBm per tone"
    return f"from -45 dBm up, the model's IM3 stays within 2 dB of the sweep's up to {level:g} dBm per tone, the highest level swept"


def read_record(path):
    """The levels of a recorded sweep (runs/linearity_CORNER.md), as read_sweep gives them.

    A record with the model's column also gives model_im3_dbm, None where the
    model has no solution.
    """
    if not os.path.exists(path):
        raise ValueError(f"{path} does not exist (make linearity writes it)")
    points = {}
    header = None
    for line in open(path):
        if not line.startswith("|") or line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == "Pin per tone (dBm)":
            header = cells
            continue
        if header is None or cells[0] == "from (dBm)":
            header = None
            continue
        if len(cells) != len(header) or len(cells) not in (4, 6):
            raise ValueError(f"{path}: unreadable row {line.strip()!r}")
        try:
            level, fund, im3, iip3 = (float(cell) for cell in cells[:4])
            point = {"iip3_dbm": iip3, "fund_dbm": fund, "im3_dbm": im3}
            if len(cells) == 6:
                point["model_im3_dbm"] = None if cells[4] == "-" else float(cells[4])
        except ValueError:
            raise ValueError(f"{path}: unreadable row {line.strip()!r}") from None
        points[level] = point
    if len(points) < 3:
        raise ValueError(f"{path}: the sweep holds {len(points)} levels, at least 3 are needed")
    return dict(sorted(points.items()))


def report(points, corner, gain_low=0, model=None):
    """The record of a sweep, with the large-signal model's IM3 beside it where model maps level to it."""
    title = f"# Two-tone level sweep at {corner}" + (", low-gain mode" if gain_low else "")
    head = "| Pin per tone (dBm) | fundamental out (dBm) | larger IM3 out (dBm) | IIP3 (dBm) |"
    rule = "|---|---|---|---|"
    if model is not None:
        missing = [f"{level:g}" for level in points if level not in model]
        if missing:
            raise ValueError(f"the model's table has no level {', '.join(missing)} dBm")
        head += " model IM3 out (dBm) | model less sweep (dB) |"
        rule += "---|---|"
    lines = [title, "", head, rule]
    for level, p in points.items():
        row = f"| {level:g} | {p['fund_dbm']:.2f} | {p['im3_dbm']:.2f} | {p['iip3_dbm']:.2f} |"
        if model is not None:
            value = model[level]
            row += " - | - |" if value is None else f" {value:.2f} | {value - p['im3_dbm']:+.2f} |"
            p["model_im3_dbm"] = value
        lines.append(row)
    lines += ["", "| from (dBm) | to (dBm) | fundamental slope | IM3 slope |", "|---|---|---|---|"]
    low, high, fund = slopes(points, "fund_dbm")
    _, _, im3 = slopes(points, "im3_dbm")
    lines += [f"| {a:g} | {b:g} | {f:.3f} | {i:.3f} |" for a, b, f, i in zip(low, high, fund, im3)]

    # The floor is the lowest level below which IM3 stops falling 3 dB per dB.
    cubic = np.abs(im3 - 3) < 0.3
    if cubic[0]:
        floor = f"no numerical floor down to {low[0]:g} dBm per tone (IM3 at {points[low[0]]['im3_dbm']:.1f} dBm)"
    else:
        first = int(np.argmax(cubic)) if cubic.any() else len(cubic)
        floor = f"IM3 leaves the 3:1 slope below {high[first - 1] if first else low[0]:g} dBm per tone"
    lines += ["", f"- {floor}", f"- {departure_line(points)}"]
    if model is not None:
        lines.append(f"- {model_line(points)}")
    return "\n".join(lines) + "\n"


def main():
    parser = cli.Parser(prog="clinicfold.linearity")
    parser.add_argument("log")
    parser.add_argument("--levels", type=int, required=True, help="number of input levels the sweep ran")
    parser.add_argument("--gain-low", type=int, choices=(0, 1), default=0, help="the gain mode that the sweep ran")
    parser.add_argument("--model", help="make model's large-signal table of this gain mode (runs/model_im3*.md)")
    args = parser.parse_args()
    with open(args.log) as handle:
        text = handle.read()
    points = read_sweep(text)
    if len(points) != args.levels:
        raise ValueError(f"{args.log}: {len(points)} levels were read, {args.levels} were run")
    if sweep_mode(text) != args.gain_low:
        raise ValueError(f"{args.log}: the sweep ran gain_low={sweep_mode(text)}, not {args.gain_low}")
    corner = sweep_corner(text)
    model = None
    if args.model:
        from clinicfold.model import read_levels
        model = read_levels(args.model, corner)
    sys.stdout.write(report(points, corner, args.gain_low, model))


if __name__ == "__main__":
    cli.run(main, "clinicfold.linearity")
