import math
from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Design:
    """Lowpass network and conveyor, in ohm, farad and second.

    phase, when set, is a lag in radians at 1/(R*C) that stays fixed as R
    moves. Otherwise the lag follows the group delay, phi = tau/(R*C).
    r_load is R_s + R_in, the path from X back to the source, or None when
    the input does not load X.

    tau_pole, when set, adds a single pole to the delay, so that the
    conveyor's gain is alpha*exp(-s*tau)/(1 + s*tau_pole) (model.network).
    l_i is the inductive part of the X port (Z_X = R_i + s*L_i), g_o the
    conductance beside C_o at Z, g_x and g_n1 the conductances to ground
    at X and N1, and c_nz the wiring capacitance across R*n, from N1 to Z.
    Only model.network sees these six.
    """

    r: float
    c: float
    m: float
    n: float
    r_i: float
    c_o: float
    alpha: float
    tau: float = 0.0
    phase: float | None = None
    r_load: float | None = None
    c_x: float = 0.0
    c_n1: float = 0.0
    tau_pole: float = 0.0
    l_i: float = 0.0
    g_o: float = 0.0
    g_x: float = 0.0
    g_n1: float = 0.0
    c_nz: float = 0.0

    def with_values(self, **changes):
        return replace(self, **changes)

    @property
    def phi(self):
        """Lag at 1/(R*C) in radians, as (3_LP) and (4_LP) take it."""
        if self.phase is not None:
            return self.phase
        return self.tau / (self.r * self.c) + math.atan(self.tau_pole / (self.r * self.c))

    def lag(self, s):
        """alpha_I(s)/alpha_I, the conveyor's lag.

        A single pole and a delay. Fitted to the core testbench's alpha_I(f)
        from 100 kHz to three times 1/(2*pi*R*C), this form leaves a far
        smaller residue than a delay alone, which has no droop in magnitude,
        or a single pole alone, which droops too much. The droop matters
        because 1/q_p moves by d(alpha_I)/(m*n), and a delay alone reads q_p high.
        """
        if self.phase is not None:
            return np.exp(-s * self.phase * self.r * self.c)
        return np.exp(-s * self.tau) / (1.0 + s * self.tau_pole)

    @property
    def loaded(self):
        """R_i' and alpha_I' as the network sees them."""
        if self.r_load is None:
            return self.r_i, self.alpha
        total = self.r_load + self.r_i
        return self.r_i * self.r_load / total, self.alpha * self.r_load / total


def ideal_pole(r, c, m, n, alpha):
    """(2_LP): omega_pi and q_pi."""
    inverse_q = (m**2 * n**2 + m**2 + (alpha + 1.0)) / (m * n)
    return 1.0 / (r * c), 1.0 / inverse_q


# (3_LP) and (4_LP) are divided through by rho*kappa so that an ideal port
# (R_i = 0 or C_o = 0) gives finite terms.

def _denominator(inv_rho, inv_kappa, m, n, alpha, phi):
    return (m * n - phi * alpha) + n * inv_kappa + (m * inv_rho + inv_rho * inv_kappa) * (n**2 + 1.0)


def pole_ratio(inv_rho, inv_kappa, m, n, alpha, phi):
    """(3_LP): omega_p^2 / omega_pi^2."""
    return m * n / _denominator(inv_rho, inv_kappa, m, n, alpha, phi)


def inverse_q(inv_rho, inv_kappa, m, n, alpha, phi):
    """(4_LP): 1/q_p."""
    numerator = (m**2 * n**2 + m**2 + (alpha + 1.0)) + m * (n**2 + 1.0) * inv_kappa + n * inv_rho
    denominator = _denominator(inv_rho, inv_kappa, m, n, alpha, phi)
    if denominator <= 0.0:
        raise ValueError("(3_LP) denominator is not positive, no pole pair")
    return numerator / (math.sqrt(m * n) * math.sqrt(denominator))


def _impedance_levels(design):
    r_i, alpha = design.loaded
    return r_i / design.r, design.c_o / design.c, alpha


def pole(design):
    """f_p in Hz and q_p from (3_LP) and (4_LP), with R_i' and alpha_I'."""
    inv_rho, inv_kappa, alpha = _impedance_levels(design)
    ratio = pole_ratio(inv_rho, inv_kappa, design.m, design.n, alpha, design.phi)
    inv_q = inverse_q(inv_rho, inv_kappa, design.m, design.n, alpha, design.phi)
    omega = math.sqrt(ratio) / (design.r * design.c)
    q = math.inf if inv_q == 0.0 else 1.0 / inv_q
    return omega / (2.0 * math.pi), q


def zero(design):
    """(5_LP): omega_z in rad/s and q_z of the parasitic zero pair.

    The paper's printed omega_z carries 1/(R^2 C^2), so it is omega_z^2; the
    node equations confirm the square root taken here.
    """
    r_i, alpha = design.loaded
    rho = design.r / r_i
    m_term = design.m + design.c_o / design.c
    omega_squared = -rho * alpha * design.m / (design.n * m_term) / (design.r * design.c) ** 2
    q = math.sqrt(-rho * m_term * alpha * design.m * design.n)
    return math.sqrt(omega_squared), q


def stopband_floor(design):
    """-rho alpha_I / n, the stopband attenuation against the passband."""
    r_i, alpha = design.loaded
    return -(design.r / r_i) * alpha / design.n


def dc_gain(design, r_in, g_buf=1.0):
    """Gain from the IN pin to OUT at DC, |alpha_I| (R/n) G_buf / (R_in + R_i)."""
    return abs(design.alpha) * (design.r / design.n) * g_buf / (r_in + design.r_i)


def input_resistor(design, gain_db=-0.1, g_buf=1.0):
    """R_in that sets the DC gain from IN to OUT."""
    gain = 10.0 ** (gain_db / 20.0)
    r_in = abs(design.alpha) * (design.r / design.n) * g_buf / gain - design.r_i
    if r_in <= 0.0:
        raise ValueError(f"no positive R_in gives {gain_db} dB")
    return r_in


def highest_pole_frequency(r_i, c_o, m, n, stop_db=30.0, pass_db=0.0):
    """(6): the highest f_p in Hz whose stopband still lies stop_db below the passband.

    The conveyor's port parasitics set it, through the product R_i C_o and the
    spreads max(m, 1/m) and max(n, 1/n).
    """
    if r_i <= 0.0 or c_o < 0.0 or m <= 0.0 or n <= 0.0:
        raise ValueError("R_i, m and n must be positive and C_o not negative")
    if c_o == 0.0:
        return math.inf
    ratio = 10.0 ** ((stop_db - pass_db) / 20.0)
    omega = 1.0 / (10.0 * max(m, 1.0 / m) * c_o * max(n, 1.0 / n) * r_i * ratio)
    return omega / (2.0 * math.pi)
