import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.common import MeasureError, parser, read_wrdata, run

STOP_BAND = (150e6, 1e9)
REFERENCE_FREQUENCY = 100e3
MINIMUM_BAND_POINTS = 12
MAXIMUM_FIT_ERROR = 0.02


@dataclass(frozen=True)
class PoleFit:
    f_p: float
    q_p: float
    gain: float
    delay: float
    error: float


def _model(parameters, omega, omega_reference):
    gain, log_omega, log_q, delay = parameters[:4]
    omega_0 = omega_reference * math.exp(log_omega)
    q = math.exp(log_q)
    s = 1j * omega / omega_reference
    s_0 = omega_0 / omega_reference
    biquad = s_0**2 / (s**2 + s * s_0 / q + s_0**2)
    slow = parameters[4] / s**2 + parameters[5] / s + parameters[6] * s**2
    return gain * biquad * np.exp(-s * delay + slow)


def _fit_band(omega, h, omega_start, q_start, gain_start):
    # the exponent is a short series in s around the band, so a delay and the
    # slow gain and phase of far poles, zeros and low doublets do not pull
    # the pole pair
    s = 1j * omega / omega_start
    biquad = 1.0 / (s**2 + s / q_start + 1.0)
    phase = np.unwrap(np.angle(h / (gain_start * biquad)))
    slope, intercept = np.polyfit(omega / omega_start, phase, 1)
    turns = round(intercept / (2.0 * math.pi))
    intercept -= 2.0 * math.pi * turns
    if abs(intercept) > math.pi / 2.0:
        gain_start = -gain_start

    def residual(parameters):
        ratio = _model(parameters, omega, omega_start) / h - 1.0
        return np.concatenate([ratio.real, ratio.imag])

    start = [gain_start, 0.0, math.log(q_start), -slope, 0.0, 0.0, 0.0]
    result = least_squares(residual, start, method="lm", xtol=1e-14, ftol=1e-14, max_nfev=4000)
    gain, log_omega, log_q, delay = result.x[:4]
    error = math.sqrt(np.mean(np.abs(residual(result.x)) ** 2) * 2.0)
    return PoleFit(omega_start * math.exp(log_omega) / (2.0 * math.pi), math.exp(log_q), gain,
                   delay / omega_start, error)


def fit_pole(frequency, h, rounds=8):
    """Natural frequency and Q of the dominant complex pole pair.

    The fit starts from the peak of |h| and is repeated on 0.5 f_p to
    1.5 f_p around each new f_p until the band stops moving.
    """
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(h, dtype=complex)
    magnitude = np.abs(h)
    if magnitude[0] == 0.0:
        raise MeasureError("|h| is zero at the start of the sweep, so the DC gain is unknown")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(h) - 1:
        raise MeasureError("|h| has no peak inside the sweep, so no complex pole pair is seen")

    f_p = frequency[peak]
    q_p = max(magnitude[peak] / magnitude[0], 0.7)
    gain = magnitude[0] if h[0].real >= 0.0 else -magnitude[0]
    band = None
    for _ in range(rounds):
        low, high = 0.5 * f_p, 1.5 * f_p
        if low < frequency[0] or high > frequency[-1]:
            raise MeasureError(f"fit band {low / 1e6:.4g} MHz to {high / 1e6:.4g} MHz leaves the sweep")
        selected = (frequency >= low) & (frequency <= high)
        if np.count_nonzero(selected) < MINIMUM_BAND_POINTS:
            raise MeasureError(f"{np.count_nonzero(selected)} points between 0.5 f_p and 1.5 f_p, "
                               f"at least {MINIMUM_BAND_POINTS} needed")
        if band is not None and np.array_equal(selected, band):
            break
        band = selected
        fit = _fit_band(2.0 * math.pi * frequency[band], h[band], 2.0 * math.pi * f_p, q_p, gain)
        if not (frequency[0] < fit.f_p < frequency[-1]):
            raise MeasureError("pole fit ran away")
        if not fit.q_p > 0.5:
            raise MeasureError(f"pole fit ran away to q_p {fit.q_p:.3g}, two real poles rather than a complex pair")
        f_p, q_p, gain = fit.f_p, fit.q_p, fit.gain
    if fit.error > MAXIMUM_FIT_ERROR:
        raise MeasureError(f"response is not a pole pair near {f_p / 1e6:.4g} MHz "
                           f"(fit error {100.0 * fit.error:.2g} %)")
    return fit


