import math

import numpy as np

from clinicfold import cli, rawfile

BOLTZMANN = 1.380649e-23
FREQUENCY_TOLERANCE = 1e3


def nf_db(inoise_density, rs=50.0, t0=290.0):
    """Noise figure from input-referred EMF noise density in V/sqrt(Hz)."""
    if not inoise_density > 0:
        raise ValueError(f"input noise density {inoise_density:g} V/sqrt(Hz) must be positive")
    return 10 * math.log10(inoise_density ** 2 / (4 * BOLTZMANN * t0 * rs))


def density_at(vectors, freq, path=""):
    # ngspice can store the frequency of the noise plot as complex
    frequency = np.real(rawfile.vector(vectors, "frequency", path))
    density = rawfile.vector(vectors, "inoise_spectrum", path)
    if np.iscomplexobj(density):
        if np.any(density.imag != 0):
            raise ValueError(f"{path}: inoise_spectrum has an imaginary part")
        density = density.real

    distance = np.abs(frequency - freq)
    index = int(np.argmin(distance))
    if distance[index] > FREQUENCY_TOLERANCE:
        raise ValueError(
            f"{path}: no noise point within 1 kHz of {freq:g} Hz "
            f"(nearest is {frequency[index]:g} Hz)")
    return float(density[index])


def main():
    parser = cli.Parser(prog="clinicfold.noise")
    parser.add_argument("rawfile")
    parser.add_argument("--freq", type=float, required=True)
    args = parser.parse_args()

    vectors = rawfile.read_raw(args.rawfile)
    cli.report(nf_db=nf_db(density_at(vectors, args.freq, args.rawfile)))


if __name__ == "__main__":
    cli.run(main, "clinicfold.noise")
