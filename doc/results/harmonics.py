import argparse
import math
import sys

import numpy as np

from runs import ROOT, RecordError, commit, netlist_words, read_runs, simulate

sys.path.insert(0, str(ROOT))
from measure.common import MeasureError, read_wrdata  # noqa: E402

CONFIG = "doc/results/harmonics.toml"
CORNERS = ["tt", "slow_hot_low_r"]
AMPLITUDES = [0.1, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5]
AMPLITUDE_FREQUENCY = 2000000
FREQUENCIES = [500000, 1000000, 2000000, 3000000, 4000000, 5000000]
FREQUENCY_AMPLITUDE = 0.5
FIGURES = ["in_vpp", "pass_gain_db", "hd3_dbc", "power_mw"]


def sweep(out, amplitudes, frequencies):
    """The harmonics runs by corner, amplitude and frequency, each point exactly once."""
    points = {}
    for run in read_runs(out, "harmonics", CORNERS, FIGURES):
        if run.seed is not None:
            raise RecordError(f"{run.folder}: a mismatch sample")
        if "amplitude" not in run.params or "frequency" not in run.params:
            raise RecordError(f"{run.folder}: no amplitude or frequency in the header")
        key = (run.corner, run.params["amplitude"], run.params["frequency"])
        if key in points:
            raise RecordError(f"{run.folder}: a second run of {key}")
        points[key] = run.figures
    wanted = {(corner, amplitude, frequency) for corner in CORNERS for amplitude in amplitudes for frequency in frequencies}
    if set(points) != wanted:
        missing = sorted(wanted - set(points))
        raise RecordError(f"{out}: runs missing for {missing}" if missing else f"{out}: runs not asked for")
    return points


def responses(out):
    """|H| in dB against frequency at each corner, from the ac testbench."""
    found = {}
    for run in read_runs(out, "ac", CORNERS, []):
        try:
            columns = read_wrdata(run.folder / "ac.txt", real=("frequency",), complex_=("h",), minimum_points=16)
        except MeasureError as error:
            raise RecordError(str(error)) from None
        frequency = columns["frequency"].real if np.iscomplexobj(columns["frequency"]) else columns["frequency"]
        found[run.corner] = (np.log10(frequency), 20.0 * np.log10(np.abs(columns["h"])))
    if set(found) != set(CORNERS):
        raise RecordError(f"{out}: ac runs missing")
    return found


def gain_ratio_db(response, frequency):
    """Gain at the third harmonic over the gain at the tone, in dB."""
    log_frequency, magnitude = response
    low, high = math.log10(frequency), math.log10(3 * frequency)
    if low < log_frequency[0] or high > log_frequency[-1]:
        raise RecordError(f"{frequency:g} Hz and its third harmonic are not inside the ac sweep")
    return float(np.interp(high, log_frequency, magnitude) - np.interp(low, log_frequency, magnitude))


def heading(leading, per_corner):
    cells = leading + [f"{name}, {corner}" for corner in CORNERS for name in per_corner]
    return ["| " + " | ".join(cells) + " |", "|---" * len(cells) + "|"]


