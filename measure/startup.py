import math
import sys

import numpy as np

from measure.common import MeasureError, distinct, parser, read_wrdata, run

FILES = ("startup_1us.txt", "startup_100us.txt")
SETTLED = 0.02
STARTED = (0.5, 2.0)
OUTPUT_BAND = 1e-3
OUTPUT_STILL = 0.1e-3
STILL_WINDOW = 2e-6


def crossing_up(time, values, level):
    """First time the trace reaches level, interpolated, or None."""
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    low, high = values[index - 1], values[index]
    fraction = (level - low) / (high - low)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def last_entry(time, values, final, band):
    """Time after which the trace stays within band of final, interpolated at the entry."""
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return time[0]
    index = outside[-1]
    limit = final + math.copysign(band, values[index] - final)
    low, high = values[index], values[index + 1]
    fraction = (limit - low) / (high - low) if high != low else 1.0
    return time[index] + min(max(fraction, 0.0), 1.0) * (time[index + 1] - time[index])


def start_time(time, iref, origin, design, minimum_run):
    """Time from origin until iref stays within 2 % of its final value.

    A final value outside 0.5 to 2 times the design current means the bias
    never started, and the whole run after origin is returned instead.
    """
    run_after = time[-1] - origin
    if run_after < minimum_run:
        raise MeasureError(f"run ends {1e6 * run_after:.4g} us after the supply reached its level, "
                           f"at least {1e6 * minimum_run:.4g} us needed")
    final = iref[-1]
    ratio = final / design
    if not STARTED[0] <= ratio <= STARTED[1]:
        return run_after, f"final iref {final:.4g} A is {ratio:.3g} times the design current"
    return max(last_entry(time, iref, final, SETTLED * abs(final)) - origin, 0.0), None


def output_settling(time, out, origin):
    """Time from origin until out stays within 1 mV of its final value.

    An output still moving by more than 0.1 mV over the last 2 us has no final
    value yet, and the whole run after origin is returned instead.
    """
    run_after = time[-1] - origin
    tail = out[time >= time[-1] - STILL_WINDOW]
    if np.ptp(tail) > OUTPUT_STILL:
        return run_after, f"out still moves {1e3 * np.ptp(tail):.3g} mV over the last {1e6 * STILL_WINDOW:g} us"
    return max(last_entry(time, out, out[-1], OUTPUT_BAND) - origin, 0.0), None


def measure(folder, options):
    if not (math.isfinite(options.design) and options.design > 0.0):
        raise MeasureError("--design must be a positive current in A")
    if not (math.isfinite(options.reach) and options.reach > 0.0):
        raise MeasureError("--reach must be a positive supply voltage in V")

    starts, outputs = [], []
    for name in FILES:
        path = folder / name
        columns = read_wrdata(path, real=("time", "iref", "vsupply", "vout"), minimum_points=16)
        keep = distinct(path, columns["time"], "time")
        time = columns["time"][keep]
        origin = crossing_up(time, columns["vsupply"][keep], options.reach)
        if origin is None:
            raise MeasureError(f"{path}: the supply never reaches {options.reach:g} V")
        value, note = start_time(time, columns["iref"][keep], origin, options.design, options.minimum_run)
        if note:
            print(f"measure.startup: {name}: {note}, so the run length is taken", file=sys.stderr)
        starts.append(value)
        value, note = output_settling(time, columns["vout"][keep], origin)
        if note:
            print(f"measure.startup: {name}: {note}, so the run length is taken", file=sys.stderr)
        outputs.append(value)
    return {"t_start_us": 1e6 * max(starts), "t_out_us": 1e6 * max(outputs)}


def main(arguments=None):
    argument_parser = parser("startup", "Bias start-up and output settling from startup_1us.txt and startup_100us.txt.")
    argument_parser.add_argument("--reach", type=float, default=3.0,
                                 help="supply voltage in V from which both times are counted")
    argument_parser.add_argument("--design", type=float, required=True, help="designed reference current in A")
    argument_parser.add_argument("--minimum-run", type=float, default=20e-6,
                                 help="shortest run after the supply reaches its level in s, so a dead bias cannot pass")
    return run("startup", argument_parser, measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
