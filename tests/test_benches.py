import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# each testbench replica must stay the size of the resistor it reads, or the
# current it prints is wrong without any error
REPLICAS = [
    ("benches/core.sp", "xrreplica", "cells/ccii.sp", "xrpdiode"),
    ("benches/bias.sp", "xrreplica", "cells/bias.sp", "xrref"),
    ("benches/startup.sp", "xrreplica", "cells/bias.sp", "xrref"),
    ("benches/offset.sp", "xrreplica", "cells/bias.sp", "xrref"),
]


def size(path, name, kind="rppd"):
    """w and l of an instance, or a list of them for one drawn as segments name_1, name_2 and on."""
    found = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and (words[0] == name or words[0].rsplit("_", 1) == [name, str(len(found) + 1)]):
            assert kind in words, f"{path}: {words[0]} is not a {kind} device"
            found.append({key: value for key, value in (word.split("=") for word in words if "=" in word)
                          if key in ("w", "l")})
    if not found:
        raise AssertionError(f"{path}: no instance {name}")
    return found[0] if len(found) == 1 else found


@pytest.mark.parametrize("bench, replica, cell, resistor", REPLICAS)
def test_replica_matches_its_resistor(bench, replica, cell, resistor):
    assert size(bench, replica) == size(cell, resistor)


def test_capacitor_replica_matches_the_servo_capacitor():
    assert size("benches/servo_load.sp", "xcreplica", "cap_cmim") == size("cells/servo.sp", "xcint", "cap_cmim")


def test_missing_instance_fails():
    with pytest.raises(AssertionError, match="no instance"):
        size("cells/ccii.sp", "xrnothere")


@pytest.mark.parametrize("bench", sorted({bench for bench, _, _, _ in REPLICAS}))
def test_replica_voltage_matches_its_divisor(bench):
    text = (ROOT / bench).read_text()
    source = re.findall(r"^vreplica nreplica 0 ([0-9.]+)$", text, re.M)
    divisors = re.findall(r"-([0-9.]+)/(?:ireplica|i\(vreplica\))", text)
    assert len(source) == 1 and divisors
    assert set(divisors) == set(source)
