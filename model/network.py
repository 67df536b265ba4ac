import math

import numpy as np

from model import equations


# unknowns are V(X), V(N1), V(Z) and I_X, the current into R_i. Keeping I_X
# as its own branch lets R_i go to zero for the ideal conveyor.

def _matrix(design, s):
    r, c, m, n = design.r, design.c, design.m, design.n
    g_in = 0.0 if design.r_load is None else 1.0 / design.r_load
    gain = design.alpha * design.lag(s)
    across = 1.0 / (r * n) + s * design.c_nz
    return np.array([
        [g_in + design.g_x + s * (c / m + design.c_x), -s * c / m, 0.0, 1.0],
        [1.0, 0.0, 0.0, -(design.r_i + s * design.l_i)],
        [-s * c / m, s * (c / m + design.c_n1) + design.g_n1 + n / r + across, -across, 0.0],
        [0.0, -across, across + design.g_o + s * (c * m + design.c_o), gain],
    ], dtype=complex)


def _excitation(design):
    # without an input resistor a unit current is driven into X, which
    # leaves the poles unchanged
    drive = 1.0 if design.r_load is None else 1.0 / design.r_load
    return np.array([drive, 0.0, 0.0, 0.0], dtype=complex)


def transfer(design, s_values):
    """V(N1)/V_IN at each complex frequency, V_IN being the source behind R_s."""
    excitation = _excitation(design)
    s_values = np.atleast_1d(np.asarray(s_values, dtype=complex))
    values = np.empty(s_values.shape, dtype=complex)
    for index, s in enumerate(s_values):
        values[index] = np.linalg.solve(_matrix(design, s), excitation)[1]
    return values


def response(design, frequencies):
    return transfer(design, 2j * math.pi * np.asarray(frequencies, dtype=float))


def determinant(design, s):
    scale = design.r * design.c
    return np.linalg.det(_matrix(design, s / scale) * np.array([[design.r], [1.0], [design.r], [design.r]]))


def pole(design, estimate=None, iterations=60):
    """f_p in Hz and q_p of the complex pole pair nearest the closed forms.

    Newton's method on the determinant, with s normalised to 1/(R*C). The
    starting point is the (3_LP), (4_LP) estimate of the same design.
    """
    if estimate is None:
        f_p, q_p = equations.pole(design.with_values(c_x=0.0, c_n1=0.0))
    else:
        f_p, q_p = estimate
    scale = design.r * design.c
    omega = 2.0 * math.pi * f_p * scale
    damping = 1.0 / (2.0 * q_p)
    root = omega * complex(-damping, math.sqrt(max(1.0 - damping**2, 1e-6)))

    step = 1e-6
    for _ in range(iterations):
        value = determinant(design, root)
        slope = (determinant(design, root + step) - determinant(design, root - step)) / (2.0 * step)
        if slope == 0.0:
            break
        delta = value / slope
        root -= delta
        if abs(delta) < 1e-12 * abs(root):
            break
    else:
        raise ArithmeticError("pole search did not converge")

    if root.imag <= 0.0 or root.real >= 0.0:
        raise ArithmeticError(f"pole search ended off the stable complex pair at {root}")
    magnitude = abs(root)
    return magnitude / (2.0 * math.pi * scale), magnitude / (-2.0 * root.real)
