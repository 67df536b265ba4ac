"""layout/rules.py on small layouts drawn here with klayout.db."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parents[1]
SIDES = ["left", "right", "below", "above"]
ACTIV, CONT, NSD, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 0), (14, 0), (31, 0), (46, 21)


def write(path, shapes, cells=("top",)):
    """A GDS at path with shapes, a list of (layer, (x1, y1, x2, y2) in um), in the first cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def placed(side, across, along):
    """A box from its extent across and along lines that run vertically (left, right) or horizontally."""
    (a1, a2), (b1, b2) = across, along
    if side in ("left", "right"):
        return (a1, b1, a2, b2)
    return (b1, a1, b2, a2)


def line_pair(layer, side, width, space, run, neighbour):
    """A line of `width` with a `neighbour`-wide line `space` away on `side` of it, parallel for `run`.

    Returns the shapes and the middle of the gap between the two (x, y in um)."""
    sign = 1 if side in ("right", "above") else -1
    edge = width if sign > 0 else 0.0
    gap = (edge, edge + space) if sign > 0 else (-space, 0.0)
    other = (gap[1], gap[1] + neighbour) if sign > 0 else (gap[0] - neighbour, gap[0])
    shapes = [(layer, placed(side, (0.0, width), (0.0, run + 2.0))),
              (layer, placed(side, other, (1.0, 1.0 + run)))]
    middle = placed(side, (sum(gap) / 2, 0), (1.0 + run / 2, 0))[:2]
    return shapes, middle


def found(tmp_path, shapes):
    return rules.check(str(write(tmp_path / "case.gds", shapes)))


def assert_found(violations, rule, x, y, value):
    assert [v.rule for v in violations] == [rule], violations
    assert violations[0].x == pytest.approx(x, abs=0.002)
    assert violations[0].y == pytest.approx(y, abs=0.002)
    assert violations[0].value == pytest.approx(value, abs=0.002)


def wide_cases(layer, rule, space, width, run, neighbour):
    """Just outside the rule, then just inside it on width, on space and on parallel run."""
    return [
        pytest.param(layer, rule, width + 0.01, space - 0.01, run + 0.01, neighbour, True, id=f"{rule}-outside"),
        pytest.param(layer, rule, width, space - 0.01, run + 0.01, neighbour, False, id=f"{rule}-not-wide"),
        pytest.param(layer, rule, width + 0.01, space, run + 0.01, neighbour, False, id=f"{rule}-space-met"),
        pytest.param(layer, rule, width + 0.01, space - 0.01, run, neighbour, False, id=f"{rule}-short-run"),
    ]


CASES = wide_cases("Metal1", "M1.e", 0.22, 0.30, 1.0, 0.2) + wide_cases("TopMetal2", "TM2.bR", 5.0, 5.0, 50.0, 2.0)
for n in (2, 3, 4, 5):
    CASES += wide_cases(f"Metal{n}", f"M{n}.e", 0.24, 0.39, 1.0, 0.2)
for n in (1, 2, 3, 4, 5):
    CASES += wide_cases(f"Metal{n}", f"M{n}.f", 0.60, 10.0, 10.0, 1.0)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("layer, rule, width, space, run, neighbour, fails", CASES)
def test_wide_metal_spacing(tmp_path, layer, rule, width, space, run, neighbour, fails, side):
    shapes, (x, y) = line_pair(rules.METALS[layer], side, width, space, run, neighbour)
    violations = found(tmp_path, shapes)
    if fails:
        assert_found(violations, rule, x, y, space)
        assert violations[0].layer == layer
    else:
        assert violations == []


def test_metal1_lines_of_0_29_and_0_31_um(tmp_path):
    """0.29 um is not wide and 0.31 um is, beside a neighbour at 0.21 um over 5 um."""
    narrow, _ = line_pair(rules.METALS["Metal1"], "right", 0.29, 0.21, 5.0, 0.2)
    wide, middle = line_pair(rules.METALS["Metal1"], "right", 0.31, 0.21, 5.0, 0.2)
    assert found(tmp_path, narrow) == []
    assert_found(found(tmp_path, wide), "M1.e", *middle, 0.21)


