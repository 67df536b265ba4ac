import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import equations, network, predistort
from model.case import CaseError, parse_case
from tests.figures import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

# worked example of "Fundamental Frequency Limitations in Current-Mode
# Sallen-Key Filters" (Schmid and Moschytz), Section 5
PAPER = tomllib.loads((ROOT / "tests" / "fixtures" / "paper_example.toml").read_text())


def paper_design(**changes):
    conveyor, values = PAPER["conveyor"], PAPER["network"]
    design = equations.Design(
        r=values["r"], c=values["c"], m=values["m"], n=values["n"],
        r_i=conveyor["r_i"], c_o=conveyor["c_o"], alpha=conveyor["alpha_i"],
        phase=math.radians(conveyor["phase_deg"]))
    return design.with_values(**changes)


def loaded_design(**changes):
    design = equations.Design(r=7560.0, c=1e-12, m=0.6, n=0.8645, r_i=240.0, c_o=50e-15,
                              alpha=-1.57, tau=1.2e-9, r_load=500.0 + 13650.0)
    return design.with_values(**changes)


# published example

def test_paper_pole_prediction():
    f_p, q_p = equations.pole(paper_design())
    assert f_p == pytest.approx(PAPER["predicted"]["fp"], rel=0.015)
    assert q_p == pytest.approx(PAPER["predicted"]["qp"], abs=0.05)
    assert f_p == pytest.approx(13.73e6, rel=1e-3)
    assert q_p == pytest.approx(3.08, abs=0.005)


def test_paper_corrected_r():
    r = predistort.solve_r(paper_design(), PAPER["target"]["fp"])
    assert r == pytest.approx(PAPER["corrected"]["r"], rel=0.015)
    assert r == pytest.approx(7.92e3, rel=2e-3)


def test_paper_corrected_n():
    n = predistort.solve_n(paper_design(r=PAPER["corrected"]["r"]), PAPER["target"]["qp"])
    assert n == pytest.approx(PAPER["corrected"]["n"], abs=0.01)
    assert n == pytest.approx(0.904, abs=0.001)


def test_held_delay():
    # the lag of the example at 16.58 MHz read as a group delay, so it grows to
    # 8.56 degrees at 1/(R*C) for the corrected R
    conveyor = PAPER["conveyor"]
    tau = conveyor["phase_deg"] / 360.0 / conveyor["phase_frequency"]
    assert tau == pytest.approx(1.17e-9, abs=0.005e-9)
    design = paper_design(r=PAPER["corrected"]["r"], phase=None, tau=tau)
    assert math.degrees(design.phi) == pytest.approx(8.56, abs=0.01)
    f_p, _ = equations.pole(design)
    assert f_p == pytest.approx(16.34e6, rel=0.015)
    assert f_p == pytest.approx(PAPER["simulated"]["fp_corrected"], rel=0.015)


def test_ideal_pole_matches_ideal_example():
    omega, q = equations.ideal_pole(9.6e3, 1e-12, 0.6, 1.0, -1.57)
    assert omega / (2.0 * math.pi) == pytest.approx(16.58e6, rel=1e-3)
    assert q == pytest.approx(4.0, rel=1e-9)


# network against the closed forms

@pytest.mark.parametrize("m, n, alpha", [(0.6, 1.0, -1.57), (0.6, 0.88, -1.57), (0.5, 1.3, -1.2)])
def test_network_ideal_parts_give_2lp(m, n, alpha):
    design = equations.Design(r=9.6e3, c=1e-12, m=m, n=n, r_i=0.0, c_o=0.0, alpha=alpha)
    omega, q = equations.ideal_pole(design.r, design.c, m, n, alpha)
    f_p, q_p = network.pole(design)
    assert f_p == pytest.approx(omega / (2.0 * math.pi), rel=1e-10)
    assert q_p == pytest.approx(q, rel=1e-10)


@pytest.mark.parametrize("r_load", [None, 14150.0, 2000.0])
def test_network_without_lag_gives_3lp_4lp(r_load):
    design = paper_design(phase=0.0, r_load=r_load)
    expected = equations.pole(design)
    assert network.pole(design) == pytest.approx(expected, rel=1e-9)


def test_input_loading_lowers_q():
    plain = equations.pole(loaded_design(r_load=None))
    loaded = equations.pole(loaded_design())
    r_i, alpha = loaded_design().loaded
    assert r_i == pytest.approx(240.0 * 14150.0 / 14390.0)
    assert alpha == pytest.approx(-1.57 * 14150.0 / 14390.0)
    assert loaded[1] < 0.95 * plain[1]


def test_network_delay_near_closed_forms():
    # the closed forms keep exp(-s tau) to first order, which reads q_p high
    closed = equations.pole(paper_design())
    exact = network.pole(paper_design())
    assert exact[0] == pytest.approx(closed[0], rel=0.005)
    assert exact[1] == pytest.approx(closed[1], rel=0.05)
    assert exact[1] < closed[1]


