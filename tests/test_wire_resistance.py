import sys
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
