from pathlib import Path

import numpy as np
import pytest

from adc.netlist import mos_devices, parse_netlist
from adc.stress import Device, device_kind, device_stress

CASES = Path(__file__).parent / "cases"


def waveforms():
    time = np.linspace(0, 10e-9, 11)
    return time, {
        "time": time,
        "v(vdd)": np.full(11, 1.8),
        "v(hi)": np.where(np.arange(11) == 4, 2.1, 1.8),
        "v(mid)": np.full(11, 0.9),
        "v(low)": np.where(np.arange(11) == 7, -0.2, 0.0),
        "v(boot)": np.full(11, 3.4),
    }


def thin(name, d, g, s="0", b="0"):
    return Device(name, "sky130_fd_pr__nfet_01v8", {"d": d, "g": g, "s": s, "b": b})


def test_largest_pair_and_time():
    time, waves = waveforms()
    report = device_stress(waves, [thin("xm1", "mid", "hi", "low", "0")], time=time)
    result = report.devices[0]
    assert result.vmax == pytest.approx(2.1)
    assert result.pair == ("g", "s")
    assert result.time == pytest.approx(4e-9)
    assert report.thin_vmax == pytest.approx(2.1)


def test_difference_is_taken_both_ways():
    time, waves = waveforms()
    for d, s in (("low", "vdd"), ("vdd", "low")):
        report = device_stress(waves, [thin("xm1", d, "mid", s, "mid")], time=time)
        assert report.devices[0].vmax == pytest.approx(2.0)
        assert report.devices[0].pair == ("d", "s")
        assert report.devices[0].time == pytest.approx(7e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_device_in_either_order(reverse):
    _, waves = waveforms()
    devices = [thin("xa", "vdd", "mid"), thin("xb", "hi", "low"), thin("xc", "mid", "0")]
    if reverse:
        devices.reverse()
    report = device_stress(waves, devices)
    assert report.worst.name == "xb"
    assert report.worst.vmax == pytest.approx(2.1)
    assert [result.name for result in report.devices] == [device.name for device in devices]


def test_thick_devices_stay_out_of_the_thin_maximum():
    _, waves = waveforms()
    thick = Device("xboot", "sky130_fd_pr__nfet_g5v0d10v5", {"d": "boot", "g": "vdd", "s": "0", "b": "0"})
    for devices in ([thick, thin("xa", "vdd", "mid")], [thin("xa", "vdd", "mid"), thick]):
        report = device_stress(waves, devices)
        assert report.worst.name == "xa"
        assert report.thin_vmax == pytest.approx(1.8)
        assert report.worst_thick.vmax == pytest.approx(3.4)


def test_tuples_and_plain_node_names():
    _, waves = waveforms()
    plain = {name.removeprefix("v(").removesuffix(")"): wave for name, wave in waves.items()}
    devices = [("xm9", "sky130_fd_pr__pfet_01v8_lvt", {"d": "HI", "g": "vdd", "s": "vdd", "b": "vdd"})]
    report = device_stress(plain, devices)
    assert report.worst.vmax == pytest.approx(0.3)
    assert report.worst.kind == "thin"


def test_kinds():
    assert device_kind("sky130_fd_pr__nfet_01v8") == "thin"
    assert device_kind("sky130_fd_pr__pfet_01v8_hvt") == "thin"
    assert device_kind("sky130_fd_pr__nfet_01v8_lvt") == "thin"
    assert device_kind("sky130_fd_pr__pfet_g5v0d10v5") == "thick"
    assert device_kind("sky130_fd_pr__res_high_po") == "other"


def test_missing_node_fails():
    _, waves = waveforms()
    with pytest.raises(KeyError, match="gate_boost"):
        device_stress(waves, [thin("xa", "vdd", "gate_boost")])


def test_bad_waveforms_fail():
    _, waves = waveforms()
    waves["v(mid)"] = waves["v(mid)"].copy()
    waves["v(mid)"][3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        device_stress(waves, [thin("xa", "vdd", "mid")])
    waves["v(mid)"] = np.ones(5)
    with pytest.raises(ValueError, match="common length"):
        device_stress(waves, [thin("xa", "vdd", "mid")])
    with pytest.raises(ValueError, match="no devices"):
        device_stress(waveforms()[1], [])


INVERTER = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""


def test_hierarchy_names_match_ngspice():
    netlist = parse_netlist((CASES / "stress_cells.spice").read_text())
    devices = mos_devices(netlist, "pair_top", "xdut", opaque=["sky130_fd_sc_hd__*"])
    by_name = {device.name: device for device in devices}
    assert sorted(by_name) == ["xdut.x1.xmn", "xdut.x1.xmp", "xdut.xms"]
    assert by_name["xdut.xms"].model == "sky130_fd_pr__nfet_01v8_lvt"
    assert by_name["xdut.xms"].terminals == {"d": "in", "g": "clk", "s": "xdut.mid", "b": "vss"}
    assert by_name["xdut.x1.xmn"].terminals == {"d": "out", "g": "xdut.boost", "s": "xdut.mid", "b": "vss"}
    assert by_name["xdut.x1.xmp"].terminals == {"d": "out", "g": "xdut.x1.inner", "s": "xdut.mid", "b": "vdd"}


def test_library_cells_are_expanded():
    netlist = parse_netlist((CASES / "stress_cells.spice").read_text(), INVERTER)
    devices = mos_devices(netlist, "pair_top", "xdut", nets=["a", "b", "ck", "vdd", "0"])
    by_name = {device.name: device for device in devices}
    assert by_name["xdut.xinv.x0"].terminals == {"d": "xdut.clkb", "g": "ck", "s": "0", "b": "0"}
    assert by_name["xdut.xinv.x1"].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert by_name["xdut.xms"].terminals["d"] == "a"


def test_undefined_cell_fails():
    netlist = parse_netlist((CASES / "stress_cells.spice").read_text())
    with pytest.raises(KeyError, match="sky130_fd_sc_hd__inv_1"):
        mos_devices(netlist, "pair_top", "xdut")
    with pytest.raises(KeyError, match="nonesuch"):
        mos_devices(netlist, "nonesuch", "xdut")


def test_garbled_netlists_fail():
    with pytest.raises(ValueError, match="ports"):
        mos_devices(parse_netlist(".subckt a p q\n.ends\nx1 n1 a\n"))
    with pytest.raises(ValueError, match="no .ends"):
        parse_netlist(".subckt a p q\nm1 p q 0 0 nch\n")
    with pytest.raises(ValueError, match="continuation"):
        parse_netlist("+ w=1\n")
    with pytest.raises(ValueError, match="four nodes"):
        mos_devices(parse_netlist("xm1 d g s sky130_fd_pr__nfet_01v8 w=1 l=1\n"))
