import pytest

from adc.netlist import mos_devices, open_gate, parse_netlist, replace_subcircuits

CELL = """.subckt inv a y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
.ends
"""


def test_equal_copy_of_a_cell_is_kept_once():
    netlist = parse_netlist(CELL, CELL, "x1 in out vdd 0 inv\n")
    devices = mos_devices(netlist)
    assert [device.name for device in devices] == ["x1.xm1", "x1.xm2"]
    assert devices[0].terminals["g"] == "in"


def test_different_copy_of_a_cell_fails_in_either_order():
    other = CELL.replace("xm2 y a vdd vdd", "xm2 y a vdd a")
    with pytest.raises(ValueError):
        parse_netlist(CELL, other)
    with pytest.raises(ValueError):
        parse_netlist(other, CELL)


AMPLIFIER = """.subckt amp inp out vdd vss
xm1 mid inp vss vss sky130_fd_pr__nfet_01v8 l=1 w=2
xm2 out mid vss vss sky130_fd_pr__nfet_01v8 l=1 w=4
xm3 mid out vdd vdd sky130_fd_pr__pfet_01v8
+ l=1 w=8
.ends
"""


def test_open_gate_moves_only_that_gate_to_a_new_port():
    copy = open_gate(AMPLIFIER, "amp", "xm2", "amp_open")
    netlist = parse_netlist(copy, "x1 a b vdd 0 driver gate amp_open\n")
    assert netlist.subcircuits["amp_open"].ports == ["inp", "out", "vdd", "vss", "mid", "mid_opened"]
    devices = mos_devices(netlist)
    assert {device.name: device.terminals["g"] for device in devices} == {"x1.xm1": "a", "x1.xm2": "gate", "x1.xm3": "b"}
    assert {device.name: device.terminals["d"] for device in devices} == {"x1.xm1": "driver", "x1.xm2": "b",
                                                                          "x1.xm3": "driver"}


def test_open_gate_keeps_the_original_cell_whole():
    copy = open_gate(AMPLIFIER, "amp", "xm2", "amp_open")
    assert ".subckt amp " not in copy
    assert "l=1 w=8" in copy


@pytest.mark.parametrize("cell, device", [("nothere", "xm2"), ("amp", "xm9")])
def test_open_gate_fails_on_a_missing_cell_or_device(cell, device):
    with pytest.raises(ValueError):
        open_gate(AMPLIFIER, cell, device, "copy")


def test_open_gate_fails_where_the_gate_is_a_port_or_the_cell_is_cut_short():
    with pytest.raises(ValueError):
        open_gate(AMPLIFIER, "amp", "xm1", "copy")
    with pytest.raises(ValueError):
        open_gate(AMPLIFIER.replace(".ends", ""), "amp", "xm2", "copy")


def test_replace_subcircuits_swaps_the_cell_in_place():
    drawn = """* drawn
.subckt inv a y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
cw0 y vss 2e-15
.ends
"""
    text = "x1 in out vdd 0 inv\n" + CELL + ".subckt other p q\nr1 p q 1k\n.ends\n"
    netlist = parse_netlist(replace_subcircuits(text, {"INV": drawn}))
    assert [tokens[-1] for _, tokens in netlist.subcircuits["inv"].elements] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]
    assert "w=0.5" in replace_subcircuits(text, {"inv": drawn})
    assert set(netlist.subcircuits) == {"inv", "other"}
    assert [device.name for device in mos_devices(netlist)] == ["x1.xm1", "x1.xm2"]


def test_replace_subcircuits_refuses_a_missing_cell_or_other_ports():
    with pytest.raises(KeyError):
        replace_subcircuits(CELL, {"nand": CELL})
    with pytest.raises(ValueError):
        replace_subcircuits(CELL, {"inv": CELL.replace("inv a y vdd vss", "inv y a vdd vss")})
    with pytest.raises(ValueError):
        replace_subcircuits(CELL, {"inv": CELL.replace(".subckt inv", ".subckt buf")})
    with pytest.raises(ValueError):
        replace_subcircuits(CELL.replace(".ends\n", ""), {"inv": CELL})