def test_node_capacitance_lowers_q():
    plain = network.pole(loaded_design())
    loaded = network.pole(loaded_design(c_n1=20e-15))
    assert 0.93 < loaded[1] / plain[1] < 0.97
    assert loaded[0] < plain[0]
    with_x = network.pole(loaded_design(c_x=100e-15))
    assert with_x != pytest.approx(plain, rel=1e-4)


def test_capacitance_across_r_times_n_lowers_q():
    # 44 fF from N1 to Z, the first drawn network's wiring, took about 8 % off q_p in the model
    plain = network.pole(loaded_design())
    across = network.pole(loaded_design(c_nz=44e-15))
    assert 0.86 < across[1] / plain[1] < 0.96
    assert across[0] > plain[0]


def test_capacitance_across_is_a_parallel_branch():
    # at DC the branch is R*n alone, and at 1/(R*n*c_nz) its admittance has doubled in magnitude
    design = loaded_design(c_nz=44e-15)
    corner = 1.0 / (2.0 * math.pi * design.r * design.n * design.c_nz)
    dc = network._matrix(design, 0.0)
    at_corner = network._matrix(design, 2j * math.pi * corner)
    assert dc[2, 2] - dc[2, 0] == pytest.approx(network._matrix(loaded_design(), 0.0)[2, 2])
    assert abs(at_corner[3, 1]) == pytest.approx(math.sqrt(2.0) / (design.r * design.n), rel=1e-9)


def test_zero_pair_is_a_zero_of_the_network():
    design = loaded_design(tau=0.0)
    omega, q = equations.zero(design)
    s_zero = omega * complex(-1.0 / (2.0 * q), math.sqrt(1.0 - 1.0 / (4.0 * q * q)))
    ratio = abs(network.transfer(design, s_zero)[0] / network.transfer(design, 0.0)[0])
    assert ratio < 1e-9


def test_stopband_floor_is_approximate():
    design = loaded_design(tau=0.0, c_o=0.0)
    low, high = np.abs(network.response(design, [1e3, 1e11]))
    assert low / high == pytest.approx(equations.stopband_floor(design), rel=0.1)


# predistortion

@pytest.mark.parametrize("model", ["closed_form", "network"])
def test_predistortion_lands_on_target(model):
    start = loaded_design(r_load=None, c_n1=20e-15 if model == "network" else 0.0)
    result = predistort.predistort(start, 16.58e6, 4.0, r_source=500.0, g_buf=0.98, model=model)
    f_p, q_p = predistort.MODELS[model](result)
    assert f_p == pytest.approx(16.58e6, rel=1e-7)
    assert q_p == pytest.approx(4.0, rel=1e-7)
    r_in = equations.input_resistor(result, -0.1, 0.98)
    assert result.r_load == pytest.approx(500.0 + r_in)
    assert 20.0 * math.log10(equations.dc_gain(result, r_in, 0.98)) == pytest.approx(-0.1, abs=1e-9)
    assert 6e3 < result.r < 8.5e3 and 0.75 < result.n < 0.95


def test_r_correction_two_points_is_exact_for_linear_response():
    def simulated(r):
        return 0.9e6 + 1.2e11 / r

    design = loaded_design(r=7000.0)
    r = predistort.correct_r(design, 16.58e6, simulated(7000.0), previous=(9600.0, simulated(9600.0)))
    assert simulated(r) == pytest.approx(16.58e6, rel=1e-12)


def test_r_correction_one_point_uses_model_slope():
    def simulated(r):
        return 0.97 * equations.pole(loaded_design(r=r))[0]

    design = loaded_design()
    r = predistort.correct_r(design, 16.58e6, simulated(design.r))
    assert r < design.r
    assert simulated(r) == pytest.approx(16.58e6, rel=2e-3)


def test_n_correction():
    def simulated(n):
        return 0.95 * equations.pole(loaded_design(n=n))[1]

    design = loaded_design()
    n = predistort.correct_n(design, 4.0, simulated(design.n))
    assert n < design.n
    assert simulated(n) == pytest.approx(4.0, rel=0.02)
    second = predistort.correct_n(design.with_values(n=n), 4.0, simulated(n), previous=(design.n, simulated(design.n)))
    assert simulated(second) == pytest.approx(4.0, rel=2e-3)


