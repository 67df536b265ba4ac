import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# matched rows, left to right (D dummy)
SOURCES = "C D T S T T R T S T T S S T T S T R T T S T D C"  # R reference, S shift source, T output source, C decoupling
COPY = "D A B B A A B B A A B B A D"  # A xmpin unit, B xmpup unit
SINKS = "D S R S R S D"  # R reference unit, S gate_p sink

GAP = 0.8  # tap strip to device row
SPACE = 0.7  # devices side by side (pSD.b)
ROW_GAP = 2.4  # well spacing between tiers, above the gate tracks
TRACK = 0.38
LEVEL = 0.9  # track pitch inside a row
TRUNK_PITCH = 0.8
TRUNKS = "VSS VDD IN OUT VBN VBP ref ref_sink gate_p shift cascode copy drain_out".split()
PORTS = "IN OUT VBN VBP VDD VSS".split()

SIZE = draw.read_sizes("cells/buffer.sp")
canvas = draw.Canvas("buffer")
tracks = []  # (net, y, pin x list), drawn once the rows are placed
rails = {}  # supply net -> centre of its tap strip
trunk = {net: 0.5 + TRUNK_PITCH * k for k, net in enumerate(TRUNKS)}
left = 0.5 + TRUNK_PITCH * len(TRUNKS) + 0.5


def device(name, x, y, fingers=None):
    size = SIZE[name]
    kind = "pmosHV" if name.startswith("xmp") else "nmosHV"
    ng = int(size.get("ng", 1))
    w = size["w"] if fingers is None else f"{draw.microns(size['w']) / ng * fingers:g}u"
    return canvas.mos(kind, w, size["l"], fingers or ng, x, y)


def width(name, fingers=None):
    probe = draw.Canvas("probe")
    size = SIZE[name]
    ng = int(size.get("ng", 1))
    w = size["w"] if fingers is None else f"{draw.microns(size['w']) / ng * fingers:g}u"
    placed = probe.mos("pmosHV" if name.startswith("xmp") else "nmosHV", w, size["l"], fingers or ng, 0, 0)
    return placed.right - placed.x


def middle(finger):
    return (finger[0] + finger[1]) / 2


def track(net, y, pins):
    """Metal2 at y out to the net's trunk, with a Metal1 riser and a via at each pin (x, y_pin)."""
    for x, y_pin in pins:
        if abs(y_pin - y) > 1e-6:
            canvas.box("m1", x - 0.1, min(y, y_pin), x + 0.1, max(y, y_pin), net)
        canvas.via(net, x, y)
    tracks.append((net, y, [x for x, _ in pins]))


def strips(device, y, even=True):
    return [(x, y) for x in device.strips[0 if even else 1::2]]


def to_tap(net, device, tap_y):
    for x in device.strips[0::2]:
        canvas.strip(net, x, tap_y, device.y)


def dummy(net, device, tap_y):
    """Gate and every strip on the supply, run down to the tap."""
    bar = canvas.gate(net, [device])
    canvas.box("m1", device.strips[0] - 0.08, device.top, device.fingers[0][0], bar + 0.2, net)
    for x in device.strips:
        canvas.strip(net, x, tap_y, device.y)


def gates(net, devices, y):
    """A poly strap on each device, a riser from each to the gate track at y."""
    pins = []
    for placed in devices:
        bar = canvas.gate(net, [placed])
        pins.append((middle(placed.fingers[0]), bar))
    track(net, y, pins)


def levels(y0, nets, first=1.0):
    return {net: y0 + first + LEVEL * k for k, net in enumerate(nets)}


def well(net, devices, y, right=None):
    """nwell over the devices with an ntap strip under them on the same net."""
    x1, x2 = devices[0].x, right if right is not None else devices[-1].right
    rail = canvas.tap("ntap1", net, x1, x2, y + draw.WELL)
    canvas.box("nwell", x1 - draw.WELL, y, x2 + draw.WELL, max(placed.top for placed in devices) + draw.WELL)
    return rail


# nmos row: reference and gate_p sinks interleaved, the reference cascode beside them

