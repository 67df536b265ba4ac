import math
import tomllib


class CaseError(Exception):
    pass


# name: (low, high, low included, high included, meaning)
NUMBERS = {
    "r_i": (0.0, 1e5, False, True, "conveyor input resistance in ohm"),
    "c_o": (0.0, 1e-11, True, True, "conveyor output capacitance in F"),
    "tau": (0.0, 1e-7, True, True, "conveyor group delay in s"),
    "phase_deg": (0.0, 45.0, True, True, "conveyor lag at 1/(R*C) in degrees, held as R moves"),
    "alpha_i": (-10.0, 0.0, True, False, "conveyor current gain, negative"),
    "c": (0.0, 1e-9, False, True, "network capacitance C in F"),
    "m": (0.0, 10.0, False, True, "capacitor spread m"),
    "fp_target": (0.0, 1e10, False, True, "target pole frequency in Hz"),
    "qp_target": (0.5, 100.0, False, True, "target pole Q"),
    "r_s": (0.0, 1e6, True, True, "source resistance in ohm"),
    "c_x": (0.0, 1e-11, True, True, "capacitance at X in F"),
    "c_n1": (0.0, 1e-11, True, True, "capacitance at N1 in F"),
    "c_nz": (0.0, 1e-11, True, True, "capacitance from N1 to Z across R*n in F"),
    "c_z": (0.0, 1e-11, True, True, "the network's own capacitance at Z besides C_o in F"),
    "g_buf": (0.0, 2.0, False, True, "buffer gain"),
    "dc_gain_db": (-20.0, 20.0, True, True, "DC gain from IN to OUT in dB"),
    "stop_db": (0.0, 120.0, False, True, "stopband attenuation below the passband in dB, for (6)"),
}

SIMULATED = {
    "r": (0.0, 1e7, False, True, "drawn R in ohm"),
    "fp": (0.0, 1e10, False, True, "simulated pole frequency in Hz at the drawn R"),
    "r_previous": (0.0, 1e7, False, True, "earlier drawn R in ohm"),
    "fp_previous": (0.0, 1e10, False, True, "simulated pole frequency in Hz at the earlier R"),
    "n": (0.0, 100.0, False, True, "drawn n"),
    "qp": (0.0, 100.0, False, True, "simulated pole Q at the drawn n"),
    "n_previous": (0.0, 100.0, False, True, "earlier drawn n"),
    "qp_previous": (0.0, 100.0, False, True, "simulated pole Q at the earlier n"),
}

REQUIRED = ("r_i", "c_o", "alpha_i", "c", "m", "fp_target", "qp_target")
MODELS = ("closed_form", "network")
CORRECTIONS = ("apart", "together")

PAIRS = (("r", "fp"), ("r_previous", "fp_previous"), ("n", "qp"), ("n_previous", "qp_previous"))


def _number(path, table, name, value, limits):
    low, high, low_included, high_included, meaning = limits
    where = f"{path}: {table}{name}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"{where} must be a number ({meaning}), got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise CaseError(f"{where} must be finite, got {value!r}")
    above = value >= low if low_included else value > low
    below = value <= high if high_included else value < high
    if not (above and below):
        left = "[" if low_included else "("
        right = "]" if high_included else ")"
        raise CaseError(f"{where} = {value:g} is outside {left}{low:g}, {high:g}{right} ({meaning})")
    return value


def parse_case(text, path="case"):
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not valid TOML ({error})") from None

    case = {}
    for name, value in raw.items():
        if name == "simulated":
            continue
        if name == "model":
            if value not in MODELS:
                raise CaseError(f"{path}: model must be one of {', '.join(MODELS)}, got {value!r}")
            case[name] = value
        elif name == "correction":
            if value not in CORRECTIONS:
                raise CaseError(f"{path}: correction must be one of {', '.join(CORRECTIONS)}, got {value!r}")
            case[name] = value
        elif name in NUMBERS:
            case[name] = _number(path, "", name, value, NUMBERS[name])
        else:
            raise CaseError(f"{path}: unknown key {name!r}")

    missing = [name for name in REQUIRED if name not in case]
    if missing:
        raise CaseError(f"{path}: missing key {missing[0]!r} ({NUMBERS[missing[0]][4]})")
    if ("tau" in case) == ("phase_deg" in case):
        raise CaseError(f"{path}: give exactly one of 'tau' and 'phase_deg'")
    if case.get("model", "closed_form") == "closed_form":
        for name in ("c_x", "c_n1", "c_nz", "c_z"):
            if case.get(name, 0.0) != 0.0:
                raise CaseError(f"{path}: {name} needs model = \"network\", the closed forms have no node capacitance")

    if "simulated" in raw:
        table = raw["simulated"]
        if not isinstance(table, dict):
            raise CaseError(f"{path}: simulated must be a table")
        simulated = {}
        for name, value in table.items():
            if name not in SIMULATED:
                raise CaseError(f"{path}: unknown key 'simulated.{name}'")
            simulated[name] = _number(path, "simulated.", name, value, SIMULATED[name])
        for first, second in PAIRS:
            if (first in simulated) != (second in simulated):
                raise CaseError(f"{path}: simulated.{first} and simulated.{second} go together")
        if "r_previous" in simulated and "r" not in simulated:
            raise CaseError(f"{path}: simulated.r_previous needs simulated.r")
        if "n_previous" in simulated and "n" not in simulated:
            raise CaseError(f"{path}: simulated.n_previous needs simulated.n")
        if not simulated:
            raise CaseError(f"{path}: simulated is empty")
        case["simulated"] = simulated
    return case


def load_case(path):
    try:
        with open(path, "rb") as handle:
            text = handle.read().decode("utf-8")
    except OSError as error:
        raise CaseError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CaseError(f"{path}: not UTF-8 text") from None
    return parse_case(text, path)
