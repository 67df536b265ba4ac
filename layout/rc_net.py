import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# run from the project root (make layout):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rc_net.py -rd gds=PATH

SCHEMATIC = "cells/rc_net.sp"
RESISTOR_ROWS = 3
COLUMN = 2.82  # unit resistors side by side, bodies 0.82 um apart
TRACK = 0.38  # Metal2 tracks stay under 0.39 um, out of the wide-line spacing
TRACK_PITCH = 0.65  # a via pad beside the next track keeps 0.25 um
EDGE_PITCH = 0.8
CAP_PITCH = 8.2  # MIM 0.6 um apart and Metal5 plates 0.38 um apart
TM2_WIDTH = 2.0
TM1_WIDTH = 3.0


def units(prefix, sizes):
    names = sorted((name for name in sizes if re.fullmatch(prefix + r"\d+", name)), key=lambda name: int(name[len(prefix):]))
    if not names:
        raise RuntimeError(f"{SCHEMATIC} has no {prefix} units")
    return names


SIZE = draw.read_sizes(SCHEMATIC)
DIVIDED, TIMES = units("xrdn", SIZE), units("xrmn", SIZE)
INPUT = units("xrin", SIZE)
DIVIDED_CAPS, TIMES_CAPS = units("xcdm", SIZE), units("xcmm", SIZE)
RESISTOR_DUMMIES, CAP_DUMMIES = units("xrdummy", SIZE), units("xcdummy", SIZE)
UNIT_L = draw.microns(SIZE[DIVIDED[0]]["l"])
UNIT_W = draw.microns(SIZE[DIVIDED[0]]["w"])
for name in DIVIDED + TIMES + RESISTOR_DUMMIES:
    if (SIZE[name]["w"], SIZE[name]["l"]) != (SIZE[DIVIDED[0]]["w"], SIZE[DIVIDED[0]]["l"]):
        raise RuntimeError(f"{name} is not the network's unit resistor")
CAP_SIDE = draw.microns(SIZE[DIVIDED_CAPS[0]]["w"])

canvas = draw.Canvas("rc_net")
box, plate, via, label = canvas.box, canvas.plate, canvas.via, canvas.label


# unit placement

