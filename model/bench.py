import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import ac, noise
from measure.common import MeasureError, read_wrdata
from model import conveyor, network, servo
from model.equations import Design

ROOT = Path(__file__).resolve().parent.parent
NODES = ("in", "x", "n1", "z", "cm")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

# the lag and the port are fitted up to this multiple of 1/(2*pi*R*C)
FIT_SPAN = 3.0


class BenchError(Exception):
    pass


def source_resistance(deck):
    """The source resistor rs of a filter testbench, which loads X in series with R_in."""
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() == "rs":
            try:
                return float(words[3])
            except ValueError:
                raise BenchError(f"{deck}: source resistor value {words[3]!r} is not a plain number") from None
    raise BenchError(f"{deck}: no source resistor rs")


def error_pct(model, simulated):
    """100*abs(model - simulated)/simulated, unsigned so that a low model fails too."""
    if simulated <= 0.0:
        raise BenchError(f"simulated figure {simulated!r} is not positive")
    return 100.0 * abs(model - simulated) / simulated


def figures(text):
    """The 'name = number' lines of an ngspice log."""
    result = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                result[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line {line.strip()!r}") from None
    return result


def subcircuits(text):
    """Each subcircuit's name and the set of words in its body."""
    bodies = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL):
        bodies[match.group(1).lower()] = set(re.findall(r"[\w.#]+", match.group(2).lower()))
    return bodies


def flatten_probes(line, instances, bodies):
    """Inner nets of an extracted cell are flat, so xcore.xccii.dps becomes xcore.xccii_dps."""
    def rename(match):
        instance, path = match.group(1), match.group(2)
        body = bodies.get(instances.get(instance.lower(), ""))
        flat = path.replace(".", "_")
        if body is not None and "." in path and flat.lower() in body:
            return f"{instance}.{flat}"
        return match.group(0)

    return re.sub(r"\b(x\w+)\.([\w.]+)", rename, line, flags=re.IGNORECASE)


