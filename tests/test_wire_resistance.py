import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "results"))

import wire_resistance  # noqa: E402
from runs import RecordError  # noqa: E402

# two fingers on X behind 1 ohm, one 2 ohm and one 4 ohm further on
NETLIST = """* core, extracted by Magic
.subckt core X VSS
Rw0 X X__a_1 1.0
Rw1 X__a_1 X__b_2 2.0
Rw2 X__a_1 X__c_3 4.0
Rfloat0 net_7 0 1e15
X0 DP A X__b_2 VSS sg13_hv_nmos w=1u l=1u
X1 DP A X__c_3 VSS sg13_hv_nmos w=1u l=1u
.ends
"""


CONFIG = """include = "signoff/limits.toml"

[library]
cells = ["front", "network", "servo"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "front"
layout = "build/layout/front.gds"
parasitics = "c"

[[cell]]
name = "network"
layout = "build/layout/network.gds"
parasitics = "c"   # drawn last

[[cell]]
name = "servo"
layout = ""

[[bench]]
name = "ac"
deck = "benches/ac.sp"
"""

CORE_CONFIG = """[library]
cells = ["core"]
layout = "build/layout/core.gds"
parasitics = "c"
"""

# the fractional move of f_p and q_p that each block's wire resistance gives the fake runs
MOVES = {"front": (-0.005, -0.001), "network": (-0.002, -0.003)}


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return wire_resistance.Netlist(path)


def test_mean_drop_of_two_fingers(tmp_path):
    wires = netlist(tmp_path)
    pins = wires.channel_pins("X")
    assert sorted(pins) == ["X__b_2", "X__c_3"]

    # 0.5 A each: 1 V at the branch, 2 V and 3 V at the fingers
    assert wires.between(pins, ["X"]) == pytest.approx(2.5, abs=1e-9)
    assert wires.between(["X__c_3"], ["X"]) == pytest.approx(5.0, abs=1e-9)
    assert wires.between(["X"], ["X__b_2", "X__c_3"]) == pytest.approx(1 + 1 / (1 / 2 + 1 / 4), abs=1e-9)


def test_a_pin_listed_twice_takes_twice_the_share(tmp_path):
    wires = netlist(tmp_path)

    # 2/3 A and 1/3 A: both fingers at 7/3 V
    assert wires.between(["X__b_2", "X__b_2", "X__c_3"], ["X"]) == pytest.approx(7 / 3, abs=1e-9)


def test_the_floating_body_tie_is_no_wire(tmp_path):
    assert "net_7" not in netlist(tmp_path).wires


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RecordError):
        wire_resistance.Netlist(tmp_path / "none.spice")


def test_a_netlist_without_wire_resistance_fails(tmp_path):
    with pytest.raises(RecordError):
        netlist(tmp_path, "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Rw")))


def test_pins_that_no_wire_joins_fail(tmp_path):
    wires = netlist(tmp_path, NETLIST.replace("Rw2 X__a_1 X__c_3 4.0\n", ""))
    with pytest.raises(RecordError):
        wires.between(["X__c_3"], ["X"])


def test_a_resistor_across_two_nets_fails(tmp_path):
    with pytest.raises(RecordError):
        netlist(tmp_path, NETLIST.replace("Rw2 X__a_1 X__c_3", "Rw2 X__a_1 VSS__c_3"))


def test_a_run_folder_inside_the_repository_is_refused():
    assert wire_resistance.main(["--out", str(ROOT / "build" / "wire_resistance")]) == 1


# scratch configurations

def test_the_drawn_blocks_are_the_cells_with_a_layout():
    assert list(wire_resistance.drawn_blocks(CONFIG, "boxkey.toml")) == ["front", "network"]


def test_switching_one_block_changes_its_own_line_alone():
    text = wire_resistance.switched(CONFIG, "boxkey.toml", ["network"])
    changed = [(a, b) for a, b in zip(CONFIG.splitlines(), text.splitlines()) if a != b]
    assert changed == [('parasitics = "c"   # drawn last', 'parasitics = "rc"   # drawn last')]
    cells = {cell["name"]: cell.get("parasitics") for cell in tomllib.loads(text)["cell"]}
    assert cells == {"front": "c", "network": "rc", "servo": None}


