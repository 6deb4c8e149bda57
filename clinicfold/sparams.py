import math
import warnings
from pathlib import Path

import numpy as np
import skrf

from clinicfold import cli

OPTION_LINE = ["hz", "s", "ri", "r", "50"]
COLUMNS = 9
FREQUENCY_TOLERANCE = 1e3


class TouchstoneError(ValueError):
    pass


def _check_layout(path):
    """Return the number of data rows after checking the option line and the columns."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except UnicodeDecodeError:
        raise TouchstoneError(f"{path}: not a text file") from None

    option = None
    rows = 0
    for number, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            # skrf ignores a second option line, applies a late one to every row and takes any unit
            if option is not None:
                raise TouchstoneError(f"{path}:{number}: second option line")
            if rows:
                raise TouchstoneError(f"{path}:{number}: option line after the data")
            option = text[1:].lower().split()
            if option != OPTION_LINE:
                raise TouchstoneError(
                    f"{path}:{number}: option line {text!r}, expected '# Hz S RI R 50'")
            continue
        # skrf reads a file without an option line as GHz, MA and 50 ohm
        if option is None:
            raise TouchstoneError(f"{path}:{number}: data before the option line")
        # skrf rejects a short or long row too, but with a reshape error that names no line
        fields = len(text.split())
        if fields != COLUMNS:
            raise TouchstoneError(
                f"{path}:{number}: {fields} columns, expected {COLUMNS}")
        rows += 1

    if option is None:
        raise TouchstoneError(f"{path}: no option line")
    # skrf fails on a file without data with an IndexError that names no cause
    if not rows:
        raise TouchstoneError(f"{path}: no data")
    return rows


def read_network(path):
    """Read a 2-port Touchstone file with skrf after checking its layout."""
    rows = _check_layout(path)

    # skrf.Network(path) tries to unpickle the file first, so the Touchstone reader is called alone
    network = skrf.Network(name=Path(path).stem)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network.read_touchstone(str(path))
    except ValueError as error:
        raise TouchstoneError(f"{path}: non-numeric field or unreadable file ({error})") from None

    # skrf takes a falling frequency as the start of noise data and drops the rows from there
    frequency = network.f
    if len(frequency) != rows or np.any(frequency < 0) or np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"{path}: frequencies are not positive and increasing")
    # skrf passes nan and inf through
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(network.s))):
        raise TouchstoneError(f"{path}: non-finite value in the data")
    return network


def _db(magnitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)


def _point(network, frequency):
    distance = np.abs(network.f - frequency)
    index = int(np.argmin(distance))
    if distance[index] > FREQUENCY_TOLERANCE:
        raise ValueError(
            f"{network.name}: no point within 1 kHz of {frequency:g} Hz "
            f"(nearest is {network.f[index]:g} Hz)")
    return index


def s21_db(network, freq):
    return float(_db(abs(network.s[_point(network, freq), 1, 0])))


def worst_s11_db(network, fmin, fmax):
    inside = ((network.f >= fmin - FREQUENCY_TOLERANCE)
              & (network.f <= fmax + FREQUENCY_TOLERANCE))
    if not np.any(inside):
        raise ValueError(f"{network.name}: no point in [{fmin:g}, {fmax:g}] Hz")
    return float(np.max(_db(np.abs(network.s[inside, 0, 0]))))


def delta(network):
    s = network.s
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(network):
    s = network.s
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta(network)) ** 2
    loop = 2 * np.abs(s[:, 0, 1] * s[:, 1, 0])
    # A unilateral point has no feedback path and K is taken as infinite.
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(loop > 0, numerator / loop, math.inf)


def k_min(networks):
    if not networks:
        raise ValueError("no networks given")
    return float(min(np.min(rollett_k(network)) for network in networks))


def delta_max(networks):
    if not networks:
        raise ValueError("no networks given")
    return float(max(np.max(np.abs(delta(network))) for network in networks))


def main():
    parser = cli.Parser(prog="clinicfold.sparams")
    parser.add_argument("wide", help="wide sweep, used for K and Delta")
    parser.add_argument("band", help="band sweep, used for S21, S11, K and Delta")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--band", dest="limits", type=float, nargs=2, required=True,
                        metavar=("FMIN", "FMAX"))
    args = parser.parse_args()

    wide = read_network(args.wide)
    band = read_network(args.band)
    fmin, fmax = args.limits
    if not fmax > fmin:
        raise ValueError(f"band [{fmin:g}, {fmax:g}] is empty")
    cli.report(
        s21_db=s21_db(band, args.f0),
        s11_db=worst_s11_db(band, fmin, fmax),
        k_min=k_min([wide, band]),
        delta_max=delta_max([wide, band]))


if __name__ == "__main__":
    cli.run(main, "clinicfold.sparams")
