import math
import sys

import numpy as np
from scipy.optimize import brentq

from model import equations, network
from model.case import CaseError, load_case

MODELS = {"closed_form": equations.pole, "network": network.pole}


def _evaluate(model, design):
    try:
        return model(design)
    except (ArithmeticError, ValueError, np.linalg.LinAlgError):
        return None


def _nearest_root(function, start, span, points=41):
    """Root of function(x) nearest start, searched on a geometric grid."""
    grid = start * np.geomspace(1.0 / span, span, points)
    values = [function(x) for x in grid]
    brackets = []
    for index in range(points - 1):
        low, high = values[index], values[index + 1]
        if low is None or high is None or not (np.isfinite(low) and np.isfinite(high)):
            continue
        if low == 0.0:
            return grid[index]
        if low * high < 0.0:
            brackets.append((grid[index], grid[index + 1]))
    if not brackets:
        return None
    low, high = min(brackets, key=lambda pair: abs(math.log(math.sqrt(pair[0] * pair[1]) / start)))

    def safe(x):
        value = function(x)
        if value is None:
            raise ArithmeticError("model failed inside a bracket")
        return value

    return brentq(safe, low, high, xtol=1e-14 * low, rtol=1e-13, maxiter=200)


def solve_r(design, f_target, model="closed_form"):
    """R that puts f_p on f_target at the design's n."""
    pole = MODELS[model]

    def error(r):
        result = _evaluate(pole, design.with_values(r=r))
        return None if result is None else result[0] / f_target - 1.0

    start = 1.0 / (2.0 * math.pi * f_target * design.c)
    r = _nearest_root(error, start, span=10.0)
    if r is None:
        raise ValueError(f"no R gives f_p = {f_target:.6g} Hz")
    return r


def solve_n(design, q_target, model="closed_form"):
    """n that puts q_p on q_target at the design's R."""
    pole = MODELS[model]

    # 1/q_p passes smoothly through zero where q_p changes sign
    def error(n):
        result = _evaluate(pole, design.with_values(n=n))
        return None if result is None else 1.0 / result[1] - 1.0 / q_target

    n = _nearest_root(error, design.n, span=4.0, points=81)
    if n is None:
        raise ValueError(f"no n gives q_p = {q_target:.6g}")
    return n


def _loaded(design, r_source, gain_db, g_buf):
    if r_source is None:
        return design.with_values(r_load=None)
    return design.with_values(r_load=r_source + equations.input_resistor(design, gain_db, g_buf))


def predistort(design, f_target, q_target, r_source=None, gain_db=-0.1, g_buf=1.0,
               model="closed_form", iterations=100):
    """R and n that place the pole on target, with R_in from the DC gain.

    f_p is set by R and q_p by n, so the two are solved in turn until both
    hold. phi = tau/(R*C) and R_i', alpha_I' follow R and R/n on each pass.
    """
    if model not in MODELS:
        raise ValueError(f"unknown model {model!r}")
    current = _loaded(design, r_source, gain_db, g_buf)
    if model == "network":
        current = predistort(design, f_target, q_target, r_source, gain_db, g_buf,
                             "closed_form", iterations)

    for _ in range(iterations):
        r = solve_r(current, f_target, model)
        current = _loaded(current.with_values(r=r), r_source, gain_db, g_buf)
        n = solve_n(current, q_target, model)
        updated = _loaded(current.with_values(n=n), r_source, gain_db, g_buf)
        settled = abs(updated.r / current.r - 1.0) < 1e-11 and abs(updated.n / current.n - 1.0) < 1e-11
        current = updated
        if settled:
            f_p, q_p = MODELS[model](current)
            if abs(f_p / f_target - 1.0) < 1e-8 and abs(q_p / q_target - 1.0) < 1e-8:
                return current
    raise ArithmeticError("predistortion did not settle")


def _pair(model, design, name, relative_step=1e-5):
    """The model's pole at the named value scaled by 1 - step and 1 + step."""
    value = getattr(design, name)
    points = [value * (1.0 - relative_step), value * (1.0 + relative_step)]
    return points, [MODELS[model](design.with_values(**{name: point})) for point in points]


def correct_r(design, f_target, f_simulated, previous=None, model="closed_form"):
    """Extrapolate 1/R linearly in f_p from a simulation at the design's R.

    previous is an earlier (R, f_p) simulation. Without one, the slope of
    f_p against 1/R is taken from the model at the drawn point.
    """
    conductance = 1.0 / design.r
    if previous is not None:
        r_previous, f_previous = previous
        if f_previous == f_simulated:
            raise ValueError("the two simulated f_p are equal, no slope")
        slope = (f_simulated - f_previous) / (conductance - 1.0 / r_previous)
    else:
        points, poles = _pair(model, design, "r")
        slope = (poles[1][0] - poles[0][0]) / (1.0 / points[1] - 1.0 / points[0])
    corrected = conductance + (f_target - f_simulated) / slope
    if corrected <= 0.0:
        raise ValueError("extrapolated 1/R is not positive")
    return 1.0 / corrected


