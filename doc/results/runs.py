import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")
SCHEMATIC_LINE = re.compile(r"^Not a sign-off\. (.*); runs in ")


class RecordError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    corner: str
    temp: float
    vdd: float
    seed: int = None
    params: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


def simulate(config, benches, out, corners, jobs, samples=0, at=(), schematic=False):
    """signoff sim into out, and the words that name the netlist it ran on."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    for name, values in at:
        command += ["--at", f"{name}={','.join(str(value) for value in values)}"]
    print("+", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(result.stdout + result.stderr)

    # signoff sim exits 1 when a row of the specification is missed, which is recorded, not an error.
    # A failed run names its log in the summary line of its group.
    failed = [line for line in result.stdout.splitlines()
              if "runs failed" in line or "; see " in line or "no line 'name = number'" in line]
    if result.returncode not in (0, 1) or failed:
        raise RecordError(f"signoff sim exited with {result.returncode}:\n" + "\n".join(failed) + result.stderr)
    netlist = [match.group(1) for match in map(SCHEMATIC_LINE.match, result.stdout.splitlines()) if match]
    if len(netlist) != 1:
        raise RecordError("signoff sim did not say which netlists it ran")
    return netlist[0]


def netlist_words(said):
    """A sentence on the netlist, from signoff's closing line."""
    if said == "Configured netlists":
        return "every drawn block's C-only extraction, as signoff/boxkey.toml configures it"
    if not said.startswith("Schematic of "):
        raise RecordError(f"unexpected netlist line: {said}")
    plain = [name.strip() for name in said[len("Schematic of "):].replace(" and ", ", ").split(",")]
    if "core" in plain:
        return "every block as a schematic"
    return (f"the drawn core's C-only extraction with {', '.join(plain)} as schematics, "
            "a mixed netlist that signoff labels schematic")


def read_run(folder, corners):
    """The corner, conditions, seed and printed figures of one run folder."""
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise RecordError(f"{path}: missing")
    corner = next((name for name in sorted(corners, key=len, reverse=True)
                   if folder.name == name or folder.name.startswith(name + "_")), None)
    if corner is None:
        raise RecordError(f"{folder}: no corner of {', '.join(corners)}")

    temp = vdd = seed = None
    mismatch = False
    params = {}
    for line in deck.read_text().splitlines():
        if line.startswith(".include cells.spice"):
            break
        words = line.split()
        if not words:
            continue
        if words[0] == ".lib" and words[-1].endswith("_mismatch"):
            mismatch = True
        elif words[0] == ".temp":
            temp = float(words[1])
        elif words[0] == ".option":
            for word in words[1:]:
                if word.startswith("seed="):
                    seed = int(word[5:])
        elif words[0] == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                try:
                    params[name] = float(value)
                except ValueError:
                    raise RecordError(f"{deck}: parameter {word!r} is not a number") from None
    if temp is None or "vdd" not in params:
        raise RecordError(f"{deck}: no .temp or vdd in the header")
    vdd = params.pop("vdd")

    # the deck prints into run.log and the post script into post.log
    figures = {}
    for path in (log, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name, value = match.group(1).lower(), float(match.group(2))
            if name in figures and figures[name] != value:
                raise RecordError(f"{folder}: {name} printed as {figures[name]} and {value}")
            figures[name] = value
    return Run(folder, corner, temp, vdd, seed if mismatch else None, params, figures)


def read_runs(out, bench, corners, names):
    """Every run of a bench, each with all of the figures in names."""
    folder = ROOT / out / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder}: missing")
    runs = [read_run(path, corners) for path in sorted(folder.iterdir()) if path.is_dir()]
    for run in runs:
        missing = [name for name in names if name not in run.figures]
        if missing:
            raise RecordError(f"{run.folder}: {', '.join(missing)} not printed")
    return runs


def rows_table(out):
    table = ROOT / out / "spec" / "table.md"
    if not table.is_file():
        raise RecordError(f"{table}: missing")
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise RecordError(f"{table}: no rows")
    return lines


def commit():
    """Short hash of HEAD, and whether tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode or changes.returncode:
        raise RecordError("git cannot name the commit")
    state = "with uncommitted changes" if changes.stdout.strip() else "clean tree"
    return f"{head.stdout.strip()} ({state})"
