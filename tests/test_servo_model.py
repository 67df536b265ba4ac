import math

import numpy as np
import pytest

from model import servo

FREQUENCY = np.logspace(1.0, 7.0, 601)


def integrator(rate, frequency=FREQUENCY, pole=1.0, filter_pole=160e3):
    """-rate/s, with the integrator's own low pole and the input filter's pole."""
    s = 2j * math.pi * frequency
    return -rate / (s + 2.0 * math.pi * pole) / (1.0 + s / (2.0 * math.pi * filter_pole))


@pytest.mark.parametrize("rate", [5.2, 14.0])
def test_rate_known_answer(rate):
    assert servo.integration_rate(FREQUENCY, integrator(rate)) == pytest.approx(rate, rel=2e-2)


def test_rate_of_a_crossed_servo_is_negative():
    assert servo.integration_rate(FREQUENCY, integrator(-5.2)) == pytest.approx(-5.2, rel=2e-2)


def test_rate_refuses_a_flat_transadmittance():
    with pytest.raises(ValueError):
        servo.integration_rate(FREQUENCY, np.full(FREQUENCY.size, 1e-6, dtype=complex))
    with pytest.raises(ValueError):
        servo.integration_rate(FREQUENCY, np.zeros(FREQUENCY.size, dtype=complex))


@pytest.mark.parametrize("r_over_n, rate", [(8440.0, 5.2), (7000.0, 9.0)])
def test_corner_known_answer(r_over_n, rate):
    # a loop gain of R/n K/s is one at s = R/n K
    corner, phase = servo.highpass_corner(r_over_n, rate)
    assert corner == pytest.approx(r_over_n * rate / (2.0 * math.pi), rel=1e-12)
    s = 2j * math.pi * corner
    assert abs(s / (s + r_over_n * rate)) == pytest.approx(1.0 / math.sqrt(2.0), rel=1e-12)
    assert phase == pytest.approx(math.degrees(np.angle(s / (s + r_over_n * rate))), abs=1e-9)


def test_corner_of_a_crossed_servo_reads_minus_45():
    corner, phase = servo.highpass_corner(8440.0, -5.2)
    assert corner == pytest.approx(8440.0 * 5.2 / (2.0 * math.pi), rel=1e-12)
    assert phase == -45.0


def test_corner_refuses_bad_inputs():
    with pytest.raises(ValueError):
        servo.highpass_corner(0.0, 5.2)
    with pytest.raises(ValueError):
        servo.highpass_corner(8440.0, 0.0)


@pytest.mark.parametrize("gm_out, rate", [(-33e-6, 5.2), (-20e-6, 9.0)])
def test_transconductances_known_answer(gm_out, rate):
    # the integrator node moves by -(rate/gm_out)/s per volt, and Z carries gm_out times that
    gm_in_over_c = rate / abs(gm_out)
    vint = integrator(-gm_in_over_c)
    found_out, found_in = servo.transconductances(FREQUENCY, vint, gm_out * vint)
    assert found_out == pytest.approx(gm_out, rel=1e-9)
    assert found_in == pytest.approx(gm_in_over_c, rel=2e-2)
