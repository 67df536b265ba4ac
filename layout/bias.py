import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

SIZE = draw.read_sizes("cells/bias.sp")

# drain, gate and source of each drawn device
NETS = {
    "xmn1": ("VBN", "VBN", "VSS"),
    "xmn2": ("nn2", "VBN", "nref"),
    "xmsense": ("nstart", "VBN", "VSS"),
    "xmn2c": ("VBP", "VCN", "nn2"),
    "xmn3": ("VCN", "VCN", "ncn"),
    "xmn4": ("VCP", "VCN", "ncn4"),
    "xmstart": ("VBP", "nstart", "VSS"),
    "xmp1": ("VBP", "VBP", "VDD"),
    "xmp2": ("np2", "VBP", "VDD"),
    "xmp3": ("VCN", "VBP", "VDD"),
    "xmp2c": ("VBN", "VCP", "np2"),
    "xmp4": ("VCP", "VCP", "ncp"),
    "xmpull1": ("npull", "VSS", "VDD"),
    "xmpull2": ("nstart", "VSS", "npull"),
}

# matched rows, left to right (D dummy)
# the five loop units and the two sense units share their centroid with xmn1
LOOP = "D B B B A C B C B D"
LOOP_DEVICES = {"A": "xmn1", "B": "xmn2", "C": "xmsense"}
CASCODE = "D F E E E S E E G D"
CASCODE_DEVICES = {"E": "xmn2c", "F": "xmn3", "G": "xmn4", "S": "xmstart"}
MIRROR = "D C A B D"
MIRROR_DEVICES = {"A": "xmp1", "B": "xmp2", "C": "xmp3"}

# reference and cascode-gate resistors, left to right, each with its end nets at the bottom
# and top of its chain; a chain of an even number of segments ends at the bottom again
RESISTORS = [("xrref", "nref", "VSS"), ("xrcn", "ncn", "VSS"), ("xrcn4", "ncn4", "VSS"), ("xrcp", "ncp", "VDD")]

# decoupling MIMs: top plate net, bottom plate net
CAPS = {"xcbn": ("VBN", "VSS"), "xccn": ("VCN", "VSS"), "xcbp": ("VBP", "VDD"), "xccp": ("VCP", "VDD")}

TRUNKS = "VSS VBN nn2 nstart VCN VBP np2 VCP npull ncp ncn4 ncn nref VDD".split()
PORTS = "VDD VSS VBN VBP VCN VCP".split()
SUPPLIES = ("VDD", "VSS")

SPACE = 0.7  # devices side by side in a row
TRACK_PITCH = 0.7
TRACK = 0.38  # Metal2 tracks stay under 0.39 um, out of the wide-line spacing of M2.e
TRUNK_PITCH = 0.8
SUPPLY_TRUNK = 1.6
RAIL = 2.0
RES_PITCH = 1.0 + draw.RES_SPACE

canvas = draw.Canvas("bias")
box = canvas.box
landings = {}  # net -> y of every connection on its trunk
tracks = []  # (net, y, pin x list)


def units(name):
    """Schematic instances of one drawn device: xmn2 is xmn2_1 to xmn2_5."""
    if name in SIZE:
        return [name]
    return sorted(key for key in SIZE if key.rsplit("_", 1)[0] == name)


def middle(finger):
    return (finger[0] + finger[1]) / 2


def mos(name, x, y, fingers=1):
    size = SIZE[units(name)[0]]
    kind = "pmosHV" if name.startswith("xmp") else "nmosHV"
    return canvas.mos(kind, size["w"], size["l"], fingers, x, y)


def gate_bar(net, device):
    """Poly strap and contacts over the fingers, under a Metal1 bar kept clear of the strips."""
    edge = device.top + 0.18
    fingers = device.fingers
    box("poly", fingers[0][0], edge, fingers[-1][1], edge + 0.5)
    y = edge + 0.25
    for finger in fingers:
        canvas.square("cont", middle(finger), y, 0.16)
    box("m1", fingers[0][0] + 0.15, y - 0.2, fingers[-1][1] - 0.15, y + 0.2, net)
    return y


def track(net, y, pins):
    tracks.append((net, y, pins))


# device rows

