import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from measure.common import MeasureError, distinct, parser, read_wrdata, run

SAMPLES_PER_PERIOD = 1024
MINIMUM_POINTS_PER_PERIOD = 64


def window(time, frequency, periods):
    """Start and end of the last whole periods of the run."""
    end = time[-1]
    start = end - periods / frequency
    if start < time[0]:
        raise MeasureError(f"run of {1e6 * (end - time[0]):.4g} us is shorter than {periods} periods")
    return start, end


def tones(time, signal, frequency, periods, harmonics=(1, 3)):
    """Complex amplitude at each harmonic of frequency over the last whole periods.

    The non-uniform samples are put on a uniform grid by a cubic spline, so
    the interpolation adds no harmonic above -150 dBc at a few hundred
    samples a period.
    """
    start, end = window(time, frequency, periods)
    count = SAMPLES_PER_PERIOD * periods
    grid = start + (end - start) * np.arange(count) / count
    spline = CubicSpline(time, signal)
    samples = spline(grid)
    phase = 2.0 * math.pi * frequency * (grid - start)
    return {harmonic: 2.0 * np.mean(samples * np.exp(-1j * harmonic * phase)) for harmonic in harmonics}


def mean_over(time, signal, start, end):
    inside = (time > start) & (time < end)
    points_time = np.concatenate([[start], time[inside], [end]])
    points_value = np.concatenate([np.interp([start], time, signal), signal[inside], np.interp([end], time, signal)])
    return np.trapezoid(points_value, points_time) / (end - start)


def measure(folder, options):
    if not (options.freq > 0.0 and options.periods >= 1):
        raise MeasureError("--freq must be positive and --periods at least 1")
    path = folder / "tran.txt"
    columns = read_wrdata(path, real=("time", "vin", "vout", "pdd"), minimum_points=16)
    keep = distinct(path, columns["time"], "time")
    time = columns["time"][keep]

    start, end = window(time, options.freq, options.periods)
    inside = np.count_nonzero((time >= start) & (time <= end))
    if inside < MINIMUM_POINTS_PER_PERIOD * options.periods:
        raise MeasureError(f"{path}: {inside} points in the last {options.periods} periods, "
                           f"at least {MINIMUM_POINTS_PER_PERIOD} a period needed")

    vin = tones(time, columns["vin"][keep], options.freq, options.periods)
    vout = tones(time, columns["vout"][keep], options.freq, options.periods)
    if abs(vin[1]) == 0.0 or abs(vout[1]) == 0.0:
        raise MeasureError(f"{path}: no tone at {options.freq:g} Hz on vin or vout")
    if abs(vout[3]) == 0.0:
        raise MeasureError(f"{path}: third harmonic is exactly zero, HD3 undefined")

    power = mean_over(time, columns["pdd"][keep], start, end)
    if power <= 0.0:
        raise MeasureError(f"{path}: mean pdd is {power:.4g} W, the supply must deliver positive power")

    return {
        "pass_gain_db": 20.0 * math.log10(abs(vout[1]) / abs(vin[1])),
        "hd3_dbc": 20.0 * math.log10(abs(vout[3]) / abs(vout[1])),
        "power_mw": 1e3 * power,
    }


def main(arguments=None):
    argument_parser = parser("tran", "Passband gain, HD3 and supply power from tran.txt.")
    argument_parser.add_argument("--freq", type=float, default=2e6, help="tone frequency in Hz")
    argument_parser.add_argument("--periods", type=int, default=4, help="whole periods measured at the end")
    return run("tran", argument_parser, measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
