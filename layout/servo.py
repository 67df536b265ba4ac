import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# run from the project root (make layout):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/servo.py -rd gds=PATH

SIZE = draw.read_sizes("cells/servo.sp")
PORTS = "OUT VCM Z EN VBN VBP VCN VCP VDD VSS".split()

# drain, gate, source and body of every transistor
PAIR = {"A": ("D1", "OUTF", "S1"), "B": ("VINT", "VCM", "S2")}
CONNECT = {
    "xt1a": ("S1A", "VBP", "VDD", "VDD"), "xt1b": ("S1", "VBP", "S1A", "VDD"),
    "xt2a": ("S2A", "VBP", "VDD", "VDD"), "xt2b": ("S2", "VBP", "S2A", "VDD"),
    "xl1a": ("D1", "D1", "L1A", "VSS"), "xl1b": ("L1A", "D1", "L1B", "VSS"),
    "xl1c": ("L1B", "D1", "L1C", "VSS"), "xl1d": ("L1C", "D1", "VSS", "VSS"),
    "xl2a": ("VINT", "D1", "L2A", "VSS"), "xl2b": ("L2A", "D1", "L2B", "VSS"),
    "xl2c": ("L2B", "D1", "L2C", "VSS"), "xl2d": ("L2C", "D1", "VSS", "VSS"),
    "xm3": ("D3", "VINT", "S3", "VSS"), "xm4": ("D4", "VCM", "S4", "VSS"),
    "xt3": ("S3", "VBT", "VSS", "VSS"), "xt4": ("S4", "VBT", "VSS", "VSS"),
    "xp4d": ("D4", "D4", "P4S", "VDD"), "xp4o": ("P4C", "D4", "P4O", "VDD"),
    "xp3d": ("D3", "D3", "P3S", "VDD"), "xp3o": ("N3D", "D3", "P3O", "VDD"),
    "xpc": ("Z", "VCP", "P4C", "P4C"),
    "xn3d": ("N3D", "N3D", "N3S", "VSS"), "xn3o": ("N3C", "N3D", "N3O", "VSS"),
    "xnc": ("Z", "VCN", "N3C", "VSS"),
    "xinvp": ("ENB", "EN", "VDD", "VDD"), "xinvn": ("ENB", "EN", "VSS", "VSS"),
    "xpass": ("VBT", "EN", "VBN", "VSS"), "xoff": ("VBT", "ENB", "VSS", "VSS"),
    "xholdn": ("VINT", "ENB", "VCM", "VSS"), "xholdp": ("VINT", "EN", "VCM", "VDD"),
}
for unit in "abcd":
    CONNECT[f"xp1{unit}"] = PAIR["A"] + (PAIR["A"][2],)
    CONNECT[f"xp2{unit}"] = PAIR["B"] + (PAIR["B"][2],)

# rows from the bottom; letters mark the matched units
NMOS_ROW = [("xl1a", "A"), ("xl2a", "B"), ("xl2b", "B"), ("xl1b", "A"), ("xl1c", "A"), ("xl2c", "B"),
            ("xl2d", "B"), ("xl1d", "A"), ("xm3", None), ("xm4", None), ("xt3", None), ("xt4", None),
            ("xn3o", None), ("xn3d", None), ("xinvn", None), ("xpass", None), ("xoff", None),
            ("xholdn", None)]
PMOS_ROW = [("xt1a", "A"), ("xt2a", "B"), ("xt2b", "B"), ("xt1b", "A"), ("xp3o", None), ("xp3d", None),
            ("xp4d", None), ("xp4o", None), ("xinvp", None), ("xholdp", None)]
PAIR_ROW = [["xp1a"], ["xp2a", "xp2b"], ["xp1b", "xp1c"], ["xp2c", "xp2d"], ["xp1d"]]

# resistor chains, each drawn as an even count of upright segments with both ends at the bottom
CHAINS = [("xrfilt", "OUT", "OUTF"), ("xrdeg1", "S1", "S2"), ("xrzero", "VINT", "VINTC"),
          ("xrdeg2", "S3", "S4"), ("xrp4d", "VDD", "P4S"), ("xrp4o", "VDD", "P4O"),
          ("xrp3d", "VDD", "P3S"), ("xrp3o", "VDD", "P3O"), ("xrn3d", "N3S", "VSS"),
          ("xrn3o", "N3O", "VSS")]
# top plate first
CAPACITORS = [("xcint", "VINTC", "VCM"), ("xcint2", "VINTC", "VCM"), ("xcfilt", "OUTF", "VCM")]

PITCH = 0.8  # track pitch in a band
RISER_SPACE = 0.62  # riser centres, 0.4 um pads and the Metal2 space
TRUNK_PITCH = 1.2
SPACE = 1.2  # between devices in a row
PMOS = {name for name, _ in PMOS_ROW} | {name for group in PAIR_ROW for name in group} | {"xpc"}

canvas = draw.Canvas("servo")


def segments(chain):
    names = [name for name in SIZE if re.fullmatch(chain + r"(\d+|[a-z])", name)]
    return sorted(names, key=lambda name: (len(name), name))