def stop_attenuation(frequency, h):
    """|h| at 100 kHz over the largest |h| in the stopband, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(h, dtype=complex))
    low, high = STOP_BAND
    if frequency[0] > REFERENCE_FREQUENCY * (1.0 + 1e-9):
        raise MeasureError(f"sweep starts above {REFERENCE_FREQUENCY / 1e3:g} kHz")
    if frequency[-1] < high * (1.0 - 1e-9):
        raise MeasureError(f"sweep ends below {high / 1e9:g} GHz")
    selected = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(selected) < 5:
        raise MeasureError("fewer than 5 points between 150 MHz and 1 GHz")

    log_frequency = np.log(frequency)
    ends = np.interp(np.log([low, high]), log_frequency, magnitude)
    reference = np.interp(math.log(REFERENCE_FREQUENCY), log_frequency, magnitude)
    largest = max(magnitude[selected].max(), ends.max())
    if reference <= 0.0 or largest <= 0.0:
        raise MeasureError("zero response, attenuation undefined")
    return 20.0 * math.log10(reference / largest)


def _log_interpolate(frequency, values, target):
    return float(np.interp(math.log(target), np.log(frequency), values))


def passband(frequency, h, points=(5e6, 10e6)):
    """Peaking, -3 dB bandwidth, group delay at 1 MHz and gain and phase at each point.

    Gains and phases are taken against |h| and the phase at 100 kHz, so an
    inverted response reads the same.
    """
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(h, dtype=complex)
    if frequency[0] > REFERENCE_FREQUENCY * (1.0 + 1e-9):
        raise MeasureError(f"sweep starts above {REFERENCE_FREQUENCY / 1e3:g} kHz")
    magnitude = np.abs(h)
    phase = np.unwrap(np.angle(h))
    reference = _log_interpolate(frequency, magnitude, REFERENCE_FREQUENCY)
    if reference <= 0.0:
        raise MeasureError("zero response at 100 kHz, so the passband gain is unknown")
    relative_db = 20.0 * np.log10(np.maximum(magnitude, 1e-300) / reference)
    reference_phase = _log_interpolate(frequency, phase, REFERENCE_FREQUENCY)

    # -3 dB on the way down after the peak
    peak = int(np.argmax(relative_db))
    below = np.flatnonzero(relative_db[peak:] <= -3.0)
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB below its 100 kHz gain")
    index = peak + below[0]
    low, high = relative_db[index - 1], relative_db[index]
    fraction = (-3.0 - low) / (high - low)
    f_3db = math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))

    omega = 2.0 * math.pi * frequency
    group_delay = -np.gradient(phase, omega)
    figures = {
        "peaking_db": float(relative_db[peak]),
        "f3db_mhz": f_3db / 1e6,
        "delay_1mhz_ns": 1e9 * _log_interpolate(frequency, group_delay, 1e6),
    }
    for point in points:
        if not frequency[0] <= point <= frequency[-1]:
            raise MeasureError(f"{point / 1e6:g} MHz lies outside the sweep")
        label = f"{point / 1e6:g}mhz"
        figures[f"gain_{label}_db"] = _log_interpolate(frequency, relative_db, point)
        figures[f"phase_{label}_deg"] = math.degrees(_log_interpolate(frequency, phase, point) - reference_phase)
    return figures


def measure(folder, options):
    path = folder / "ac.txt"
    columns = read_wrdata(path, real=("frequency",), complex_=("h",), minimum_points=20)
    frequency, h = columns["frequency"], columns["h"]
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise MeasureError(f"{path}: frequency must be positive and rising")
    fit = fit_pole(frequency, h)
    return {
        "fp_mhz": fit.f_p / 1e6,
        "qp": fit.q_p,
        "stop_atten_db": stop_attenuation(frequency, h),
        **passband(frequency, h),
    }


def main(arguments=None):
    argument_parser = parser("ac", "Pole, stopband and passband figures from ac.txt.")
    return run("ac", argument_parser, measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
