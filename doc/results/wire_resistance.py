import argparse
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from runs import ROOT, RecordError, commit, read_runs, simulate

SOURCES = {"boxkey": "signoff/boxkey.toml", "core": "signoff/core.toml"}
CORNERS = ["tt", "slow_hot_low_r"]
CORE_CORNERS = ["tt"]
FILTER = [("fp_mhz", "f_p (MHz)", "{:.3f}"), ("qp", "q_p", "{:.4f}")]
CONVEYOR = [("ri_ohm", "R_i (ohm)", "{:.2f}"), ("alpha_i", "alpha_I", "{:.4f}"), ("tau_ns", "tau (ns)", "{:.4f}"),
            ("idd_ua", "core supply (uA)", "{:.1f}")]
LIMIT_PCT = 1.0
COPY_SOURCES = {"xccii_dns": ("xndiode", "VSS"), "xccii_zps": ("xncopy", "VSS"),
                "xccii_dps": ("xpdiode", "VDD"), "xccii_zns": ("xpcopy", "VDD")}
MIRROR_DRAINS = {"xmirror_nic": "nmos input", "xmirror_noc": "nmos output",
                 "xmirror_pic": "pmos input", "xmirror_poc": "pmos output"}


def scratch_configs(folder):
    """Copies of the sign-off configurations with Magic's wire resistance switched on."""
    written = {}
    for name, source in SOURCES.items():
        text = (ROOT / source).read_text()
        if text.count('parasitics = "c"\n') != 1:
            raise RecordError(f"{source}: expected exactly one line parasitics = \"c\"")
        path = Path(folder) / f"{name}.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text.replace('parasitics = "c"\n', 'parasitics = "rc"\n'))
        written[name] = str(path)
    return written


def figures(out, bench, corners, names):
    found = {}
    for run in read_runs(out, bench, corners, names):
        if run.seed is not None or run.corner in found:
            raise RecordError(f"{run.folder}: a mismatch sample or a second run at {run.corner}")
        found[run.corner] = run.figures
    if set(found) != set(corners):
        raise RecordError(f"{out}: runs missing at {sorted(set(corners) - set(found))}")
    return found


def change(c_only, with_r):
    return 100 * (with_r / c_only - 1)


def table(rows, corners, c_only, with_r):
    lines = ["| Figure | Corner | C only | With wire resistance | Change (%) |", "|---|---|---|---|---|"]
    for name, label, style in rows:
        for corner in corners:
            a, b = c_only[corner][name], with_r[corner][name]
            lines.append(f"| {label} | {corner} | {style.format(a)} | {style.format(b)} | {change(a, b):+.2f} |")
    return lines


# series wire read from the extracted netlist

def net_of(node):
    return node.split("__")[0]