class Band:
    """Metal3 tracks beside a row, one per net, reached by Metal2 risers and Metal5 drops."""

    def __init__(self):
        self.pins = []  # (net, x, y) on Metal1
        self.drops = []  # (net, x, y) on Metal5

    def place(self, bottom, nets):
        self.level = {net: bottom + 0.5 + PITCH * k for k, net in enumerate(sorted(nets))}
        return bottom + PITCH * len(self.level) + 0.2

    def draw(self, trunks, reached):
        spots = sorted(x for _, x, _ in self.pins)
        crowded = [(a, b) for a, b in zip(spots, spots[1:]) if b - a < RISER_SPACE]
        if crowded:
            raise RuntimeError(f"risers too close: {crowded}")
        for net, x, y in self.pins:
            level = self.level[net]
            canvas.via(net, x, y)
            canvas.box("m2", x - 0.2, min(y, level), x + 0.2, max(y, level), net)
            canvas.via(net, x, level, "m2", "m3")
        for net, x, y in self.drops:
            level = self.level[net]
            canvas.box("m5", x - 1.0, level - 0.2, x + 1.0, y, net)
            canvas.via(net, x, level, "m3", "m5")
        for net, level in self.level.items():
            xs = [x for name, x, _ in self.pins + self.drops if name == net]
            if net in trunks:
                xs.append(trunks[net])
                canvas.via(net, trunks[net], level, "m3", "m4")
                reached.setdefault(net, []).append(level)
            canvas.box("m3", min(xs) - 0.2, level - 0.2, max(xs) + 0.2, level + 0.2, net)


def terminals(device, name, band, drain_left=False):
    """Source, drain and gate pins of a device; returns the right edge of what it drew."""
    drain, gate_net, source, _ = CONNECT[name]
    top = device.top - 0.35
    source_x, drain_x = device.strips[::-1] if drain_left else device.strips
    band.pins.append((source, source_x, top))
    if drain == "Z":
        z_pins.append((drain_x, top))
    else:
        band.pins.append((drain, drain_x, top))
    bar = canvas.gate(gate_net, [device])
    finger = device.fingers[0]
    middle = (finger[0] + finger[1]) / 2
    if min(abs(middle - x) for x in device.strips) >= RISER_SPACE:
        band.pins.append((gate_net, middle, bar))
        return device.right

    # short channels take their gate pin beside the device
    canvas.box("m1", finger[1], bar - 0.2, device.right + 0.7, bar + 0.2, gate_net)
    band.pins.append((gate_net, device.right + 0.5, bar))
    return device.right + 0.4


def mos(name, x, y):
    size = SIZE[name]
    return canvas.mos("pmosHV" if name in PMOS else "nmosHV", size["w"], size["l"], 1, x, y)


def device_row(row, group, x, y, band):
    """Devices side by side at y; returns the right edge and the top of the gate bars."""
    top = y
    for name, letter in row:
        device = mos(name, x, y)
        if letter:
            canvas.mark(group, letter, (device.x + device.right) / 2, (device.y + device.top) / 2)
        x = terminals(device, name, band) + SPACE
        top = max(top, device.top + 0.7)
    return x - SPACE, top


def nets_of(band):
    return {net for net, _, _ in band.pins + band.drops}


bands = []
z_pins = []

# nmos row on its substrate tie
band = Band()
right, top = device_row(NMOS_ROW, "servo_load", 1.2, 1.6, band)
tie = canvas.tap("ptap1", "VSS", 0.0, right + 1.2, 0.0)
band.pins += [("VSS", 0.4, tie), ("VSS", right + 0.8, tie)]
y = band.place(top + 0.5, nets_of(band))
bands.append(band)

# pmos row in the supply well
band = Band()
well_bottom = y + 1.0
tie_y = well_bottom + draw.WELL
right, top = device_row(PMOS_ROW, "servo_tail", 1.2, tie_y + 1.6, band)
tie = canvas.tap("ntap1", "VDD", 0.0, right + 1.2, tie_y)
band.pins += [("VDD", 0.4, tie), ("VDD", right + 0.8, tie)]
canvas.box("nwell", -draw.WELL, well_bottom, right + 1.2 + draw.WELL, top - 0.7 + draw.WELL)
y = band.place(top + 0.5, nets_of(band))
bands.append(band)

# integrator pair in common centroid, each run of units in a well on its own source
band = Band()
well_bottom = y + 2.0
tie_y = well_bottom + draw.WELL
row_y = tie_y + 1.6
x = draw.WELL
top = row_y
for group in PAIR_ROW:
    placed = []
    for name in group:
        device = mos(name, x, row_y)
        letter = "A" if name.startswith("xp1") else "B"
        canvas.mark("servo_pair", letter, (device.x + device.right) / 2, (device.y + device.top) / 2)
        terminals(device, name, band)
        placed.append(device)
        x = device.right + 1.0
        top = max(top, device.top + 0.7)
    source = CONNECT[group[0]][3]
    tie = canvas.tap("ntap1", source, placed[0].x, placed[-1].right, tie_y)
    band.pins.append((source, placed[0].x + 2.7, tie))
    canvas.box("nwell", placed[0].x - draw.WELL, well_bottom, placed[-1].right + draw.WELL,
               placed[0].top + draw.WELL)
    x = placed[-1].right + 2 * draw.WELL + draw.WELL_GAP

