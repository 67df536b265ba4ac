import math

import numpy as np
from scipy.optimize import least_squares


def fit_lag(frequency, alpha, f_max):
    """alpha_I, tau and tau_pole of alpha_I*exp(-s*tau)/(1 + s*tau_pole).

    alpha_I is the lowest-frequency sample. Magnitude and phase are fitted
    together up to f_max, and the residue is the rms error of the
    normalised response.
    """
    frequency = np.asarray(frequency, dtype=float)
    alpha = np.asarray(alpha, dtype=complex)
    inside = frequency <= f_max
    if inside.sum() < 10:
        raise ValueError(f"fewer than 10 samples of alpha_I below {f_max:.4g} Hz")
    if np.any(np.diff(frequency) <= 0.0):
        raise ValueError("the frequencies of alpha_I do not rise")
    alpha_dc = alpha[0].real
    if alpha_dc == 0.0 or abs(alpha[0].imag) > 1e-2 * abs(alpha_dc):
        raise ValueError(f"alpha_I at {frequency[0]:.4g} Hz is not real: {alpha[0]}")
    s = 2j * math.pi * frequency[inside]
    normalised = alpha[inside] / alpha_dc

    # times in ns keep the two unknowns near one
    def residual(times):
        lag = np.exp(-s * times[0] * 1e-9) / (1.0 + s * times[1] * 1e-9)
        difference = lag - normalised
        return np.concatenate([difference.real, difference.imag])

    slope = -np.polyfit(2 * math.pi * frequency[inside], np.unwrap(np.angle(normalised)), 1)[0]
    start = [0.5 * slope * 1e9, 0.5 * slope * 1e9]
    result = least_squares(residual, start, bounds=([0.0, 0.0], [100.0, 100.0]))
    if not result.success:
        raise ArithmeticError(f"lag fit failed: {result.message}")
    residue = math.sqrt(np.mean(result.fun**2))
    return alpha_dc, result.x[0] * 1e-9, result.x[1] * 1e-9, residue


def fit_port(frequency, impedance, f_max):
    """R_i and L_i of Z_X = R_i + s*L_i up to f_max."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    inside = frequency <= f_max
    if inside.sum() < 10:
        raise ValueError(f"fewer than 10 samples of Z_X below {f_max:.4g} Hz")
    r_i = impedance[0].real
    if r_i <= 0.0:
        raise ValueError(f"Z_X at {frequency[0]:.4g} Hz has no positive real part: {impedance[0]}")
    omega = 2 * math.pi * frequency[inside]
    l_i = float(np.dot(omega, impedance[inside].imag) / np.dot(omega, omega))
    return r_i, l_i


def at(frequency, values, target):
    """values interpolated at target on a logarithmic frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    axis = np.log(frequency)
    return complex(np.interp(math.log(target), axis, values.real), np.interp(math.log(target), axis, values.imag))
