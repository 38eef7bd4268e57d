import pytest

from adc.netlist import mos_devices, parse_netlist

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
