import os

import klayout.db as db

# run from the project root (make layout):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd gds=PATH

# matched rows, left to right (D dummy)
MIRROR = "D B A B A B B A B B A B A B D"  # A input unit, B output unit, in both halves
MIRROR_RESISTORS = MIRROR  # each unit sits on its own degeneration resistor
COPY = "D A B B A A B B A A B B A A B B A D"  # A diode finger, B copy finger, in both copies

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "m3pin": (30, 2), "m3text": (30, 25),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
GAP = 0.8  # tap strip to device row
SPACE = 0.7  # devices side by side, so pmos pSD edges stay 0.31 apart (pSD.b)
WELL = 0.62  # nwell around p+ and ntap under thick oxide
WELL_GAP = 2.6  # wells on different nets, with room for the ntap buried layer (NBL.c, NBL.d)
UNIT_PITCH = 3.0  # gain mirror column, set by the 2 um resistors
TRUNK_PITCH = 1.0
TRACK = 0.38  # Metal2 tracks stay under 0.39 um, out of the wide-line spacing of M2.e

# channel between the two columns: conveyor nets, shared nets, mirror nets
TRUNKS = ("A B Y X DP DN DPC ZNC DNC ZPC DPS ZNS DNS ZPS VBN VBP "
          "ZN ZP VCN VCP VSS VDD Z NIC NOC PIC POC").split()
PORTS = "Y X Z VBN VBP VCN VCP VDD VSS".split()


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
legend = []  # (letter, x, y) of every matched device, for the picture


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


