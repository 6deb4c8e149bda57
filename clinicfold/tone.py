import math

from clinicfold import cli, rawfile, spectrum


def available_power(pin_dbm):
    return 1e-3 * 10 ** (pin_dbm / 10)


def emf_amplitude(pin_dbm, rs=50.0):
    """Open-circuit source amplitude that delivers pin_dbm into a matched load."""
    return math.sqrt(8 * rs * available_power(pin_dbm))


def gain_db(vout_amplitude, pin_dbm, rs=50.0, rl=50.0):
    # Transducer gain referred to available power does not depend on rs once
    # pin is given in dBm. The argument is kept so that callers can pass both
    # terminations unchanged.
    if rs <= 0 or rl <= 0:
        raise ValueError("rs and rl must be positive")
    if not vout_amplitude > 0:
        raise ValueError(f"output amplitude {vout_amplitude:g} V must be positive")
    delivered = vout_amplitude ** 2 / (2 * rl)
    return 10 * math.log10(delivered / available_power(pin_dbm))


def main():
    parser = cli.Parser(prog="clinicfold.tone")
    parser.add_argument("rawfile")
    parser.add_argument("--node", required=True)
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--pin", type=float, required=True, help="available input power in dBm")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--rl", type=float, default=50.0)
    parser.add_argument("--step", type=float, help="resample the window on this grid first")
    args = parser.parse_args()

    vectors = rawfile.read_raw(args.rawfile)
    time = rawfile.vector(vectors, "time", args.rawfile)
    volts = rawfile.vector(vectors, args.node, args.rawfile)
    if args.step:
        time, volts = spectrum.resample(time, volts, args.start, args.stop, args.step)
    (amplitude,) = spectrum.tone_amplitudes(time, volts, [args.freq], args.start, args.stop)
    cli.report(gain_db=gain_db(amplitude, args.pin, rl=args.rl))


if __name__ == "__main__":
    cli.run(main, "clinicfold.tone")