class Netlist:
    """Wire resistors and device pins of Magic's flat netlist with wire resistance."""

    def __init__(self, path):
        if not path.is_file():
            raise RecordError(f"{path}: missing")
        self.wires = defaultdict(list)
        self.mos, self.resistors = [], []
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue

            # signoff holds floating resistor bodies to ground through 1e15 ohm, which is no wire
            if words[0][0] in "Rr" and len(words) >= 4:
                a, b, value = words[1], words[2], float(words[3])
                if value > 1e9:
                    continue
                if net_of(a) != net_of(b):
                    raise RecordError(f"{path}: {words[0]} joins {a} and {b}")
                self.wires[net_of(a)].append((a, b, value))
            elif words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_hv_"):
                self.mos.append(dict(zip(("d", "g", "s", "b"), words[1:5]), kind=words[5]))
            elif words[0][0] in "Xx" and len(words) > 4 and words[4] == "rppd":
                self.resistors.append(words[1:3])
        if not self.wires:
            raise RecordError(f"{path}: no wire resistors, so it is not an extraction with wire resistance")

    def between(self, pins, ends):
        """Mean drop at the pins, per ampere, with the current shared equally by the pins and the ends joined.

        A pin listed twice (a source strip shared by two fingers) carries twice the share.
        """
        nets = {net_of(node) for node in list(pins) + list(ends)}
        if len(nets) != 1 or not pins or not ends:
            raise RecordError(f"cannot measure between {sorted(set(pins))} and {sorted(set(ends))}")
        index = {node: 0 for node in ends}
        size = 1
        for node in pins:
            if node not in index:
                index[node] = size
                size += 1
        edges = self.wires.get(nets.pop(), [])
        for a, b, _ in edges:
            for node in (a, b):
                if node not in index:
                    index[node] = size
                    size += 1
        conductance = np.zeros((size, size))
        for a, b, value in edges:
            i, j = index[a], index[b]
            if i == j:
                continue
            g = 1.0 / max(value, 1e-6)
            conductance[i, i] += g
            conductance[j, j] += g
            conductance[i, j] -= g
            conductance[j, i] -= g

        # the joined ends at 0 V
        current = np.zeros(size)
        for node in pins:
            current[index[node]] += 1.0 / len(pins)
        try:
            voltage = np.linalg.solve(conductance[1:, 1:], current[1:])
        except np.linalg.LinAlgError:
            raise RecordError(f"{sorted(set(pins))} and {sorted(set(ends))} are not joined by wire") from None
        voltage = np.concatenate(([0.0], voltage))
        return float(sum(voltage[index[node]] for node in pins) / len(pins))

    def channel_pins(self, net, kind=None):
        return [device[pin] for device in self.mos if kind is None or device["kind"] == kind
                for pin in ("d", "s") if net_of(device[pin]) == net]

    def resistor_pins(self, net):
        return [(pin, other) for pins in self.resistors for pin, other in (pins, pins[::-1]) if net_of(pin) == net]


def series_wire(path):
    """(path, ohm) for the X node and every degeneration path."""
    netlist = Netlist(path)
    rows = [("X port to the xnx and xpx sources", netlist.between(netlist.channel_pins("X"), ["X"])),
            ("X port to the xnx sources", netlist.between(netlist.channel_pins("X", "sg13_hv_nmos"), ["X"])),
            ("X port to the xpx sources", netlist.between(netlist.channel_pins("X", "sg13_hv_pmos"), ["X"]))]

    for net, (device, supply) in COPY_SOURCES.items():
        pins = netlist.resistor_pins(net)
        if len(pins) != 1:
            raise RecordError(f"{path}: {net} reaches {len(pins)} resistors")
        near, far = pins[0]
        total = netlist.between(netlist.channel_pins(net), [near]) + netlist.between([far], [supply])
        rows.append((f"{device} source to its resistor and on to {supply}", total))

    mirror = defaultdict(list)
    for near, far in (pins for pins in netlist.resistors):
        for unit, supply in ((near, far), (far, near)):
            if net_of(supply) not in ("VDD", "VSS") or net_of(unit) in ("VDD", "VSS"):
                continue
            drains = {net_of(device["d" if net_of(device["s"]) == net_of(unit) else "s"])
                      for device in netlist.mos if net_of(unit) in (net_of(device["s"]), net_of(device["d"]))}
            names = [MIRROR_DRAINS[drain] for drain in drains if drain in MIRROR_DRAINS]
            if len(names) != 1:
                continue
            mirror[names[0]].append(netlist.between(netlist.channel_pins(net_of(unit)), [unit])
                                    + netlist.between([supply], [net_of(supply)]))
    for name in MIRROR_DRAINS.values():
        if not mirror[name]:
            raise RecordError(f"{path}: no {name} unit of the gain mirror found")
        rows.append((f"gain mirror {name} units, mean of {len(mirror[name])}",
                     sum(mirror[name]) / len(mirror[name])))
    for half in ("nmos", "pmos"):
        difference = (sum(mirror[f"{half} output"]) / len(mirror[f"{half} output"])
                      - sum(mirror[f"{half} input"]) / len(mirror[f"{half} input"]))
        rows.append((f"gain mirror {half} output less input", difference))
    return rows


