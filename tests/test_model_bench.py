import math

import numpy as np
import pytest

from model import bench, conveyor, network
from model.equations import Design
from tests.figures import figures

F_SIM = 16.58e6


# the model's error

@pytest.mark.parametrize("factor", [0.95, 1.05])
def test_error_reads_five_either_side(factor):
    assert bench.error_pct(factor * F_SIM, F_SIM) == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("factor", [0.95, 1.05])
def test_bench_prints_five_either_side(factor, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(bench, "measure", lambda environment: {
        "fp_err_pct": bench.error_pct(factor * F_SIM, F_SIM), "model_fp_mhz": factor * F_SIM / 1e6})
    assert bench.main() == 0
    assert figures(capsys.readouterr().out)["fp_err_pct"] == pytest.approx(5.0, abs=1e-5)


def test_error_needs_positive_simulation():
    with pytest.raises(bench.BenchError):
        bench.error_pct(1.0, 0.0)


def test_bench_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_fails_on_a_failed_simulation(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def failing(environment):
        raise bench.BenchError("benches/ac.sp: ngspice failed")

    monkeypatch.setattr(bench, "measure", failing)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ngspice failed" in captured.err


# conveyor fits

FREQUENCY = np.logspace(5, 9, 801)


def conveyor_gain(alpha, delay, pole):
    s = 2j * math.pi * FREQUENCY
    return alpha * np.exp(-s * delay) / (1.0 + s * pole)


@pytest.mark.parametrize("delay, pole", [(0.6e-9, 0.7e-9), (0.7e-9, 0.6e-9), (1.2e-9, 0.0)])
def test_lag_fit_known_answer(delay, pole):
    alpha, fitted_delay, fitted_pole, residue = conveyor.fit_lag(FREQUENCY, conveyor_gain(-1.6, delay, pole), 65e6)
    assert alpha == pytest.approx(-1.6, rel=1e-3)
    assert fitted_delay == pytest.approx(delay, abs=5e-12)
    assert fitted_pole == pytest.approx(pole, abs=5e-12)
    assert residue < 1e-4


def test_lag_fit_refuses_garbled_sweeps():
    gain = conveyor_gain(-1.6, 0.6e-9, 0.7e-9)
    with pytest.raises(ValueError):
        conveyor.fit_lag(FREQUENCY[::-1], gain[::-1], 65e6)
    with pytest.raises(ValueError):
        conveyor.fit_lag(FREQUENCY, gain, 1.05e5)
    with pytest.raises(ValueError):
        conveyor.fit_lag(FREQUENCY, gain * 1j, 65e6)


def test_port_fit_known_answer():
    impedance = 240.0 + 2j * math.pi * FREQUENCY * 45e-9
    r_i, l_i = conveyor.fit_port(FREQUENCY, impedance, 65e6)
    assert r_i == pytest.approx(240.0, rel=1e-6)
    assert l_i == pytest.approx(45e-9, rel=1e-6)
    with pytest.raises(ValueError):
        conveyor.fit_port(FREQUENCY, -impedance, 65e6)


def test_interpolation_stays_inside_the_sweep():
    assert conveyor.at(FREQUENCY, FREQUENCY, 1e6).real == pytest.approx(1e6, rel=1e-2)
    with pytest.raises(ValueError):
        conveyor.at(FREQUENCY, FREQUENCY, 2e9)


# the drawn network from its admittance matrix

def network_matrix(r, n, c, m, r_in, c_ground, g_ground=None):
    """Admittance matrices of in, x, n1, z and cm for a known network."""
    g_ground = g_ground or {}
    matrices = []
    for frequency in FREQUENCY:
        s = 2j * math.pi * frequency
        branches = [("in", "x", 1.0 / r_in), ("n1", "cm", n / r), ("n1", "z", 1.0 / (r * n)),
                    ("x", "n1", s * c / m), ("z", "cm", s * c * m)]
        matrix = np.zeros((5, 5), dtype=complex)
        for first, second, admittance in branches:
            i, j = bench.NODES.index(first), bench.NODES.index(second)
            matrix[i, i] += admittance
            matrix[j, j] += admittance
            matrix[i, j] -= admittance
            matrix[j, i] -= admittance
        for node, capacitance in c_ground.items():
            index = bench.NODES.index(node)
            matrix[index, index] += s * capacitance
        for node, conductance in g_ground.items():
            index = bench.NODES.index(node)
            matrix[index, index] += conductance
        matrices.append(matrix)
    return np.array(matrices)


def test_passives_known_answer():
    matrix = network_matrix(7370.0, 0.873, 1e-12, 0.6, 12.8e3, {"x": 23e-15, "n1": 24e-15, "z": 10e-15})
    drawn = bench.passives(FREQUENCY, matrix)
    assert drawn["r"] == pytest.approx(7370.0, rel=1e-6)
    assert drawn["n"] == pytest.approx(0.873, rel=1e-6)
    assert drawn["c"] == pytest.approx(1e-12, rel=1e-3)
    assert drawn["m"] == pytest.approx(0.6, rel=1e-3)
    assert drawn["r_in"] == pytest.approx(12.8e3, rel=1e-6)
    conductance, capacitance = bench.ground(FREQUENCY, matrix, "n1", 16.58e6)
    assert capacitance == pytest.approx(24e-15, rel=1e-2)
    assert abs(conductance) < 1e-9


def test_passives_refuse_an_open_network():
    matrix = network_matrix(7370.0, 0.873, 1e-12, 0.6, 12.8e3, {})
    matrix[:, 2, 4] = matrix[:, 4, 2] = 0.0
    with pytest.raises(bench.BenchError):
        bench.passives(FREQUENCY, matrix)


# decks

NETLIST = """* extracted
.subckt core Y X Z VBN VBP VCN VCP VDD VSS
X1 xccii_dpc xccii_dp xccii_dps VDD sg13_hv_pmos w=10u l=0.8u
.ends core
.subckt bias VDD VSS VBN VBP VCN VCP
.ends bias
"""


def test_deck_takes_signoff_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include cells/core.sp\n.include cells/bias.sp\n.include cells/boxkey.sp\n"
                    "xcore y x z vbn vbp vcn vcp vdd 0 core\n"
                    "meas tran vdps avg v(xcore.xccii.dps) from=0.5u to=1u\n"
                    "meas tran vnone avg v(xcore.xccii.absent) from=0.5u to=1u\n")
    text = bench.assemble(deck, tmp_path / "header.spice", netlist)
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {netlist}"
    assert ".include cells/core.sp" not in text and ".include cells/bias.sp" not in text
    assert f".include {bench.ROOT / 'cells' / 'boxkey.sp'}" in lines
    assert "v(xcore.xccii_dps)" in text
    assert "v(xcore.xccii.absent)" in text


def test_deck_with_a_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include cells/absent.sp\n")
    with pytest.raises(bench.BenchError):
        bench.assemble(deck, tmp_path / "header.spice", netlist)


def test_figure_lines():
    assert bench.figures("noise\nalpha_i = -1.6063\n  tau_ns = 1.2786\nri_ohm = 239.7 ohm\n") == {
        "alpha_i": -1.6063, "tau_ns": 1.2786}
    with pytest.raises(bench.BenchError):
        bench.figures("alpha_i = -1.6.0\n")


# the lag and the node conductances in the network

def measured_design(**changes):
    values = dict(r=7370.0, c=1e-12, m=0.6, n=0.873, r_i=239.7, l_i=44.7e-9, c_o=48.2e-15, g_o=0.55e-6,
                  alpha=-1.6063, tau=0.607e-9, tau_pole=0.677e-9, r_load=12.8e3, c_x=23.5e-15, c_n1=23.6e-15,
                  g_n1=-0.49e-6)
    values.update(changes)
    return Design(**values)


def test_lag_is_a_pole_and_a_delay():
    design = measured_design()
    s = 2j * math.pi * 16.58e6
    assert design.lag(s) == pytest.approx(np.exp(-s * 0.607e-9) / (1.0 + s * 0.677e-9), rel=1e-12)
    assert measured_design(tau_pole=0.0).lag(s) == pytest.approx(np.exp(-s * 0.607e-9), rel=1e-12)
    assert design.phi == pytest.approx(0.607e-9 / 7.37e-9 + math.atan(0.677e-9 / 7.37e-9), rel=1e-12)


def test_node_conductances_move_q_the_right_way():
    _, q = network.pole(measured_design(g_o=0.0, g_n1=0.0))
    _, q_lossy = network.pole(measured_design(g_o=2e-6, g_n1=0.0))
    _, q_negative = network.pole(measured_design(g_o=0.0, g_n1=-2e-6))
    assert q_lossy < q < q_negative


def test_measured_tt_design_lands_on_the_filter():
    # figures of the model bench at tt (extracted core), against 16.578 MHz and 4.073 from the ac testbench
    f_p, q_p = network.pole(measured_design(c_o=48.185e-15, g_o=0.5544e-6, g_n1=-0.4859e-6, r_load=500.0 + 12.8e3))
    assert f_p == pytest.approx(16.578e6, rel=2e-3)
    assert q_p == pytest.approx(4.073, rel=0.015)


def test_source_resistance_loads_x():
    # the 500 ohm source is in series with r_in, and leaving it out reads q_p 0.6 % lower
    _, q_with = network.pole(measured_design(r_load=500.0 + 12.8e3))
    _, q_without = network.pole(measured_design(r_load=12.8e3))
    assert q_with > q_without * 1.004


def test_source_resistor_of_the_ac_testbench(tmp_path):
    assert bench.source_resistance(bench.ROOT / "benches" / "ac.sp") == 500.0
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nrs src in 0.5k\n")
    with pytest.raises(bench.BenchError):
        bench.source_resistance(deck)
    deck.write_text("title\nrsource src in 500\n")
    with pytest.raises(bench.BenchError):
        bench.source_resistance(deck)


# the bench's pole from a known network and conveyor

KNOWN = dict(r=7370.0, n=0.873, c=1e-12, m=0.6, r_in=12.8e3, r_s=500.0, alpha=-1.6063, delay=0.607e-9,
             pole=0.677e-9, r_i=239.7, l_i=44.7e-9, c_o=48.2e-15, g_o=0.55e-6,
             c_ground={"x": 23.5e-15, "n1": 23.6e-15, "z": 4e-15},
             g_ground={"x": 1e-6, "n1": 8e-6, "z": 0.3e-6})


def known_pole(r_source):
    """The bench's pole, fed with sweeps of a known network and conveyor."""
    s = 2j * math.pi * FREQUENCY
    matrix = network_matrix(KNOWN["r"], KNOWN["n"], KNOWN["c"], KNOWN["m"], KNOWN["r_in"], KNOWN["c_ground"],
                            KNOWN["g_ground"])
    drawn = bench.passives(FREQUENCY, matrix)
    alpha = conveyor_gain(KNOWN["alpha"], KNOWN["delay"], KNOWN["pole"])
    zx = KNOWN["r_i"] + s * KNOWN["l_i"]
    yz = KNOWN["g_o"] + s * KNOWN["c_o"]
    _, f_p, q_p, _ = bench.model_pole(drawn, r_source, FREQUENCY, alpha, zx, yz, FREQUENCY, matrix)
    return f_p, q_p


def expected_pole(r_source):
    """The same pole built by hand, every admittance in its place."""
    return network.pole(Design(
        r=KNOWN["r"], c=KNOWN["c"], m=KNOWN["m"], n=KNOWN["n"], r_i=KNOWN["r_i"], l_i=KNOWN["l_i"],
        c_o=KNOWN["c_o"] + KNOWN["c_ground"]["z"], g_o=KNOWN["g_o"] + KNOWN["g_ground"]["z"],
        alpha=KNOWN["alpha"], tau=KNOWN["delay"], tau_pole=KNOWN["pole"], r_load=r_source + KNOWN["r_in"],
        c_x=KNOWN["c_ground"]["x"], g_x=KNOWN["g_ground"]["x"], c_n1=KNOWN["c_ground"]["n1"],
        g_n1=KNOWN["g_ground"]["n1"]))


def test_model_pole_known_answer():
    f_p, q_p = known_pole(KNOWN["r_s"])
    f_expected, q_expected = expected_pole(KNOWN["r_s"])
    assert f_p == pytest.approx(f_expected, rel=2e-4)
    assert q_p == pytest.approx(q_expected, rel=5e-4)


def test_model_pole_sees_the_source_and_the_node_conductances():
    # each of these moves q_p by far more than the known-answer tolerance, so the bench cannot drop one
    _, q_p = expected_pole(KNOWN["r_s"])
    _, q_without_source = expected_pole(0.0)
    assert abs(q_without_source / q_p - 1.0) > 4e-3
    f_p, q_known = known_pole(0.0)
    assert q_known == pytest.approx(q_without_source, rel=5e-4)
    for node in ("x", "n1", "z"):
        saved = KNOWN["g_ground"][node]
        KNOWN["g_ground"][node] = 0.0
        try:
            _, q_dropped = expected_pole(KNOWN["r_s"])
        finally:
            KNOWN["g_ground"][node] = saved
        assert abs(q_dropped / q_p - 1.0) > 1e-3, node
