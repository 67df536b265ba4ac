import argparse
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

from runs import ROOT, RecordError, commit, read_runs, simulate

BOXKEY = "signoff/boxkey.toml"
CORE = "signoff/core.toml"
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
HEADER = re.compile(r"^\s*(\[\[?)\s*([A-Za-z_][\w.-]*)\s*\]\]?\s*(#.*)?$")
PARASITICS = re.compile(r'^(\s*parasitics\s*=\s*)"(\w*)"(.*)$')
C_ONLY = 'parasitics = "c"\n'


# scratch configurations

def load(text, source):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{source}: {error}") from None


def drawn_blocks(text, source):
    """{block: line number of its parasitics = "c"} for every [[cell]] entry with a layout."""
    parsed = load(text, source)
    library = parsed.get("library", {})
    if "layout" in library or "parasitics" in library:
        raise RecordError(f"{source}: layout or parasitics under [library], where no block can be switched alone")
    entries = parsed.get("cell", [])

    sections, current = [], None
    for number, line in enumerate(text.splitlines()):
        header = HEADER.match(line)
        if header:
            current = [] if (header.group(1), header.group(2)) == ("[[", "cell") else None
            if current is not None:
                sections.append(current)
        elif current is not None and PARASITICS.match(line):
            current.append(number)
    if len(sections) != len(entries):
        raise RecordError(f"{source}: {len(sections)} [[cell]] headers for {len(entries)} entries")

    blocks = {}
    for entry, lines in zip(entries, sections):
        name = entry.get("name")
        if not entry.get("layout"):
            continue
        if not name or name in blocks:
            raise RecordError(f"{source}: a drawn [[cell]] entry without a name of its own")
        if entry.get("parasitics") != "c" or len(lines) != 1:
            raise RecordError(f'{source}: the drawn block {name} needs exactly one line parasitics = "c"')
        blocks[name] = lines[0]
    if not blocks:
        raise RecordError(f"{source}: no [[cell]] entry has a layout")
    return blocks


def switched(text, source, names):
    """The configuration with Magic's wire resistance for the blocks in names, checked by reading it back."""
    blocks = drawn_blocks(text, source)
    unknown = set(names) - set(blocks)
    if unknown:
        raise RecordError(f"{source}: {', '.join(sorted(unknown))} not drawn")
    lines = text.splitlines(keepends=True)
    for name in names:
        number = blocks[name]
        lines[number] = PARASITICS.sub(r'\1"rc"\3', lines[number])
    result = "".join(lines)

    for entry in load(result, source).get("cell", []):
        if entry.get("layout") and entry["parasitics"] != ("rc" if entry["name"] in names else "c"):
            raise RecordError(f"{source}: {entry['name']} not switched as meant")
    return result


def core_config(text, source):
    if text.count(C_ONLY) != 1:
        raise RecordError(f'{source}: expected exactly one line parasitics = "c"')
    return text.replace(C_ONLY, 'parasitics = "rc"\n')


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


# figures of a run folder

def figures(out, bench, corners, names):
    found = {}
    for run in read_runs(out, bench, corners, names):
        if run.seed is not None or run.corner in found:
            raise RecordError(f"{run.folder}: a mismatch sample or a second run at {run.corner}")
        found[run.corner] = run.figures
    if set(found) != set(corners):
        raise RecordError(f"{out}: runs missing at {sorted(set(corners) - set(found))}")
    return found


def wire_count(path):
    """Wire resistors in an extracted netlist, leaving out the 1e15 ohm ties of floating resistor bodies."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    count = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Rr" and len(words) >= 4:
            try:
                value = float(words[3])
            except ValueError:
                raise RecordError(f"{path}: resistor {words[0]} has no plain value") from None
            count += value <= 1e9
    return count


def check_wiring(out, blocks, names):
    """Every drawn block's netlist carries wire resistors if and only if it was switched."""
    for block in blocks:
        count = wire_count(Path(out) / "netlists" / f"{block}.spice")
        if block in names and not count:
            raise RecordError(f"{out}: {block} was switched to rc, yet its netlist has no wire resistors")
        if block not in names and count:
            raise RecordError(f"{out}: {block} was left C-only, yet its netlist has {count} wire resistors")


def change(c_only, with_r):
    return 100 * (with_r / c_only - 1)


def table(rows, corners, c_only, with_r):
    lines = ["| Figure | Corner | C only | With wire resistance | Change (%) |", "|---|---|---|---|---|"]
    for name, label, style in rows:
        for corner in corners:
            a, b = c_only[corner][name], with_r[corner][name]
            lines.append(f"| {label} | {corner} | {style.format(a)} | {style.format(b)} | {change(a, b):+.2f} |")
    return lines


def alone_table(corners, c_only, alone):
    """A row per block and corner, with the change of f_p and q_p when that block alone has wire resistance."""
    lines = ["| Block | Corner | f_p change (%) | q_p change (%) |", "|---|---|---|---|"]
    for block, with_r in alone.items():
        for corner in corners:
            moves = [change(c_only[corner][name], with_r[corner][name]) for name in ("fp_mhz", "qp")]
            lines.append(f"| {block} | {corner} | {moves[0]:+.2f} | {moves[1]:+.2f} |")
    return lines


