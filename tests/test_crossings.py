import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

NETLIST = """.subckt wire A B VSS
Rbl0_r0 A mid 7.606  $ one cell pitch of Metal2
Cbl0_r0 mid VSS 0.5074f
Xdevice mid A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
"""


def element_values(text):
    values = {}
    for line in text.splitlines():
        if line[:1] in "RC":
            name, _, _, value = line.split()[:4]
            values[name] = crossings.parse_value(value)
    return values


def test_resistors_and_capacitors_take_their_own_factors():
    scaled = element_values(crossings.scale_netlist(NETLIST, 2.0, 3.0))
    assert scaled["Rbl0_r0"] == pytest.approx(15.212, rel=1e-6, abs=0)
    assert scaled["Cbl0_r0"] == pytest.approx(1.5222e-15, rel=1e-6, abs=0)


def test_devices_comments_and_other_lines_are_kept():
    scaled = crossings.scale_netlist(NETLIST, 1.17, 1.12).splitlines()
    original = NETLIST.splitlines()
    assert scaled[0] == original[0] and scaled[3:] == original[3:]
    assert scaled[1].endswith("$ one cell pitch of Metal2")


def test_kit_corner_factors_point_the_right_way():
    resistance_best, capacitance_best = crossings.WIRE_SCALE["bcs"]
    resistance_worst, capacitance_worst = crossings.WIRE_SCALE["wcs"]
    assert resistance_best < 1 < resistance_worst
    assert capacitance_best < 1 < capacitance_worst


@pytest.mark.parametrize("value", ["{wire_r}", "7.6x", "ohms"])
def test_unreadable_value_fails(value):
    with pytest.raises(ValueError):
        crossings.scale_netlist(f"Rwire a b {value}\n", 1.17, 1.12)


def test_split_passive_corner_fails():
    with pytest.raises(ValueError):
        crossings.wire_corner({"name": "mixed", "res": "bcs", "cap": "wcs"})


def test_crossing_corners_are_defined():
    corners = crossings.corner_table()
    assert corners["fast_hot_low"]["process"] == "ff" and corners["fast_hot_low"]["vdd"] == 1.08
    assert crossings.wire_corner(corners["slow_bcs"]) == "bcs"
    assert crossings.wire_corner(corners["fast_wcs"]) == "wcs"
    assert crossings.wire_corner(corners["fs"]) == "typ"