def assemble(deck, header, netlist):
    """The deck with signoff's header and netlist in place of its own cells.

    An included file is dropped when the netlist defines every subcircuit
    in it, and is otherwise included by its full path.
    """
    bodies = subcircuits(Path(netlist).read_text())
    defined = set(bodies)
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck}: empty deck")
    instances = {}
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cells = [word for word in words[1:] if "=" not in word]
            if cells:
                instances[words[0].lower()] = cells[-1].lower()
    body = []
    for line in lines[1:]:
        line = flatten_probes(line, instances, bodies)
        match = INCLUDE.match(line)
        if match:
            path = ROOT / match.group(1)
            if not path.is_file():
                raise BenchError(f"{deck}: included file {match.group(1)} is missing")
            names = {name.lower() for name in SUBCKT.findall(path.read_text())}
            if names and names <= defined:
                continue
            line = f".include {path}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def simulate(name, deck, environment):
    """Runs one deck in its own folder under the run folder, returning the folder and its log."""
    folder = Path(environment["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(assemble(ROOT / deck, environment["SIGNOFF_HEADER"],
                                            environment["SIGNOFF_NETLIST"]))
    completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if completed.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {completed.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({first}), see {folder / 'run.log'}")
    return folder, log


def admittances(folder):
    """Frequencies and the 5 x 5 admittance matrices of the network's nodes.

    Column j holds the currents into every node when node j alone is
    driven, and a source's branch current flows into its plus node, so the
    current into the network is its negative.
    """
    frequency = None
    columns = []
    for node in NODES:
        names = tuple(f"v{other}#branch" for other in NODES)
        data = read_wrdata(folder / f"network_{node}.txt", real=("frequency",), complex_=names, minimum_points=20)
        if frequency is None:
            frequency = data["frequency"]
        elif not np.array_equal(frequency, data["frequency"]):
            raise BenchError(f"network_{node}.txt has another sweep")
        columns.append(np.stack([-data[name] for name in names], axis=1))
    return frequency, np.stack(columns, axis=2)


def passives(frequency, matrix, f_low=1e6):
    """R, n, C, m and R_in of the drawn network, and the admittance to ground of each node."""
    low = np.array([[conveyor.at(frequency, matrix[:, i, j], f_low) for j in range(5)] for i in range(5)])
    index = {node: number for number, node in enumerate(NODES)}
    omega = 2.0 * math.pi * f_low

    def between(first, second):
        return -low[index[first], index[second]]

    branches = {
        "1/(R/n)": between("n1", "cm").real,
        "1/(R*n)": between("n1", "z").real,
        "1/R_in": between("in", "x").real,
        "C/m": between("x", "n1").imag / omega,
        "C*m": between("z", "cm").imag / omega,
    }
    for name, value in branches.items():
        if not (math.isfinite(value) and value > 0.0):
            raise BenchError(f"network branch {name} = {value!r} is not positive")
    r_over_n, r_times_n = 1.0 / branches["1/(R/n)"], 1.0 / branches["1/(R*n)"]
    c_over_m, c_times_m = branches["C/m"], branches["C*m"]
    return {
        "r": math.sqrt(r_over_n * r_times_n),
        "n": math.sqrt(r_times_n / r_over_n),
        "c": math.sqrt(c_over_m * c_times_m),
        "m": math.sqrt(c_times_m / c_over_m),
        "r_in": 1.0 / branches["1/R_in"],
    }


def ground(frequency, matrix, node, f_at):
    """Conductance and capacitance from a node to ground at f_at."""
    row = NODES.index(node)
    value = sum(conveyor.at(frequency, matrix[:, row, j], f_at) for j in range(5))
    return value.real, value.imag / (2.0 * math.pi * f_at)


def model_pole(drawn, r_source, core_frequency, alpha, zx, yz, net_frequency, matrix, servo_frequency, servo_yz):
    """The network's pole from this corner's drawn network, conveyor and servo.

    The node admittances depend on frequency (the buffer's input turns
    negative in real part), so they are read at the model's own f_p, found
    by a few passes from 1/(2*pi*R*C). The servo's admittance at Z adds to
    the conveyor's output.
    """
    f_max = FIT_SPAN / (2.0 * math.pi * drawn["r"] * drawn["c"])
    alpha_dc, tau, tau_pole, residue = conveyor.fit_lag(core_frequency, alpha, f_max)
    r_i, l_i = conveyor.fit_port(core_frequency, zx, f_max)
    f_estimate = 1.0 / (2.0 * math.pi * drawn["r"] * drawn["c"])
    for _ in range(6):
        g_x, c_x = ground(net_frequency, matrix, "x", f_estimate)
        g_n1, c_n1 = ground(net_frequency, matrix, "n1", f_estimate)
        g_z, c_z = ground(net_frequency, matrix, "z", f_estimate)
        c_nz = -conveyor.at(net_frequency, matrix[:, NODES.index("n1"), NODES.index("z")], f_estimate).imag / (
            2.0 * math.pi * f_estimate)
        output = conveyor.at(core_frequency, yz, f_estimate) + conveyor.at(servo_frequency, servo_yz, f_estimate)
        design = Design(
            r=drawn["r"], c=drawn["c"], m=drawn["m"], n=drawn["n"], r_i=r_i, l_i=l_i,
            c_o=output.imag / (2.0 * math.pi * f_estimate) + c_z, g_o=output.real + g_z,
            alpha=alpha_dc, tau=tau, tau_pole=tau_pole, r_load=r_source + drawn["r_in"],
            c_x=c_x, g_x=g_x, c_n1=c_n1, g_n1=g_n1, c_nz=c_nz)
        f_p, q_p = network.pole(design)
        settled = abs(f_p / f_estimate - 1.0) < 1e-4
        f_estimate = f_p
        if settled:
            break
    else:
        raise BenchError("the model's f_p did not settle against the node admittances")
    return design, f_p, q_p, residue


def servo_corner(transimpedance, folder, log):
    """The servo's transconductances, its capacitor and the high-pass corner they give.

    Z's current reaches OUT through the filter's transimpedance, about R/n
    times the buffer's gain, so the loop closes at that times K, with
    K = -Gm_out Gm_in/C_int.
    """
    printed = figures(log)
    if "c_int_pf" not in printed:
        raise BenchError("the servo load testbench printed no c_int_pf")
    sweep = read_wrdata(folder / "servo_gm.txt", real=("frequency",), complex_=("vint", "iz"), minimum_points=20)
    gm_out, gm_in_over_c = servo.transconductances(sweep["frequency"], sweep["vint"], sweep["iz"])
    c_int = printed["c_int_pf"] * 1e-12
    corner, phase = servo.highpass_corner(transimpedance, -gm_out * gm_in_over_c)
    return {"gm_out": gm_out, "gm_in": gm_in_over_c * c_int, "c_int": c_int, "f_hp": corner, "phase": phase}


def measure(environment):
    network_folder, _ = simulate("network", "benches/network.sp", environment)
    net_frequency, matrix = admittances(network_folder)
    drawn = passives(net_frequency, matrix)

    core_folder, core_log = simulate("core", "benches/core.sp", environment)
    printed = figures(core_log)
    for name in ("alpha_i", "ri_ohm", "tau_ns", "co_ff"):
        if name not in printed:
            raise BenchError(f"the core testbench printed no {name}")
    core = read_wrdata(core_folder / "core_ac.txt", real=("frequency",), complex_=("alpha", "zx"), minimum_points=20)
    output = read_wrdata(core_folder / "core_z.txt", real=("frequency",), complex_=("yz",), minimum_points=20)
    if not np.array_equal(core["frequency"], output["frequency"]):
        raise BenchError("the core testbench's two sweeps differ")

    servo_folder, servo_log = simulate("servo_load", "benches/servo_load.sp", environment)
    load = read_wrdata(servo_folder / "servo_z.txt", real=("frequency",), complex_=("yz",), minimum_points=20)
    plant_folder, _ = simulate("servo_plant", "benches/servo_plant.sp", environment)
    plant = read_wrdata(plant_folder / "servo_plant.txt", real=("frequency",), complex_=("zt",), minimum_points=20)
    transimpedance = conveyor.at(plant["frequency"], plant["zt"], servo.READ_AT).real
    loop = servo_corner(transimpedance, servo_folder, servo_log)

    r_source = source_resistance(ROOT / "benches" / "ac.sp")
    design, f_model, q_model, residue = model_pole(drawn, r_source, core["frequency"], core["alpha"], core["zx"],
                                                   output["yz"], net_frequency, matrix, load["frequency"], load["yz"])
    servo_load = conveyor.at(load["frequency"], load["yz"], f_model)

    filter_folder, _ = simulate("ac", "benches/ac.sp", environment)
    simulated = ac.measure(filter_folder, None)
    f_sim, q_sim = simulated["fp_mhz"] * 1e6, simulated["qp"]

    noise_folder, _ = simulate("noise", "benches/noise.sp", environment)
    output_noise = noise.measure(noise_folder, None)

    _, highpass_log = simulate("servo", "benches/servo.sp", environment)
    highpass = figures(highpass_log)
    for name in ("f_hp_khz", "servo_phase_deg"):
        if name not in highpass:
            raise BenchError(f"the servo testbench printed no {name}")

    return {
        "fp_err_pct": error_pct(f_model, f_sim),
        "qp_err_pct": error_pct(q_model, q_sim),
        "model_fp_mhz": f_model / 1e6,
        "model_qp": q_model,
        "sim_fp_mhz": f_sim / 1e6,
        "sim_qp": q_sim,
        "ri_ohm": design.r_i,
        "li_nh": design.l_i * 1e9,
        "co_ff": design.c_o * 1e15,
        "go_us": design.g_o * 1e6,
        "tau_ns": printed["tau_ns"],
        "delay_ns": design.tau * 1e9,
        "pole_ns": design.tau_pole * 1e9,
        "lag_residue": residue,
        "alpha_i": design.alpha,
        "r_kohm": design.r / 1e3,
        "n": design.n,
        "c_pf": design.c * 1e12,
        "m": design.m,
        "rin_kohm": drawn["r_in"] / 1e3,
        "rs_ohm": r_source,
        "cx_ff": design.c_x * 1e15,
        "cn1_ff": design.c_n1 * 1e15,
        "gn1_us": design.g_n1 * 1e6,
        "cnz_ff": design.c_nz * 1e15,
        "servo_gz_us": servo_load.real * 1e6,
        "servo_cz_ff": servo_load.imag / (2.0 * math.pi * f_model) * 1e15,
        "servo_gmout_us": loop["gm_out"] * 1e6,
        "servo_gmin_us": loop["gm_in"] * 1e6,
        "servo_cint_pf": loop["c_int"] * 1e12,
        "servo_zt_kohm": transimpedance / 1e3,
        "model_fhp_khz": loop["f_hp"] / 1e3,
        "sim_fhp_khz": highpass["f_hp_khz"],
        "fhp_err_pct": error_pct(loop["f_hp"] / 1e3, highpass["f_hp_khz"]),
        "model_servo_phase_deg": loop["phase"],
        "sim_servo_phase_deg": highpass["servo_phase_deg"],
        "noise_uvrms": output_noise["noise_uvrms"],
        "noise_1mhz_nv": output_noise["noise_1mhz_nv"],
        "noise_fp_nv": output_noise["noise_fp_nv"],
        "input_1mhz_nv": output_noise["input_1mhz_nv"],
        "dynamic_range_db": output_noise["dynamic_range_db"],
    }


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"model.bench: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        results = measure(os.environ)
        for name, value in results.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except (BenchError, MeasureError, ValueError, ArithmeticError, OSError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