def row(devices, x0, y0, tap_net, kind, pmos=False):
    """One row with its source and drain tracks below and its gate tracks and tap above.

    devices is a list of (letter, name, fingers, well); well names the nwell of a pmos.
    Strips and gates on the tap's net run straight up into the tap. Returns the top of the
    tap and the placed devices.
    """
    placed, x = [], x0
    for letter, name, fingers, well in devices:
        device = mos(name, x, y0, fingers)
        placed.append((letter, name, device, well))
        x = device.right + (SPACE if not pmos or well == "VDD" else 2 * draw.WELL + draw.WELL_GAP)
        if letter != "D":
            canvas.mark(kind, letter, (device.x + device.right) / 2, (device.y + device.top) / 2)
    top = max(device.top for _, _, device, _ in placed)

    below, above, up = {}, {}, []
    for letter, name, device, well in placed:
        drain, gate, source = NETS[name] if letter != "D" else (tap_net,) * 3
        local = well or tap_net
        for k, strip in enumerate(device.strips):
            net = drain if k % 2 else source
            if net == local:
                up.append((net, strip, device.top))
            if net != tap_net:
                below.setdefault(net, []).append(strip)
        bar = gate_bar(gate, device)
        if gate == tap_net:
            up.append((gate, middle(device.fingers[0]), bar))
        else:
            above.setdefault(gate, []).append((middle(device.fingers[0]), bar))

    # source and drain tracks, nearest net first
    levels = {net: y0 - 0.6 - TRACK_PITCH * k for k, net in enumerate(below)}
    for net, strips in below.items():
        y = levels[net]
        for x in strips:
            box("m1", x - 0.08, y, x + 0.08, y0, net)
            canvas.via(net, x, y)
        track(net, y, strips)

    # gate tracks above the bars
    first = top + 0.43 + 0.75
    levels = {net: first + TRACK_PITCH * k for k, net in enumerate(above)}
    for net, pins in above.items():
        y = levels[net]
        for x, bar in pins:
            box("m1", x - 0.1, bar, x + 0.1, y, net)
            canvas.via(net, x, y)
        track(net, y, [x for x, _ in pins])
    tap_y = first + TRACK_PITCH * max(len(above) - 1, 0) + 0.5

    # taps, one for each well or one along an nmos row
    groups = {}
    for letter, name, device, well in placed:
        groups.setdefault(well or tap_net, []).append(device)
    for net, group in groups.items():
        left, right = group[0].x, group[-1].right
        centre = canvas.tap("ntap1" if pmos else "ptap1", net, left, right, tap_y)
        if pmos and net not in SUPPLIES:
            box("nwell", group[0].x - draw.WELL, y0 - draw.WELL, group[-1].right + draw.WELL, tap_y + 1 + draw.WELL)
        if net in SUPPLIES:
            supply_strap(net, right, centre)
    for net, x, start in up:
        box("m1", x - 0.08, start, x + 0.08, tap_y + 0.5, net)
    return tap_y + 1, placed


straps = []  # (net, x from, y), run to the supply trunk on Metal1 once the trunks are placed


def supply_strap(net, x, y):
    straps.append((net, x, y))


# floorplan: transistor rows on the left, trunk channel, resistor band on the right,
# supply rails along the bottom and top, MIMs over everything

BAND_TRACKS = len(RESISTORS)
band_track_y = [RAIL + 0.7 + TRACK_PITCH * k for k in range(BAND_TRACKS)]
x0 = 0.5
y = band_track_y[-1] + 1.2

loop = [(letter, LOOP_DEVICES.get(letter, "xmn1"), 1, None) for letter in LOOP.split()]
y, loop_row = row(loop, x0, y + 3.0, "VSS", "loop")

# xmn3 and xmn4 stay one finger 4 um wide as in the schematic. drawn as two fingers of 2 um, their
# narrow-width shift took VCN 20 mV lower at fast_cold and moved alpha_I by 0.12 %.
cascode = [(letter, CASCODE_DEVICES.get(letter, "xmn1"), 1, None) for letter in CASCODE.split()]
y, cascode_row = row(cascode, x0, y + 4.8, "VSS", "cascode")

