import math
import sys

import numpy as np

from measure.common import MeasureError, distinct, parser, read_wrdata, run

RING_WINDOW = (8.0, 10.0)
BASELINE_START = 20.0
MINIMUM_OVERSHOOT = 1e-3


def baseline(time, vout, start, end):
    """Parabola fitted to the output between start and end, on an even grid."""
    grid = np.linspace(start, end, 400)
    coefficients = np.polyfit((grid - start) / (end - start), np.interp(grid, time, vout), 2)
    return lambda at: np.polyval(coefficients, (np.asarray(at) - start) / (end - start))


def ring_decay(time, vout, t_step, f_p):
    """Ringing 8 to 10 pole periods after the step against the first overshoot, in dB."""
    period = 1.0 / f_p
    if t_step < time[0] or t_step >= time[-1]:
        raise MeasureError("step time lies outside the run")
    ring_start, ring_end = (t_step + multiple * period for multiple in RING_WINDOW)
    if time[-1] < ring_end:
        raise MeasureError(f"run ends {1e9 * (ring_end - time[-1]):.4g} ns before "
                           f"{RING_WINDOW[1]:g} pole periods after the step")

    # the servo pulls OUT back towards VCM over tens of microseconds, so the settled value is a
    # curve fitted well after the ringing has died and extended back, not a constant
    fit_start = t_step + BASELINE_START * period
    if time[-1] < fit_start + 4.0 * period:
        raise MeasureError(f"run ends before {BASELINE_START + 4.0:g} pole periods after the step")
    if np.count_nonzero(time >= fit_start) < 16:
        raise MeasureError("fewer than 16 points in the baseline fit")
    final = baseline(time, vout, fit_start, time[-1])
    initial = float(np.interp(t_step, time, vout))
    size = float(final(ring_end)) - initial
    if size == 0.0 or abs(size) < 1e-9 * max(abs(initial), 1e-3):
        raise MeasureError("output does not move, no step seen")
    direction = math.copysign(1.0, size)

    after = time >= t_step
    deviation = direction * (vout[after] - final(time[after]))
    beyond = np.flatnonzero(deviation > 0.0)
    if beyond.size == 0:
        raise MeasureError("no overshoot, ring decay cannot be judged")
    first = beyond[0]
    back = np.flatnonzero(deviation[first:] <= 0.0)
    stop = first + back[0] if back.size else deviation.size
    overshoot = deviation[first:stop].max()
    if overshoot < MINIMUM_OVERSHOOT * abs(size):
        raise MeasureError(f"overshoot of {100.0 * overshoot / abs(size):.2g} % of the step "
                           f"is below {100.0 * MINIMUM_OVERSHOOT:g} %, ring decay cannot be judged")

    inside = (time >= ring_start) & (time <= ring_end)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("fewer than 8 points between 8 and 10 pole periods after the step")
    ends = np.array([ring_start, ring_end])
    ringing = max(np.abs(vout[inside] - final(time[inside])).max(),
                  np.abs(np.interp(ends, time, vout) - final(ends)).max())
    if ringing == 0.0:
        raise MeasureError("ringing is exactly zero, decay undefined")
    return 20.0 * math.log10(ringing / overshoot)


def measure(folder, options):
    if not options.fp > 0.0:
        raise MeasureError("--fp must be positive")
    path = folder / "step.txt"
    columns = read_wrdata(path, real=("time", "vout"), minimum_points=16)
    keep = distinct(path, columns["time"], "time")
    return {"ring_decay_db": ring_decay(columns["time"][keep], columns["vout"][keep], options.t_step, options.fp)}


def main(arguments=None):
    argument_parser = parser("step", "Ring decay after the first overshoot from step.txt.")
    argument_parser.add_argument("--t-step", type=float, required=True, help="time of the input step in s")
    argument_parser.add_argument("--fp", type=float, default=16.58e6, help="design pole frequency in Hz")
    return run("step", argument_parser, measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
