import math
import os
import re

import klayout.db as db

# run from the project root (make layout):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd gds=PATH

# matched rows, left to right (D dummy)
MIRROR = "D B A B A B B A B B A B A B D"  # A input unit, B output unit, in both halves
MIRROR_RESISTORS = MIRROR  # each unit sits on its own degeneration resistor
COPY = "D A B B A A B B A A B B A A B B A D"  # A diode finger, B copy finger, in both copies
X_NMOS = "D 4X 2L 4X D"  # X the x device, L its loop diode, with fingers
X_PMOS = "6X 3L 6X"  # one well each
X_DEVICES = {"nmos": {"X": "xnx", "L": "xnloop", "D": "xnx"}, "pmos": {"X": "xpx", "L": "xploop"}}

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "m3pin": (30, 2), "m3text": (30, 25),
}
# unit names for the layout tests; neither the kit's KLayout decks nor Magic read this layer
UNIT_LAYER = (235, 0)
METALS = ["m1", "m2", "m3", "m4", "m5"]
GAP = 0.8  # tap strip to device row
SPACE = 0.7  # devices side by side, so pmos pSD edges stay 0.31 apart (pSD.b)
WELL = 0.62  # nwell around p+ and ntap under thick oxide
WELL_GAP = 2.6  # wells on different nets, with room for the ntap buried layer (NBL.c, NBL.d)
UNIT_PITCH = 3.0  # gain mirror column, set by the 2 um resistors
TRUNK_PITCH = 1.0
SUPPLY_TRUNK = 2.0
TRACK = 0.38  # Metal2 tracks stay under 0.39 um, out of the wide-line spacing of M2.e
# the gain mirror's cascode sources carry the summed unit currents, and their drop sets the units'
# drain voltage, so on 0.38 um tracks input and output units differ in vds and alpha_I moves by
# 0.07 % with wire resistance. The copies' cascode sources stay narrow, because widening them
# only adds capacitance.
WIDE_NETS = {"NIC": 0.8, "NOC": 0.8, "PIC": 0.8, "POC": 0.8}
WIDE_TRUNK = 1.6
RAIL = 3.0  # supply rails along the top and bottom edges
CUT, CUT_SPACE, CUT_ARRAY_SPACE, CUT_MARGIN = 0.19, 0.22, 0.29, 0.06  # V1.b1 and Vn.b1 above 3 x 3

# channel between the two columns; X and the degeneration nodes stay local and never reach it
TRUNKS = ("VSS A B Y DP DN DPC ZNC DNC ZPC VBN VBP "
          "ZN ZP VCN VCP Z NIC NOC PIC POC VDD").split()
PORTS = "Y Z VBN VBP VCN VCP".split()


def read_sizes(*paths):
    sizes = {}
    for path in paths:
        for line in open(path):
            words = line.split(";")[0].split()
            if words and words[0].startswith("x"):
                sizes[words[0]] = dict(word.split("=") for word in words if "=" in word)
    return sizes


SIZE = read_sizes("cells/ccii.sp", "cells/gain_mirror.sp")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
wires = {}  # (layer, net) -> Region, to catch a short before LVS does
tracks = []  # (net, y, pin x list), drawn once the trunks are placed
units = []  # (group, letter, x, y) of every matched unit or finger
supply_straps = []  # (net, x1, x2, y1, y2) on Metal5, drawn into the rail once it is placed


# shapes

def box(layer, x1, y1, x2, y2, net=None):
    shape = db.DBox(x1, y1, x2, y2)
    top.shapes(layout.layer(*LAYER[layer])).insert(shape)
    if net:
        wires.setdefault((layer, net), db.Region()).insert(shape.to_itype(layout.dbu))


def square(layer, x, y, size, net=None):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def via(net, x, y, lower="m1", upper="m2"):
    for k in range(METALS.index(lower), METALS.index(upper)):
        square(f"via{k + 1}", x, y, 0.19)
        square(METALS[k], x, y, 0.4, net)
        square(METALS[k + 1], x, y, 0.4, net)


def cuts(layer, x1, y1, x2, y2):
    """As many cuts as fit in the box.

    Boxes of 0.9 um and more in both directions take their cuts from one lattice at the array
    pitch, so overlapping plates put their cuts on the same spots instead of beside each other.
    """
    pitch = CUT + CUT_ARRAY_SPACE
    edge = CUT_MARGIN + CUT / 2
    if x2 - x1 >= 0.9 and y2 - y1 >= 0.9:
        def spots(low, high):
            first = math.ceil((low + edge) / pitch - 1e-9)
            last = math.floor((high - edge) / pitch + 1e-9)
            return [k * pitch for k in range(first, last + 1)]

        for x in spots(x1, x2):
            for y in spots(y1, y2):
                square(layer, x, y, CUT)
        return

    def count(length):
        return max(1, int((length - 2 * CUT_MARGIN - CUT) / (CUT + CUT_SPACE) + 1e-9) + 1)

    nx, ny = count(x2 - x1), count(y2 - y1)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for i in range(nx):
        for j in range(ny):
            square(layer, cx + (i - (nx - 1) / 2) * (CUT + CUT_SPACE), cy + (j - (ny - 1) / 2) * (CUT + CUT_SPACE), CUT)


