from clinicfold import cli, sparams


def gain_step(high, low, frequency):
    """S21 of both modes at one frequency and their difference, in dB.

    A negative step is returned as it is, so that a mode of the wrong polarity
    reads as a miss of the step's row rather than as an error.
    """
    s21_high = sparams.s21_db(high, frequency)
    s21_low = sparams.s21_db(low, frequency)
    return s21_high - s21_low, s21_high, s21_low


def main():
    parser = cli.Parser(prog="clinicfold.gain_step")
    parser.add_argument("high", help="band sweep in the high-gain mode")
    parser.add_argument("low", help="band sweep in the low-gain mode")
    parser.add_argument("--f0", type=float, required=True)
    args = parser.parse_args()

    high = sparams.read_network(args.high)
    low = sparams.read_network(args.low)
    step, s21_high, s21_low = gain_step(high, low, args.f0)
    cli.report(step_db=step, s21_high_db=s21_high, s21_low_db=s21_low)


if __name__ == "__main__":
    cli.run(main, "clinicfold.gain_step")