def test_joint_correction_lands_f_and_q_together():
    # the circuit has 25 fF at N1 that the model leaves out
    model = loaded_design(c_x=30e-15)
    circuit = model.with_values(c_n1=25e-15)
    f_sim, q_sim = network.pole(circuit)
    r, n = predistort.correct_rn(model, 16.58e6, 4.0, f_sim, q_sim, model="network")
    f_joint, q_joint = network.pole(circuit.with_values(r=r, n=n))

    r_alone = predistort.correct_r(model, 16.58e6, f_sim, model="network")
    n_alone = predistort.correct_n(model, 4.0, q_sim, model="network")
    f_apart, q_apart = network.pole(circuit.with_values(r=r_alone, n=n_alone))

    assert abs(f_joint / 16.58e6 - 1.0) < 0.3 * abs(f_apart / 16.58e6 - 1.0)
    assert abs(q_joint / 4.0 - 1.0) < 0.01
    assert n < model.n and r != model.r


def test_joint_correction_undoes_a_known_step():
    design = loaded_design(c_x=30e-15)
    moved = design.with_values(r=design.r * 1.01, n=design.n * 0.98)
    f_target, q_target = network.pole(design)
    f_moved, q_moved = network.pole(moved)
    r, n = predistort.correct_rn(moved, f_target, q_target, f_moved, q_moved, model="network")
    # one newton step leaves a second-order error only
    assert abs(r / design.r - 1.0) < 0.1 * 0.01
    assert abs(n / design.n - 1.0) < 0.1 * 0.02


# command