def resistor_pattern(divided, times, rows):
    """(row, column) -> 'A' (r/n), 'B' (r*n) or 'D', point-symmetric about the grid's centre.

    The group with an odd count takes the centre, or a dummy does when both are even. Every other
    unit has its mirror image in the same group, and the filler pairs sit in opposite corners
    next to the dummy columns.
    """
    if divided % 2 == 1 and times % 2 == 1:
        raise RuntimeError("two odd unit counts cannot share the grid's centre")
    columns = -(-(divided + times) // rows)
    columns += 1 - columns % 2
    fillers = rows * columns - divided - times
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    centre = (rows // 2, columns // 2)
    half = cells[:cells.index(centre)]
    pattern = {centre: "A" if divided % 2 else "B" if times % 2 else "D"}
    corners = [cell for cell in half if cell[1] in (0, columns - 1)][:fillers // 2]
    for cell in corners:
        pattern[cell] = "D"
    rest = [cell for cell in half if cell not in pattern]
    pairs_b = times // 2
    for k, cell in enumerate(rest):
        pattern[cell] = "B" if (k + 1) * pairs_b // len(rest) > k * pairs_b // len(rest) else "A"
    for (row, column), letter in list(pattern.items()):
        pattern[rows - 1 - row, columns - 1 - column] = letter
    counts = {letter: sum(1 for value in pattern.values() if value == letter) for letter in "ABD"}
    if counts != {"A": divided, "B": times, "D": fillers}:
        raise RuntimeError(f"resistor pattern came out {counts}")
    return pattern, columns


# c/m (A) and c*m (B) inside a ring of dummies; the centre is a dummy, so both odd groups
# keep their centroid there. row 0 of the inner array is the centre row and holds no c*m unit,
# because its second strap carries the centre dummy to the ring.
CAPS = """
A A A B A A A
A B B A B B A
A A A D A A A
A A B A B A A
A B A A A B A
"""


def cap_pattern():
    rows = [line.split() for line in CAPS.strip().splitlines()]
    pattern = {}
    for j, row in enumerate(reversed(rows)):
        for i, letter in enumerate(row):
            pattern[i + 1, j + 1] = letter
    width, height = len(rows[0]) + 2, len(rows) + 2
    for i in range(width):
        for j in range(height):
            pattern.setdefault((i, j), "D")
    counts = {letter: sum(1 for value in pattern.values() if value == letter) for letter in "ABD"}
    if counts != {"A": len(DIVIDED_CAPS), "B": len(TIMES_CAPS), "D": len(CAP_DUMMIES)}:
        raise RuntimeError(f"the capacitor array holds {counts}, the schematic another count")
    return pattern, width, height


# resistor grid

def unit(x, y, length=UNIT_L):
    """Upright rppd with its body corner at (x, y); returns (bottom, top) Metal1 terminals."""
    bottom, top = canvas.resistor(f"{UNIT_W:g}u", f"{length:g}u", x, y)
    return bottom, top


def short(net, terminals):
    """Both terminals joined over the body, for a dummy."""
    bottom, top = terminals
    box("m1", bottom.left, bottom.bottom, bottom.left + 0.4, top.top, net)


def riser(net, terminal, track_y):
    x = terminal.center().x
    box("m1", x - 0.15, min(terminal.center().y, track_y), x + 0.15, max(terminal.center().y, track_y), net)
    via(net, x, track_y)


pattern, columns = resistor_pattern(len(DIVIDED), len(TIMES), RESISTOR_ROWS)
row_pitch = UNIT_L + 4.0
margin = 0.43 + 0.55  # terminal edge to the nearest track


def tracks(row):
    """Track y for (group, side) of a row: the nearer pair for A, the farther for B."""
    base = row * row_pitch
    return {
        ("A", "top"): base + UNIT_L + margin, ("B", "top"): base + UNIT_L + margin + TRACK_PITCH,
        ("A", "bottom"): base - margin, ("B", "bottom"): base - margin - TRACK_PITCH,
    }


input_x = 0.0
grid_x = input_x + len(INPUT) * COLUMN + 3 * EDGE_PITCH + 1.6 + COLUMN
left_columns = {name: grid_x - COLUMN - 0.8 - k * EDGE_PITCH for k, name in enumerate(("N1", "A", "B"))}
right_edge = grid_x + (columns + 1) * COLUMN
right_columns = {name: right_edge + 0.6 + k * EDGE_PITCH for k, name in enumerate(("A", "B", "VCM", "Z"))}

terminals = {}
for (row, column), letter in pattern.items():
    x, y = grid_x + column * COLUMN, row * row_pitch
    terminals[row, column] = unit(x, y)
    if letter != "D":
        canvas.mark("network_resistor", letter, x + UNIT_W / 2, y + UNIT_L / 2)

# dummy columns at both ends, and the filler pair, shorted onto VSS below the grid
vss_y = tracks(0)["B", "bottom"] - 1.6
for column in (-1, columns):
    for row in range(RESISTOR_ROWS):
        x = grid_x + column * COLUMN
        ends = unit(x, row * row_pitch)
        short("VSS", ends)
        box("m1", x, vss_y - 1.5, x + 0.4, ends[0].top, "VSS")
        neighbour = 0 if column == -1 else columns - 1
        if pattern[row, neighbour] == "D":
            short("VSS", terminals[row, neighbour])
            low = min(x, grid_x + neighbour * COLUMN)
            box("m1", low, row * row_pitch + UNIT_L / 2 - 0.2, low + 2 * COLUMN, row * row_pitch + UNIT_L / 2 + 0.2, "VSS")
substrate = canvas.tap("ptap1", "VSS", grid_x - COLUMN, right_edge, vss_y - 1.0)

# a dummy in the centre drops to the substrate tie on Metal3, over the rows below it
centre = (RESISTOR_ROWS // 2, columns // 2)
if pattern[centre] == "D":
    bottom, top = terminals[centre]
    short("VSS", (bottom, top))
    x = bottom.left + 0.2
    via("VSS", x, bottom.center().y, "m1", "m3")
    box("m3", x - 0.19, substrate, x + 0.19, bottom.center().y, "VSS")
    via("VSS", x, substrate, "m1", "m3")
label("VSS", grid_x + columns * COLUMN / 2, substrate, "m1")

# each group's chain runs row by row, left to right on even rows and back on odd rows.
# within a row consecutive units join on alternate sides, each row's ends run out on their
# own tracks to the edge columns, and the edge columns carry the chain to the next row.
chain_ends = {}
for group, names, end_net in (("A", DIVIDED, "VCM"), ("B", TIMES, "Z")):
    count = 0
    for row in range(RESISTOR_ROWS):
        cells = sorted(column for (r, column), letter in pattern.items() if r == row and letter == group)
        leftward = row % 2 == 1
        if leftward:
            cells.reverse()
        net_of = {k: f"{names[count + k]}_{names[count + k + 1]}" for k in range(len(cells) - 1)}
        sides = ["top" if k % 2 == 0 else "bottom" for k in range(len(cells) - 1)]
        level = tracks(row)
        for k, side in enumerate(sides):
            first, second = terminals[row, cells[k]], terminals[row, cells[k + 1]]
            pick = 1 if side == "top" else 0
            y = level[group, side]
            for terminal in (first[pick], second[pick]):
                riser(net_of[k], terminal, y)
            xs = [first[pick].center().x, second[pick].center().x]
            box("m2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2, net_of[k])

        # row ends: the start on the bottom side, the end opposite its last link
        start_side = "bottom"
        end_side = "top" if (len(cells) == 1 or sides[-1] == "bottom") else "bottom"
        start_net = "N1" if count == 0 else f"{names[count - 1]}_{names[count]}"
        last = count + len(cells) - 1
        end_net_here = end_net if last == len(names) - 1 else f"{names[last]}_{names[last + 1]}"
        for cell, side, net, toward_left in ((cells[0], start_side, start_net, not leftward),
                                             (cells[-1], end_side, end_net_here, leftward)):
            terminal = terminals[row, cell][1 if side == "top" else 0]
            y = level[group, side]
            riser(net, terminal, y)
            if net == "N1":
                edge = left_columns["N1"]
            elif net == end_net:
                edge = right_columns[end_net]
            else:
                edge = left_columns[group] if toward_left else right_columns[group]
            x = terminal.center().x
            box("m2", min(x, edge) - 0.2, y - TRACK / 2, max(x, edge) + 0.2, y + TRACK / 2, net)
            via(net, edge, y, "m2", "m3")
            chain_ends.setdefault(net, []).append((edge, y))
        count += len(cells)
    if count != len(names):
        raise RuntimeError(f"the {group} chain drew {count} units of {len(names)}")

for net, points in chain_ends.items():
    xs = {x for x, _ in points}
    ys = [y for _, y in points]
    for x in xs:
        box("m3", x - 0.19, min(ys) - 0.2, x + 0.19, max(ys) + 0.2, net)

# r_in in straight segments left of the grid, from IN at the grid side to X at the far side
grid_bottom = -0.43
grid_top = (RESISTOR_ROWS - 1) * row_pitch + UNIT_L + 0.43
segment_l = draw.microns(SIZE[INPUT[0]]["l"])
segment_y = (grid_bottom + grid_top) / 2 - segment_l / 2
previous = None
for k, name in enumerate(INPUT):
    x = input_x + (len(INPUT) - 1 - k) * COLUMN
    ends = unit(x, segment_y, segment_l)
    if previous is not None:
        pick = 1 if k % 2 == 1 else 0
        net = f"{INPUT[k - 1]}_{name}"
        a, b = previous[pick], ends[pick]
        box("m1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top, net)
    else:
        in_terminal = ends[0]
    previous = ends
x_terminal = previous[1] if len(INPUT) % 2 == 1 else previous[0]
via("IN", in_terminal.center().x, in_terminal.center().y - 0.6, "m1", "m3")
box("m1", in_terminal.center().x - 0.2, in_terminal.center().y - 0.8, in_terminal.center().x + 0.2,
    in_terminal.center().y, "IN")
label("IN", in_terminal.center().x, in_terminal.center().y - 0.6)


# capacitor array above the grid

cells, width, height = cap_pattern()
cap_x0 = grid_x
cap_y0 = grid_top + 9.0
nets = {"A": ("N1", "X"), "B": ("Z", "VCM"), "D": ("VCM", "VCM")}
bottom_x = (0.5, 1.5)
bottom_vcm = (CAP_SIDE - 1.5, CAP_SIDE - 0.5)


def straps(j):
    """Strap spans of N1 and of Z (or VCM) in row j.

    The order alternates from row to row, so that neighbouring rows face each other with
    straps of one net and N1 meets Z across a strap gap only inside a row.
    """
    lower, upper = (0.1, 0.1 + TM2_WIDTH), (0.2 + 2 * TM2_WIDTH, 0.2 + 3 * TM2_WIDTH)
    return (lower, upper) if j % 2 == 1 else (upper, lower)
inner_left = cap_x0 + CAP_PITCH
inner_right = cap_x0 + (width - 2) * CAP_PITCH + CAP_SIDE
ring_right = cap_x0 + (width - 1) * CAP_PITCH + CAP_SIDE

x_trunk = cap_x0 - 0.6 - 1.2 - 1.0
n1_trunk = x_trunk - 1.0 - 2.0 - TM2_WIDTH / 2
vcm_trunk = ring_right + 0.6 + 1.2 + 1.0
z_trunk = vcm_trunk + 1.0 + 3.0 + TM2_WIDTH / 2


def tv2(net, x, y):
    canvas.square("topvia2", x, y, 0.9)


for (i, j), letter in cells.items():
    x, y = cap_x0 + i * CAP_PITCH, cap_y0 + j * CAP_PITCH
    canvas.mim(f"{CAP_SIDE:g}u", f"{CAP_SIDE:g}u", x, y)
    top, bottom = nets[letter]
    box("m5", x - 0.6, y - 0.6, x + CAP_SIDE + 0.6, y + CAP_SIDE + 0.6, bottom)
    box("tm1", x + 0.155, y + 0.155, x + CAP_SIDE - 0.155, y + CAP_SIDE - 0.155, top)
    if letter != "D":
        canvas.mark("network_capacitor", letter, x + CAP_SIDE / 2, y + CAP_SIDE / 2)
    ring = i in (0, width - 1) or j in (0, height - 1)
    # a via on the lower strap sits 20 nm above its centre, for 0.5 um of top plate below it
    span = straps(j)[0 if letter == "A" else 1]
    centre_y = y + span[0] + TM2_WIDTH / 2 + (0.02 if span[0] < 1 else 0)
    if not ring:
        tv2(top, x + CAP_SIDE / 2, centre_y)
    # bottom plate onto its row strap
    low, high = bottom_x if bottom == "X" else bottom_vcm
    canvas.cuts("via4", x + 0.3, y + low, x + CAP_SIDE - 0.3, y + high)

# ring top plates joined on TopMetal1, round the whole ring
for (i, j), letter in cells.items():
    x, y = cap_x0 + i * CAP_PITCH, cap_y0 + j * CAP_PITCH
    if i in (0, width - 1) and j < height - 1:
        box("tm1", x + CAP_SIDE / 2 - TM1_WIDTH / 2, y + CAP_SIDE / 2, x + CAP_SIDE / 2 + TM1_WIDTH / 2,
            y + CAP_PITCH + CAP_SIDE / 2, "VCM")
    if j in (0, height - 1) and i < width - 1:
        box("tm1", x + CAP_SIDE / 2, y + CAP_SIDE / 2 - TM1_WIDTH / 2, x + CAP_PITCH + CAP_SIDE / 2,
            y + CAP_SIDE / 2 + TM1_WIDTH / 2, "VCM")

# row straps: N1 and X to the left, Z, VCM and the ring to the right
for j in range(1, height - 1):
    y = cap_y0 + j * CAP_PITCH
    row = [cells[i, j] for i in range(width)]
    strap_n1, strap_z = straps(j)
    last_a = max(i for i in range(width) if row[i] == "A")
    box("tm2", n1_trunk - TM2_WIDTH / 2, y + strap_n1[0], cap_x0 + last_a * CAP_PITCH + CAP_SIDE, y + strap_n1[1], "N1")
    if "B" in row:
        first_b = row.index("B")
        box("tm2", cap_x0 + first_b * CAP_PITCH, y + strap_z[0], z_trunk + TM2_WIDTH / 2, y + strap_z[1], "Z")
    else:
        # the centre dummy reaches the ring's top plate at the row's end
        start = cap_x0 + row.index("D", 1) * CAP_PITCH
        box("tm2", start, y + strap_z[0], ring_right - 0.155, y + strap_z[1], "VCM")
        tv2("VCM", ring_right - CAP_SIDE / 2, y + strap_z[0] + TM2_WIDTH / 2 + (0.02 if strap_z[0] < 1 else 0))
    box("m4", x_trunk - 0.5, y + bottom_x[0], inner_right, y + bottom_x[1], "X")
for j in range(height):
    y = cap_y0 + j * CAP_PITCH
    box("m4", cap_x0 - 0.6, y + bottom_vcm[0], vcm_trunk + 0.5, y + bottom_vcm[1], "VCM")

# vertical trunks down to the grid
stack_y = grid_top + 4.5
n1_rows = [cap_y0 + j * CAP_PITCH + straps(j)[0][0] for j in range(1, height - 1)]
z_rows = [cap_y0 + j * CAP_PITCH + straps(j)[1][0] for j in range(1, height - 1) if "B" in [cells[i, j] for i in range(width)]]
box("tm2", n1_trunk - TM2_WIDTH / 2, stack_y - 1.2, n1_trunk + TM2_WIDTH / 2, max(n1_rows) + TM2_WIDTH, "N1")
box("tm2", z_trunk - TM2_WIDTH / 2, stack_y - 1.2, z_trunk + TM2_WIDTH / 2, max(z_rows) + TM2_WIDTH, "Z")
box("m4", x_trunk - 0.5, stack_y + 1.5, x_trunk + 0.5, cap_y0 + (height - 2) * CAP_PITCH + bottom_x[1], "X")
box("m4", vcm_trunk - 0.5, stack_y - 0.5, vcm_trunk + 0.5, cap_y0 + (height - 1) * CAP_PITCH + bottom_vcm[1], "VCM")


def top_stack(net, x, y):
    """TopMetal2 down to Metal3 on a pad of its own, outside the capacitor array."""
    box("tm1", x - 1.2, y - 1.2, x + 1.2, y + 1.2, net)
    tv2(net, x, y)
    canvas.square("topvia1", x, y, 0.42)
    plate(net, x - 0.6, y - 0.6, x + 0.6, y + 0.6, "m3", "m5")


top_stack("N1", n1_trunk, stack_y)
top_stack("Z", z_trunk, stack_y)

# N1 and Z on Metal3, X and VCM on Metal4, from the trunks to the grid's edge columns
for net, x_from, x_to in (("N1", n1_trunk, left_columns["N1"]), ("Z", z_trunk, right_columns["Z"])):
    box("m3", min(x_from, x_to) - 0.19, stack_y - 0.19, max(x_from, x_to) + 0.19, stack_y + 0.19, net)
    low = min(y for _, y in chain_ends[net])
    box("m3", x_to - 0.19, low - 0.2, x_to + 0.19, stack_y + 0.19, net)
column = right_columns["VCM"]
box("m4", column - 0.5, stack_y - 0.5, vcm_trunk + 0.5, stack_y + 0.5, "VCM")
plate("VCM", column - 0.3, stack_y - 0.3, column + 0.3, stack_y + 0.3, "m3", "m4")
low = min(y for _, y in chain_ends["VCM"])
box("m3", column - 0.19, low - 0.2, column + 0.19, stack_y + 0.19, "VCM")
x_end = x_terminal.center()
via("X", x_end.x, x_end.y, "m1", "m4")
x_run = stack_y + 2.0
box("m4", x_end.x - 0.5, x_end.y - 0.2, x_end.x + 0.5, x_run + 0.5, "X")
box("m4", x_end.x - 0.5, x_run - 0.5, x_trunk + 0.5, x_run + 0.5, "X")

# the ring's top plates meet the vcm trunk through a pad right of the top corner
corner_y = cap_y0 + (height - 1) * CAP_PITCH + (bottom_vcm[0] + bottom_vcm[1]) / 2
box("tm1", ring_right - CAP_SIDE / 2, corner_y - 0.9, vcm_trunk + 1.0, corner_y + 0.9, "VCM")
canvas.square("topvia1", vcm_trunk, corner_y, 0.42)
plate("VCM", vcm_trunk - 0.5, corner_y - 0.5, vcm_trunk + 0.5, corner_y + 0.5, "m4", "m5")
box("m4", vcm_trunk - 0.5, stack_y, vcm_trunk + 0.5, corner_y + 0.6, "VCM")

for net, x, y, layer in (("N1", n1_trunk, stack_y, "m3"), ("Z", z_trunk, stack_y, "m3"),
                         ("X", x_trunk, stack_y + 2.0, "m4"), ("VCM", vcm_trunk, stack_y, "m4")):
    label(net, x, y, layer)

canvas.finish(globals().get("gds", "build/layout/rc_net.gds"), thick_oxide=False)
if globals().get("png"):
    canvas.picture(png, 900, 900)
