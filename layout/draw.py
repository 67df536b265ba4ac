"""Drawing primitives on the kit's PCells, shared by the block scripts in layout/.

A block script runs under `klayout -zz -r layout/BLOCK.py -rd gds=PATH` with KLAYOUT_PATH
naming the kit's klayout folder, and imports this module after putting layout/ on sys.path.
"""
import math
import os

import klayout.db as db

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "psd": (14, 0), "nsd": (7, 0), "extblock": (111, 0), "polyres": (128, 0), "mim": (36, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
# unit names for the layout tests; neither the kit's KLayout decks nor Magic read this layer
UNIT_LAYER = (235, 0)
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
CUT, CUT_SPACE, CUT_ARRAY_SPACE, CUT_MARGIN = 0.19, 0.22, 0.29, 0.06  # V1.b1 and Vn.b1 above 3 x 3
WELL = 0.62  # nwell around p+ and ntap under thick oxide
WELL_GAP = 2.6  # wells on different nets, with room for the ntap buried layer (NBL.c, NBL.d)
RES_SPACE = 0.82  # rppd bodies side by side (pSD.b, EXTB.b, Sal.b)
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def read_sizes(*paths):
    """Instance name -> {parameter: value} of every x line in the schematics."""
    sizes = {}
    for path in paths:
        for line in open(path):
            words = line.split(";")[0].split()
            if words and words[0].startswith("x"):
                sizes[words[0]] = dict(word.split("=") for word in words if "=" in word)
    return sizes


def microns(value):
    return float(value[:-1]) if value.endswith("u") else float(value)


class Placed:
    """A kit PCell placed in the canvas's top cell, at (x, y) or rotated by 90 degrees."""

    def __init__(self, canvas, kind, params, x, y, rotate=False, centre=False):
        self.canvas = canvas
        self.cell = canvas.layout.create_cell(kind, "SG13_dev", params)
        if self.cell is None:
            raise RuntimeError("SG13_dev PCells not found: KLAYOUT_PATH must name the kit's klayout folder")
        if centre:
            x -= self.cell.dbbox_per_layer(canvas.layer("activ")).width() / 2
        x, y = snap(x), snap(y)
        self.trans = db.DCplxTrans(1, 90 if rotate else 0, False, x, y)
        canvas.top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def shapes(self, layer):
        found = []
        shapes = self.cell.begin_shapes_rec(self.canvas.layer(layer))
        while not shapes.at_end():
            found.append(self.trans * shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return sorted(found, key=lambda shape: (shape.left, shape.bottom))

    def bbox(self, layer):
        return self.trans * self.cell.dbbox_per_layer(self.canvas.layer(layer))


class Mos(Placed):
    """sg13_hv transistor with its Activ corner at (x, y): source/drain strip centres and finger spans."""

    def __init__(self, canvas, kind, w, l, ng, x, y, centre=False):
        super().__init__(canvas, kind, {"w": w, "l": l, "ng": ng}, x, y, centre=centre)
        self.strips = [strip.center().x for strip in self.shapes("m1")]
        self.fingers = [(finger.left, finger.right) for finger in self.shapes("poly")]
        activ = max(self.shapes("activ"), key=lambda shape: shape.area())
        self.x, self.y, self.right, self.top = activ.left, activ.bottom, activ.right, activ.top


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.wires = {}  # (layer, net) -> Region, to catch a short before LVS does
        self.units = []  # (group, letter, x, y) of every matched unit

    def layer(self, name):
        return self.layout.layer(*LAYER[name])

    # shapes

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(shape)
        if net:
            self.wires.setdefault((layer, net), db.Region()).insert(shape.to_itype(self.layout.dbu))

    def square(self, layer, x, y, size, net=None):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via(self, net, x, y, lower="m1", upper="m2"):
        """A single via stack with 0.4 um landing pads (Metal1 to Metal5)."""
        for k in range(METALS.index(lower), METALS.index(upper)):
            self.square(f"via{k + 1}", x, y, CUT)
            self.square(METALS[k], x, y, 0.4, net)
            self.square(METALS[k + 1], x, y, 0.4, net)

    def cuts(self, layer, x1, y1, x2, y2):
        """As many cuts as fit in the box, on one lattice so that stacked plates share their spots."""
        pitch = CUT + CUT_ARRAY_SPACE
        edge = CUT_MARGIN + CUT / 2
        if x2 - x1 >= 0.9 and y2 - y1 >= 0.9:
            def spots(low, high):
                first = math.ceil((low + edge) / pitch - 1e-9)
                last = math.floor((high - edge) / pitch + 1e-9)
                return [k * pitch for k in range(first, last + 1)]

            for x in spots(x1, x2):
                for y in spots(y1, y2):
                    self.square(layer, x, y, CUT)
            return

        def count(length):
            return max(1, int((length - 2 * CUT_MARGIN - CUT) / (CUT + CUT_SPACE) + 1e-9) + 1)

        nx, ny = count(x2 - x1), count(y2 - y1)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        for i in range(nx):
            for j in range(ny):
                self.square(layer, cx + (i - (nx - 1) / 2) * (CUT + CUT_SPACE),
                            cy + (j - (ny - 1) / 2) * (CUT + CUT_SPACE), CUT)

    def plate(self, net, x1, y1, x2, y2, lower="m1", upper="m2"):
        """The box on every metal from lower to upper (Metal1 to Metal5), with via arrays between."""
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        first, last = METALS.index(lower), METALS.index(upper)
        for k in range(first, last + 1):
            self.box(METALS[k], x1, y1, x2, y2, net)
        for k in range(first, last):
            self.cuts(f"via{k + 1}", x1, y1, x2, y2)

    def strip(self, net, x, y1, y2, width=0.16):
        self.box("m1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2), net)

    def label(self, net, x, y, layer="m3"):
        """Port pin and text on a metal that the net already has at (x, y)."""
        x, y = snap(x), snap(y)
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, x, y))

    def mark(self, group, letter, x, y):
        self.units.append((group, letter, x, y))
        self.top.shapes(self.layout.layer(*UNIT_LAYER)).insert(db.DText(f"{group} {letter}", x, y))

    # kit cells

    def mos(self, kind, w, l, ng, x, y, centre=False):
        """kind is nmosHV or pmosHV; w is the total width over the ng fingers."""
        return Mos(self, kind, w, l, ng, x, y, centre)

    def resistor(self, w, l, x, y, rotate=False):
        """rppd with its body corner at (x, y), upright or lying; returns its two Metal1 terminals."""
        shift = microns(l) if rotate else 0
        return Placed(self, "rppd", {"w": w, "l": l, "b": 0}, x + shift, y, rotate).shapes("m1")

    def mim(self, w, l, x, y):
        """cap_cmim with its MIM corner at (x, y)."""
        return Placed(self, "cmim", {"w": w, "l": l}, x, y)

    def tap(self, kind, net, x1, x2, y, height=1.0):
        """ptap1 or ntap1 strip at y, x1 to x2; returns the centre of its Metal1."""
        Placed(self, kind, {"w": f"{x2 - x1:g}u", "l": f"{height:g}u"}, x1, y)
        self.box("m1", x1, y + 0.1, x2, y + height - 0.1, net)
        return y + height / 2

    def gate(self, net, devices, side="top"):
        """Poly strap over the fingers with a contact on each, under a Metal1 bar; returns its y."""
        fingers = [finger for device in devices for finger in device.fingers]
        edge = devices[0].top + 0.18 if side == "top" else devices[0].y - 0.68
        self.box("poly", fingers[0][0], edge, fingers[-1][1], edge + 0.5)
        y = edge + 0.25
        for finger in fingers:
            self.square("cont", (finger[0] + finger[1]) / 2, y, 0.16)
        self.box("m1", fingers[0][0], y - 0.2, fingers[-1][1], y + 0.2, net)
        return y

    # checks and output

    def shorts(self):
        return [(layer, net, other) for (layer, net), region in self.wires.items()
                for (other_layer, other), other_region in self.wires.items()
                if layer == other_layer and net < other and not region.interacting(other_region).is_empty()]

    def finish(self, path, margin=1.0, thick_oxide=True):
        """One thick-oxide box over the block (TGO.e between rows), the short check, the GDS."""
        if thick_oxide:
            outline = self.top.dbbox().enlarged(margin)
            self.box("tgo", outline.left, outline.bottom, outline.right, outline.top)
        found = self.shorts()
        if found:
            raise RuntimeError(f"shorts: {found}")
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)

    def picture(self, path, width=900, height=700):
        """PNG of the block with the matched units lettered, on a layer the GDS never gets."""
        from klayout import lay
        self.layout.clear_layer(self.layout.layer(*UNIT_LAYER))
        for _, letter, x, y in self.units:
            text = db.DText(letter, x, y)
            text.size, text.halign, text.valign = 1.4, db.DText.HAlignCenter, db.DText.VAlignCenter
            self.top.shapes(self.layout.layer(255, 0)).insert(text)
        view = lay.LayoutView()
        view.show_layout(self.layout, False)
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
        view.save_image(path, width, height)
