import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import kit_stress  # noqa: E402
from adc import netlist  # noqa: E402

DECK = """* registers on a flash output
.include header.spice
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt own_buffer A Y VDD VSS
x1 A VSS VSS VDD VDD n sky130_fd_sc_hd__clkinv_1
x2 n VSS VSS VDD VDD Y sky130_fd_sc_hd__clkinv_1
.ends
xreg clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_1
"""

EXTRACTED = """* sky130_fd_sc_hd__clkinv_1, extracted by Magic
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Cw0 Y VGND 1e-16
.ends
"""


def test_extracted_cells_swaps_the_kit_cell_of_a_deck(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__clkinv_1.spice").write_text(EXTRACTED)
    found = kit_stress.extracted_cells(DECK, tmp_path)
    assert list(found) == ["sky130_fd_sc_hd__clkinv_1"]

    swapped = netlist.replace_subcircuits(DECK, found)
    assert "Cw0 Y VGND" in swapped and "ad=0.1" in swapped and "w=420000u" not in swapped
    assert "own_buffer" in netlist.parse_netlist(swapped).subcircuits


def test_extracted_cells_of_a_deck_without_kit_cells_is_empty(tmp_path):
    assert kit_stress.extracted_cells("* nothing\nr1 a 0 1k\n.end\n", tmp_path) == {}


def test_extracted_cells_fails_on_a_missing_extraction(tmp_path):
    with pytest.raises(FileNotFoundError, match="clkinv_1"):
        kit_stress.extracted_cells(DECK, tmp_path)


def test_extracted_cells_refuses_a_cell_with_other_ports(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__clkinv_1.spice").write_text(EXTRACTED.replace("VPWR Y\n", "Y VPWR\n", 1))
    with pytest.raises(ValueError):
        netlist.replace_subcircuits(DECK, kit_stress.extracted_cells(DECK, tmp_path))
