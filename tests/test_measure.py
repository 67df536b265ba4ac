import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import ac, startup, step, tran
from model import equations, network
from tests.figures import figures

ROOT = Path(__file__).resolve().parents[1]
RANDOM = np.random.default_rng(20261225)


def write_wrdata(path, columns):
    """Columns in ngspice's wrdata layout, a complex vector as two columns under one name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*data):
        lines.append("".join(f" {value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def with_repeats(columns, rows, stale):
    """Rows written twice as at an ngspice breakpoint, the first copy offset by stale."""
    count = columns["time"].size
    index = np.concatenate([np.arange(count), rows])
    order = np.lexsort((np.concatenate([np.ones(count), np.zeros(len(rows))]), index))
    return {name: np.concatenate([values, values[rows] + stale.get(name, 0.0)])[order]
            for name, values in columns.items()}


def measured(module, folder, capsys, *arguments):
    code = module.main(["--dir", str(folder), *arguments])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    return figures(captured.out)


def fails(module, folder, capsys, *arguments):
    code = module.main(["--dir", str(folder), *arguments])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert captured.err.strip()
    return captured.err


# ac

SWEEP = np.logspace(5.0, math.log10(2e9), 1 + round(100 * math.log10(2e9 / 1e5)))


def biquad(frequency, f_p, q_p, gain=1.0):
    s = 2j * math.pi * np.asarray(frequency)
    omega = 2.0 * math.pi * f_p
    return gain * omega**2 / (s**2 + s * omega / q_p + omega**2)


def delay(frequency, seconds):
    return np.exp(-2j * math.pi * np.asarray(frequency) * seconds)


def pole(frequency, f_pole):
    return 1.0 / (1.0 + 1j * np.asarray(frequency) / f_pole)


AC_CASES = {
    "ideal": (16.58e6, 4.0, lambda f: 1.0),
    "delay": (16.58e6, 4.0, lambda f: delay(f, 1.5e-9)),
    "far pole and delay": (16.58e6, 4.0, lambda f: pole(f, 166e6) * delay(f, 0.8e-9)),
    "pole at 5 f_p": (16.58e6, 4.0, lambda f: pole(f, 5.0 * 16.58e6)),
    "low doublet": (16.58e6, 4.0, lambda f: pole(f, 1.1 * 1.66e6) / pole(f, 1.66e6)),
    "far zero pair": (16.58e6, 4.0, lambda f: 1.0 + 1j * f / (4.0 * 150e6) - (f / 150e6) ** 2),
    "faulted mirror": (16.58e6, 1.6, lambda f: delay(f, 1e-9)),
    "high q low gain": (12.0e6, 9.0, lambda f: 0.5 * delay(f, 2e-9)),
}


@pytest.mark.parametrize("name", AC_CASES)
def test_ac_pole_fit(name, tmp_path, capsys):
    f_p, q_p, extra = AC_CASES[name]
    write_wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "h": biquad(SWEEP, f_p, q_p) * extra(SWEEP)})
    values = measured(ac, tmp_path, capsys)
    assert values["fp_mhz"] == pytest.approx(f_p / 1e6, rel=2e-3)
    assert values["qp"] == pytest.approx(q_p, rel=2e-3)


@pytest.mark.xfail(strict=True, reason="a pole only three times above f_p pulls q_p by 0.21 %, "
                                         "just over the 0.2 % allowed for the fit")
def test_ac_pole_fit_near_pole(tmp_path, capsys):
    h = biquad(SWEEP, 16.58e6, 4.0) * pole(SWEEP, 3.0 * 16.58e6)
    write_wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "h": h})
    values = measured(ac, tmp_path, capsys)
    assert values["fp_mhz"] == pytest.approx(16.58, rel=2e-3)
    assert values["qp"] == pytest.approx(4.0, rel=2e-3)


def test_ac_fit_of_network_matches_its_pole():
    design = equations.Design(r=7560.0, c=1e-12, m=0.6, n=0.8645, r_i=240.0, c_o=50e-15,
                              alpha=-1.57, tau=1.2e-9, r_load=14150.0, c_n1=20e-15, c_x=60e-15)
    fit = ac.fit_pole(SWEEP, network.response(design, SWEEP))
    f_p, q_p = network.pole(design)
    assert fit.f_p == pytest.approx(f_p, rel=2e-3)
    assert fit.q_p == pytest.approx(q_p, rel=2e-3)


def biquad_bandwidth(f_p, q_p):
    """-3 dB frequency of a lowpass biquad, from |h|^2 = 1/2."""
    a = 2.0 - 1.0 / q_p**2
    return f_p * math.sqrt((a + math.sqrt(a * a + 4.0)) / 2.0)


@pytest.mark.parametrize("q_p", [4.0, 1.0])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ac_passband_known_answer(q_p, sign, tmp_path, capsys):
    f_p, seconds = 16.58e6, 1.5e-9
    write_wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "h": sign * 0.9 * biquad(SWEEP, f_p, q_p) * delay(SWEEP, seconds)})
    values = measured(ac, tmp_path, capsys)
    peaking = 20.0 * math.log10(q_p / math.sqrt(1.0 - 1.0 / (4.0 * q_p**2)))
    assert values["peaking_db"] == pytest.approx(peaking, abs=0.02)
    assert values["f3db_mhz"] == pytest.approx(biquad_bandwidth(f_p, q_p) / 1e6, rel=2e-3)
    # a biquad's group delay at low frequency is 1/(omega_p q_p), plus the pure delay
    assert values["delay_1mhz_ns"] == pytest.approx(1e9 * (1.0 / (2.0 * math.pi * f_p * q_p) + seconds), rel=1e-2)
    reference = biquad(1e5, f_p, q_p) * delay(1e5, seconds)
    for point in (5e6, 10e6):
        h = biquad(point, f_p, q_p) * delay(point, seconds) / reference
        label = f"{point / 1e6:g}mhz"
        assert values[f"gain_{label}_db"] == pytest.approx(20.0 * math.log10(abs(h)), abs=2e-3)
        assert values[f"phase_{label}_deg"] == pytest.approx(math.degrees(np.angle(h)), abs=0.02)


def test_ac_passband_of_a_flat_response_fails():
    flat = np.ones(SWEEP.size, dtype=complex)
    with pytest.raises(ac.MeasureError):
        ac.passband(SWEEP, flat)


@pytest.mark.parametrize("spike_frequency", [200e6, 900e6])
def test_ac_stopband_takes_largest_point(spike_frequency, tmp_path, capsys):
    h = biquad(SWEEP, 16.58e6, 4.0)
    stop = (SWEEP >= 150e6) & (SWEEP <= 1e9)
    h[stop] = 0.01
    other = 900e6 if spike_frequency == 200e6 else 200e6
    h[np.argmin(np.abs(SWEEP - spike_frequency))] = 0.03j
    h[np.argmin(np.abs(SWEEP - other))] = 0.02
    write_wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "h": h})
    values = measured(ac, tmp_path, capsys)
    expected = 20.0 * math.log10(abs(biquad(1e5, 16.58e6, 4.0)) / 0.03)
    assert values["stop_atten_db"] == pytest.approx(expected, abs=1e-3)
    assert values["stop_atten_db"] > 30.0


def stopband_sweep():
    # 150 MHz and 1 GHz each fall between two samples, so an edge value is interpolated
    away = (np.abs(np.log(SWEEP / 150e6)) > 0.03) & (np.abs(np.log(SWEEP / 1e9)) > 0.03)
    return np.sort(np.concatenate([SWEEP[away], [146e6, 154e6, 0.975e9, 1.025e9]]))


def edge_value(frequency, value, frequency_beyond, value_beyond, edge):
    fraction = math.log(edge / frequency) / math.log(frequency_beyond / frequency)
    return value + fraction * (value_beyond - value)


FLOOR = 1e-3
BUMP = 0.02

STOPBAND_BUMPS = {
    "inside at 154 MHz": (154e6, BUMP),
    "outside at 146 MHz": (146e6, edge_value(146e6, BUMP, 154e6, FLOOR, 150e6)),
    "inside at 975 MHz": (0.975e9, BUMP),
    "outside at 1.025 GHz": (1.025e9, edge_value(0.975e9, FLOOR, 1.025e9, BUMP, 1e9)),
}


@pytest.mark.parametrize("name", STOPBAND_BUMPS)
def test_ac_stopband_bump_at_edge(name, tmp_path, capsys):
    bump_frequency, largest = STOPBAND_BUMPS[name]
    frequency = stopband_sweep()
    h = biquad(frequency, 16.58e6, 4.0)
    h[frequency > 40e6] = FLOOR
    h[frequency == bump_frequency] = BUMP
    write_wrdata(tmp_path / "ac.txt", {"frequency": frequency, "h": h})
    values = measured(ac, tmp_path, capsys)
    expected = 20.0 * math.log10(abs(biquad(1e5, 16.58e6, 4.0)) / largest)
    assert values["stop_atten_db"] == pytest.approx(expected, abs=1e-3)


def test_ac_stopband_of_plain_biquad(tmp_path, capsys):
    write_wrdata(tmp_path / "ac.txt", good_ac())
    values = measured(ac, tmp_path, capsys)
    below, above = SWEEP[SWEEP < 150e6][-1], SWEEP[SWEEP > 150e6][0]
    largest = edge_value(below, abs(biquad(below, 16.58e6, 4.0)), above, abs(biquad(above, 16.58e6, 4.0)), 150e6)
    expected = 20.0 * math.log10(abs(biquad(1e5, 16.58e6, 4.0)) / largest)
    assert values["stop_atten_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("name", AC_CASES)
def test_ac_inverted_response_reads_the_same(name, tmp_path, capsys):
    f_p, q_p, extra = AC_CASES[name]
    h = biquad(SWEEP, f_p, q_p) * extra(SWEEP)
    write_wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "h": h})
    upright = measured(ac, tmp_path, capsys)
    write_wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "h": -h})
    inverted = measured(ac, tmp_path, capsys)
    assert inverted["fp_mhz"] == pytest.approx(f_p / 1e6, rel=2e-3)
    assert inverted["qp"] == pytest.approx(q_p, rel=2e-3)
    assert inverted == pytest.approx(upright, rel=1e-5)
    assert ac.fit_pole(SWEEP, -h).gain < 0.0


NOT_A_POLE_PAIR = {
    "two pole pairs": lambda f: biquad(f, 14e6, 4.0) + biquad(f, 20e6, 4.0),
    "repeated pole pair": lambda f: biquad(f, 16.58e6, 2.0) ** 2,
    "bump on a flat response": lambda f: pole(f, 30e6) ** 2 * (1.0 + 3.0 * np.exp(-(np.log(f / 16.58e6) / 0.1) ** 2)),
}


@pytest.mark.parametrize("name", NOT_A_POLE_PAIR)
def test_ac_peak_that_is_no_pole_pair_fails(name, tmp_path, capsys):
    write_wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "h": NOT_A_POLE_PAIR[name](SWEEP)})
    assert "not a pole pair" in fails(ac, tmp_path, capsys)


# a quarter turn leaves no real gain, and at q_p 1.2 the fit drifts to two real poles
@pytest.mark.parametrize("q_p, reason", [(1.2, "two real poles"), (4.0, "not a pole pair")])
@pytest.mark.parametrize("turn", [1j, -1j])
def test_ac_quarter_turn_fails(q_p, reason, turn, tmp_path, capsys):
    write_wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "h": turn * biquad(SWEEP, 16.58e6, q_p)})
    assert reason in fails(ac, tmp_path, capsys)


def test_ac_reads_signoff_dir(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "h": biquad(SWEEP, 16.58e6, 4.0)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    completed = subprocess.run([sys.executable, "-m", "measure.ac"], cwd=ROOT, capture_output=True,
                               text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    assert list(figures(completed.stdout)) == ["fp_mhz", "qp", "stop_atten_db", "peaking_db", "f3db_mhz",
                                               "delay_1mhz_ns", "gain_5mhz_db", "phase_5mhz_deg",
                                               "gain_10mhz_db", "phase_10mhz_deg"]


def good_ac():
    return {"frequency": SWEEP, "h": biquad(SWEEP, 16.58e6, 4.0)}


def ac_missing_column(path):
    write_wrdata(path, {"frequency": SWEEP, "g": biquad(SWEEP, 16.58e6, 4.0)})


def ac_real_only(path):
    write_wrdata(path, {"frequency": SWEEP, "h": np.abs(biquad(SWEEP, 16.58e6, 4.0))})


def ac_garbled(path):
    write_wrdata(path, good_ac())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def ac_short_line(path):
    write_wrdata(path, good_ac())
    lines = path.read_text().splitlines()
    lines[150] = " ".join(lines[150].split()[:2])
    path.write_text("\n".join(lines) + "\n")


def ac_not_finite(path):
    h = biquad(SWEEP, 16.58e6, 4.0)
    h[100] = np.nan
    write_wrdata(path, {"frequency": SWEEP, "h": h})


def ac_few_points(path):
    frequency = np.logspace(5.0, math.log10(2e9), 12)
    write_wrdata(path, {"frequency": frequency, "h": biquad(frequency, 16.58e6, 4.0)})


def ac_no_peak(path):
    write_wrdata(path, {"frequency": SWEEP, "h": pole(SWEEP, 16.58e6) ** 2})


def ac_short_sweep(path):
    frequency = SWEEP[SWEEP <= 500e6]
    write_wrdata(path, {"frequency": frequency, "h": biquad(frequency, 16.58e6, 4.0)})


def ac_late_start(path):
    frequency = np.logspace(6.0, math.log10(2e9), 331)
    write_wrdata(path, {"frequency": frequency, "h": biquad(frequency, 16.58e6, 4.0)})


def ac_zero_frequency(path):
    columns = good_ac()
    columns["frequency"] = columns["frequency"].copy()
    columns["frequency"][0] = 0.0
    write_wrdata(path, columns)


def ac_negative_frequency(path):
    columns = good_ac()
    columns["frequency"] = columns["frequency"].copy()
    columns["frequency"][0] = -columns["frequency"][0]
    write_wrdata(path, columns)


def ac_zero_at_start(path):
    columns = good_ac()
    columns["h"][0] = 0.0
    write_wrdata(path, columns)


def ac_zero_stopband(path):
    columns = good_ac()
    columns["h"][SWEEP > 100e6] = 0.0
    write_wrdata(path, columns)


def ac_empty(path):
    path.write_text("")


AC_FAULTS = [ac_missing_column, ac_real_only, ac_garbled, ac_short_line, ac_not_finite, ac_few_points,
             ac_no_peak, ac_short_sweep, ac_late_start, ac_zero_frequency, ac_negative_frequency,
             ac_zero_at_start, ac_zero_stopband, ac_empty]


@pytest.mark.parametrize("fault", AC_FAULTS, ids=lambda fault: fault.__name__)
def test_ac_bad_input_fails(fault, tmp_path, capsys):
    fault(tmp_path / "ac.txt")
    fails(ac, tmp_path, capsys)


def test_ac_missing_file_fails(tmp_path, capsys):
    assert "ac.txt" in fails(ac, tmp_path, capsys)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    completed = subprocess.run([sys.executable, "-m", "measure.ac"], cwd=ROOT, capture_output=True,
                               text=True, timeout=60)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "SIGNOFF_DIR" in completed.stderr


# tran

TONE = 2e6


def uneven_time(end, smallest, largest):
    steps = RANDOM.uniform(smallest, largest, int(2.0 * end / smallest))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < end]
    return np.append(time, end)


def crowded_time(end, fine, coarse):
    """Fine steps while the pdd ripple is high and coarse ones while it is low."""
    grid = np.arange(0.0, end, fine)
    high = np.sin(4.0 * math.pi * TONE * grid) > 0.0
    keep = high | (np.arange(grid.size) % round(coarse / fine) == 0)
    return np.append(grid[keep], end)


def tran_columns(gain=0.95, hd3_dbc=-55.0, power=4.6e-3, end=3.3e-6, time=None, ripple=0.5e-3):
    if time is None:
        time = uneven_time(end, 0.2e-9, 1.5e-9)
    phase = 2.0 * math.pi * TONE * time
    amplitude = 0.25
    third = gain * amplitude * 10.0 ** (hd3_dbc / 20.0)
    settled = time > end - 4.5 / TONE
    # the first part of the run is off on purpose, so only the last four periods give the answer
    early_gain = np.where(settled, gain, 1.3 * gain)
    vin = 1.65 + amplitude * np.sin(phase)
    vout = 1.6 + early_gain * amplitude * np.sin(phase - 0.4) + third * np.sin(3.0 * phase + 1.0)
    pdd = np.where(settled, power, 2.0 * power) + ripple * np.sin(2.0 * phase)
    return {"time": time, "vin": vin, "vout": vout, "pdd": pdd}


@pytest.mark.parametrize("gain, hd3_dbc, power", [(0.95, -55.0, 4.6e-3), (1.05, -42.0, 6.8e-3)])
def test_tran_figures(gain, hd3_dbc, power, tmp_path, capsys):
    write_wrdata(tmp_path / "tran.txt", tran_columns(gain, hd3_dbc, power))
    values = measured(tran, tmp_path, capsys, "--freq", "2e6", "--periods", "4")
    assert values["pass_gain_db"] == pytest.approx(20.0 * math.log10(gain), abs=2e-3)
    assert values["hd3_dbc"] == pytest.approx(hd3_dbc, abs=0.05)
    assert values["power_mw"] == pytest.approx(1e3 * power, rel=1e-3)


def test_tran_interpolation_adds_no_distortion(tmp_path, capsys):
    write_wrdata(tmp_path / "tran.txt", tran_columns(hd3_dbc=-150.0))
    values = measured(tran, tmp_path, capsys)
    assert values["hd3_dbc"] < -100.0


def test_tran_power_is_time_weighted(tmp_path, capsys):
    columns = tran_columns(time=crowded_time(3.3e-6, 0.3e-9, 2.4e-9), ripple=2e-3)
    window = columns["time"] >= 3.3e-6 - 4.0 / TONE
    assert np.mean(columns["pdd"][window]) > 1.1 * 4.6e-3
    write_wrdata(tmp_path / "tran.txt", columns)
    values = measured(tran, tmp_path, capsys, "--freq", "2e6", "--periods", "4")
    assert values["power_mw"] == pytest.approx(4.6, rel=1e-3)


def test_tran_repeated_time_points(tmp_path, capsys):
    columns = tran_columns()
    rows = np.append(np.arange(50, columns["time"].size, 97), columns["time"].size - 1)
    write_wrdata(tmp_path / "tran.txt", with_repeats(columns, rows, {"vout": 0.05, "pdd": 5e-3}))
    values = measured(tran, tmp_path, capsys, "--freq", "2e6", "--periods", "4")
    assert values["pass_gain_db"] == pytest.approx(20.0 * math.log10(0.95), abs=2e-3)
    assert values["hd3_dbc"] == pytest.approx(-55.0, abs=0.05)
    assert values["power_mw"] == pytest.approx(4.6, rel=1e-3)


def tran_negative_power(path):
    columns = tran_columns()
    columns["pdd"] = -columns["pdd"]
    write_wrdata(path, columns)


def tran_short_run(path):
    write_wrdata(path, tran_columns(end=1.5e-6))


def tran_missing_column(path):
    columns = tran_columns()
    del columns["pdd"]
    write_wrdata(path, columns)


def tran_sparse(path):
    columns = tran_columns()
    write_wrdata(path, {name: values[::40] for name, values in columns.items()})


def tran_backwards(path):
    columns = tran_columns()
    columns["time"][500], columns["time"][501] = columns["time"][501], columns["time"][500]
    write_wrdata(path, columns)


def tran_garbled(path):
    write_wrdata(path, tran_columns())
    with path.open("a") as handle:
        handle.write(" 3.4e-06 1.65 1.6 garbage\n")


TRAN_FAULTS = [tran_negative_power, tran_short_run, tran_missing_column, tran_sparse, tran_backwards, tran_garbled]


@pytest.mark.parametrize("fault", TRAN_FAULTS, ids=lambda fault: fault.__name__)
def test_tran_bad_input_fails(fault, tmp_path, capsys):
    fault(tmp_path / "tran.txt")
    fails(tran, tmp_path, capsys)


def test_tran_missing_file_fails(tmp_path, capsys):
    fails(tran, tmp_path, capsys)


# step

def step_columns(q_p, f_p=16.58e6, t_step=100e-9, size=0.05, periods=14.0):
    """Step response of a lowpass biquad, written from its closed form."""
    time = uneven_time(t_step + periods / f_p, 0.05e-9, 0.2e-9)
    omega = 2.0 * math.pi * f_p
    zeta = 1.0 / (2.0 * q_p)
    omega_d = omega * math.sqrt(1.0 - zeta**2)
    elapsed = np.clip(time - t_step, 0.0, None)
    response = 1.0 - np.exp(-zeta * omega * elapsed) * (
        np.cos(omega_d * elapsed) + zeta / math.sqrt(1.0 - zeta**2) * np.sin(omega_d * elapsed))
    return {"time": time, "vout": 1.6 + size * response}


def expected_ring_decay(q_p, f_p=16.58e6):
    zeta = 1.0 / (2.0 * q_p)
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1.0 - zeta**2))
    omega = 2.0 * math.pi * f_p
    omega_d = omega * math.sqrt(1.0 - zeta**2)
    elapsed = np.linspace(8.0 / f_p, 10.0 / f_p, 200001)
    deviation = np.exp(-zeta * omega * elapsed) * (
        np.cos(omega_d * elapsed) + zeta / math.sqrt(1.0 - zeta**2) * np.sin(omega_d * elapsed))
    envelope = math.exp(-zeta * omega * 8.0 / f_p) / math.sqrt(1.0 - zeta**2)
    return 20.0 * math.log10(np.abs(deviation).max() / overshoot), 20.0 * math.log10(envelope / overshoot)


@pytest.mark.parametrize("q_p", [3.0, 4.0, 8.0])
@pytest.mark.parametrize("size", [0.05, -0.05])
def test_step_ring_decay(q_p, size, tmp_path, capsys):
    write_wrdata(tmp_path / "step.txt", step_columns(q_p, size=size))
    values = measured(step, tmp_path, capsys, "--t-step", "100e-9", "--fp", "16.58e6")
    exact, envelope = expected_ring_decay(q_p)
    assert values["ring_decay_db"] == pytest.approx(exact, abs=0.05)
    assert envelope - 3.5 < values["ring_decay_db"] <= envelope + 0.05


def test_step_q4_passes_and_q10_fails_the_limit(tmp_path, capsys):
    write_wrdata(tmp_path / "step.txt", step_columns(4.0))
    assert measured(step, tmp_path, capsys, "--t-step", "100e-9")["ring_decay_db"] < -40.0
    write_wrdata(tmp_path / "step.txt", step_columns(12.0))
    assert measured(step, tmp_path, capsys, "--t-step", "100e-9")["ring_decay_db"] > -20.0


@pytest.mark.parametrize("size", [0.05, -0.05])
def test_step_later_overshoot_larger_than_first(size, tmp_path, capsys):
    columns = step_columns(4.0, size=size)
    elapsed = (columns["time"] - 100e-9) * 16.58e6
    later = np.where((elapsed > 3.0) & (elapsed < 5.0), np.sin(math.pi * (elapsed - 3.0) / 2.0) ** 2, 0.0)
    columns["vout"] = columns["vout"] + size * later
    write_wrdata(tmp_path / "step.txt", columns)
    values = measured(step, tmp_path, capsys, "--t-step", "100e-9", "--fp", "16.58e6")
    assert values["ring_decay_db"] == pytest.approx(expected_ring_decay(4.0)[0], abs=0.05)


def test_step_repeated_time_points(tmp_path, capsys):
    columns = step_columns(4.0)
    rows = np.append(np.arange(30, columns["time"].size, 61), columns["time"].size - 1)
    write_wrdata(tmp_path / "step.txt", with_repeats(columns, rows, {"vout": 0.01}))
    values = measured(step, tmp_path, capsys, "--t-step", "100e-9", "--fp", "16.58e6")
    assert values["ring_decay_db"] == pytest.approx(expected_ring_decay(4.0)[0], abs=0.05)


def step_no_overshoot(path):
    columns = step_columns(4.0)
    time = columns["time"]
    elapsed = np.clip(time - 100e-9, 0.0, None)
    columns["vout"] = 1.6 + 0.05 * (1.0 - np.exp(-elapsed / 5e-9))
    write_wrdata(path, columns)


def step_short_run(path):
    write_wrdata(path, step_columns(4.0, periods=9.0))


def step_flat(path):
    columns = step_columns(4.0)
    columns["vout"] = np.full_like(columns["time"], 1.6)
    write_wrdata(path, columns)


def step_garbled(path):
    write_wrdata(path, step_columns(4.0))
    text = path.read_text().splitlines()
    text.insert(300, "Error: timestep too small")
    path.write_text("\n".join(text) + "\n")


STEP_FAULTS = [step_no_overshoot, step_short_run, step_flat, step_garbled]


@pytest.mark.parametrize("fault", STEP_FAULTS, ids=lambda fault: fault.__name__)
def test_step_bad_input_fails(fault, tmp_path, capsys):
    fault(tmp_path / "step.txt")
    fails(step, tmp_path, capsys, "--t-step", "100e-9")


def test_step_missing_file_fails(tmp_path, capsys):
    fails(step, tmp_path, capsys, "--t-step", "100e-9")


# startup

DESIGN_CURRENT = 10e-6
SUPPLY = 3.3
REACH = 3.0


def settling_trace(ramp, delay_after_ramp, time_constant, end_after_ramp=25e-6, final=DESIGN_CURRENT,
                   glitch=None, supply=SUPPLY, out_step=0.1, out_time_constant=2e-6):
    # the ramp's end is a time point, as at the breakpoint of the bench's pwl source
    time = np.sort(np.concatenate([uneven_time(ramp + end_after_ramp, 2e-9, 50e-9),
                                   np.linspace(0.0, ramp + end_after_ramp, 2001), [ramp]]))
    time = np.unique(time)
    start = ramp + delay_after_ramp
    iref = np.where(time > start, final * (1.0 - np.exp(-(time - start) / time_constant)), 0.0)
    if glitch is not None:
        iref = iref + np.where(np.abs(time - glitch) < 50e-9, 0.1 * final, 0.0)
    vsupply = supply * np.minimum(time / ramp, 1.0)
    vout = supply / 2 + out_step * np.exp(-np.maximum(time - ramp, 0.0) / out_time_constant)
    return {"time": time, "iref": iref, "vsupply": vsupply, "vout": vout}


def reached(ramp, supply=SUPPLY):
    """Time after the end of the ramp at which the supply passed REACH."""
    return ramp * (1.0 - REACH / supply)


def settled_after(delay_after_ramp, time_constant):
    return delay_after_ramp + time_constant * math.log(1.0 / 0.02)


@pytest.mark.parametrize("worse_first", [True, False])
def test_startup_takes_worse_run(worse_first, tmp_path, capsys):
    slow, fast = (0.3e-6, 1.0e-6), (0.2e-6, 0.4e-6)
    first, second = (slow, fast) if worse_first else (fast, slow)
    write_wrdata(tmp_path / "startup_1us.txt", settling_trace(1e-6, *first, supply=REACH))
    write_wrdata(tmp_path / "startup_100us.txt", settling_trace(100e-6, *second, supply=REACH))
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    assert values["t_start_us"] == pytest.approx(1e6 * settled_after(*slow), rel=2e-3)


def test_startup_counts_from_supply_reaching_its_level(tmp_path, capsys):
    # the 100 us ramp passes 3.0 V 9.09 us before it ends at 3.3 V, and exactly at its end at 3.0 V
    write_wrdata(tmp_path / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6))
    write_wrdata(tmp_path / "startup_100us.txt", settling_trace(100e-6, 0.2e-6, 0.4e-6))
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    assert values["t_start_us"] == pytest.approx(1e6 * (settled_after(0.2e-6, 0.4e-6) + 9.0909e-6), rel=1e-3)
    for name, ramp in (("startup_1us.txt", 1e-6), ("startup_100us.txt", 100e-6)):
        write_wrdata(tmp_path / name, settling_trace(ramp, 0.2e-6, 0.4e-6, supply=REACH))
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    assert values["t_start_us"] == pytest.approx(1e6 * settled_after(0.2e-6, 0.4e-6), rel=2e-3)


def test_startup_counts_from_last_entry(tmp_path, capsys):
    write_wrdata(tmp_path / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6, glitch=7e-6))
    write_wrdata(tmp_path / "startup_100us.txt", settling_trace(100e-6, 0.2e-6, 0.4e-6, supply=REACH))
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    assert values["t_start_us"] == pytest.approx(6.0 + 0.05 + 1e6 * reached(1e-6), abs=0.02)


def test_startup_settled_before_supply_level_counts_zero(tmp_path, capsys):
    write_wrdata(tmp_path / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6, supply=REACH))
    write_wrdata(tmp_path / "startup_100us.txt", settling_trace(100e-6, -60e-6, 1e-6))
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    assert values["t_start_us"] == pytest.approx(1e6 * settled_after(0.2e-6, 0.4e-6), rel=2e-3)


@pytest.mark.parametrize("final", [1e-9, 30e-6, -10e-6])
@pytest.mark.parametrize("dead_first", [True, False])
def test_startup_dead_bias_reports_run_length(final, dead_first, tmp_path, capsys):
    dead = settling_trace(1e-6 if dead_first else 100e-6, 0.2e-6, 0.4e-6, end_after_ramp=24e-6, final=final,
                          supply=REACH)
    alive = settling_trace(100e-6 if dead_first else 1e-6, 0.2e-6, 0.4e-6, supply=REACH)
    files = ("startup_1us.txt", "startup_100us.txt") if dead_first else ("startup_100us.txt", "startup_1us.txt")
    write_wrdata(tmp_path / files[0], dead)
    write_wrdata(tmp_path / files[1], alive)
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    assert values["t_start_us"] == pytest.approx(24.0, rel=1e-6)


@pytest.mark.parametrize("ratio, started", [(0.499, False), (0.501, True), (1.999, True), (2.001, False)])
@pytest.mark.parametrize("file", ["startup_1us.txt", "startup_100us.txt"])
def test_startup_final_current_bounds(ratio, started, file, tmp_path, capsys):
    ramps = {"startup_1us.txt": 1e-6, "startup_100us.txt": 100e-6}
    other = "startup_100us.txt" if file == "startup_1us.txt" else "startup_1us.txt"
    write_wrdata(tmp_path / file, settling_trace(ramps[file], 0.3e-6, 1.0e-6, end_after_ramp=24e-6,
                                                 final=ratio * DESIGN_CURRENT, supply=REACH))
    write_wrdata(tmp_path / other, settling_trace(ramps[other], 0.2e-6, 0.4e-6, supply=REACH))
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    expected = 1e6 * settled_after(0.3e-6, 1.0e-6) if started else 24.0
    assert values["t_start_us"] == pytest.approx(expected, rel=2e-3)


def test_startup_repeated_time_points(tmp_path, capsys):
    # the entry lies 150 ns into the 200 ns step from 0.95 to 0.99 of the final current,
    # and both ends of that step are written twice
    time = np.concatenate([np.linspace(0.0, 3e-6, 301), [3.2e-6], np.linspace(3.3e-6, 26e-6, 228)])
    iref = np.concatenate([np.linspace(0.0, 0.95, 301), [0.99], np.full(228, 1.0)]) * DESIGN_CURRENT
    vsupply = REACH * np.minimum(time / 1e-6, 1.0)
    vout = np.full(time.size, REACH / 2)
    trace = with_repeats({"time": time, "iref": iref, "vsupply": vsupply, "vout": vout}, np.array([300, 301]),
                         {"iref": -0.02 * DESIGN_CURRENT})
    write_wrdata(tmp_path / "startup_1us.txt", trace)
    write_wrdata(tmp_path / "startup_100us.txt", settling_trace(100e-6, 0.2e-6, 0.4e-6, supply=REACH))
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    assert values["t_start_us"] == pytest.approx(3.15 - 1.0, abs=1e-3)


@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("step", [0.1, -0.1])
def test_startup_output_settling(slow_first, step, tmp_path, capsys):
    # 100 mV decaying with 2 us and 3 us is within 1 mV of its end after about 9.2 us and 13.7 us
    slow, fast = 3e-6, 2e-6
    first, second = (slow, fast) if slow_first else (fast, slow)
    write_wrdata(tmp_path / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6, supply=REACH,
                                                              out_step=step, out_time_constant=first))
    write_wrdata(tmp_path / "startup_100us.txt", settling_trace(100e-6, 0.2e-6, 0.4e-6, supply=REACH,
                                                                out_step=step, out_time_constant=second))
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    # the band is taken about the last sample, which is still 24 uV off
    remainder = 0.1 * math.exp(-25e-6 / slow)
    assert values["t_out_us"] == pytest.approx(1e6 * slow * math.log(0.1 / (1e-3 + remainder)), rel=2e-3)


def test_startup_output_still_moving_reports_run_length(tmp_path, capsys):
    write_wrdata(tmp_path / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6, supply=REACH,
                                                              out_time_constant=20e-6))
    write_wrdata(tmp_path / "startup_100us.txt", settling_trace(100e-6, 0.2e-6, 0.4e-6, supply=REACH))
    values = measured(startup, tmp_path, capsys, "--design", "10e-6")
    assert values["t_out_us"] == pytest.approx(25.0, rel=1e-6)


def startup_short_run(folder):
    write_wrdata(folder / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6, end_after_ramp=8e-6, final=1e-9))
    write_wrdata(folder / "startup_100us.txt", settling_trace(100e-6, 0.2e-6, 0.4e-6))


def startup_one_file(folder):
    write_wrdata(folder / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6))


def startup_garbled(folder):
    write_wrdata(folder / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6))
    write_wrdata(folder / "startup_100us.txt", settling_trace(100e-6, 0.2e-6, 0.4e-6))
    path = folder / "startup_100us.txt"
    path.write_text(path.read_text().replace("e-05", "e-O5", 3))


def startup_wrong_column(folder):
    write_wrdata(folder / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6))
    trace = settling_trace(100e-6, 0.2e-6, 0.4e-6)
    trace["i(vref)"] = trace.pop("iref")
    write_wrdata(folder / "startup_100us.txt", trace)


def startup_no_output(folder):
    write_wrdata(folder / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6))
    trace = settling_trace(100e-6, 0.2e-6, 0.4e-6)
    del trace["vout"]
    write_wrdata(folder / "startup_100us.txt", trace)


def startup_supply_short(folder):
    write_wrdata(folder / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6, supply=2.9))
    write_wrdata(folder / "startup_100us.txt", settling_trace(100e-6, 0.2e-6, 0.4e-6))


STARTUP_FAULTS = [startup_short_run, startup_one_file, startup_garbled, startup_wrong_column, startup_no_output,
                  startup_supply_short]


@pytest.mark.parametrize("fault", STARTUP_FAULTS, ids=lambda fault: fault.__name__)
def test_startup_bad_input_fails(fault, tmp_path, capsys):
    fault(tmp_path)
    fails(startup, tmp_path, capsys, "--design", "10e-6")


@pytest.mark.parametrize("arguments", [
    ("--reach", "x", "--design", "10e-6"),
    ("--reach=-3", "--design", "10e-6"),
    ("--ramps", "1e-6,100e-6", "--design", "10e-6"),
    ("--design=-10e-6",),
    ("--design", "ten"),
    (),
])
def test_startup_bad_arguments_fail(arguments, tmp_path, capsys):
    write_wrdata(tmp_path / "startup_1us.txt", settling_trace(1e-6, 0.2e-6, 0.4e-6))
    write_wrdata(tmp_path / "startup_100us.txt", settling_trace(100e-6, 0.2e-6, 0.4e-6))
    fails(startup, tmp_path, capsys, *arguments)
