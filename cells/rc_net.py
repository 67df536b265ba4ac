#!/usr/bin/env python3
"""Types out cells/rc_net.sp, the network as the unit resistors and capacitors that layout/rc_net.py draws."""
import math
import sys
from pathlib import Path

# rppd at w=2u is 129.2 ohm/um plus 35 ohm of heads at tt
SHEET, HEADS = 129.2, 35.0
# cap_cmim is 1.5 fF/um2 plus 0.04 fF/um of edge
AREA_CAP, EDGE_CAP = 1.5e-15, 0.04e-15

# predistorted values of step 10 in doc/predistortion/, the step whose network is drawn
R_OVER_N = 8935.41
R_TIMES_N = 5338.37
R_IN = 13329.4
C, M = 1e-12, 0.6

# r/n and r*n share one unit, 2.5 um long or more, so that heads and links stay a small part of
# each unit's capacitance. r/n must always have the more units (21 of 16 the other way round gives
# q_p near 2.3).
MINIMUM_UNIT = 2.5
INPUT_SEGMENTS = 7
# c/m and c*m as 25:9 units, 1/m^2 exactly
DIVIDED_CAPS, TIMES_CAPS = 25, 9
RESISTOR_ROWS = 3
CAP_COLUMNS, CAP_ROWS = 7, 5


def length(ohms):
    return round((ohms - HEADS) / SHEET / 0.005) * 0.005


def side(farads):
    return round((-4 * EDGE_CAP + math.sqrt(16 * EDGE_CAP**2 + 4 * AREA_CAP * farads)) / (2 * AREA_CAP) / 0.005) * 0.005


def unit_counts():
    """(r/n units, r*n units) nearest 1/n^2 among the counts whose unit is long enough.

    Two odd counts cannot share the grid's one centre, so that pair is left out.
    """
    best = None
    for divided in range(2, 40):
        if length(R_OVER_N / divided) < MINIMUM_UNIT:
            continue
        for times in range(1, divided):
            if divided % 2 == 1 and times % 2 == 1:
                continue
            error = abs(times / divided * R_OVER_N / R_TIMES_N - 1)
            if best is None or error < best[0] - 1e-9:
                best = (error, divided, times)
    if best is None:
        raise SystemExit("no unit count gives a unit long enough")
    return best[1], best[2]


DIVIDED_UNITS, TIMES_UNITS = unit_counts()


def resistor_grid():
    """Columns of the odd-sized unit grid and the dummies that fill it, from layout/rc_net.py's rule."""
    units = DIVIDED_UNITS + TIMES_UNITS
    columns = math.ceil(units / RESISTOR_ROWS)
    columns += 1 - columns % 2
    return columns, RESISTOR_ROWS * columns - units + 2 * RESISTOR_ROWS


def main():
    unit = length(R_OVER_N / DIVIDED_UNITS)
    segment = length(R_IN / INPUT_SEGMENTS)
    cap = side(C / M / DIVIDED_CAPS)
    if DIVIDED_UNITS <= TIMES_UNITS:
        raise SystemExit("r/n must have more units than r*n")
    if DIVIDED_UNITS % 2 == 1 and TIMES_UNITS % 2 == 1:
        raise SystemExit("two odd unit counts cannot share the grid's centre")
    _, resistor_dummies = resistor_grid()
    cap_dummies = (CAP_COLUMNS + 2) * (CAP_ROWS + 2) - DIVIDED_CAPS - TIMES_CAPS

    def series(prefix, first, last, count, size, note):
        nodes = [first] + [f"{prefix[1:]}{k}" for k in range(1, count)] + [last]
        lines = [f"{prefix}{k + 1} {nodes[k]} {nodes[k + 1]} VSS rppd w=2u l={size:g}u b=0"
                 + (f" ; {note}" if k == 0 else "") for k in range(count)]
        return lines

    unit_ohms = HEADS + SHEET * unit
    lines = [
        "* rc_net: input resistor and the sallen-key rc network",
        "* typed out by cells/rc_net.py from its unit counts; change the script and rerun it",
        "",
        ".subckt rc_net IN X N1 Z VCM VSS",
        "",
        f"* r_in {INPUT_SEGMENTS * (HEADS + SHEET * segment):.0f} ohm in straight segments",
        *series("xrin", "IN", "X", INPUT_SEGMENTS, segment, "-0.1 dB from in to out with the buffer's loss"),
        "",
        f"* r/n, {DIVIDED_UNITS} units of {unit_ohms:.1f} ohm",
        *series("xrdn", "N1", "VCM", DIVIDED_UNITS, unit, f"{DIVIDED_UNITS * unit_ohms:.0f} ohm"),
        "",
        f"* r*n, {TIMES_UNITS} units, so n = {math.sqrt(TIMES_UNITS / DIVIDED_UNITS):.4f}",
        *series("xrmn", "N1", "Z", TIMES_UNITS, unit, f"{TIMES_UNITS * unit_ohms:.0f} ohm"),
        "",
        f"* c/m, {DIVIDED_CAPS} units with the bottom plate on x",
        *[f"xcdm{k + 1} N1 X cap_cmim w={cap:g}u l={cap:g}u" + (" ; 66.7 fF a unit" if k == 0 else "")
          for k in range(DIVIDED_CAPS)],
        "",
        f"* c*m, {TIMES_CAPS} units with the bottom plate on vcm",
        *[f"xcmm{k + 1} Z VCM cap_cmim w={cap:g}u l={cap:g}u" for k in range(TIMES_CAPS)],
        "",
        "* dummies, each shorted",
        *[f"xrdummy{k + 1} VSS VSS VSS rppd w=2u l={unit:g}u b=0" for k in range(resistor_dummies)],
        *[f"xcdummy{k + 1} VCM VCM cap_cmim w={cap:g}u l={cap:g}u" for k in range(cap_dummies)],
        "",
        ".ends rc_net",
    ]
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".sp")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
