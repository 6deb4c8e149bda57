import math
from dataclasses import dataclass

import numpy as np

from clinicfold import cli, rawfile, spectrum


@dataclass(frozen=True)
class TwoToneResult:
    iip3_dbm: float
    im3_dbc: float
    fund_low: float
    fund_high: float
    im3_low: float
    im3_high: float


def _db(amplitude, name):
    if not amplitude > 0:
        raise ValueError(f"{name} amplitude {amplitude:g} V must be positive")
    return 20 * math.log10(amplitude)


def im3_dbc(fund_low, fund_high, im3_low, im3_high):
    """Larger IM3 product relative to the mean fundamental, in dB."""
    fundamental = (_db(fund_low, "fund_low") + _db(fund_high, "fund_high")) / 2
    worst = max(_db(im3_low, "im3_low"), _db(im3_high, "im3_high"))
    return worst - fundamental


def iip3_dbm(pin_dbm, fund_low, fund_high, im3_low, im3_high):
    """IIP3 from per-tone input power and output amplitudes, worst IM3 side."""
    return pin_dbm - im3_dbc(fund_low, fund_high, im3_low, im3_high) / 2


def output_dbm(amplitude, rl=50.0):
    """Power of a sine of this amplitude into rl, in dBm."""
    return _db(amplitude, "output") - 10 * math.log10(2 * rl * 1e-3)


def from_waveform(time, volts, f1, f2, pin_dbm, start, stop):
    low, high = sorted((float(f1), float(f2)))
    if low == high:
        raise ValueError("the two tones must differ")
    if 2 * low - high <= 0:
        raise ValueError(f"lower IM3 product 2*{low:g}-{high:g} Hz is not positive")
    frequencies = [low, high, 2 * low - high, 2 * high - low]
    amplitudes = spectrum.tone_amplitudes(time, volts, frequencies, start, stop)
    return TwoToneResult(
        iip3_dbm(pin_dbm, *amplitudes),
        im3_dbc(*amplitudes),
        *(float(value) for value in amplitudes))


def main():
    parser = cli.Parser(prog="clinicfold.twotone")
    parser.add_argument("rawfile")
    parser.add_argument("--node", required=True)
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--pin", type=float, required=True,
                        help="available power of each tone in dBm")
    parser.add_argument("--window", type=float, required=True,
                        help="length of the final window in s")
    args = parser.parse_args()

    vectors = rawfile.read_raw(args.rawfile)
    time = rawfile.vector(vectors, "time", args.rawfile)
    volts = rawfile.vector(vectors, args.node, args.rawfile)
    if np.iscomplexobj(time) or len(time) < 2:
        raise ValueError(f"{args.rawfile}: not a transient plot")

    # The window includes the last sample and ends one step after it
    step = (time[-1] - time[0]) / (len(time) - 1)
    stop = time[-1] + step
    result = from_waveform(time, volts, args.f1, args.f2, args.pin, stop - args.window, stop)
    fund_dbm = (output_dbm(result.fund_low) + output_dbm(result.fund_high)) / 2
    im3_dbm = max(output_dbm(result.im3_low), output_dbm(result.im3_high))
    cli.report(iip3_dbm=result.iip3_dbm, im3_dbc=result.im3_dbc, fund_dbm=fund_dbm, im3_dbm=im3_dbm)


if __name__ == "__main__":
    cli.run(main, "clinicfold.twotone")