def main(arguments=None):
    options = argparse.ArgumentParser(description="f_p, q_p and R_i with and without Magic's wire resistance")
    options.add_argument("--out", required=True, help="run folder, outside the repository")
    options.add_argument("--jobs", type=int, default=2)
    options.add_argument("--record", default="doc/results/wire_resistance.md")
    options = options.parse_args(arguments)

    out = Path(options.out).resolve()
    if out == ROOT or ROOT in out.parents:
        print(f"wire_resistance: {out} lies inside the repository; give a run folder outside it", file=sys.stderr)
        return 1

    commands = []
    try:
        source = commit()
        configs = scratch_configs(out / "config")
        runs = {}
        for label, boxkey, core in (("c", SOURCES["boxkey"], SOURCES["core"]),
                                    ("rc", configs["boxkey"], configs["core"])):
            folder = out / label
            simulate(boxkey, ["ac"], folder / "filter", CORNERS, options.jobs)
            simulate(core, ["core"], folder / "core", CORE_CORNERS, options.jobs)
            commands += [f"signoff sim {boxkey} ac --corner {','.join(CORNERS)} --samples 0 -j {options.jobs} "
                         f"--out {folder}/filter",
                         f"signoff sim {core} core --corner {','.join(CORE_CORNERS)} --samples 0 -j {options.jobs} "
                         f"--out {folder}/core"]
            runs[label] = (figures(folder / "filter", "ac", CORNERS, [name for name, _, _ in FILTER]),
                           figures(folder / "core", "core", CORE_CORNERS, [name for name, _, _ in CONVEYOR]))
        wire = series_wire(out / "rc" / "core" / "netlists" / "core.spice")
    except RecordError as error:
        print(f"wire_resistance: {error}", file=sys.stderr)
        return 1

    (filter_c, core_c), (filter_rc, core_rc) = runs["c"], runs["rc"]
    worst = max(abs(change(filter_c[corner][name], filter_rc[corner][name]))
                for corner in CORNERS for name in ("fp_mhz", "qp"))
    verdict = "within" if worst <= LIMIT_PCT else "outside"
    text = [
        "Wire resistance of the drawn core",
        "=================================",
        "",
        "The sign-off extraction of the core is C-only. This record simulates the same layout once more with "
        "Magic's wire resistance, so that the wiring left out of the sign-off is shown to be negligible. "
        f"Generated by doc/results/wire_resistance.py (make wire-resistance) at commit {source}, "
        f"in the run folder {out}, with these commands:",
        "",
        *[f"    {command}" for command in commands],
        "",
        f"The configurations under {out}/config are scratch copies of {SOURCES['boxkey']} and {SOURCES['core']} "
        'with parasitics = "rc" for the core. Both halves of the record come from the same run folder and the '
        "same drawn core. Every other block is simulated from its schematic in both, and neither has mismatch.",
        "",
        "Filter",
        "------",
        "",
        *table(FILTER, CORNERS, filter_c, filter_rc),
        "",
        f"The largest change in f_p or q_p is {worst:.2f} %, {verdict} the {LIMIT_PCT:g} % that the layout is held to.",
        "",
        "Conveyor",
        "--------",
        "",
        "From the core testbench on signoff/core.toml and its copy.",
        "",
        *table(CONVEYOR, CORE_CORNERS, core_c, core_rc),
        "",
        "Series wire",
        "-----------",
        "",
        "Read from the extracted netlist with wire resistance. Each figure is the mean drop at the device pins "
        "on a net, per ampere shared equally by those pins, against the resistor or port at the other end. "
        "A degeneration path counts both legs, source to resistor and resistor to the supply port. A mean "
        "difference of 1 ohm between a mirror's input and output units moves its ratio by about 0.013 %.",
        "",
        "| Path | Wire (ohm) |",
        "|---|---|",
        *[f"| {name} | {value:.2f} |" for name, value in wire],
        "",
    ]
    (ROOT / options.record).write_text("\n".join(text))
    print(f"wire_resistance: wrote {options.record}, largest change {worst:.2f} %")
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())