def test_every_block_switched_at_once():
    text = wire_resistance.switched(CONFIG, "boxkey.toml", ["front", "network"])
    assert text.count('parasitics = "rc"') == 2 and 'parasitics = "c"' not in text


def test_a_drawn_block_without_a_parasitics_line_fails():
    with pytest.raises(RecordError):
        wire_resistance.drawn_blocks(CONFIG.replace('parasitics = "c"\n', "", 1), "boxkey.toml")


def test_a_drawn_block_already_with_wire_resistance_fails():
    with pytest.raises(RecordError):
        wire_resistance.drawn_blocks(CONFIG.replace('parasitics = "c"\n', 'parasitics = "rc"\n', 1), "boxkey.toml")


def test_a_layout_for_the_whole_library_fails():
    with pytest.raises(RecordError):
        wire_resistance.drawn_blocks(CORE_CONFIG, "core.toml")


def test_the_core_configuration_without_a_parasitics_line_fails():
    assert wire_resistance.core_config(CORE_CONFIG, "core.toml").count('parasitics = "rc"') == 1
    with pytest.raises(RecordError):
        wire_resistance.core_config(CORE_CONFIG.replace('parasitics = "c"\n', ""), "core.toml")


# known-answer tables

def test_the_change_table():
    c_only = {"tt": {"fp_mhz": 16.0, "qp": 4.0}}
    with_r = {"tt": {"fp_mhz": 15.92, "qp": 4.02}}
    assert wire_resistance.table(wire_resistance.FILTER, ["tt"], c_only, with_r)[2:] == [
        "| f_p (MHz) | tt | 16.000 | 15.920 | -0.50 |",
        "| q_p | tt | 4.0000 | 4.0200 | +0.50 |"]


def test_the_table_of_blocks_alone():
    c_only = {"tt": {"fp_mhz": 16.0, "qp": 4.0}, "slow_hot_low_r": {"fp_mhz": 20.0, "qp": 3.5}}
    alone = {"front": {"tt": {"fp_mhz": 16.16, "qp": 3.98}, "slow_hot_low_r": {"fp_mhz": 19.9, "qp": 3.5}}}
    assert wire_resistance.alone_table(["tt", "slow_hot_low_r"], c_only, alone)[2:] == [
        "| front | tt | +1.00 | -0.50 |",
        "| front | slow_hot_low_r | -0.50 | +0.00 |"]


# run folders

def write_run(folder, bench, corner, fp, qp):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    run.joinpath("run.sp").write_text(f"* {bench}\n.temp 27\n.param vdd=3.3\n.include cells.spice\n")
    run.joinpath("run.log").write_text(f"fp_mhz = {fp}\nqp = {qp}\nri_ohm = 240\nalpha_i = -1.6\n"
                                       "tau_ns = 1.3\nidd_ua = 870\n")


def write_netlist(folder, block, wired):
    path = folder / "netlists" / f"{block}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    wire = "Rw0 A A__x_1 2.5\n" if wired else ""
    path.write_text(f"* {block}\n.subckt {block} A B\n{wire}Rfloat0 net_3 0 1e15\n.ends\n")


def test_a_corner_that_did_not_run_fails(tmp_path):
    write_run(tmp_path, "ac", "tt", 16.0, 4.0)
    with pytest.raises(RecordError):
        wire_resistance.figures(tmp_path, "ac", ["tt", "slow_hot_low_r"], ["fp_mhz", "qp"])


def test_the_body_ties_are_no_wire(tmp_path):
    write_netlist(tmp_path, "front", False)
    write_netlist(tmp_path, "network", True)
    assert wire_resistance.wire_count(tmp_path / "netlists" / "front.spice") == 0
    assert wire_resistance.wire_count(tmp_path / "netlists" / "network.spice") == 1


