from pathlib import Path

import pytest

from rosctank.errors import InputError
from rosctank.flatten import flatten, read_subcircuits, vector_names

CASES = Path(__file__).parent / "cases" / "osc"
WIRING = ["P", "N", "VDD", "0"]


def devices_of(name="hierarchy.spice", top="top", wiring=WIRING):
    return flatten(read_subcircuits([CASES / name]), top, wiring)


def test_every_device_with_its_full_node_names():
    found = {device["name"]: (device["model"], device["terminals"]) for device in devices_of()}
    assert found == {
        "xdut.xmid.xl1.xm": ("sg13_lv_nmos", ["p", "xdut.xmid.inner", "xdut.xmid.xl1.mid", "0"]),
        "xdut.xmid.xl1.xr": ("rppd", ["xdut.xmid.xl1.mid", "0", "0"]),
        "xdut.xmid.xl2.xm": ("sg13_lv_nmos", ["xdut.xmid.inner", "n", "xdut.xmid.xl2.mid", "0"]),
        "xdut.xmid.xl2.xr": ("rppd", ["xdut.xmid.xl2.mid", "0", "0"]),
        "xdut.xmid.xp": ("sg13_lv_pmos", ["n", "p", "vdd", "vdd"]),
        "xdut.xc": ("cap_cmim", ["n", "0"]),
        "xdut.xg": ("sg13_lv_nmos", ["p", "n", "0", "0"]),
    }


def test_vectors_of_the_mos_nodes_leave_ground_out():
    vectors = vector_names(devices_of(), ("sg13_lv_nmos", "sg13_lv_pmos"))
    assert vectors == {
        "p": "v(p)", "xdut.xmid.inner": "v(xdut.xmid.inner)", "xdut.xmid.xl1.mid": "v(xdut.xmid.xl1.mid)",
        "n": "v(n)", "xdut.xmid.xl2.mid": "v(xdut.xmid.xl2.mid)", "vdd": "v(vdd)",
    }
    with pytest.raises(InputError, match="no device of"):
        vector_names(devices_of(), ("sg13_hv_nmos",))


def test_a_middle_cell_alone_names_its_own_ports():
    found = flatten(read_subcircuits([CASES / "hierarchy.spice"]), "middle", ["a", "b", "vdd", "0"], "xcell")
    assert [device["terminals"] for device in found if device["name"] == "xcell.xl2.xm"] == \
        [["xcell.inner", "b", "xcell.xl2.mid", "0"]]


@pytest.mark.parametrize("name, top, message", [
    ("unknown_cell.spice", "top", "instantiates nowhere"),
    ("wrong_ports.spice", "top", "connects 2 nodes to leaf, which has 3 ports"),
    ("unclosed.spice", "top", "ends inside subcircuit top"),
    ("hierarchy.spice", "nocell", "no subcircuit nocell"),
    ("missing.spice", "top", "is missing"),
])
def test_garbled_or_missing_netlist_fails(name, top, message):
    with pytest.raises(InputError, match=message):
        devices_of(name, top)


def test_wrong_port_count_at_the_top_fails():
    with pytest.raises(InputError, match="connects 3 nodes to top"):
        devices_of(wiring=["P", "N", "VDD"])


def test_a_cell_defined_twice_fails():
    with pytest.raises(InputError, match="a second time"):
        read_subcircuits([CASES / "hierarchy.spice", CASES / "hierarchy.spice"])


def test_an_ideal_source_inside_a_cell_is_not_read(tmp_path):
    netlist = tmp_path / "source.spice"
    netlist.write_text("* source\n.subckt top P N VDD VSS\nV1 P N dc 0\n.ends top\n")
    with pytest.raises(InputError, match="does not read"):
        flatten(read_subcircuits([netlist]), "top", WIRING)