def strip(net, x, y1, y2):
    box("m1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2), net)


def track(net, y, pins, contact=True):
    """Metal2 at y out to the net's trunk, with a Metal1 riser and a via at each pin (x, y_pin)."""
    for x, y_pin in pins:
        if y_pin != y:
            box("m1", x - 0.1, min(y, y_pin), x + 0.1, max(y, y_pin), net)
        if contact:
            via(net, x, y)
    tracks.append((net, y, [x for x, _ in pins]))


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


class Mos(Placed):
    """Transistor with its Activ corner at (x, y); strips and fingers in um."""
    def __init__(self, name, x, y, fingers=None, centre=False):
        size = SIZE[name]
        ng = int(size["ng"])
        w = f"{float(size['w'][:-1]) / ng * fingers:g}u" if fingers else size["w"]
        kind = "pmosHV" if name.startswith("xp") else "nmosHV"
        super().__init__(kind, {"w": w, "l": size["l"], "ng": fingers or ng}, x, y, centre=centre)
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


def sources_to(net, device, y):
    for x in device.strips[0::2]:
        strip(net, x, y, device.y)


def levels(y0, nets, first=1.0, step=0.8):
    return {net: y0 + first + step * k for k, net in enumerate(nets)}


# conveyor column, pmos at the bottom next to the nmos mirror half

def copy_row(kind, x0, y):
    """Diode and copy interdigitated finger by finger over a tap strip; returns (right, top)."""
    pmos = kind == "pmos"
    diode, copy = ("xpdiode", "xpcopy") if pmos else ("xndiode", "xncopy")
    nets = {"A": ("DPS", "DPC"), "B": ("ZNS", "ZNC")} if pmos else {"A": ("DNS", "DNC"), "B": ("ZPS", "ZPC")}
    supply, common = ("VDD", "DP") if pmos else ("VSS", "DN")
    inset = WELL if pmos else 0.3
    y0 = y + inset + 1 + GAP
    row, x = [], x0 + inset
    for letter in COPY.split():
        row.append((letter, Mos(copy if letter == "B" else diode, x, y0, fingers=1)))
        x = row[-1][1].right + SPACE
        legend.append((letter, (row[-1][1].x + x - SPACE) / 2, y0 + 2))
    devices = [device for _, device in row]
    if pmos:
        rail = own_well(supply, devices, y)
    else:
        rail = tap("ptap1", supply, devices[0].x, devices[-1].right, y)
    track(supply, rail, [(devices[-1].right - 0.4, rail)])
    height = devices[0].top - y0
    level = {net: y0 + height * (2 * k + 1) / 8 for k, net in enumerate(nets["A"] + nets["B"])}
    for letter, (source, drain) in nets.items():
        group = [device for name, device in row if name == letter]
        track(source, level[source], [(device.strips[0], level[source]) for device in group])
        track(drain, level[drain], [(device.strips[1], level[drain]) for device in group])
    active = [device for name, device in row if name != "D"]
    bar = gate(common, active)
    track(common, bar, [(middle(device.fingers[0]), bar) for device in active])
    for name, device in row:
        if name == "D":
            dummy(supply, device, rail + 0.4)
    return devices[-1].right + inset, devices[0].top + inset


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


def pmos_cascodes(x0, y):
    y0 = y + WELL + 1 + GAP
    level = {net: y0 + offset for net, offset in
             (("DP", 1.0), ("DPS", 1.8), ("DPC", 2.6), ("ZN", 4.2), ("ZNC", 5.8), ("ZNS", 6.6))}
    cascodes = well_row((("xpdcasc", "DPC", "DP"), ("xpccasc", "ZNC", "ZN")), x0, y, y0, level)
    gate_track("VCP", cascodes, cascodes[0].top + 0.43)
    x = cascodes[-1].right + WELL + 1.5
    for k, (name, net) in enumerate((("xrpdiode", "DPS"), ("xrpcopy", "ZNS"))):
        left, right = resistor(name, x + 0.61, y0 + 5.0 * k, rotate=True)
        track(net, level[net], [(left.center().x, level[net])])
        track("VDD", y0 + 3.4 + 4.0 * k, [(right.center().x, y0 + 3.4 + 4.0 * k)])
    return right.right + 0.4, cascodes[0].top + WELL


def pmos_stage(x0, y):
    y0 = y + WELL + 1 + GAP
    level = levels(y0, ["VDD", "A", "Y", "B", "X", "DN"])
    bias, loop, stage = well_row((("xpsource", "VDD", "A"), ("xploop", "Y", "B"), ("xpx", "X", "DN")),
                                 x0, y, y0, level)
    gate_track("B", [loop, stage], stage.top + 0.43)
    gate_track("VBP", [bias], stage.top + 1.23)
    return stage.right + WELL, stage.top + 1.43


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
    for net, island, plate, yc in (("A", x0, xa, ya + 5), ("B", xb + side + 1.2, xb + side, ya + side - 5)):
        box("m5", island, yc - 1, island + 2, yc + 1, net)
        box("tm1", min(island, plate - 1), yc - 1, max(island + 2, plate + 1), yc + 1, net)
        square("topvia1", island + 1.2, yc, 0.42)
        via(net, island + 0.45, yc, "m2", "m5")
        track(net, yc, [(island + 0.45, yc)], contact=False)
    return xb + side + 3.2, ya + side + 0.6


def nmos_stage(x0, y):
    y0 = y + 1 + GAP
    level = levels(y0, ["B", "A", "Y", "X", "DP"])
    sink = Mos("xnsink", x0 + 0.5, y0)
    loop = Mos("xnloop", sink.right + SPACE, y0)
    stage = Mos("xnx", loop.right + SPACE, y0)
    rail = tap("ptap1", "VSS", x0 + 0.3, stage.right, y)
    track("VSS", rail, [(stage.right - 0.4, rail)])
    sources_to("VSS", sink, rail + 0.4)
    track("B", level["B"], [(x, level["B"]) for x in sink.strips[1::2]])
    sd(loop, "Y", "A", level)
    sd(stage, "X", "DP", level)
    gate_track("A", [loop, stage], stage.top + 0.43)
    gate_track("VBN", [sink], stage.top + 1.23)
    return stage.right + 0.3, stage.top + 1.43


def nmos_cascodes(x0, y):
    y0 = y + 1 + GAP
    level = {net: y0 + offset for net, offset in
             (("DN", 1.0), ("DNS", 1.8), ("DNC", 2.6), ("ZP", 4.2), ("ZPC", 5.8), ("ZPS", 6.6))}
    first = Mos("xndcasc", x0 + 0.5, y0)
    second = Mos("xnccasc", first.right + SPACE, y0)
    sd(first, "DNC", "DN", level)
    sd(second, "ZPC", "ZP", level)
    gate_track("VCN", [first, second], first.top + 0.43)
    x = second.right + 1.5
    for k, (name, net) in enumerate((("xrndiode", "DNS"), ("xrncopy", "ZPS"))):
        left, right = resistor(name, x + 0.61, y0 + 5.0 * k, rotate=True)
        track(net, level[net], [(left.center().x, level[net])])
        box("m1", right.left, y + 0.5, right.right, right.top, "VSS")
    rail = tap("ptap1", "VSS", x0 + 0.3, right.right + 0.4, y)
    track("VSS", rail, [(right.right, rail)])
    return right.right + 0.7, first.top + 0.63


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
        legend.extend([(letter, x, y0 + height / 2), (res_letter, x, body + length / 2)])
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
    track("VDD", top_rail, [(x0 + 1.0, top_rail)])
    return right, top_rail + 0.5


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


# floorplan

columns = []
x, y = copy_row("pmos", 0, 0)
columns.append(x)
for band, gap in ((pmos_cascodes, WELL_GAP), (pmos_stage, WELL_GAP), (bypass_caps, 1.0),
                  (nmos_stage, 1.0), (nmos_cascodes, 0.6)):
    x, y = band(0, y + gap)
    columns.append(x)
x, y = copy_row("nmos", 0, y + 0.6)
columns.append(x)

channel = max(columns) + 1.0
trunk = {net: channel + k * TRUNK_PITCH for k, net in enumerate(TRUNKS)}
x0 = channel + len(TRUNKS) * TRUNK_PITCH + 0.5

_, rail = mirror_half("nmos", x0, 0)
y = mirror_cascodes_n(x0, rail)
y = mirror_cascodes_p(x0, y + 1.0)
mirror_half("pmos", x0, y + WELL_GAP)

# tracks, trunks and port labels
# a track that would cross another net's Metal2 track in the channel moves up to Metal4
spans, taken = {}, {"m2": [], "m4": []}
for net, y, xs in tracks:
    pins, xs = xs, xs + [trunk[net]]
    shape = db.DBox(min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
    clear = shape.enlarged(0.25, 0.25)
    layer = next((layer for layer in ("m2", "m4")
                  if not any(other != net and clear.overlaps(used) for other, used in taken[layer])), None)
    if layer is None:
        raise RuntimeError(f"no free metal for the {net} track at y = {y:g}")
    taken[layer].append((net, shape))
    box(layer, shape.left, shape.bottom, shape.right, shape.top, net)
    if layer == "m2":
        via(net, trunk[net], y, "m2", "m3")
    else:
        via(net, trunk[net], y, "m3", "m4")
        for x in pins:
            via(net, x, y, "m2", "m4")
    spans.setdefault(net, []).append(y)
for net, ys in spans.items():
    half = 0.3 if net in ("VDD", "VSS") else 0.2
    box("m3", trunk[net] - half, min(ys) - 0.2, trunk[net] + half, max(ys) + 0.2, net)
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
    for letter, x, y in legend:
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