def correct_n(design, q_target, q_simulated, previous=None, model="closed_form"):
    """Extrapolate n linearly in q_p from a simulation at the design's n.

    previous is an earlier (n, q_p) simulation. Without one, d q_p / d n is
    taken from the model at the drawn point.
    """
    if previous is not None:
        n_previous, q_previous = previous
        if q_previous == q_simulated:
            raise ValueError("the two simulated q_p are equal, no slope")
        slope = (q_simulated - q_previous) / (design.n - n_previous)
    else:
        points, poles = _pair(model, design, "n")
        slope = (poles[1][1] - poles[0][1]) / (points[1] - points[0])
    corrected = design.n + (q_target - q_simulated) / slope
    if corrected <= 0.0:
        raise ValueError("extrapolated n is not positive")
    return corrected


def correct_rn(design, f_target, q_target, f_simulated, q_simulated, model="closed_form", relative_step=1e-5):
    """R and n moved together by the model's Jacobian at the drawn point.

    f_p depends on n as well as on R, so correcting R for f_p alone and then
    n for q_p pulls f_p off again. One Newton step on the simulated errors,
    with the model's slopes, corrects both.
    """
    columns = []
    for name in ("r", "n"):
        points, poles = _pair(model, design, name, relative_step)
        span = points[1] - points[0]
        columns.append([(poles[1][0] - poles[0][0]) / span, (poles[1][1] - poles[0][1]) / span])
    jacobian = np.array(columns).T
    if abs(np.linalg.det(jacobian)) < 1e-30 * abs(jacobian).max() ** 2:
        raise ValueError("the model's Jacobian in R and n is singular")
    step = np.linalg.solve(jacobian, [f_target - f_simulated, q_target - q_simulated])
    r, n = design.r + step[0], design.n + step[1]
    if r <= 0.0 or n <= 0.0:
        raise ValueError("the corrected R or n is not positive")
    return r, n


def run(case):
    design = equations.Design(
        r=1.0 / (2.0 * math.pi * case["fp_target"] * case["c"]), c=case["c"], m=case["m"], n=1.0,
        r_i=case["r_i"], c_o=case["c_o"] + case.get("c_z", 0.0), alpha=case["alpha_i"], tau=case.get("tau", 0.0),
        phase=math.radians(case["phase_deg"]) if "phase_deg" in case else None,
        c_x=case.get("c_x", 0.0), c_n1=case.get("c_n1", 0.0), c_nz=case.get("c_nz", 0.0))
    model = case.get("model", "closed_form")
    r_source = case.get("r_s")
    gain_db = case.get("dc_gain_db", -0.1)
    g_buf = case.get("g_buf", 1.0)
    f_target, q_target = case["fp_target"], case["qp_target"]

    result = predistort(design, f_target, q_target, r_source, gain_db, g_buf, model)

    simulated = case.get("simulated")
    joint = simulated and case.get("correction", "together") == "together" and (
        {"r", "n", "fp", "qp"} <= set(simulated)) and not ({"r_previous", "n_previous"} & set(simulated))
    if joint:
        drawn = _loaded(result.with_values(r=simulated["r"], n=simulated["n"]), r_source, gain_db, g_buf)
        r, n = correct_rn(drawn, f_target, q_target, simulated["fp"], simulated["qp"], model)
        result = _loaded(result.with_values(r=r, n=n), r_source, gain_db, g_buf)
    elif simulated:
        r, n = result.r, result.n
        if "fp" in simulated:
            drawn = _loaded(result.with_values(r=simulated["r"], n=simulated.get("n", n)),
                            r_source, gain_db, g_buf)
            previous = (simulated["r_previous"], simulated["fp_previous"]) if "r_previous" in simulated else None
            r = correct_r(drawn, f_target, simulated["fp"], previous, model)
        if "qp" in simulated:
            drawn = _loaded(result.with_values(r=simulated.get("r", r), n=simulated["n"]),
                            r_source, gain_db, g_buf)
            previous = (simulated["n_previous"], simulated["qp_previous"]) if "n_previous" in simulated else None
            n = correct_n(drawn, q_target, simulated["qp"], previous, model)
        result = _loaded(result.with_values(r=r, n=n), r_source, gain_db, g_buf)

    # step 2 of the paper's procedure, the port parasitics against (6) at the drawn n
    f_max = equations.highest_pole_frequency(case["r_i"], case["c_o"], case["m"], result.n, case.get("stop_db", 30.0))
    if f_target > f_max:
        raise ValueError(f"R_i C_o = {case['r_i'] * case['c_o'] * 1e12:.4g} ps allows f_p up to {f_max / 1e6:.4g} MHz "
                         f"for {case.get('stop_db', 30.0):g} dB of stopband, below the target")

    f_p, q_p = MODELS[model](result)
    return {
        "r_ohm": result.r,
        "n": result.n,
        "r_over_n_ohm": result.r / result.n,
        "r_times_n_ohm": result.r * result.n,
        "r_in_ohm": equations.input_resistor(result, gain_db, g_buf),
        "phi_deg": math.degrees(result.phi),
        "fp_mhz": f_p / 1e6,
        "qp": q_p,
        "fp_max_mhz": f_max / 1e6,
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m model.predistort CASE.toml", file=sys.stderr)
        return 2
    try:
        figures = run(load_case(arguments[0]))
    except CaseError as error:
        print(f"model.predistort: {error}", file=sys.stderr)
        return 1
    except (ValueError, ArithmeticError) as error:
        print(f"model.predistort: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
