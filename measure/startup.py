import math
import sys

import numpy as np

from measure.common import MeasureError, distinct, parser, read_wrdata, run

FILES = ("startup_1us.txt", "startup_100us.txt")
SETTLED = 0.02
STARTED = (0.5, 2.0)


def start_time(time, iref, ramp_end, design, minimum_run):
    """Time from the end of the ramp until iref stays within 2 % of its final value.

    A final value outside 0.5 to 2 times the design current means the bias
    never started, and the whole run after the ramp is returned instead.
    """
    run_after = time[-1] - ramp_end
    if run_after < minimum_run:
        raise MeasureError(f"run ends {1e6 * run_after:.4g} us after the ramp, "
                           f"at least {1e6 * minimum_run:.4g} us needed")
    final = iref[-1]
    ratio = final / design
    if not STARTED[0] <= ratio <= STARTED[1]:
        return run_after, f"final iref {final:.4g} A is {ratio:.3g} times the design current"

    outside = np.flatnonzero(np.abs(iref - final) > SETTLED * abs(final))
    if outside.size == 0:
        return 0.0, None
    index = outside[-1]

    # entry into the band, between the last sample outside and the next
    limit = final + math.copysign(SETTLED * abs(final), iref[index] - final)
    low, high = iref[index], iref[index + 1]
    fraction = (limit - low) / (high - low) if high != low else 1.0
    entered = time[index] + min(max(fraction, 0.0), 1.0) * (time[index + 1] - time[index])
    return max(entered - ramp_end, 0.0), None


def measure(folder, options):
    try:
        ramps = [float(value) for value in options.ramps.split(",")]
    except ValueError:
        raise MeasureError(f"--ramps {options.ramps!r} is not a list of numbers") from None
    if len(ramps) != len(FILES):
        raise MeasureError(f"--ramps needs {len(FILES)} values, one for each of {', '.join(FILES)}")
    if not all(math.isfinite(ramp) and ramp >= 0.0 for ramp in ramps):
        raise MeasureError("--ramps values must be finite and not negative")
    if not (math.isfinite(options.design) and options.design > 0.0):
        raise MeasureError("--design must be a positive current in A")

    times = []
    for name, ramp in zip(FILES, ramps):
        path = folder / name
        columns = read_wrdata(path, real=("time", "iref"), minimum_points=16)
        keep = distinct(path, columns["time"], "time")
        time, iref = columns["time"][keep], columns["iref"][keep]
        if ramp >= time[-1]:
            raise MeasureError(f"{path}: run ends before the ramp does")
        value, note = start_time(time, iref, ramp, options.design, options.minimum_run)
        if note:
            print(f"measure.startup: {name}: {note}, so the run length after the ramp is taken", file=sys.stderr)
        times.append(value)
    return {"t_start_us": 1e6 * max(times)}


def main(arguments=None):
    argument_parser = parser("startup", "Bias start-up time from startup_1us.txt and startup_100us.txt.")
    argument_parser.add_argument("--ramps", default="1e-6,100e-6",
                                 help="supply ramp end time in s for each file, in file order")
    argument_parser.add_argument("--design", type=float, required=True, help="designed reference current in A")
    argument_parser.add_argument("--minimum-run", type=float, default=20e-6,
                                 help="shortest run after the ramp in s, so a dead bias cannot pass")
    return run("startup", argument_parser, measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
