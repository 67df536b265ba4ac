import math

import numpy as np

from model import conveyor

# the integrator is read well above its own pole near 1 Hz and well below the input filter near 160 kHz
READ_AT = 3e3


def integration_rate(frequency, admittance, at=READ_AT):
    """K of a transadmittance -K/(s) read at one frequency, in S/s.

    K is positive when a rise at the input pulls current out of the output, the
    sign of a servo that feeds back negatively. The phase at that frequency must
    be within 20 degrees of an integrator's, or the reading is refused.
    """
    value = conveyor.at(frequency, admittance, at)
    if value == 0.0:
        raise ValueError(f"no transadmittance at {at:g} Hz")
    rate = -1j * 2.0 * math.pi * at * value
    if abs(rate.imag) > math.tan(math.radians(20.0)) * abs(rate.real):
        raise ValueError(f"the transadmittance at {at:g} Hz is {math.degrees(math.atan2(rate.imag, rate.real)):.1f} "
                         "degrees off an integrator's phase")
    return rate.real


def highpass_corner(r_over_n, rate):
    """f_hp in Hz and the phase of OUT/IN there in degrees.

    Current at Z reaches N1 through R/n, so the loop gain is R/n K/s and OUT/IN
    is s/(s + R/n K). A servo of the wrong sign has K < 0, its pole lies in the
    right half plane, and OUT/IN then reads -45 degrees at the same |f|.
    """
    if r_over_n <= 0.0:
        raise ValueError("R/n must be positive")
    if rate == 0.0:
        raise ValueError("the servo has no integration rate")
    corner = r_over_n * abs(rate) / (2.0 * math.pi)
    return corner, math.copysign(45.0, rate)


def transconductances(frequency, vint, current, at=READ_AT):
    """Gm_out = I_Z/V_INT and Gm_in/C_int = s V_INT/V_OUT, each at one frequency.

    Both sweeps are per volt at the servo's input.
    """
    gain = conveyor.at(frequency, vint, at)
    output = conveyor.at(frequency, current, at)
    if gain == 0.0:
        raise ValueError(f"the integrator node does not move at {at:g} Hz")
    gm_out = (output / gain).real
    gm_in_over_c = abs(gain) * 2.0 * math.pi * at
    return gm_out, gm_in_over_c