def largest(corners, c_only, with_r):
    return max(abs(change(c_only[corner][name], with_r[corner][name]))
               for corner in corners for name in ("fp_mhz", "qp"))


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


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


def run(config, bench, folder, corners, names, jobs, commands):
    simulate(config, [bench], folder, corners, jobs)
    commands.append(f"signoff sim {config} {bench} --corner {','.join(corners)} --samples 0 -j {jobs} --out {folder}")
    return figures(folder, bench, corners, names)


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

    filter_names = [name for name, _, _ in FILTER]
    conveyor_names = [name for name, _, _ in CONVEYOR]
    commands = []
    try:
        source = commit()
        text = (ROOT / BOXKEY).read_text()
        blocks = list(drawn_blocks(text, BOXKEY))
        schematics = [name for name in load(text, BOXKEY).get("library", {}).get("cells", []) if name not in blocks]
        boxkey_rc = write(out / "config" / "boxkey.toml", switched(text, BOXKEY, blocks))
        core_rc = write(out / "config" / "core.toml", core_config((ROOT / CORE).read_text(), CORE))

        # every drawn block at once, and the core testbench
        filter_c = run(BOXKEY, "ac", out / "c" / "filter", CORNERS, filter_names, options.jobs, commands)
        check_wiring(out / "c" / "filter", blocks, [])
        conveyor_c = run(CORE, "core", out / "c" / "core", CORE_CORNERS, conveyor_names, options.jobs, commands)
        check_wiring(out / "c" / "core", ["core"], [])
        filter_rc = run(boxkey_rc, "ac", out / "rc" / "filter", CORNERS, filter_names, options.jobs, commands)
        check_wiring(out / "rc" / "filter", blocks, blocks)
        conveyor_rc = run(core_rc, "core", out / "rc" / "core", CORE_CORNERS, conveyor_names, options.jobs, commands)
        check_wiring(out / "rc" / "core", ["core"], ["core"])

        # each block alone, which a lone drawn block has already had
        alone = {}
        for block in blocks:
            if len(blocks) == 1:
                alone[block] = filter_rc
                continue
            config = write(out / "config" / f"boxkey_{block}.toml", switched(text, BOXKEY, [block]))
            folder = out / "alone" / block
            alone[block] = run(config, "ac", folder, CORNERS, filter_names, options.jobs, commands)
            check_wiring(folder, blocks, [block])

        wire = series_wire(out / "rc" / "core" / "netlists" / "core.spice")
    except RecordError as error:
        print(f"wire_resistance: {error}", file=sys.stderr)
        return 1

    worst = largest(CORNERS, filter_c, filter_rc)
    verdict = "within" if worst <= LIMIT_PCT else "outside"
    others = (f" The {listed(schematics)} {'is' if len(schematics) == 1 else 'are'} simulated from "
              f"{'its schematic' if len(schematics) == 1 else 'their schematics'} in every run." if schematics else "")
    text = [
        "Wire resistance of the drawn blocks",
        "===================================",
        "",
        f"The sign-off extraction of every drawn block ({listed(blocks)}) is C-only. This record simulates the same "
        "layouts once more with Magic's wire resistance, so that the wiring left out of the sign-off is shown to be "
        f"negligible.{others} Generated by doc/results/wire_resistance.py (make wire-resistance) at commit {source}, "
        f"in the run folder {out}, with these commands:",
        "",
        *[f"    {command}" for command in commands],
        "",
        f"The configurations under {out}/config are scratch copies of {BOXKEY} and {CORE} in which "
        'parasitics = "c" is changed to "rc" for the blocks switched. The drawn blocks are those of the [[cell]] '
        f"entries of {BOXKEY} with a layout. The netlists of every run were read back to confirm that the blocks "
        "switched carry wire resistors and the others carry none. All runs come from the same run folder and the "
        "same layouts, and none has mismatch.",
        "",
        "Filter",
        "------",
        "",
        "Every drawn block with wire resistance, against every drawn block C-only.",
        "",
        *table(FILTER, CORNERS, filter_c, filter_rc),
        "",
        f"The largest change in f_p or q_p is {worst:.2f} %, {verdict} the {LIMIT_PCT:g} % that the layout is held to.",
        "",
        "Each block alone",
        "----------------",
        "",
        "One block with wire resistance and the others C-only, against the same C-only run. The changes of the "
        "blocks alone need not add up to the change of all of them together.",
        "",
        *alone_table(CORNERS, filter_c, alone),
        "",
        "Conveyor",
        "--------",
        "",
        f"From the core testbench on {CORE} and its copy, with wire resistance in the core.",
        "",
        *table(CONVEYOR, CORE_CORNERS, conveyor_c, conveyor_rc),
        "",
        "Series wire",
        "-----------",
        "",
        "Read from the core's extracted netlist with wire resistance. Each figure is the mean drop at the device pins "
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
