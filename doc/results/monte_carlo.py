import argparse
import statistics
import sys
import tomllib

from runs import ROOT, RecordError, commit, netlist_words, read_runs, rows_table, simulate

CONFIG = "signoff/boxkey.toml"
LIMITS = ["signoff/boxkey.limits.toml", CONFIG]
CORNER = "tt"
FIGURES = [("ac", "fp_mhz", "f_p (MHz)"), ("ac", "qp", "q_p"), ("offset", "vos_mv", "offset (mV)")]
MATCHING = [("gain_5mhz_db", "gain at 5 MHz (dB)"), ("phase_5mhz_deg", "phase at 5 MHz (degrees)"),
            ("gain_10mhz_db", "gain at 10 MHz (dB)"), ("phase_10mhz_deg", "phase at 10 MHz (degrees)")]
PER_SAMPLE_ROWS = ["fp_typ", "fp", "qp", "offset_systematic"]
WORST_WINDOW = {"fp_mhz": "fp_typ", "qp": "qp", "vos_mv": "offset_systematic"}


def spec_rows():
    rows = {}
    for path in LIMITS:
        with open(ROOT / path, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows[row["name"]] = row
    missing = [name for name in PER_SAMPLE_ROWS if name not in rows]
    if missing:
        raise RecordError(f"no row {', '.join(missing)} in {', '.join(LIMITS)}")
    return rows


def limit_words(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words)


def within(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def margin(row, value):
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)


def samples(out, count):
    """The figures of each mismatch sample by seed, and of the run without mismatch."""
    by_seed, nominal, conditions = {}, {}, set()
    for bench in ("ac", "offset"):
        names = [name for source, name, _ in FIGURES if source == bench]
        if bench == "ac":
            names += [name for name, _ in MATCHING]
        for run in read_runs(out, bench, [CORNER], names):
            if run.corner != CORNER:
                raise RecordError(f"{run.folder}: not at {CORNER}")
            conditions.add((run.vdd, run.temp))
            target = nominal if run.seed is None else by_seed.setdefault(run.seed, {})
            for name in names:
                if name in target:
                    raise RecordError(f"{run.folder}: a second run of seed {run.seed}")
                target[name] = run.figures[name]
    if sorted(by_seed) != list(range(1, count + 1)):
        raise RecordError(f"expected seeds 1 to {count}, found {len(by_seed)} seeds")
    if len(conditions) != 1:
        raise RecordError(f"the runs differ in supply or temperature: {sorted(conditions)}")
    names = [name for _, name, _ in FIGURES] + [name for name, _ in MATCHING]
    for seed, figures in by_seed.items():
        if set(figures) != set(names):
            raise RecordError(f"seed {seed}: figures {', '.join(sorted(figures))}")
    if set(nominal) != set(names):
        raise RecordError("the runs without mismatch are missing")
    return by_seed, nominal, conditions.pop()


def figures_table(by_seed, nominal, rows):
    lines = ["| Figure | No mismatch | Mean | Sigma | Sigma/mean | Least (seed) | Greatest (seed) | Worst (seed) |",
             "|---" * 8 + "|"]
    for _, name, label in FIGURES:
        values = {seed: figures[name] for seed, figures in by_seed.items()}
        mean = statistics.fmean(values.values())
        sigma = statistics.stdev(values.values())
        least = min(values, key=lambda seed: (values[seed], seed))
        greatest = max(values, key=lambda seed: (values[seed], -seed))
        window = rows[WORST_WINDOW[name]]
        worst = min(values, key=lambda seed: (margin(window, values[seed]), seed))
        lines.append(f"| {label} | {nominal[name]:.4g} | {mean:.4g} | {sigma:.3g} | {100 * sigma / abs(mean):.2f} % "
                     f"| {values[least]:.4g} ({least}) | {values[greatest]:.4g} ({greatest}) "
                     f"| {values[worst]:.4g} ({worst}, against {WORST_WINDOW[name]}) |")
    return lines


def matching_table(by_seed):
    """Two channels taken as seeds 2k - 1 and 2k, the difference of their gain and phase."""
    seeds = sorted(by_seed)
    pairs = list(zip(seeds[0::2], seeds[1::2]))
    lines = ["| Figure | Pairs | Sigma of the difference | Largest difference (seeds) |", "|---" * 4 + "|"]
    for name, label in MATCHING:
        differences = {pair: by_seed[pair[0]][name] - by_seed[pair[1]][name] for pair in pairs}
        sigma = statistics.stdev(differences.values())
        largest = max(differences, key=lambda pair: (abs(differences[pair]), -pair[0]))
        lines.append(f"| {label} | {len(pairs)} | {sigma:.3g} | {differences[largest]:+.3g} "
                     f"({largest[0]} and {largest[1]}) |")
    return lines


def yield_table(by_seed, rows):
    lines = ["| Row | Figure | Limit | Samples within | Yield | Failing seeds |", "|---" * 6 + "|"]
    for name in PER_SAMPLE_ROWS:
        row = rows[name]
        figure = row["figure"].split(".", 1)[1]
        failing = sorted(seed for seed, figures in by_seed.items() if not within(row, figures[figure]))
        inside = len(by_seed) - len(failing)
        lines.append(f"| {name} | {row['figure']} | {(limit_words(row) + ' ' + row.get('unit', '')).strip()} | {inside} of {len(by_seed)} "
                     f"| {100 * inside / len(by_seed):.1f} % | {', '.join(map(str, failing)) or 'none'} |")
    return lines


def main(arguments=None):
    options = argparse.ArgumentParser(description="mismatch samples of f_p, q_p and offset at tt, into a record")
    options.add_argument("--out", default="build/records/monte_carlo")
    options.add_argument("--jobs", type=int, default=2)
    options.add_argument("--samples", type=int, default=200)
    options.add_argument("--record", default="doc/results/monte_carlo.md")
    options.add_argument("--table", default="doc/results/monte_carlo.csv")
    options = options.parse_args(arguments)

    try:
        source = commit()
        rows = spec_rows()
        said = simulate(CONFIG, ["ac", "offset"], options.out, [CORNER], options.jobs, samples=options.samples)
        by_seed, nominal, (vdd, temp) = samples(options.out, options.samples)
        figures = figures_table(by_seed, nominal, rows)
        yields = yield_table(by_seed, rows)
        matching = matching_table(by_seed)
        judged = rows_table(options.out)
        netlist = netlist_words(said)
    except RecordError as error:
        print(f"monte-carlo: {error}", file=sys.stderr)
        return 1

    command = (f"signoff sim {CONFIG} ac offset --corner {CORNER} --samples {options.samples} "
               f"-j {options.jobs} --out {options.out}")
    text = [
        "Monte Carlo at typical",
        "======================",
        "",
        f"Generated by doc/results/monte_carlo.py (make monte-carlo) from {CONFIG} at commit {source}, "
        f"with the command `{command}`.",
        "",
        f"The ac and offset testbenches ran on {options.samples} mismatch samples at {CORNER} ({vdd:g} V, {temp:g} C), sample N on seed N, "
        f"so a fresh run draws the same samples. The netlist was {netlist}. "
        "Every device of the fixture carries mismatch, the load biquad's as well as the measured one's. "
        f"Each sample's figures are in {options.table.rsplit('/', 1)[-1]}, one row a seed.",
        "",
        "Figures",
        "-------",
        "",
        *figures,
        "",
        "Sigma is the sample standard deviation (n - 1). The worst sample is the one with the least margin "
        "to the named window, or the furthest outside it.",
        "",
        "Channel matching",
        "----------------",
        "",
        "Two sections built alike differ by their own mismatch, so two samples stand for two channels. "
        "Consecutive seeds are paired, and the table gives the difference of their responses "
        "(ac testbench, each gain and phase taken against its own value at 100 kHz).",
        "",
        *matching,
        "",
        "Yield",
        "-----",
        "",
        *yields,
        "",
        "The offset_systematic row holds the offset with no mismatch, so its count here is a yield on the "
        "same window, not the row's verdict.",
        "",
        "Rows of the specification",
        "-------------------------",
        "",
        "As signoff judged them in this run. The rows without samples were judged on the run without mismatch, "
        f"and the statistic rows over all {options.samples} samples.",
        "",
        *judged,
        "",
    ]
    (ROOT / options.record).write_text("\n".join(text))

    columns = [name for _, name, _ in FIGURES] + [name for name, _ in MATCHING]
    csv = [",".join(["seed"] + columns)]
    csv += [",".join([str(seed)] + [f"{figures[name]:.6g}" for name in columns])
            for seed, figures in sorted(by_seed.items())]
    (ROOT / options.table).write_text("\n".join(csv) + "\n")
    print(f"monte-carlo: wrote {options.record} and {options.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
