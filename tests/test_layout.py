"""Centroids of the matched groups in the drawn blocks, read back from their GDS."""
import os
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "core.py"
UNIT_LAYER = (235, 0)
ACTIV, POLY_RES, MIM = (1, 0), (128, 0), (36, 0)
TOLERANCE = 0.005  # um, half the 0.01 um grid the rows are drawn on

# group: the two sides whose centroids must coincide
GROUPS = {
    "mirror_n": ("A", "B"),
    "mirror_p": ("A", "B"),
    "mirror_n_resistor": ("A", "B"),
    "mirror_p_resistor": ("A", "B"),
    "copy_n": ("A", "B"),
    "copy_p": ("A", "B"),
    "xstage_n": ("X", "L"),
    "xstage_p": ("X", "L"),
}
NETWORK_GROUPS = {"network_resistor": ("A", "B"), "network_capacitor": ("A", "B")}


def schematic_sizes():
    sizes = {}
    for name in ("ccii", "gain_mirror"):
        for line in (ROOT / "cells" / f"{name}.sp").read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0].startswith("x"):
                sizes[words[0]] = dict(word.split("=") for word in words if "=" in word)
    return sizes


def draw(script, gds, tmp):
    """Runs a copy of the layout script into gds; klayout and the kit must be there."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not os.environ.get("PDK_ROOT") or not kit.is_dir():
        pytest.fail("the IHP SG13G2 kit is not under PDK_ROOT")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=str(tmp))
    result = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not Path(gds).is_file():
        pytest.fail(f"the layout script failed:\n{result.stdout}{result.stderr}")
    return gds


def kind(group):
    return "resistor" if group.endswith("resistor") else "capacitor" if group.endswith("capacitor") else "device"


def units(gds, stray=None, cell="core"):
    """(group, letter) -> list of (x, y) of every unit label in the top cell.

    A label must sit on Activ, on PolyRes for a resistor or on MIM for a capacitor, or the
    centroids would say nothing about the devices; labels that do not are added to stray
    when it is given.
    """
    layout = db.Layout()
    layout.read(str(gds))
    found = defaultdict(list)
    index = layout.find_layer(*UNIT_LAYER)
    if index is None:
        return found
    top = layout.cell(cell)
    under = {}
    for name, layer in (("device", ACTIV), ("resistor", POLY_RES), ("capacitor", MIM)):
        layer_index = layout.find_layer(*layer)
        under[name] = db.Region(top.begin_shapes_rec(layer_index)).merged() if layer_index is not None else db.Region()
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            group, letter = text.string.split()
            found[group, letter].append((text.x * layout.dbu, text.y * layout.dbu))
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            if stray is not None and spot.inside(under[kind(group)]).is_empty():
                stray.append(text.string)
        shapes.next()
    return found


def offsets(found, groups=GROUPS):
    """group -> (dx, dy) from the second side's centroid to the first's."""
    result = {}
    for group, (first, second) in groups.items():
        if not found[group, first] or not found[group, second]:
            raise AssertionError(f"{group}: no {first} or no {second} units labelled")
        centres = []
        for letter in (first, second):
            points = found[group, letter]
            centres.append((sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
        result[group] = (centres[0][0] - centres[1][0], centres[0][1] - centres[1][1])
    return result


def off_centre(found, groups=GROUPS):
    return {group: offset for group, offset in offsets(found, groups).items()
            if abs(offset[0]) > TOLERANCE or abs(offset[1]) > TOLERANCE}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("layout")
    return draw(SCRIPT, tmp / "core.gds", tmp)


@pytest.fixture(scope="module")
def drawn(gds):
    return units(gds)


def test_every_label_sits_on_its_device(gds):
    stray = []
    units(gds, stray)
    assert stray == []


def test_every_matched_group_shares_its_centroid(drawn):
    assert off_centre(drawn) == {}


def test_unit_counts_follow_the_schematic(drawn):
    sizes = schematic_sizes()
    count = {prefix: sum(1 for name in sizes if re.fullmatch(prefix + r"\d+", name))
             for prefix in ("xni", "xno", "xpi", "xpo")}
    expected = {
        ("mirror_n", "A"): count["xni"], ("mirror_n", "B"): count["xno"],
        ("mirror_p", "A"): count["xpi"], ("mirror_p", "B"): count["xpo"],
        ("mirror_n_resistor", "A"): count["xni"], ("mirror_n_resistor", "B"): count["xno"],
        ("mirror_p_resistor", "A"): count["xpi"], ("mirror_p_resistor", "B"): count["xpo"],
        ("copy_n", "A"): int(sizes["xndiode"]["ng"]), ("copy_n", "B"): int(sizes["xncopy"]["ng"]),
        ("copy_p", "A"): int(sizes["xpdiode"]["ng"]), ("copy_p", "B"): int(sizes["xpcopy"]["ng"]),
        ("xstage_n", "X"): int(sizes["xnx"]["ng"]), ("xstage_n", "L"): int(sizes["xnloop"]["ng"]),
        ("xstage_p", "X"): int(sizes["xpx"]["ng"]), ("xstage_p", "L"): int(sizes["xploop"]["ng"]),
    }
    assert {key: len(drawn[key]) for key in expected} == expected


def test_every_row_has_dummies_at_both_ends(drawn):
    for group in ("mirror_n", "mirror_p", "copy_n", "copy_p", "xstage_n"):
        row = sorted(((x, letter) for (name, letter), points in drawn.items() if name == group
                      for x, _ in points))
        assert row[0][1] == "D" and row[-1][1] == "D", group


# two neighbouring units of one pattern exchanged, each in a scratch copy of the script
SWAPS = [
    ("MIRROR", "D B A B A B B A B B A B A B D", "D A B B A B B A B B A B A B D", ["mirror_n", "mirror_p"]),
    ("COPY", "D A B B A A B B A A B B A A B B A D", "D B A B A A B B A A B B A A B B A D", ["copy_n", "copy_p"]),
    ("X_NMOS", "D 4X 2L 4X D", "D 2L 4X 4X D", ["xstage_n"]),
    ("X_PMOS", "6X 3L 6X", "3L 6X 6X", ["xstage_p"]),
]


@pytest.mark.parametrize("name, pattern, swapped, groups", SWAPS, ids=[swap[0] for swap in SWAPS])
def test_a_swap_of_two_units_is_caught(tmp_path, name, pattern, swapped, groups):
    text = SCRIPT.read_text()
    line = f'{name} = "{pattern}"'
    assert text.count(line) == 1, f"the script no longer holds {line}"
    script = tmp_path / "core.py"
    script.write_text(text.replace(line, f'{name} = "{swapped}"'))
    found = units(draw(script, tmp_path / "core.gds", tmp_path))
    assert sorted(off_centre(found)) == sorted(groups + [f"{group}_resistor" for group in groups
                                                         if group.startswith("mirror")])


def test_a_label_off_its_device_is_caught(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 2))
    top.shapes(layout.layer(*POLY_RES)).insert(db.DBox(10, 0, 12, 8))
    for text, x, y in (("copy_n A", 1, 1), ("copy_n B", 5, 1), ("mirror_n_resistor A", 11, 4),
                       ("mirror_n_resistor B", 1, 1)):
        top.shapes(layout.layer(*UNIT_LAYER)).insert(db.DText(text, x, y))
    layout.write(str(tmp_path / "core.gds"))
    stray = []
    units(tmp_path / "core.gds", stray)
    assert sorted(stray) == ["copy_n B", "mirror_n_resistor B"]


# the network: unit resistors on a point-symmetric grid, unit MIMs in a ring of dummies

NETWORK = ROOT / "layout" / "rc_net.py"


@pytest.fixture(scope="module")
def network_gds(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("network")
    return draw(NETWORK, tmp / "rc_net.gds", tmp)


def test_every_network_label_sits_on_its_unit(network_gds):
    stray = []
    units(network_gds, stray, "rc_net")
    assert stray == []


def test_network_groups_share_their_centroids(network_gds):
    assert off_centre(units(network_gds, cell="rc_net"), NETWORK_GROUPS) == {}


def test_network_unit_counts_follow_the_schematic(network_gds):
    text = (ROOT / "cells" / "rc_net.sp").read_text()
    count = {prefix: len(re.findall(rf"^{prefix}\d+ ", text, re.M)) for prefix in ("xrdn", "xrmn", "xcdm", "xcmm")}
    found = units(network_gds, cell="rc_net")
    drawn = {key: len(found[key]) for key in (("network_resistor", "A"), ("network_resistor", "B"),
                                               ("network_capacitor", "A"), ("network_capacitor", "B"))}
    assert drawn == {("network_resistor", "A"): count["xrdn"], ("network_resistor", "B"): count["xrmn"],
                     ("network_capacitor", "A"): count["xcdm"], ("network_capacitor", "B"): count["xcmm"]}
    # r/n holds the more units, or q_p falls near 2.3
    assert count["xrdn"] > count["xrmn"]


def test_a_swap_of_two_capacitor_units_is_caught(tmp_path):
    text = NETWORK.read_text()
    line = "A B A A A B A\n"
    assert text.count(line) == 1, f"the script no longer holds {line!r}"
    script = tmp_path / "rc_net.py"
    script.write_text(text.replace(line, "B A A A A B A\n"))
    shutil.copy(NETWORK.parent / "draw.py", tmp_path / "draw.py")
    found = units(draw(script, tmp_path / "rc_net.gds", tmp_path), cell="rc_net")
    assert sorted(off_centre(found, NETWORK_GROUPS)) == ["network_capacitor"]


# the other drawn blocks: groups whose sides must share one centroid
BLOCK_GROUPS = {
    "servo": {"servo_pair": ("A", "B"), "servo_load": ("A", "B"), "servo_tail": ("A", "B")},
    "buffer": {"copy": ("A", "B"), "output": ("A", "B"), "sinks": ("R", "S"), "sources": ("S", "T")},
    "bias": {"loop": ("A", "B")},
}


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    drawn = {}
    for cell in BLOCK_GROUPS:
        tmp = tmp_path_factory.mktemp(cell)
        drawn[cell] = draw(ROOT / "layout" / f"{cell}.py", tmp / f"{cell}.gds", tmp)
    return drawn


@pytest.mark.parametrize("cell", BLOCK_GROUPS)
def test_block_labels_sit_on_their_devices(blocks, cell):
    stray = []
    units(blocks[cell], stray, cell)
    assert stray == []


@pytest.mark.parametrize("cell", BLOCK_GROUPS)
def test_block_groups_share_their_centroids(blocks, cell):
    assert off_centre(units(blocks[cell], cell=cell), BLOCK_GROUPS[cell]) == {}


def test_servo_pair_counts_follow_the_schematic(blocks):
    text = (ROOT / "cells" / "servo.sp").read_text()
    found = units(blocks["servo"], cell="servo")
    assert len(found["servo_pair", "A"]) == len(re.findall(r"^xp1\w* ", text, re.M))
    assert len(found["servo_pair", "B"]) == len(re.findall(r"^xp2\w* ", text, re.M))
