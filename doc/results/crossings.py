import argparse
import re
import subprocess
import sys

from runs import ROOT, RecordError, commit, rows_table

CONFIG = "doc/results/crossings.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "slow_hot_low_r",
           "fast_hot_low_v", "sf", "fs", "fast_cold_high_r", "slow_cold_high_v", "fast_hot_low_r"]
BENCHES = ["ac", "tran", "step", "offset", "startup", "core", "bias", "buffer", "servo", "psrr"]
CORE_FIGURES = ["iq_ua", "ri_ohm", "ri_ratio", "alpha_i", "tau_ns", "phase_deg", "co_ff"]
BUFFER_FIGURES = ["vos_mv", "gain_db", "hd3_dbc", "cin_ff"]
MARGIN_TARGET_MV = 50.0
RI_RATIO_SPREAD = 0.10
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


# the margin bench probes devices by name, so it runs on the schematic
def simulate(benches, out, jobs, schematic=False):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    print("+", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim exits 1 when a row is missed, which the record keeps. A run that
    # failed leaves a line naming its error, and its figures are then missing below.
    failed = [line for line in result.stdout.splitlines() if "exited with" in line or "Error" in line]
    if result.returncode not in (0, 1) or failed:
        raise RecordError(f"signoff sim exited with {result.returncode}:\n" + "\n".join(failed) + result.stderr)
    return result.stdout


def printed(out, bench, corner):
    """The 'name = number' lines of one run's log."""
    log = out / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def pick(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{where}: {', '.join(missing)} not printed")
    return [figures[name] for name in names]


def values_table(out):
    """Each row's figure at each corner, from values.csv."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise RecordError(f"{path}: unexpected header")
    values, rows = {}, []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) < 3:
            raise RecordError(f"{path}:{number}: too few fields")
        row, where, value = fields[:3]
        if row not in rows:
            rows.append(row)
        values[row, where] = value
    table = ["| Row | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for row in rows:
        table.append(f"| {row} | " + " | ".join(values.get((row, corner), "") for corner in CORNERS) + " |")
    return table


def margin_table(out):
    devices, minimum = None, {}
    for corner in CORNERS:
        figures = printed(out, "margin", corner)
        margins = {name[:-3]: value for name, value in figures.items() if name.endswith("_mv")}
        if not margins:
            raise RecordError(f"margin at {corner}: no device margins printed")
        if devices is None:
            devices = list(margins)
        elif set(devices) != set(margins):
            raise RecordError(f"margin at {corner}: the device list differs from {CORNERS[0]}")
        minimum[corner] = margins
    lines = ["| Device | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for device in devices:
        cells = []
        for corner in CORNERS:
            value = minimum[corner][device]
            cells.append(f"**{value:.0f}**" if value < MARGIN_TARGET_MV else f"{value:.0f}")
        lines.append(f"| {device} | " + " | ".join(cells) + " |")
    worst = min((minimum[corner][device], device, corner) for corner in CORNERS for device in devices)
    return lines, worst


def core_table(out):
    values = {corner: pick(printed(out, "core", corner), CORE_FIGURES, f"core at {corner}") for corner in CORNERS}
    reference = values["tt"][CORE_FIGURES.index("ri_ratio")]
    lines = ["| Corner | " + " | ".join(CORE_FIGURES) + " | ri_ratio against tt |",
             "|---" * (len(CORE_FIGURES) + 2) + "|"]
    misses = []
    for corner in CORNERS:
        change = values[corner][CORE_FIGURES.index("ri_ratio")] / reference - 1.0
        flag = "" if abs(change) <= RI_RATIO_SPREAD else " (outside 10 %)"
        if flag:
            misses.append(f"{corner} {100 * change:+.1f} %")
        lines.append(f"| {corner} | " + " | ".join(f"{value:.4g}" for value in values[corner])
                     + f" | {100 * change:+.1f} %{flag} |")
    return lines, misses


def buffer_table(out):
    lines = ["| Corner | " + " | ".join(BUFFER_FIGURES) + " |", "|---" * (len(BUFFER_FIGURES) + 1) + "|"]
    for corner in CORNERS:
        values = pick(printed(out, "buffer", corner), BUFFER_FIGURES, f"buffer at {corner}")
        lines.append(f"| {corner} | " + " | ".join(f"{value:.3g}" for value in values) + " |")
    return lines


def main(arguments=None):
    options = argparse.ArgumentParser(description="every bench at every corner and crossing, into a record")
    options.add_argument("--out", default="build/crossings")
    options.add_argument("--jobs", type=int, default=4)
    options.add_argument("--record", default="doc/results/crossings.md")
    options = options.parse_args(arguments)
    out = ROOT / options.out

    try:
        source = commit()
        simulate(BENCHES, out / "filter", options.jobs)
        simulate(["margin"], out / "margin", options.jobs, schematic=True)
        rows = rows_table(out / "filter")
        per_corner = values_table(out / "filter")
        margins, worst = margin_table(out / "margin")
        core, ri_misses = core_table(out / "filter")
        buffer = buffer_table(out / "filter")
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    text = [
        "Corners and crossings",
        "=====================",
        "",
        f"Generated by doc/results/crossings.py from doc/results/crossings.toml at commit {source}. "
        "Every bench ran once at each corner and crossing with no mismatch. The filter benches used every "
        "drawn block's C-only extraction, as signoff/boxkey.toml configures it. The margin bench probes devices "
        "by name and ran on the schematic.",
        "",
        "Rows of the specification",
        "-------------------------",
        "",
        *rows,
        "",
        "signoff sim applies every row at every corner that it is given, so the rows that the specification "
        "holds at tt alone (fp_typ, power and passband_typ) are judged here at every corner too. Only their "
        "tt figures are the specification's.",
        "",
        "The same rows at each corner and crossing (an empty cell is a run that printed no figure for the row):",
        "",
        *per_corner,
        "",
        "Conveyor (core testbench)",
        "-------------------------",
        "",
        *core,
        "",
        "R_i over rppd outside 10 % of its tt ratio: " + (", ".join(ri_misses) if ri_misses else "none") + ".",
        "",
        "Buffer (buffer testbench)",
        "-------------------------",
        "",
        *buffer,
        "",
        "Saturation margin (margin testbench, schematic)",
        "-----------------------------------------------",
        "",
        "Smallest vds - vdsat in mV of each core and buffer device over four periods of the 0.5 Vpp tone at 2 MHz. "
        f"Figures under {MARGIN_TARGET_MV:.0f} mV are in bold.",
        "",
        *margins,
        "",
        f"Smallest margin: {worst[0]:.0f} mV ({worst[1]} at {worst[2]}).",
        "",
    ]
    record = ROOT / options.record
    record.write_text("\n".join(text))
    print(f"crossings: wrote {options.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