def sink_row(x0, y):
    y0 = y + 1 + GAP
    tap_y = y + 0.5
    x = x0 + 0.5
    placed = {}
    count = {"R": 0, "S": 0}
    for letter in SINKS.split():
        if letter == "D":
            name = "xmnref1"
        else:
            count[letter] += 1
            name = f"xmnref{count[letter]}" if letter == "R" else f"xmnsinkp{count[letter]}"
        unit = device(name, x, y0)
        placed.setdefault(letter, []).append(unit)
        if letter != "D":
            canvas.mark("sinks", letter, middle(unit.fingers[0]), (unit.y + unit.top) / 2)
        x = unit.right + SPACE
    cascode = device("xmncref", x + 1.0, y0)
    start = device("xmnstart", cascode.right + SPACE, y0)
    right = start.right + 0.3
    canvas.tap("ptap1", "VSS", x0, right, y)
    level = levels(y0, ["ref_sink", "gate_p", "ref"], first=0.8)
    for unit in placed["R"] + placed["S"]:
        to_tap("VSS", unit, tap_y)
    for unit in placed["D"]:
        dummy("VSS", unit, tap_y)
    track("ref_sink", level["ref_sink"], [pin for unit in placed["R"] for pin in strips(unit, level["ref_sink"], False)]
          + strips(cascode, level["ref_sink"]) + strips(start, level["ref_sink"]))
    track("gate_p", level["gate_p"], [pin for unit in placed["S"] for pin in strips(unit, level["gate_p"], False)])
    track("ref", level["ref"], strips(cascode, level["ref"], False) + strips(start, level["ref"], False))
    top = max(unit.top for unit in placed["S"] + [cascode])
    gates("VBN", placed["R"] + placed["S"] + [start], top + 1.2)
    gates("copy", [cascode], top + 2.1)
    rails["VSS"] = tap_y
    return top + 2.1, right


# pmos current sources, one well on VDD

def source_row(x0, y, first):
    y0 = y + draw.WELL + 1 + GAP
    x = x0 + draw.WELL + 0.5
    names = {"R": "xmpref", "S": "xmpsrc", "T": "xmptop", "D": "xmpref1", "C": "xmpdec"}
    count = {"R": 0, "S": 0, "T": 0, "C": 0}
    placed = {}
    row = []
    for letter in SOURCES.split():
        if letter == "D":
            name = names["D"]
        else:
            count[letter] += 1
            name = f"{names[letter]}{count[letter]}"
        unit = device(name, x, y0)
        row.append(unit)
        placed.setdefault(letter, []).append(unit)
        if letter not in "DC":
            canvas.mark("sources", letter, middle(unit.fingers[0]), (unit.y + unit.top) / 2)
        x = unit.right + SPACE
    tap_y = well("VDD", row, y)
    active = sorted(placed["R"] + placed["S"] + placed["T"], key=lambda unit: unit.x)
    rails["VDD"] = tap_y
    for unit in active:
        to_tap("VDD", unit, tap_y)
    for unit in placed["D"]:
        dummy("VDD", unit, tap_y)
    for unit in placed["C"]:
        for x_strip in unit.strips:
            canvas.strip("VDD", x_strip, tap_y, unit.y)
    level = levels(y0, ["ref", "shift", "OUT"], first)
    for letter, net in (("R", "ref"), ("S", "shift"), ("T", "OUT")):
        track(net, level[net], [pin for unit in placed[letter] for pin in strips(unit, level[net], False)])

    # one strap over every active finger, broken at the dummies
    bar = canvas.gate("ref", active)
    track("ref", bar + 1.0, [(middle(active[0].fingers[0]), bar)]
          + [(middle(unit.fingers[0]), canvas.gate("ref", [unit])) for unit in placed["C"]])
    return row[0].top + draw.WELL, row[-1].right + draw.WELL


# copy pair, one well on shift

def copy_row(x0, y, first):
    y0 = y + draw.WELL + 1 + GAP
    x = x0 + draw.WELL + 0.5
    count = {"A": 0, "B": 0}
    placed = {}
    row = []
    for letter in COPY.split():
        if letter == "D":
            name = "xmpin1"
        else:
            count[letter] += 1
            name = f"xmpin{count[letter]}" if letter == "A" else f"xmpup{count[letter]}"
        unit = device(name, x, y0)
        row.append(unit)
        placed.setdefault(letter, []).append(unit)
        if letter != "D":
            canvas.mark("copy", letter, middle(unit.fingers[0]), (unit.y + unit.top) / 2)
        x = unit.right + SPACE
    tap_y = well("shift", row, y)
    for unit in placed["A"] + placed["B"]:
        to_tap("shift", unit, tap_y)
    for unit in placed["D"]:
        dummy("shift", unit, tap_y)
    level = levels(y0, ["shift", "cascode", "copy"], first)
    track("shift", level["shift"], [pin for unit in placed["A"] + placed["B"] for pin in strips(unit, level["shift"])])
    track("cascode", level["cascode"], [pin for unit in placed["A"] for pin in strips(unit, level["cascode"], False)])
    track("copy", level["copy"], [pin for unit in placed["B"] for pin in strips(unit, level["copy"], False)])
    top = row[0].top
    gates("IN", placed["A"], top + 1.2)
    gates("copy", placed["B"], top + 2.1)
    return top + 2.1, row[-1].right + draw.WELL