def test_two_wide_lines_are_found_once(tmp_path):
    """Both lines wide: each would shield the other in a shielded check."""
    shapes, middle = line_pair(rules.METALS["Metal2"], "right", 0.5, 0.23, 5.0, 0.45)
    assert_found(found(tmp_path, shapes), "M2.e", *middle, 0.23)


def test_a_run_that_overlaps_only_in_part(tmp_path):
    """The parallel run is the overlap of the facing edges, not the neighbour's length."""
    m1 = rules.METALS["Metal1"]
    for overlap, fails in ((1.0, False), (1.01, True)):
        shapes = [(m1, (0, 0, 0.31, 5)), (m1, (0.52, 5 - overlap, 0.72, 8))]
        violations = found(tmp_path, shapes)
        assert [v.rule for v in violations] == (["M1.e"] if fails else [])


def ptap(x, y):
    """A contacted p+ substrate tie, 1 um square, with its lower left corner at x, y."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
            (rules.METALS["Metal1"], (x + 0.35, y + 0.35, x + 0.65, y + 0.65))]


def nplus(side, near, far, well=None):
    """N+ Activ beside the ptap(0, 0), from `near` to `far` um off its edge on `side`."""
    across = (1 + near, 1 + far) if side in ("right", "above") else (-far, -near)
    box = placed(side, across, (0.25, 0.75))
    shapes = [(ACTIV, box), (NSD, box)]
    if well:
        shapes.append((well, (box[0] - 2, box[1] - 2, box[2] + 2, box[3] + 2)))
    return shapes


def far_middle(side, far):
    """The middle of the part of nplus(side, ..., far) that lies beyond LU_B."""
    edge = 1 + (far + rules.LU_B) / 2 if side in ("right", "above") else -(far + rules.LU_B) / 2
    return placed(side, (edge, 0), (0.5, 0))[:2]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("far, fails", [(19.9, False), (20.1, True)])
def test_lu_b_distance_to_the_ptap(tmp_path, side, far, fails):
    violations = found(tmp_path, ptap(0, 0) + nplus(side, far - 0.5, far))
    if fails:
        assert_found(violations, "LU.b", *far_middle(side, far), far)
    else:
        assert violations == []


@pytest.mark.parametrize("side", SIDES)
def test_lu_b_every_part_of_a_long_n_plus_area(tmp_path, side):
    """The near end is 5 um from the tie, the far end 20.1 um: the far end fails."""
    violations = found(tmp_path, ptap(0, 0) + nplus(side, 5.0, 20.1))
    assert_found(violations, "LU.b", *far_middle(side, 20.1), 20.1)


@pytest.mark.parametrize("well, fails", [(NWELL, False), (PWELL_BLOCK, False), (None, True)])
def test_lu_b_n_plus_inside_a_well_is_ignored(tmp_path, well, fails):
    violations = found(tmp_path, ptap(0, 0) + nplus("right", 29.5, 30.0, well))
    assert [v.rule for v in violations] == (["LU.b"] if fails else [])


def test_lu_b_p_plus_without_a_contact_is_no_tie(tmp_path):
    tie_without_contact = [shape for shape in ptap(0, 0) if shape[0] != CONT]
    violations = found(tmp_path, tie_without_contact + nplus("right", 4.5, 5.0))
    assert [v.rule for v in violations] == ["LU.b"]
    assert violations[0].value == float("inf")


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_lu_b_p_plus_inside_a_well_is_no_tie(tmp_path, well):
    shapes = ptap(0, 0) + [(well, (-1, -1, 2, 2))] + nplus("right", 4.5, 5.0)
    assert [v.rule for v in found(tmp_path, shapes)] == ["LU.b"]


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_line_passes_a_clean_layout_and_fails_violations(tmp_path):
    clean = write(tmp_path / "clean.gds", ptap(0, 0) + nplus("right", 1.0, 2.0))
    result = run(clean)
    assert result.returncode == 0, result.stderr
    counts = ", ".join(f"{rule} 0" for rule in rules.RULES)
    assert result.stdout.splitlines() == [f"rules: {counts}, total 0"]

    shapes, _ = line_pair(rules.METALS["Metal3"], "left", 0.4, 0.23, 5.0, 0.2)
    bad = write(tmp_path / "bad.gds", shapes + nplus("right", 29.5, 30.0), cells=("core",))
    result = run(bad, "core")
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[:2] for line in lines[:-1]] == [["LU.b", "Activ"], ["M3.e", "Metal3"]]
    assert lines[-1].startswith("rules: LU.b 1, M1.e 0, ") and lines[-1].endswith(", total 2")


def test_a_missing_gds_fails(tmp_path):
    result = run(tmp_path / "core.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr and "total" not in result.stdout


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x00\x03garbled" * 20])
def test_a_garbled_file_fails(tmp_path, content):
    path = tmp_path / "core.gds"
    path.write_bytes(content)
    assert rules.main([str(path)]) == 2


def test_a_truncated_gds_fails(tmp_path):
    path = write(tmp_path / "core.gds", ptap(0, 0) + nplus("right", 1.0, 2.0))
    path.write_bytes(path.read_bytes()[:-20])
    assert rules.main([str(path)]) == 2


def test_a_directory_fails(tmp_path):
    assert rules.main([str(tmp_path)]) == 2


def test_a_wrong_cell_name_fails(tmp_path):
    path = write(tmp_path / "core.gds", ptap(0, 0), cells=("core",))
    assert rules.main([str(path), "core"]) == 0
    assert rules.main([str(path), "cor"]) == 2


def test_two_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "core.gds", ptap(0, 0), cells=("core", "spare"))
    assert rules.main([str(path)]) == 2
    assert rules.main([str(path), "core"]) == 0


def via_stack(x, y):
    """Metal1 to Metal3 with the two vias between them, 1 um square at x, y."""
    square = (x, y, x + 1, y + 1)
    cut = (x + 0.4, y + 0.4, x + 0.59, y + 0.59)
    return [(rules.METALS["Metal1"], square), (rules.VIAS["Via1"], cut), (rules.METALS["Metal2"], square),
            (rules.VIAS["Via2"], cut), (rules.METALS["Metal3"], square)]


@pytest.mark.parametrize("lost", ["Metal1", "Metal2", "Metal3"])
def test_a_gds_without_a_measured_layer_fails(tmp_path, lost):
    shapes = ptap(0, 0) + via_stack(5, 5)
    path = write(tmp_path / "core.gds", [shape for shape in shapes if shape[0] != rules.METALS[lost]])
    with pytest.raises(rules.RulesError, match=lost):
        rules.check(str(path))
    result = run(path)
    assert result.returncode == 2
    assert lost in result.stderr and "total" not in result.stdout


def test_a_gds_without_activ_under_its_contacts_fails(tmp_path):
    path = write(tmp_path / "core.gds", [shape for shape in ptap(0, 0) if shape[0] != ACTIV])
    result = run(path)
    assert result.returncode == 2
    assert "Activ" in result.stderr


def test_a_gds_without_metal1_over_its_contacts_fails(tmp_path):
    path = write(tmp_path / "core.gds", [shape for shape in ptap(0, 0) if shape[0] != rules.METALS["Metal1"]])
    result = run(path)
    assert result.returncode == 2
    assert "Metal1" in result.stderr and "total" not in result.stdout


def test_a_complete_via_stack_passes(tmp_path):
    path = write(tmp_path / "core.gds", ptap(0, 0) + via_stack(5, 5))
    assert rules.main([str(path)]) == 0