def plate(net, x1, y1, x2, y2, lower="m1", upper="m2"):
    """The box on every metal from lower to upper, with a full via array between each pair."""
    first, last = METALS.index(lower), METALS.index(upper)
    for k in range(first, last + 1):
        box(METALS[k], x1, y1, x2, y2, net)
    for k in range(first, last):
        cuts(f"via{k + 1}", x1, y1, x2, y2)


def strip(net, x, y1, y2):
    box("m1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2), net)


def track(net, y, pins, contact=True):
    """Metal2 at y out to the net's trunk, with a Metal1 riser and a via at each pin (x, y_pin)."""
    width = WIDE_NETS.get(net, TRACK)
    for x, y_pin in pins:
        if y_pin != y:
            box("m1", x - 0.1, min(y, y_pin), x + 0.1, max(y, y_pin), net)
        if contact and net in WIDE_NETS:
            plate(net, x - 0.2, y - width / 2, x + 0.2, y + width / 2, "m1", "m2")
        elif contact:
            via(net, x, y)
    tracks.append((net, y, [x for x, _ in pins]))


def mark(group, letter, x, y):
    units.append((group, letter, x, y))
    top.shapes(layout.layer(*UNIT_LAYER)).insert(db.DText(f"{group} {letter}", x, y))


# kit cells

class Placed:
    def __init__(self, kind, params, x, y, rotate=False, centre=False):
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        if self.cell is None:
            raise RuntimeError("SG13_dev PCells not found: KLAYOUT_PATH must name the kit's klayout folder")
        if centre:
            x -= self.cell.dbbox_per_layer(layout.layer(*LAYER["activ"])).width() / 2
        self.trans = db.DCplxTrans(1, 90 if rotate else 0, False, x, y)
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def shapes(self, layer):
        found = []
        shapes = self.cell.begin_shapes_rec(layout.layer(*LAYER[layer]))
        while not shapes.at_end():
            found.append(self.trans * shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return sorted(found, key=lambda shape: (shape.left, shape.bottom))


def mos_params(name, fingers=None):
    size = SIZE[name]
    ng = int(size["ng"])
    w = f"{float(size['w'][:-1]) / ng * fingers:g}u" if fingers else size["w"]
    kind = "pmosHV" if name.startswith("xp") else "nmosHV"
    return kind, {"w": w, "l": size["l"], "ng": fingers or ng}


def activ_width(name, fingers=None):
    """Width of a transistor before it is placed. Placing it later reuses the same PCell variant."""
    kind, params = mos_params(name, fingers)
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("SG13_dev PCells not found: KLAYOUT_PATH must name the kit's klayout folder")
    return cell.dbbox_per_layer(layout.layer(*LAYER["activ"])).width()


class Mos(Placed):
    """Transistor with its Activ corner at (x, y); strips and fingers in um."""
    def __init__(self, name, x, y, fingers=None, centre=False):
        kind, params = mos_params(name, fingers)
        super().__init__(kind, params, x, y, centre=centre)
        self.strips = [strip.center().x for strip in self.shapes("m1")]
        self.fingers = [(finger.left, finger.right) for finger in self.shapes("poly")]
        activ = max(self.shapes("activ"), key=lambda shape: shape.area())
        self.x, self.y, self.right, self.top = activ.left, activ.bottom, activ.right, activ.top


def resistor(name, x, y, rotate=False):
    """rppd with its body corner at (x, y), upright or lying; returns its two terminals."""
    size = SIZE[name]
    shift = float(size["l"][:-1]) if rotate else 0
    return Placed("rppd", {"w": size["w"], "l": size["l"], "b": 0}, x + shift, y, rotate).shapes("m1")


def tap(kind, net, x1, x2, y):
    """ptap1 or ntap1 strip 1 um tall at y; returns the centre of its Metal1."""
    Placed(kind, {"w": f"{x2 - x1:g}u", "l": "1u"}, x1, y)
    box("m1", x1, y + 0.1, x2, y + 0.9, net)
    return y + 0.5


def own_well(net, devices, y):
    """nwell over the devices and an ntap strip under them at y + WELL; returns the strip's centre."""
    rail = tap("ntap1", net, devices[0].x, devices[-1].right, y + WELL)
    box("nwell", devices[0].x - WELL, y, devices[-1].right + WELL, devices[0].top + WELL)
    return rail


# device wiring

def middle(finger):
    return (finger[0] + finger[1]) / 2


def gate(net, devices, side="top"):
    """Poly strap over the fingers with a contact on each, under a Metal1 bar; returns its y."""
    fingers = [finger for device in devices for finger in device.fingers]
    edge = devices[0].top + 0.18 if side == "top" else devices[0].y - 0.68
    box("poly", fingers[0][0], edge, fingers[-1][1], edge + 0.5)
    y = edge + 0.25
    for finger in fingers:
        square("cont", middle(finger), y, 0.16)
    box("m1", fingers[0][0], y - 0.2, fingers[-1][1], y + 0.2, net)
    return y


def gate_track(net, devices, y):
    for device in devices:
        bar = gate(net, [device])
        track(net, y, [(middle(finger), bar) for finger in device.fingers])


def dummy(net, device, to_y, side="top"):
    """Gate tied to the first strip, every strip run out to to_y on the other side."""
    bar = gate(net, [device], side)
    edge, far = (device.top, device.y) if side == "top" else (device.y, device.top)
    box("m1", device.strips[0] - 0.08, min(edge, bar - 0.2), device.fingers[0][0], max(edge, bar + 0.2), net)
    for x in device.strips:
        strip(net, x, far, to_y)
    return bar


def sd(device, source, drain, level):
    """Even strips to the source track, odd strips to the drain track."""
    track(source, level[source], [(x, level[source]) for x in device.strips[0::2]])
    track(drain, level[drain], [(x, level[drain]) for x in device.strips[1::2]])


def strap(net, strips, y, half, right=None):
    """Low-resistance source strap: a via column on every strip, Metal2 and Metal3 along, arrays between."""
    for x in strips:
        plate(net, x - 0.2, y - half, x + 0.2, y + half, "m1", "m2")
    plate(net, min(strips) - 0.2, y - half, max(strips + [right or 0]) + 0.2, y + half, "m2", "m3")


def sources_to(net, device, y):
    for x in device.strips[0::2]:
        strip(net, x, y, device.y)


def levels(y0, nets, first=1.0, step=0.8):
    return {net: y0 + first + step * k for k, net in enumerate(nets)}


def pattern(text):
    """'D 4X 2L' as [('D', 1), ('X', 4), ('L', 2)]."""
    return [(match.group(2), int(match.group(1) or 1))
            for match in (re.fullmatch(r"(\d*)([A-Z])", word) for word in text.split())]


# conveyor column, nmos copies on the ground rail and pmos copies under the supply rail

COPY_NETS = {
    "nmos": {"devices": ("xndiode", "xncopy"), "resistors": ("xrndiode", "xrncopy"),
             "sources": ("DNS", "ZPS"), "drains": ("DNC", "ZPC"), "supply": "VSS", "common": "DN"},
    "pmos": {"devices": ("xpdiode", "xpcopy"), "resistors": ("xrpdiode", "xrpcopy"),
             "sources": ("DPS", "ZNS"), "drains": ("DPC", "ZNC"), "supply": "VDD", "common": "DP"},
}


def finger_height(name):
    return float(SIZE[name]["w"][:-1]) / int(SIZE[name]["ng"])


def copy_row_height(kind):
    """From the gate bar's bottom to the top of the tap strip's Metal1."""
    return 0.7 + finger_height(COPY_NETS[kind]["devices"][0]) + GAP + 0.9


def copy_row(kind, x0, y):
    """Diode and copy interdigitated finger by finger, each degeneration resistor at the row's end.

    The nmos row stands on its ptap strip, the pmos row hangs from its ntap strip, so either
    sits against its supply rail. The two source straps run at mirrored heights in the row and
    reach their resistors over the same length, so diode and copy see the same wire.
    """
    nets = COPY_NETS[kind]
    pmos = kind == "pmos"
    height = finger_height(nets["devices"][0])
    inset = WELL if pmos else 0.3
    if pmos:
        y0 = y + 0.7
        tap_y = y0 + height + GAP
    else:
        tap_y = y
        y0 = y + 1 + GAP
    row, x = [], x0 + inset
    for letter in COPY.split():
        name = nets["devices"][1] if letter == "B" else nets["devices"][0]
        device = Mos(name, x, y0, fingers=1)
        row.append((letter, device))
        mark(f"copy_{kind[0]}", letter, (device.x + device.right) / 2, y0 + height / 2)
        x = device.right + SPACE
    devices = [device for _, device in row]
    kind_of_tap = "ntap1" if pmos else "ptap1"
    rail = tap(kind_of_tap, nets["supply"], devices[0].x, devices[-1].right, tap_y)
    if pmos:
        box("nwell", devices[0].x - WELL, y0 - WELL, devices[-1].right + WELL, tap_y + 1 + WELL)

    # sources, mirrored about the row's middle
    half = 1.0 if pmos else 0.55
    offset = 2.0 if pmos else 0.6
    source_level = {"A": y0 + offset, "B": y0 + height - offset}
    drain_level = {"A": y0 + height / 2 - 0.6, "B": y0 + height / 2 + 0.6}
    for letter, source, drain in zip("AB", nets["sources"], nets["drains"]):
        group = [device for name, device in row if name == letter]
        track(drain, drain_level[letter], [(device.strips[1], drain_level[letter]) for device in group])
    active = [device for name, device in row if name != "D"]
    bar = gate(nets["common"], active, "bottom" if pmos else "top")
    track(nets["common"], bar, [(middle(device.fingers[0]), bar) for device in active])
    for name, device in row:
        if name == "D":
            dummy(nets["supply"], device, rail if pmos else rail + 0.4, "bottom" if pmos else "top")

    # resistors lying side by side in height at the row's end, supply ends on one bar into the rail
    width = float(SIZE[nets["resistors"][0]]["w"][:-1])
    spread = max(0.0, (width + 0.9 - (source_level["B"] - source_level["A"])) / 2)
    x_res = devices[-1].right + 2.6
    supply_bar = None
    tops = []
    for letter, name, source in zip("AB", nets["resistors"], nets["sources"]):
        level = source_level[letter]
        centre = level - spread if letter == "A" else level + spread
        inner, outer = resistor(name, x_res, centre - width / 2, rotate=True)
        group = [device for name, device in row if name == letter]
        strap(source, [device.strips[0] for device in group], level, half, right=inner.right)
        plate(source, inner.left - 1.2, level - half, inner.right, level + half, "m1", "m3")
        plate(nets["supply"], outer.left, outer.bottom + 0.05, outer.right + 1.6, outer.top - 0.05, "m1", "m3")
        supply_bar = (outer.left, outer.right + 1.6)
        tops.append((centre - width / 2 - 0.2, centre + width / 2 + 0.2))
    if pmos:
        reach = (min(low for low, _ in tops) + 0.3, tap_y + 1 + RAIL)
    else:
        reach = (-RAIL, max(high for _, high in tops) - 0.3)
    plate(nets["supply"], supply_bar[0], reach[0], supply_bar[1], reach[1], "m1", "m3")
    right = supply_bar[1] + 0.5
    if pmos:
        return right, tap_y + 1 + WELL
    return right, max(bar + 0.2, max(high for _, high in tops)) + 0.3


def well_row(devices, x0, y, y0, level):
    """PMOS devices side by side, each in its own well with its body on its source."""
    x, placed = x0 + WELL, []
    for name, source, drain in devices:
        device = Mos(name, x, y0)
        rail = own_well(source, [device], y)
        sources_to(source, device, rail + 0.4)
        sd(device, source, drain, level)
        placed.append(device)
        x = device.right + 2 * WELL + WELL_GAP
    return placed


def pmos_cascodes_height():
    return WELL + 1 + GAP + finger_height("xpdcasc") + WELL


def pmos_cascodes(x0, y):
    y0 = y + WELL + 1 + GAP
    level = {net: y0 + offset for net, offset in (("DP", 1.0), ("DPC", 2.6), ("ZN", 4.2), ("ZNC", 5.8))}
    cascodes = well_row((("xpdcasc", "DPC", "DP"), ("xpccasc", "ZNC", "ZN")), x0, y, y0, level)
    gate_track("VCP", cascodes, cascodes[0].top + 0.43)
    return cascodes[-1].right + WELL, cascodes[0].top + WELL


def x_stage(x0, y):
    """xnx split about xnloop with dummies, then xpx's two wells about xploop's, on one X strap.

    Both groups share the row height, so the two X levels run straight through both, and the
    X port sits on the Metal3 bar that joins them between the groups.
    """
    y0 = y + WELL + 1 + GAP
    height = finger_height("xnx")
    x_levels = (y0 + height / 4, y0 + 3 * height / 4)
    level = dict(zip(["DP", "A", "Y", "B", "DN"], [y0 + height / 2 + 0.66 * k for k in range(-2, 3)]))
    drains = {"nmos": {"X": "DP", "L": "A"}, "pmos": {"X": "DN", "L": "B"}}
    sources = {"X": "X", "L": "Y"}
    x_strips = []

    # nmos group on a ptap strip
    row, x = [], x0 + 0.5
    for letter, fingers in pattern(X_NMOS):
        device = Mos(X_DEVICES["nmos"][letter], x, y0, fingers=fingers)
        row.append((letter, device))
        for finger in device.fingers:
            mark("xstage_n", letter, middle(finger), y0 + height / 2)
        x = device.right + SPACE
    rail = tap("ptap1", "VSS", row[0][1].x, row[-1][1].right, y + WELL)
    track("VSS", rail, [(row[-1][1].right - 0.4, rail)])
    active = [device for letter, device in row if letter != "D"]
    bar = gate("A", active)
    track("A", bar, [(middle(finger), bar) for device in active for finger in device.fingers])
    for letter, device in row:
        if letter == "D":
            dummy("VSS", device, rail + 0.4)
        elif letter == "X":
            x_strips += device.strips[0::2]
            track(drains["nmos"][letter], level["DP"], [(x, level["DP"]) for x in device.strips[1::2]])
        else:
            sd(device, sources[letter], drains["nmos"][letter], level)
    gap_left = row[-1][1].right

    # pmos groups, one well each
    x = gap_left + 2 * WELL + WELL_GAP
    wells = []
    for letter, fingers in pattern(X_PMOS):
        device = Mos(X_DEVICES["pmos"][letter], x, y0, fingers=fingers)
        body = sources[letter]
        well_tap = own_well(body, [device], y)
        sources_to(body, device, well_tap + 0.4)
        for finger in device.fingers:
            mark("xstage_p", letter, middle(finger), y0 + height / 2)
        if letter == "X":
            x_strips += device.strips[0::2]
            track(drains["pmos"][letter], level["DN"], [(x, level["DN"]) for x in device.strips[1::2]])
        else:
            sd(device, sources[letter], drains["pmos"][letter], level)
        wells.append(device)
        x = device.right + 2 * WELL + WELL_GAP
    bar = gate("B", wells)
    track("B", bar, [(middle(finger), bar) for device in wells for finger in device.fingers])

    # x strap: two levels through both groups, joined on Metal3 between them, port on the join
    for x_level in x_levels:
        strap("X", x_strips, x_level, 0.8)
    join = (gap_left + wells[0].x) / 2
    box("m3", join - 1.0, x_levels[0] - 0.8, join + 1.0, x_levels[1] + 0.8, "X")
    square("m3pin", join, (x_levels[0] + x_levels[1]) / 2, 0.4)
    top.shapes(layout.layer(*LAYER["m3text"])).insert(db.DText("X", join, (x_levels[0] + x_levels[1]) / 2))
    return wells[-1].right + WELL, bar + 0.2 + WELL


def bias_pair(x0, y):
    """The loop's two bias sources, xnsink on a ptap and xpsource in a well of its own.

    Each source takes its supply on a Metal5 strap straight from its rail. Through the trunks a
    millivolt of drop would move the loop current, and with it R_i, by about one percent.
    """
    y0 = y + WELL + 1 + GAP
    sink = Mos("xnsink", x0 + 0.5, y0)
    rail = tap("ptap1", "VSS", sink.x - 0.2, sink.right + 0.2, y + WELL)
    sources_to("VSS", sink, rail + 0.4)
    track("B", y0 + 1.0, [(x, y0 + 1.0) for x in sink.strips[1::2]])
    source = Mos("xpsource", sink.right + 2 * WELL + WELL_GAP + 1.0, y0)
    well_tap = own_well("VDD", [source], y)
    sources_to("VDD", source, well_tap + 0.4)
    track("A", y0 + 4.0, [(x, y0 + 4.0) for x in source.strips[1::2]])
    gate_track("VBN", [sink], sink.top + 0.43)
    gate_track("VBP", [source], source.top + 0.43)
    for net, device, centre in (("VSS", sink, rail), ("VDD", source, well_tap)):
        plate(net, device.x, centre - 0.4, device.right, centre + 0.4, "m1", "m5")
        middle_x = (device.x + device.right) / 2
        supply_straps.append((net, middle_x - 1.5, middle_x + 1.5, centre - 0.4, centre + 0.4))
    return source.right + WELL, source.top + 0.63 + WELL


def bypass_caps(x0, y):
    """Two MIMs on one Metal5 plate (Y); each top plate drops to a Metal5 island beside it."""
    size = SIZE["xcbypassa"]
    side = float(size["w"][:-1])
    xa = x0 + 3.2
    xb = xa + side + 2.2
    ya = y + 1.6
    for x in (xa, xb):
        Placed("cmim", {"w": size["w"], "l": size["l"]}, x, ya)
    box("m5", xa + side, ya - 0.6, xb, ya + side + 0.6, "Y")
    box("m5", xa + side / 2 - 1, y, xa + side / 2 + 1, ya - 0.6, "Y")
    via("Y", xa + side / 2, y + 0.5, "m2", "m5")
    track("Y", y + 0.5, [(xa + side / 2, y + 0.5)], contact=False)
    for net, island, plate_x, yc in (("A", x0, xa, ya + 5), ("B", xb + side + 1.2, xb + side, ya + side - 5)):
        box("m5", island, yc - 1, island + 2, yc + 1, net)
        box("tm1", min(island, plate_x - 1), yc - 1, max(island + 2, plate_x + 1), yc + 1, net)
        square("topvia1", island + 1.2, yc, 0.42)
        via(net, island + 0.45, yc, "m2", "m5")
        track(net, yc, [(island + 0.45, yc)], contact=False)
    return xb + side + 3.2, ya + side + 0.6


def nmos_cascodes(x0, y):
    y0 = y + 1 + GAP
    level = {net: y0 + offset for net, offset in (("DN", 1.0), ("DNC", 2.6), ("ZP", 4.2), ("ZPC", 5.8))}
    first = Mos("xndcasc", x0 + 0.5, y0)
    second = Mos("xnccasc", first.right + SPACE, y0)
    sd(first, "DNC", "DN", level)
    sd(second, "ZPC", "ZP", level)
    gate_track("VCN", [first, second], first.top + 0.43)
    rail = tap("ptap1", "VSS", x0 + 0.3, second.right + 0.2, y)
    track("VSS", rail, [(second.right, rail)])
    return second.right + 0.5, first.top + 0.63


# gain mirror column, nmos half at the bottom

def mirror_half(kind, x0, y):
    """Units over (nmos) or under (pmos) their own resistors, every unit in one orientation."""
    nmos = kind == "nmos"
    unit, res = ("xni1", "xrni1") if nmos else ("xpi1", "xrpi1")
    drains = {"A": "NIC", "B": "NOC"} if nmos else {"A": "PIC", "B": "POC"}
    supply, common = ("VSS", "ZN") if nmos else ("VDD", "ZP")
    side = "top" if nmos else "bottom"
    letters = MIRROR.split()
    right = x0 + len(letters) * UNIT_PITCH
    length = float(SIZE[res]["l"][:-1])
    height = float(SIZE[unit]["w"][:-1]) / int(SIZE[unit]["ng"])
    if nmos:
        rail = tap("ptap1", "VSS", x0, right, y)
        body = y + 1 + GAP + 0.43
        y0 = body + length + 1.43
    else:
        rail = tap("ntap1", "VDD", x0 + WELL, right - WELL, y + WELL)
        y0 = y + WELL + 1 + GAP + 0.5
        body = y0 + height + 1.8
    track(supply, rail, [(x0 + 1.0, rail)])
    level = {"A": y0 + height / 4, "B": y0 + height * 3 / 4}
    pins, active, devices = {"A": [], "B": []}, [], []
    for k, (letter, res_letter) in enumerate(zip(letters, MIRROR_RESISTORS.split())):
        assert letter == res_letter, "each unit needs its own resistor under it"
        x = x0 + (k + 0.5) * UNIT_PITCH
        lower, upper = resistor(res, x - float(SIZE[res]["w"][:-1]) / 2, body)
        near, far = (upper, lower) if nmos else (lower, upper)
        device = Mos(unit, x, y0, centre=True)
        devices.append(device)
        mark(f"mirror_{kind[0]}", letter, x, y0 + height / 2)
        mark(f"mirror_{kind[0]}_resistor", res_letter, x, body + length / 2)
        net = supply if letter == "D" else f"{kind}{k}"
        edge = device.y - 0.3 if nmos else device.top + 0.3
        box("m1", device.strips[0] - 0.08, min(edge, near.center().y),
            device.strips[-1] + 0.08, max(edge, near.center().y), net)
        if nmos:
            box("m1", far.left, rail + 0.4, far.right, far.top, supply)
        else:
            box("m1", far.left, far.bottom, far.right, body + length + 1.2, supply)
        if letter == "D":
            bar = dummy(supply, device, edge, side)
            end = bar + 0.8 + 0.2 if nmos else rail
            box("m1", device.fingers[0][0], min(bar, end), device.fingers[-1][1], max(bar, end), supply)
        else:
            for x_strip in device.strips[0::2]:
                strip(net, x_strip, edge, device.y if nmos else device.top)
            pins[letter].append((device.strips[1], level[letter]))
            active.append(device)
    for letter, net in drains.items():
        track(net, level[letter], pins[letter])
    bar = gate(common, active, side)
    track(common, bar, [(middle(finger), bar) for device in active for finger in device.fingers])
    if nmos:
        rail = tap("ptap1", "VSS", x0, right, bar + 0.8)
        track("VSS", rail, [(x0 + 1.0, rail)])
        return right, rail
    box("nwell", devices[0].x - WELL, y, devices[-1].right + WELL, y0 + height + WELL)
    top_rail = body + length + 1.2
    box("m1", x0 + 0.5, top_rail - 0.5, right - 0.5, top_rail + 0.5, "VDD")
    return right, top_rail


def mirror_cascodes_n(x0, rail):
    y0 = rail + 0.5 + GAP
    level = levels(y0, ["NIC", "ZN", "NOC", "Z"], first=0.8, step=1.2)
    left = Mos("xnci", x0 + 0.5, y0, fingers=2)
    inner = Mos("xnci", left.right + SPACE, y0)
    outer = Mos("xnco", inner.right + SPACE, y0)
    right = Mos("xnco", outer.right + SPACE, y0, fingers=2)
    sd(inner, "NIC", "ZN", level)
    sd(outer, "NOC", "Z", level)
    gate_track("VCN", [inner, outer], inner.top + 0.43)
    for device in (left, right):
        dummy("VSS", device, rail + 0.4)
    return inner.top + 0.63


def mirror_cascodes_p(x0, y):
    y0 = y + WELL + 1 + GAP
    left = Mos("xpci", x0 + WELL, y0, fingers=2)
    inner = Mos("xpci", left.right + SPACE, y0)
    outer = Mos("xpco", inner.right + 2 * WELL + WELL_GAP, y0)
    right = Mos("xpco", outer.right + SPACE, y0, fingers=2)
    height = inner.top - y0
    level = levels(y0, ["PIC", "ZP", "POC", "Z"], first=height / 8, step=height / 4)
    for net, drain, device, spare, group in (("PIC", "ZP", inner, left, [left, inner]),
                                             ("POC", "Z", outer, right, [outer, right])):
        rail = own_well(net, group, y)
        sources_to(net, device, rail + 0.4)
        sd(device, net, drain, level)
        dummy(net, spare, rail + 0.4)
    gate_track("VCP", [inner, outer], inner.top + 0.43)
    return inner.top + WELL


# floorplan: gain mirror on the left, trunk channel, conveyor on the right, supply rails along both edges

mirror_left = 0.5
mirror_right, rail = mirror_half("nmos", mirror_left, 0)

# cascode rows against the channel, which keeps Z, ZN, ZP and the cascode sources short
width = sum(activ_width(*part) for part in (("xnci", 2), ("xnci",), ("xnco",), ("xnco", 2))) + 3 * SPACE
y = mirror_cascodes_n(mirror_right - 1.0 - width, rail)
width = (sum(activ_width(*part) for part in (("xpci", 2), ("xpci",), ("xpco",), ("xpco", 2)))
         + 2 * SPACE + 4 * WELL + WELL_GAP)
y = mirror_cascodes_p(mirror_right - 0.5 - width, y + 1.0)
_, top_rail = mirror_half("pmos", mirror_left, y + WELL_GAP)

channel = mirror_right + 1.0
trunk, x = {}, channel
for net in TRUNKS:
    pitch = SUPPLY_TRUNK if net in ("VDD", "VSS") else WIDE_TRUNK + 0.4 if net in WIDE_NETS else TRUNK_PITCH
    trunk[net] = x + pitch / 2
    x += pitch
conveyor = x + 0.5

columns = []
x, y = copy_row("nmos", conveyor, 0)
columns.append(x)
for band, gap in ((nmos_cascodes, 0.6), (x_stage, 1.0)):
    x, y = band(conveyor, y + gap)
    columns.append(x)
x, caps_top = bypass_caps(conveyor, y + 1.0)
columns.append(x)
x, bias_top = bias_pair(x + 1.0, y + 2.0)
columns.append(x)
lower_top = max(caps_top, bias_top)

copy_y = top_rail - 0.5 - copy_row_height("pmos")
cascode_y = copy_y - WELL_GAP - pmos_cascodes_height()
if cascode_y < lower_top + WELL_GAP:
    raise RuntimeError(f"the conveyor column is {lower_top + WELL_GAP - cascode_y:.2f} um too tall")
x, _ = pmos_cascodes(conveyor, cascode_y)
columns.append(x)
x, _ = copy_row("pmos", conveyor, copy_y)
columns.append(x)
right_edge = max(columns)

# supply rails, with the ports over the mirror
for net, y1, y2, metal_from in (("VSS", -RAIL, -0.3, 0.1), ("VDD", top_rail, top_rail + RAIL, top_rail - 0.5)):
    box("m1", mirror_left - 0.5, min(y1, metal_from), right_edge, max(y2, metal_from), net)
    plate(net, mirror_left - 0.5, y1, right_edge, y2, "m1", "m5")
    for strap_net, x1, x2, low, high in supply_straps:
        if strap_net == net:
            box("m5", x1, min(low, y1), x2, max(high, y2), net)
    centre = (mirror_left + mirror_right) / 2
    square("m3pin", centre, (y1 + y2) / 2, 0.4)
    top.shapes(layout.layer(*LAYER["m3text"])).insert(db.DText(net, centre, (y1 + y2) / 2))


# tracks, trunks and port labels
# a track that would cross another net's Metal2 moves up to Metal4

def clear(layer, shape, net):
    region = db.Region(shape.enlarged(0.25, 0.25).to_itype(layout.dbu))
    return not any(other != net and on == layer and not found.interacting(region).is_empty()
                   for (on, other), found in wires.items())


def trunk_half(net):
    if net in ("VDD", "VSS"):
        return SUPPLY_TRUNK / 2 - 0.2
    return WIDE_TRUNK / 2 if net in WIDE_NETS else 0.2


spans = {}
for net, y, xs in tracks:
    pins, xs = xs, xs + [trunk[net]]
    half = WIDE_NETS.get(net, TRACK) / 2
    shape = db.DBox(min(xs) - 0.2, y - half, max(xs) + 0.2, y + half)
    if clear("m2", shape, net):
        layer = "m2"
    elif clear("m4", shape, net) and all(clear("m3", db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2), net)
                                         for x in pins + [trunk[net]]):
        layer = "m4"
    else:
        blocking = sorted({f"{other} on {on}" for (on, other), found in wires.items() if other != net
                           and on in ("m2", "m3", "m4") and not found.interacting(
                               db.Region(shape.enlarged(0.25, 0.25).to_itype(layout.dbu))).is_empty()})
        raise RuntimeError(f"no free metal for the {net} track at y = {y:g}, blocked by {', '.join(blocking)}")
    box(layer, shape.left, shape.bottom, shape.right, shape.top, net)
    reach = trunk_half(net)
    if layer == "m2":
        plate(net, trunk[net] - reach, y - half, trunk[net] + reach, y + half, "m2", "m3")
    else:
        plate(net, trunk[net] - reach, y - half, trunk[net] + reach, y + half, "m3", "m4")
        for x in pins:
            plate(net, x - 0.2, y - half, x + 0.2, y + half, "m2", "m4")
    spans.setdefault(net, []).append(y)
for net, ys in spans.items():
    half = trunk_half(net)
    low, high = min(ys) - 0.2, max(ys) + 0.2
    if net == "VSS":
        low = -RAIL
    if net == "VDD":
        high = top_rail + RAIL
    box("m3", trunk[net] - half, low, trunk[net] + half, high, net)
for net in PORTS:
    y = spans[net][0]
    square("m3pin", trunk[net], y, 0.4)
    top.shapes(layout.layer(*LAYER["m3text"])).insert(db.DText(net, trunk[net], y))

# one thick-oxide box over the whole block (TGO.e between rows)
outline = top.dbbox().enlarged(1.0)
box("tgo", outline.left, outline.bottom, outline.right, outline.top)

shorts = [(layer, net, other) for (layer, net), region in wires.items()
          for (other_layer, other), other_region in wires.items()
          if layer == other_layer and net < other and not region.interacting(other_region).is_empty()]
if shorts:
    raise RuntimeError(f"shorts: {shorts}")

path = globals().get("gds", "build/layout/core.gds")
os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
layout.write(path)


# picture of the floorplan with the matched rows lettered, on a layer the GDS never gets

def picture(path):
    from klayout import lay
    layout.clear_layer(layout.layer(*UNIT_LAYER))
    for _, letter, x, y in units:
        text = db.DText(letter, x, y)
        text.size, text.halign, text.valign = 1.4, db.DText.HAlignCenter, db.DText.VAlignCenter
        top.shapes(layout.layer(255, 0)).insert(text)
    view = lay.LayoutView()
    view.show_layout(layout, False)
    for source, colour in (("31/0", 0xdde8f4), ("1/0", 0x9ccc9c), ("128/0", 0xc8a0e0), ("5/0", 0xe07070),
                           ("36/0", 0xe8d090), ("30/0", 0x8c8c8c), ("255/0", 0x000000), ("30/25", 0x0000c0)):
        node = lay.LayerPropertiesNode()
        node.source, node.fill_color, node.frame_color, node.dither_pattern = source, colour, colour, 0
        view.insert_layer(view.end_layers(), node)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-font", "3"),
                       ("apply-text-trans", "true"), ("default-text-size", "2.5"), ("text-color", "#000000")):
        view.set_config(key, value)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 1060)


if globals().get("png"):
    picture(png)