# level shift between the two halves of the output follower, each in a well on its own source

def output_row(x0, y, first):
    y0 = y + draw.WELL + 1 + GAP
    x = x0 + draw.WELL + 0.5
    groups = []
    for name, net in (("xmpouta", "OUT"), ("xmpshift", "copy"), ("xmpoutb", "OUT")):
        placed = device(name, x, y0)
        groups.append((placed, net))
        x = placed.right + 2 * draw.WELL + draw.WELL_GAP
    level = levels(y0, ["OUT", "drain_out", "copy", "gate_p"], first)
    for placed, net in groups:
        tap_y = well(net, [placed], y)
        to_tap(net, placed, tap_y)
        letter = "B" if net == "copy" else "A"
        for finger in placed.fingers:
            canvas.mark("output", letter, middle(finger), (placed.y + placed.top) / 2)
        drain = "gate_p" if net == "copy" else "drain_out"
        track(net, level[net], strips(placed, level[net]))
        track(drain, level[drain], strips(placed, level[drain], False))
    gates("gate_p", [placed for placed, _ in groups], groups[0][0].top + 1.2)
    return groups[0][0].top + 1.2, groups[-1][0].right + draw.WELL


# cascodes, each in a well on its own source

def cascode_row(x0, y, first):
    y0 = y + draw.WELL + 1 + GAP
    x = x0 + draw.WELL + 0.5
    holder = device("xmpcas", x, y0)
    output = device("xmpoc", holder.right + 2 * draw.WELL + draw.WELL_GAP, y0)
    level = levels(y0, ["cascode", "drain_out", "VSS"], first)
    for placed, net in ((holder, "cascode"), (output, "drain_out")):
        tap_y = well(net, [placed], y)
        to_tap(net, placed, tap_y)
        track(net, level[net], strips(placed, level[net]))
    track("VSS", level["VSS"], strips(holder, level["VSS"], False) + strips(output, level["VSS"], False))
    gates("gate_p", [holder], holder.top + 1.2)
    gates("VSS", [output], holder.top + 2.1)
    return holder.top + 2.1, output.right + draw.WELL


# floorplan: trunk channel on the left, the sinks at the bottom, the copy pair, output follower and
# cascodes side by side in the middle tier, the current sources on top

y, _ = sink_row(left, 0.0)
x = left
top = y
for row, first in ((copy_row, 2.0), (output_row, 4.7), (cascode_row, 8.3)):
    row_top, right = row(x, y + ROW_GAP, first)
    top = max(top, row_top)
    x = right + draw.WELL_GAP - 0.5
source_row(left, top + ROW_GAP, 2.0)

# tracks out to the trunks
spans = {}
for net, y, pins in tracks:
    half = TRACK / 2
    x1, x2 = min(pins + [trunk[net]]) - 0.2, max(pins + [trunk[net]]) + 0.2
    canvas.box("m2", x1, y - half, x2, y + half, net)
    canvas.via(net, trunk[net], y, "m2", "m3")
    spans.setdefault(net, []).append(y)

# VDD and VSS reach their trunks from the tap strips on Metal1
for net, y in rails.items():
    canvas.box("m1", trunk[net] - 0.3, y - 0.4, left + draw.WELL + 0.5, y + 0.4, net)
    canvas.via(net, trunk[net], y, "m1", "m3")
    spans.setdefault(net, []).append(y)

spans.setdefault("VBP", [rails["VDD"] - 4.0])
for net, ys in spans.items():
    low, high = min(ys) - 0.2, max(ys) + 0.2
    canvas.box("m3", trunk[net] - 0.2, low, trunk[net] + 0.2, max(high, low + 1.0), net)
for net in PORTS:
    canvas.label(net, trunk[net], spans[net][0] if net != "VBP" else spans[net][0] + 0.3)

canvas.finish(globals().get("gds", "build/layout/buffer.gds"))
if globals().get("png"):
    canvas.picture(globals()["png"])