def test_a_block_left_c_only_by_the_extraction_fails(tmp_path):
    write_netlist(tmp_path, "front", True)
    write_netlist(tmp_path, "network", False)
    wire_resistance.check_wiring(tmp_path, ["front", "network"], ["front"])
    with pytest.raises(RecordError):
        wire_resistance.check_wiring(tmp_path, ["front", "network"], ["front", "network"])
    with pytest.raises(RecordError):
        wire_resistance.check_wiring(tmp_path, ["front", "network"], [])


def test_a_missing_block_netlist_fails(tmp_path):
    write_netlist(tmp_path, "front", True)
    with pytest.raises(RecordError):
        wire_resistance.check_wiring(tmp_path, ["front", "network"], ["front"])


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project of two drawn blocks, whose fake runs move f_p and q_p by MOVES for each block with wire resistance."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "boxkey.toml").write_text(CONFIG)
    (root / "signoff" / "core.toml").write_text(CORE_CONFIG)
    faults = {"skip": set(), "unwired": set()}

    def simulate(config, benches, out, corners, jobs):
        parsed = tomllib.loads(Path(root / config).read_text())
        if "cell" in parsed:
            wired = {cell["name"] for cell in parsed["cell"] if cell.get("parasitics") == "rc"}
            blocks = [cell["name"] for cell in parsed["cell"] if cell.get("layout")]
        else:
            wired = {"core"} if parsed["library"]["parasitics"] == "rc" else set()
            blocks = ["core"]
        for block in blocks:
            write_netlist(Path(out), block, block in wired and block not in faults["unwired"])
        fp, qp = 16.0, 4.0
        for block in wired - {"core"}:
            fp *= 1 + MOVES[block][0]
            qp *= 1 + MOVES[block][1]
        for corner in corners:
            if (tuple(sorted(wired)), corner) not in faults["skip"]:
                write_run(Path(out), benches[0], corner, fp, qp)
        return "Schematic of servo"

    monkeypatch.setattr(wire_resistance, "ROOT", root)
    monkeypatch.setattr(wire_resistance, "simulate", simulate)
    monkeypatch.setattr(wire_resistance, "commit", lambda: "0000000 (clean tree)")
    monkeypatch.setattr(wire_resistance, "series_wire", lambda path: [("X port to the xnx sources", 0.5)])
    return tmp_path, faults


def run_record(tmp_path):
    record = tmp_path / "record.md"
    status = wire_resistance.main(["--out", str(tmp_path / "run"), "--record", str(record)])
    return status, record.read_text() if record.is_file() else None


def test_the_record_of_every_block_and_each_alone(project):
    tmp_path, _ = project
    status, record = run_record(tmp_path)
    assert status == 0
    lines = record.splitlines()

    # front and network together: 0.995 * 0.998 and 0.999 * 0.997
    assert "| f_p (MHz) | tt | 16.000 | 15.888 | -0.70 |" in lines
    assert "| q_p | slow_hot_low_r | 4.0000 | 3.9840 | -0.40 |" in lines
    assert "The largest change in f_p or q_p is 0.70 %, within the 1 % that the layout is held to." in lines

    assert [line for line in lines if line.startswith(("| front |", "| network |"))] == [
        "| front | tt | -0.50 | -0.10 |", "| front | slow_hot_low_r | -0.50 | -0.10 |",
        "| network | tt | -0.20 | -0.30 |", "| network | slow_hot_low_r | -0.20 | -0.30 |"]
    assert "The servo is simulated from its schematic in every run." in record
    assert (tmp_path / "run" / "config" / "boxkey_network.toml").is_file()


def test_a_change_over_the_limit_fails(project, monkeypatch):
    tmp_path, _ = project
    monkeypatch.setitem(MOVES, "network", (-0.008, 0.0))
    status, record = run_record(tmp_path)
    assert status == 1
    assert "The largest change in f_p or q_p is 1.30 %, outside the 1 % that the layout is held to." in record


def test_a_missing_run_of_a_block_alone_fails(project):
    tmp_path, faults = project
    faults["skip"].add((("network",), "slow_hot_low_r"))
    assert run_record(tmp_path) == (1, None)


def test_a_block_that_kept_no_wire_resistance_fails(project):
    tmp_path, faults = project
    faults["unwired"].add("network")
    assert run_record(tmp_path) == (1, None)
