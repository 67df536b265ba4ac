import math
import sys

import numpy as np

from measure.ac import fit_pole
from measure.common import MeasureError, parser, read_wrdata, run

BAND = (100e3, 100e6)
SPOT_FREQUENCY = 1e6
FULL_SCALE_VPP = 0.5


def _check_scale(path, frequency):
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise MeasureError(f"{path}: frequency must be positive and rising")


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes."""
    if not frequency[0] * (1.0 - 1e-9) <= at <= frequency[-1] * (1.0 + 1e-9):
        raise MeasureError(f"{at / 1e6:.4g} MHz lies outside the noise sweep")
    return math.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))


def integrate(frequency, density, low, high):
    """Root of the integral of density squared from low to high.

    Between points the power density is taken as a power of frequency, so a
    flat or a 1/f density integrates exactly.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0.0):
        raise MeasureError("noise density must be positive")
    power = density**2
    if frequency[0] > low * (1.0 + 1e-9) or frequency[-1] < high * (1.0 - 1e-9):
        raise MeasureError(f"noise sweep {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz "
                           f"does not cover {low:.4g} Hz to {high:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    ends = [density_at(frequency, density, low) ** 2, density_at(frequency, density, high) ** 2]
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[ends[0]], power[inside], [ends[1]]])

    ratio = grid[1:] / grid[:-1]
    exponent = np.log(values[1:] / values[:-1]) / np.log(ratio)
    total = 0.0
    for start, step, value, slope in zip(grid[:-1], ratio, values[:-1], exponent):
        # a segment falling as 1/f has a logarithm for its integral
        if abs(slope + 1.0) < 1e-9:
            total += value * start * math.log(step)
        else:
            total += value * start * (step ** (slope + 1.0) - 1.0) / (slope + 1.0)
    return math.sqrt(total)


def measure(folder, options):
    noise_path = folder / "noise.txt"
    columns = read_wrdata(noise_path, real=("frequency", "onoise_spectrum"), minimum_points=10)
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    _check_scale(noise_path, frequency)
    if np.any(density <= 0.0):
        raise MeasureError(f"{noise_path}: output noise density must be positive, "
                           f"a kit model with negative noise gives zero or less")

    ac_path = folder / "ac.txt"
    columns = read_wrdata(ac_path, real=("frequency",), complex_=("h",), minimum_points=20)
    _check_scale(ac_path, columns["frequency"])
    f_p = fit_pole(columns["frequency"], columns["h"]).f_p
    gain = abs(np.interp(math.log(SPOT_FREQUENCY), np.log(columns["frequency"]), np.abs(columns["h"])))
    if gain <= 0.0:
        raise MeasureError(f"{ac_path}: zero gain at 1 MHz, so the noise cannot be referred to IN")

    noise = integrate(frequency, density, *BAND)
    full_scale = FULL_SCALE_VPP / 2.0 / math.sqrt(2.0)
    return {
        "noise_uvrms": 1e6 * noise,
        "noise_1mhz_nv": 1e9 * density_at(frequency, density, SPOT_FREQUENCY),
        "noise_fp_nv": 1e9 * density_at(frequency, density, f_p),
        "input_1mhz_nv": 1e9 * density_at(frequency, density, SPOT_FREQUENCY) / gain,
        "fp_mhz": f_p / 1e6,
        "dynamic_range_db": 20.0 * math.log10(full_scale / noise),
    }


def main(arguments=None):
    argument_parser = parser("noise", "Output noise estimate from noise.txt, with f_p from ac.txt.")
    return run("noise", argument_parser, measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