def test_command_paper_case():
    completed = subprocess.run([sys.executable, "-m", "model.predistort", str(CASES / "paper_phase.toml")],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert list(values) == ["r_ohm", "n", "r_over_n_ohm", "r_times_n_ohm", "r_in_ohm", "phi_deg", "fp_mhz", "qp",
                            "fp_max_mhz"]
    assert values["fp_mhz"] == pytest.approx(16.58, rel=1e-5)
    assert values["qp"] == pytest.approx(4.0, rel=1e-5)
    assert values["r_ohm"] == pytest.approx(7.85e3, rel=0.015)
    assert values["n"] == pytest.approx(0.9, abs=0.01)
    assert values["r_over_n_ohm"] == pytest.approx(values["r_ohm"] / values["n"], rel=1e-5)
    assert values["r_times_n_ohm"] == pytest.approx(values["r_ohm"] * values["n"], rel=1e-5)
    assert values["r_over_n_ohm"] > values["r_times_n_ohm"]


def test_command_network_case(capsys):
    assert predistort.main([str(CASES / "loaded_network.toml")]) == 0
    values = figures(capsys.readouterr().out)
    assert values["fp_mhz"] == pytest.approx(16.58, rel=1e-5)
    assert values["qp"] == pytest.approx(4.0, rel=1e-5)
    assert 0.75 < values["n"] < 0.9


def test_command_correction_case(capsys):
    assert predistort.main([str(CASES / "corrected.toml")]) == 0
    values = figures(capsys.readouterr().out)
    assert values["r_ohm"] < 7560.0
    assert values["n"] < 0.8645


# each committed predistortion step, with the figures that the design note records for it
RECORDED_STEPS = {
    "step1.toml": {"r_ohm": 7320.0, "n": 0.8778, "r_in_ohm": 12620.0, "fp_mhz": 16.58, "qp": 4.00},
    "step2.toml": {"r_ohm": 7233.0, "n": 0.8541, "r_in_ohm": 12820.0, "fp_mhz": 16.67, "qp": 4.34},
    "step3.toml": {"r_ohm": 7471.0, "n": 0.9014, "r_in_ohm": 12570.0, "fp_mhz": 16.58, "qp": 4.10},
    "step4.toml": {"r_ohm": 7369.0, "n": 0.8730, "r_in_ohm": 12800.0, "fp_mhz": 16.69, "qp": 4.54},
    "step5.toml": {"r_ohm": 7324.0, "n": 0.8659, "r_in_ohm": 12840.0, "fp_mhz": 16.66, "qp": 4.63},
    "step6.toml": {"r_ohm": 7319.0, "n": 0.8629, "r_in_ohm": 12880.0, "fp_mhz": 16.66, "qp": 4.684},
    "step7.toml": {"r_ohm": 6666.3, "n": 0.6878, "r_in_ohm": 14479.0, "fp_mhz": 16.532, "qp": 5.379},
    "step8.toml": {"r_ohm": 6792.7, "n": 0.7289, "r_in_ohm": 13911.0, "fp_mhz": 16.640, "qp": 5.371},
    "step9.toml": {"r_ohm": 6857.5, "n": 0.7577, "r_in_ohm": 13504.0, "fp_mhz": 16.642, "qp": 4.772},
    "step10.toml": {"r_ohm": 6906.6, "n": 0.7729, "r_in_ohm": 13329.0, "fp_mhz": 16.650, "qp": 4.672},
    "step11.toml": {"r_ohm": 6879.9, "n": 0.7651, "r_in_ohm": 13415.0, "fp_mhz": 16.645, "qp": 4.707},
    "step12.toml": {"r_ohm": 6861.9, "n": 0.7605, "r_in_ohm": 13462.0, "fp_mhz": 16.647, "qp": 4.747},
}
RECORD = ROOT / "doc" / "predistortion"


def test_every_committed_step_is_held():
    assert sorted(path.name for path in RECORD.glob("*.toml")) == sorted(RECORDED_STEPS)


@pytest.mark.parametrize("name", RECORDED_STEPS)
def test_committed_step_reproduces(name, capsys):
    assert predistort.main([str(RECORD / name)]) == 0
    values = figures(capsys.readouterr().out)
    for figure, recorded in RECORDED_STEPS[name].items():
        assert values[figure] == pytest.approx(recorded, rel=6e-4), figure


def test_step_corrections_differ():
    # the same simulated point corrected apart and together lands on different r
    text = (RECORD / "step2.toml").read_text()
    apart = predistort.run(parse_case(text))
    together = predistort.run(parse_case(text.replace('correction = "apart"', 'correction = "together"')))
    assert abs(apart["r_ohm"] - together["r_ohm"]) > 20.0


BASE = """
r_i = 240.0
c_o = 50e-15
tau = 1.2e-9
alpha_i = -1.57
c = 1e-12
m = 0.6
fp_target = 16.58e6
qp_target = 4.0
"""

BAD_CASES = {
    "missing key": BASE.replace("m = 0.6\n", ""),
    "unknown key": BASE + "r_source = 500.0\n",
    "garbled": BASE + "c_n1 = = 3\n",
    "positive alpha": BASE.replace("-1.57", "1.57"),
    "zero alpha": BASE.replace("-1.57", "0.0"),
    "negative r_i": BASE.replace("r_i = 240.0", "r_i = -240.0"),
    "text value": BASE.replace("c = 1e-12", "c = \"1p\""),
    "boolean value": BASE.replace("m = 0.6", "m = true"),
    "q below half": BASE.replace("qp_target = 4.0", "qp_target = 0.3"),
    "lag twice": BASE + "phase_deg = 7.0\n",
    "no lag": BASE.replace("tau = 1.2e-9\n", ""),
    "node capacitance without network": BASE + "c_n1 = 20e-15\n",
    "unknown model": BASE + "model = \"spice\"\n",
    "unknown correction": BASE + "correction = \"jointly\"\n",
    "port too slow for the stopband": BASE.replace("r_i = 240.0", "r_i = 600.0"),
    "stopband of zero": BASE + "stop_db = 0.0\n",
    "half a simulated pair": BASE + "[simulated]\nr = 7000.0\n",
    "unknown simulated key": BASE + "[simulated]\nr = 7000.0\nfp = 16e6\nq = 3.9\n",
}


@pytest.mark.parametrize("name", BAD_CASES)
def test_bad_case_fails(name, tmp_path, capsys):
    path = tmp_path / "case.toml"
    path.write_text(BAD_CASES[name])
    assert predistort.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


def test_missing_case_file_fails(tmp_path):
    completed = subprocess.run([sys.executable, "-m", "model.predistort", str(tmp_path / "absent.toml")],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "absent.toml" in completed.stderr


def test_good_base_case_parses():
    case = parse_case(BASE)
    assert case["alpha_i"] == -1.57 and case["tau"] == 1.2e-9
    with pytest.raises(CaseError):
        parse_case(BASE.replace("c_o = 50e-15", "c_o = 1.0"))


# step 2, the limit that R_i C_o sets

def test_highest_pole_frequency_gives_the_papers_input_resistance():
    # the paper takes max(m, 1/m) = 2, max(n, 1/n) = 1.25, C_o = 0.05 pF and 30 dB at 16.58 MHz, and finds 240 ohm
    f_max = equations.highest_pole_frequency(240.0, 0.05e-12, 0.5, 0.8, stop_db=30.0)
    assert f_max == pytest.approx(16.58e6, rel=0.015)
    assert equations.highest_pole_frequency(240.0, 0.05e-12, 2.0, 1.25) == pytest.approx(f_max, rel=1e-12)
    assert equations.highest_pole_frequency(480.0, 0.05e-12, 0.5, 0.8) == pytest.approx(f_max / 2, rel=1e-12)
    assert equations.highest_pole_frequency(240.0, 0.05e-12, 0.5, 0.8, stop_db=50.0) == pytest.approx(
        f_max / 10.0, rel=1e-12)


def test_highest_pole_frequency_refuses_bad_ports():
    with pytest.raises(ValueError):
        equations.highest_pole_frequency(0.0, 0.05e-12, 0.6, 1.0)
    with pytest.raises(ValueError):
        equations.highest_pole_frequency(240.0, -1e-15, 0.6, 1.0)
    assert equations.highest_pole_frequency(240.0, 0.0, 0.6, 1.0) == math.inf