# z cascode in a well on its source, its tie reached from the left
device = mos("xpc", x + 2.0, row_y)
terminals(device, "xpc", band)
tie = canvas.tap("ntap1", "P4C", x, device.right, tie_y)
band.pins.append(("P4C", x + 0.5, tie))
canvas.box("nwell", x - draw.WELL, well_bottom, device.right + draw.WELL, device.top + draw.WELL)

# z sink beside its cascode, drains facing, on a substrate tie of its own. z then joins the
# two drains over a few microns and crosses no other net, because its coupling to the cascode
# sources is bootstrapped while the servo runs and becomes load at Z once EN is low
x = device.right + draw.WELL + draw.WELL_GAP + 0.6
device = mos("xnc", x, row_y)
terminals(device, "xnc", band, drain_left=True)
tie = canvas.tap("ptap1", "VSS", device.x, device.right + 2.0, tie_y)
band.pins.append(("VSS", device.right + 1.5, tie))

# z joined on Metal3 inside the row, clear of every track
for spot_x, spot_y in z_pins:
    canvas.via("Z", spot_x, spot_y, "m1", "m3")
canvas.box("m3", z_pins[0][0] - 0.2, z_pins[0][1] - 0.2, z_pins[-1][0] + 0.2, z_pins[-1][1] + 0.2, "Z")
canvas.label("Z", z_pins[-1][0], z_pins[-1][1], "m3")
rows_right = canvas.top.dbbox().right
y = band.place(top + 0.5, nets_of(band))
bands.append(band)

# resistors and capacitors over a band of their own, wired downwards
band = Band()
nets = {net for _, first, last in CHAINS for net in (first, last)}
nets |= {net for _, top_plate, bottom_plate in CAPACITORS for net in (top_plate, bottom_plate)}
y = band.place(y + 0.5, nets)
bank_y = y + 1.0
mim_y = y + 3.6
x = 0.0
for name, top_plate, bottom_plate in CAPACITORS:
    side = canvas.mim(SIZE[name]["w"], SIZE[name]["l"], x, mim_y).bbox("mim").width()
    plate_bottom = mim_y - 0.6

    # top plate through a TopMetal1 strap onto a Metal5 island below the bottom plate
    island = (x + 2.0, plate_bottom - 2.6, x + 4.0, plate_bottom - 0.6)
    canvas.box("tm1", island[0], island[1], island[2], mim_y + 4.0, top_plate)
    canvas.square("topvia1", x + 3.0, plate_bottom - 1.6, 0.42)
    canvas.box("m5", *island, top_plate)
    band.drops.append((top_plate, x + 3.0, island[1]))
    band.drops.append((bottom_plate, x + side - 3.0, plate_bottom))
    x += side + 3.0
x += 2.0
for chain, first, last in CHAINS:
    names = segments(chain)
    if len(names) % 2:
        raise RuntimeError(f"{chain}: an odd count of segments ends at the top")
    ends = []
    for name in names:
        ends.append(canvas.resistor(SIZE[name]["w"], SIZE[name]["l"], x, bank_y))
        x += draw.microns(SIZE[name]["w"]) + draw.RES_SPACE
    band.pins.append((first, ends[0][0].center().x, ends[0][0].center().y))
    band.pins.append((last, ends[-1][0].center().x, ends[-1][0].center().y))
    for k in range(len(names) - 1):
        end = 1 if k % 2 == 0 else 0
        low, high = ends[k][end], ends[k + 1][end]
        canvas.box("m1", low.left, low.bottom, high.right, high.top, f"{chain}_{k}")
bands.append(band)

# trunks beside the rows, one for each net that leaves its band
count = {}
for band in bands:
    for net in band.level:
        count[net] = count.get(net, 0) + 1
trunk_nets = sorted(net for net in count if count[net] > 1)
trunk_x = max([rows_right] + [x + 1.0 for _, x, _ in bands[-1].drops]) + 2.0
trunks = {net: trunk_x + TRUNK_PITCH * k for k, net in enumerate(trunk_nets)}

reached = {}
for band in bands:
    band.draw(trunks, reached)
for net, x in trunks.items():
    levels = reached[net]
    canvas.box("m4", x - 0.3, min(levels) - 0.3, x + 0.3, max(levels) + 0.3, net)
    if net in PORTS:
        canvas.label(net, x, max(levels), "m4")
for net in set(PORTS) - set(trunks) - {"Z"}:
    band = next(band for band in bands if net in band.level)
    canvas.label(net, min(x for name, x, _ in band.pins + band.drops if name == net), band.level[net], "m3")

canvas.finish(globals().get("gds", "build/layout/servo.gds"))
if globals().get("png"):
    canvas.picture(png)