# pmos: the two cascode-side units in wells of their own, then the VDD well
mirror = [("P", "xmp2c", 1, "np2"), ("Q", "xmp4", 1, "ncp")]
mirror += [(letter, MIRROR_DEVICES.get(letter, "xmp1"), 1, "VDD") for letter in MIRROR.split()]
pmos_y = y + 6.5
y, mirror_row = row(mirror, x0 + draw.WELL, pmos_y, "VDD", "mirror", pmos=True)
vdd_devices = [device for letter, _, device, well in mirror_row if well == "VDD"]
vdd_left = vdd_devices[0].x

# the two long pull-up devices, each on a row of its own inside the VDD well
y, _ = row([("U", "xmpull1", 1, "VDD")], vdd_left, y + 2.4, "VDD", "pull", pmos=True)
y, _ = row([("U", "xmpull2", 1, "VDD")], vdd_left, y + 2.0, "VDD", "pull", pmos=True)
box("nwell", vdd_left - draw.WELL, pmos_y - draw.WELL,
    max(vdd_devices[-1].right, vdd_left + 10.68) + draw.WELL, y + draw.WELL)
left_top = y + draw.WELL

left_right = max(device.right for _, _, device, _ in loop_row + cascode_row + mirror_row) + draw.WELL
left_right = max(left_right, vdd_left + 10.68 + draw.WELL)

# trunk channel
trunk, x = {}, left_right + 1.5
for net in TRUNKS:
    pitch = SUPPLY_TRUNK + 0.6 if net in SUPPLIES else TRUNK_PITCH
    trunk[net] = x + pitch / 2
    x += pitch
band_left = x + 1.0

# resistor band, each chain bottom to top to bottom
band_bottom = band_track_y[-1] + 1.0
column = 0
band_top = 0.0
ends = []  # (net, x, y, side)
for name, first_net, last_net in RESISTORS:
    segments = units(name)
    length = draw.microns(SIZE[segments[0]]["l"])
    terminals = []
    for k, segment in enumerate(segments):
        x = band_left + column * RES_PITCH
        lower, upper = canvas.resistor(SIZE[segment]["w"], SIZE[segment]["l"], x, band_bottom)
        terminals.append((lower, upper))
        canvas.mark(f"{name}_resistor", "R", x + 0.5, band_bottom + length / 2)
        column += 1
    band_top = max(band_top, band_bottom + length + 0.43)
    for k in range(len(segments) - 1):
        side = 1 if k % 2 == 0 else 0
        a, b = terminals[k][side], terminals[k + 1][side]
        box("m1", a.left, a.bottom, b.right, a.top, f"{name}_{k + 1}")
    first = terminals[0][0]
    last = terminals[-1][len(segments) % 2 == 1 and 1 or 0]
    ends.append((first_net, first.center().x, first.bottom, "bottom"))
    ends.append((last_net, last.center().x, last.top if last.center().y > band_bottom else last.bottom,
                 "top" if last.center().y > band_bottom else "bottom"))
band_right = band_left + column * RES_PITCH - draw.RES_SPACE

# block outline and rails; the MIM array sets the height where it is taller than the rows
MIM_SIDE = draw.microns(SIZE["xcbn"]["w"])
mim_height = 2 * (MIM_SIDE + 1.2) + 1.0 + 2 * (0.6 + 2.0)
right = band_right + 0.5
inner_top = max(left_top, band_top, RAIL + 0.6 + mim_height + 0.6)
vdd_rail = inner_top + 0.8

k = 0
for net, x, y_end, side in ends:
    if net == "VSS":
        box("m1", x - 0.3, RAIL - 0.5, x + 0.3, y_end + 0.1, net)
    elif net == "VDD":
        box("m1", x - 0.3, y_end - 0.1, x + 0.3, vdd_rail + 0.5, net)
    else:
        y_track = band_track_y[k]
        k += 1
        box("m1", x - 0.15, y_track, x + 0.15, y_end + 0.1, net)
        canvas.via(net, x, y_track)
        track(net, y_track, [x])

for net, y1, y2 in (("VSS", 0.0, RAIL), ("VDD", vdd_rail, vdd_rail + RAIL)):
    canvas.plate(net, 0.0, y1, right, y2, "m1", "m3")
    landings.setdefault(net, []).append((y1 + y2) / 2)
