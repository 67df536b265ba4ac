import math

import numpy as np
import pytest

from measure import noise
from tests.test_measure import biquad, fails, measured, write_wrdata

NOISE_SWEEP = np.logspace(5.0, 8.0, 151)
AC_SWEEP = np.logspace(5.0, 8.0, 301)
BANDWIDTH = 100e6 - 100e3


def write_run(folder, density, f_p=16.58e6, frequency=NOISE_SWEEP):
    write_wrdata(folder / "noise.txt", {"frequency": frequency, "onoise_spectrum": density})
    write_wrdata(folder / "ac.txt", {"frequency": AC_SWEEP, "h": biquad(AC_SWEEP, f_p, 4.0)})


# known answers

def test_flat_density(tmp_path, capsys):
    write_run(tmp_path, np.full(NOISE_SWEEP.size, 100e-9))
    values = measured(noise, tmp_path, capsys)
    assert values["noise_uvrms"] == pytest.approx(100e-3 * math.sqrt(BANDWIDTH), rel=1e-6)
    assert values["noise_1mhz_nv"] == pytest.approx(100.0, rel=1e-6)
    assert values["noise_fp_nv"] == pytest.approx(100.0, rel=1e-6)


def test_flicker_density(tmp_path, capsys):
    power = 1e-16 * 1e6 / NOISE_SWEEP
    write_run(tmp_path, np.sqrt(power))
    values = measured(noise, tmp_path, capsys)
    assert values["noise_uvrms"] == pytest.approx(1e6 * math.sqrt(1e-10 * math.log(1000.0)), rel=1e-6)
    assert values["noise_1mhz_nv"] == pytest.approx(10.0, rel=1e-6)


def test_dynamic_range(tmp_path, capsys):
    write_run(tmp_path, np.full(NOISE_SWEEP.size, 1e-3 / math.sqrt(BANDWIDTH)))
    values = measured(noise, tmp_path, capsys)
    assert values["noise_uvrms"] == pytest.approx(1000.0, rel=1e-6)
    assert values["dynamic_range_db"] == pytest.approx(20.0 * math.log10(0.25 / math.sqrt(2.0) / 1e-3),
                                                       abs=1e-4)


@pytest.mark.parametrize("f_p", [12.0e6, 16.58e6, 22.0e6])
def test_density_at_fitted_pole(f_p, tmp_path, capsys):
    density = 10e-9 * (NOISE_SWEEP / 1e6) ** 0.25
    write_run(tmp_path, density, f_p=f_p)
    values = measured(noise, tmp_path, capsys)
    assert values["fp_mhz"] == pytest.approx(f_p / 1e6, rel=1e-4)
    assert values["noise_fp_nv"] == pytest.approx(10.0 * (f_p / 1e6) ** 0.25, rel=1e-4)


def test_biquad_shaped_density(tmp_path, capsys):
    density = 50e-9 * np.abs(biquad(NOISE_SWEEP, 16.58e6, 4.0))
    write_run(tmp_path, density)
    values = measured(noise, tmp_path, capsys)
    fine = np.logspace(5.0, 8.0, 300001)
    power = (50e-9 * np.abs(biquad(fine, 16.58e6, 4.0))) ** 2
    expected = math.sqrt(np.sum((power[1:] + power[:-1]) / 2.0 * np.diff(fine)))

    # at 50 points a decade the chords cut the top of a q of 4 by about 0.3 %
    assert values["noise_uvrms"] == pytest.approx(1e6 * expected, rel=5e-3)
    assert values["noise_fp_nv"] == pytest.approx(50.0 * 4.0, rel=1e-2)
    assert values["noise_1mhz_nv"] == pytest.approx(50.0 * abs(biquad(1e6, 16.58e6, 4.0)), rel=1e-3)
    assert values["input_1mhz_nv"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_input_referred_density(gain, tmp_path, capsys):
    write_run(tmp_path, np.full(NOISE_SWEEP.size, 100e-9))
    write_wrdata(tmp_path / "ac.txt", {"frequency": AC_SWEEP, "h": -gain * biquad(AC_SWEEP, 16.58e6, 4.0)})
    values = measured(noise, tmp_path, capsys)
    assert values["input_1mhz_nv"] == pytest.approx(100.0 / (gain * abs(biquad(1e6, 16.58e6, 4.0))), rel=1e-3)


def test_band_leaves_out_wider_sweep(tmp_path, capsys):
    frequency = np.logspace(4.0, 9.0, 251)
    inside = (frequency >= 100e3 * (1 - 1e-9)) & (frequency <= 100e6 * (1 + 1e-9))
    density = np.where(inside, 100e-9, 10e-6)
    write_run(tmp_path, density, frequency=frequency)
    values = measured(noise, tmp_path, capsys)
    assert values["noise_uvrms"] == pytest.approx(100e-3 * math.sqrt(BANDWIDTH), rel=1e-6)


# bad input

def noise_missing(folder):
    write_run(folder, np.full(NOISE_SWEEP.size, 100e-9))
    (folder / "noise.txt").unlink()


def ac_missing(folder):
    write_run(folder, np.full(NOISE_SWEEP.size, 100e-9))
    (folder / "ac.txt").unlink()


def noise_garbled(folder):
    write_run(folder, np.full(NOISE_SWEEP.size, 100e-9))
    path = folder / "noise.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def noise_empty(folder):
    write_run(folder, np.full(NOISE_SWEEP.size, 100e-9))
    (folder / "noise.txt").write_text("")


def noise_wrong_column(folder):
    write_run(folder, np.full(NOISE_SWEEP.size, 100e-9))
    write_wrdata(folder / "noise.txt", {"frequency": NOISE_SWEEP, "inoise_spectrum": np.full(151, 1e-9)})


def negative_density(folder):
    density = np.full(NOISE_SWEEP.size, 100e-9)
    density[70] = -100e-9
    write_run(folder, density)


def zero_density(folder):
    density = np.full(NOISE_SWEEP.size, 100e-9)
    density[10] = 0.0
    write_run(folder, density)


def short_sweep(folder):
    frequency = np.logspace(5.3, 7.7, 121)
    write_run(folder, np.full(frequency.size, 100e-9), frequency=frequency)


def falling_sweep(folder):
    write_run(folder, np.full(NOISE_SWEEP.size, 100e-9), frequency=NOISE_SWEEP[::-1])


def ac_without_pole(folder):
    write_run(folder, np.full(NOISE_SWEEP.size, 100e-9))
    write_wrdata(folder / "ac.txt", {"frequency": AC_SWEEP, "h": 1.0 / (1.0 + 1j * AC_SWEEP / 16.58e6)})


FAULTS = [noise_missing, ac_missing, noise_garbled, noise_empty, noise_wrong_column, negative_density,
          zero_density, short_sweep, falling_sweep, ac_without_pole]


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__)
def test_bad_input_fails(fault, tmp_path, capsys):
    fault(tmp_path)
    fails(noise, tmp_path, capsys)