def main(arguments=None):
    options = argparse.ArgumentParser(description="HD3 and gain against amplitude and frequency, into a record")
    options.add_argument("--out", default="build/records/harmonics")
    options.add_argument("--jobs", type=int, default=2)
    options.add_argument("--record", default="doc/results/harmonics.md")
    options.add_argument("--table", default="doc/results/harmonics.csv")
    options = options.parse_args(arguments)
    out = options.out

    commands = [
        ("amplitude", ["harmonics"], [("amplitude", AMPLITUDES), ("frequency", [AMPLITUDE_FREQUENCY])]),
        ("frequency", ["harmonics"], [("amplitude", [FREQUENCY_AMPLITUDE]), ("frequency", FREQUENCIES)]),
        ("response", ["ac"], []),
    ]
    try:
        source = commit()
        said = {simulate(CONFIG, benches, f"{out}/{name}", CORNERS, options.jobs, at=at) for name, benches, at in commands}
        if len(said) != 1:
            raise RecordError(f"the sweeps ran on different netlists: {sorted(said)}")
        netlist = netlist_words(said.pop())
        by_amplitude = sweep(f"{out}/amplitude", AMPLITUDES, [AMPLITUDE_FREQUENCY])
        by_frequency = sweep(f"{out}/frequency", [FREQUENCY_AMPLITUDE], FREQUENCIES)
        response = responses(f"{out}/response")
        ratio = {(corner, frequency): gain_ratio_db(response[corner], frequency)
                 for corner in CORNERS for frequency in FREQUENCIES + [AMPLITUDE_FREQUENCY]}
    except RecordError as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1

    amplitude_lines = heading(["Amplitude at IN (Vpp)"], ["gain (dB)", "HD3 (dBc)"])
    for amplitude in AMPLITUDES:
        cells = [f"{amplitude:g}"]
        for corner in CORNERS:
            figures = by_amplitude[corner, amplitude, AMPLITUDE_FREQUENCY]
            cells += [f"{figures['pass_gain_db']:.3f}", f"{figures['hd3_dbc']:.1f}"]
        amplitude_lines.append("| " + " | ".join(cells) + " |")

    frequency_lines = heading(["Tone (MHz)", "Third harmonic (MHz)"], ["H(3f) over H(f) (dB)", "gain (dB)", "HD3 (dBc)"])
    for frequency in FREQUENCIES:
        cells = [f"{frequency / 1e6:g}", f"{3 * frequency / 1e6:g}"]
        for corner in CORNERS:
            figures = by_frequency[corner, FREQUENCY_AMPLITUDE, frequency]
            cells += [f"{ratio[corner, frequency]:+.1f}", f"{figures['pass_gain_db']:.3f}", f"{figures['hd3_dbc']:.1f}"]
        frequency_lines.append("| " + " | ".join(cells) + " |")

    every = [(amplitude, figures) for (_, amplitude, _), figures in by_amplitude.items()]
    every += [(amplitude, figures) for (_, amplitude, _), figures in by_frequency.items()]
    spread = max(abs(figures["in_vpp"] / amplitude - 1.0) for amplitude, figures in every)

    commands_text = [f"`signoff sim {CONFIG} {' '.join(benches)} --corner {','.join(CORNERS)} --samples 0 "
                     + "".join(f"--at {name}={','.join(str(value) for value in values)} " for name, values in at)
                     + f"-j {options.jobs} --out {out}/{name}`" for name, benches, at in commands]
    text = [
        "Harmonics against amplitude and frequency",
        "=========================================",
        "",
        f"Generated by doc/results/harmonics.py (make harmonics) from {CONFIG} at commit {source}, "
        "with the commands " + ", ".join(commands_text[:-1]) + " and " + commands_text[-1] + ".",
        "",
        f"The harmonics testbench drives IN through the 500 ohm source with a tone of set amplitude and frequency, "
        "runs whole periods of it for at least 3 us and measures the last 4. The amplitude is the peak-to-peak "
        f"voltage at the IN pin, not at the source, and the measured peak-to-peak at IN was within {100 * spread:.1f} % "
        "of it in every run. Gain is the fundamental at OUT over the fundamental at IN, and HD3 the third harmonic "
        f"at OUT against the fundamental at OUT. The corners are {CORNERS[0]} and {CORNERS[1]}, the corner with the "
        f"highest HD3 in Corners and crossings, with no mismatch. The netlist was {netlist}. "
        f"Each run's figures, with its supply power, are in {options.table.rsplit('/', 1)[-1]}.",
        "",
        "Amplitude",
        "---------",
        "",
        f"Tone at {AMPLITUDE_FREQUENCY / 1e6:g} MHz.",
        "",
        *amplitude_lines,
        "",
        "Frequency",
        "---------",
        "",
        f"Tone of {FREQUENCY_AMPLITUDE:g} Vpp at IN. H(3f) over H(f) is the ac testbench's gain from IN to OUT at the "
        "third harmonic against its gain at the tone, at the same corner.",
        "",
        *frequency_lines,
        "",
        "The third harmonic that the circuit makes is shaped by the filter's gain at 3f relative to its gain at f, "
        "so HD3 measured with a tone whose third harmonic lands near f_p reflects the filter's own response at 3f. "
        "A tone at f_p/3 (about 5.5 MHz) puts its third harmonic on the pole, and tones from about 1.8 MHz to 5 MHz "
        "put it at 5.5 MHz to 15 MHz, where the response rises toward its peak.",
        "",
    ]
    (ROOT / options.record).write_text("\n".join(text))

    csv = ["sweep,corner,amplitude_vpp,frequency_mhz,in_vpp,gain_db,hd3_dbc,power_mw,gain_3f_over_f_db"]
    for name, points in (("amplitude", by_amplitude), ("frequency", by_frequency)):
        for (corner, amplitude, frequency), figures in sorted(points.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1:])):
            csv.append(f"{name},{corner},{amplitude:g},{frequency / 1e6:g},{figures['in_vpp']:.5g},"
                       f"{figures['pass_gain_db']:.5g},{figures['hd3_dbc']:.5g},{figures['power_mw']:.5g},"
                       f"{ratio[corner, frequency]:.4g}")
    (ROOT / options.table).write_text("\n".join(csv) + "\n")
    print(f"harmonics: wrote {options.record} and {options.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