canvas.tap("ptap1", "VSS", 0.3, right - 0.3, 0.5)

# tracks out to their trunks
for net, y, pins in tracks:
    xs = pins + [trunk[net]]
    box("m2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2, net)
    canvas.via(net, trunk[net], y, "m2", "m3")
    landings.setdefault(net, []).append(y)

for net, x, y in straps:
    box("m1", x, y - 0.4, trunk[net] + 0.5, y + 0.4, net)
    canvas.plate(net, trunk[net] - SUPPLY_TRUNK / 2, y - 0.4, trunk[net] + SUPPLY_TRUNK / 2, y + 0.4, "m1", "m3")

# decoupling MIMs, VSS plate below and VDD plate above, each top plate through a TopMetal1 strap
# onto a Metal5 island and down to its trunk on Metal4
mim_width = 2 * MIM_SIDE + 1.0
mim_x = max(0.6, (right - mim_width) / 2)
mim_y = RAIL + 0.6 + 2.0 + 1.2
rows = [(("xcbn", "xccn"), mim_y, "below"), (("xcbp", "xccp"), mim_y + MIM_SIDE + 1.2 + 1.0, "above")]
for names, y, side in rows:
    bottom_net = CAPS[names[0]][1]
    box("m5", mim_x - 0.6, y - 0.6, mim_x + mim_width + 0.6, y + MIM_SIDE + 0.6, bottom_net)
    centre = y + MIM_SIDE / 2
    canvas.plate(bottom_net, trunk[bottom_net] - SUPPLY_TRUNK / 2, centre - 2.0,
                 trunk[bottom_net] + SUPPLY_TRUNK / 2, centre + 2.0, "m3", "m5")
    landings[bottom_net].append(centre)
    for k, name in enumerate(names):
        size = SIZE[name]
        x = mim_x + k * (MIM_SIDE + 1.0)
        canvas.mim(size["w"], size["l"], x, y)
        net = CAPS[name][0]
        island_x = x + MIM_SIDE / 2 - 1.0
        if side == "below":
            island_y = y - 0.6 - 0.6 - 2.0
            box("tm1", island_x, island_y, island_x + 2.0, y + 1.0, net)
        else:
            island_y = y + MIM_SIDE + 0.6 + 0.6
            box("tm1", island_x, y + MIM_SIDE - 1.0, island_x + 2.0, island_y + 2.0, net)
        box("m5", island_x, island_y, island_x + 2.0, island_y + 2.0, net)
        canvas.square("topvia1", island_x + 1.0, island_y + 1.0, 0.42)
        stack_x = island_x + (0.4 if k == 0 else 1.6)
        stack_y = island_y + (0.4 if k == 0 else 1.6)
        canvas.via(net, stack_x, stack_y, "m4", "m5")
        box("m4", min(stack_x, trunk[net]) - 0.2, stack_y - 0.2, max(stack_x, trunk[net]) + 0.2, stack_y + 0.2, net)
        canvas.via(net, trunk[net], stack_y, "m3", "m4")
        landings[net].append(stack_y)

# trunks, with the ports on them
for net, ys in landings.items():
    half = SUPPLY_TRUNK / 2 if net in SUPPLIES else 0.2
    low, high = min(ys) - 0.2, max(ys) + 0.2
    if net == "VSS":
        low = 0.0
    if net == "VDD":
        high = vdd_rail + RAIL
    box("m3", trunk[net] - half, low, trunk[net] + half, high, net)
    if net in PORTS:
        y = (low + high) / 2 if net not in SUPPLIES else (RAIL / 2 if net == "VSS" else vdd_rail + RAIL / 2)
        canvas.label(net, trunk[net], y)

# the reference node is named for the testbenches that read the loop current from it
nref_y = landings["nref"][0]
canvas.top.shapes(canvas.layout.layer(*draw.TEXT["m3"])).insert(draw.db.DText("nref", trunk["nref"], nref_y))

canvas.finish(globals().get("gds", "build/layout/bias.gds"))
if globals().get("png"):
    canvas.picture(png, 700, 700)
