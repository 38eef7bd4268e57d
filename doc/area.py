#!/usr/bin/env python3
"""Area estimate of each block from the device sizes in its netlists. Usage: area.py NETLIST_DIR

Each device's footprint is its own drawn area with the spacing that the kit's
rules ask around it, and a block's estimate is twice the sum of its devices,
for wiring. Only the front end is drawn; its area comes from signoff.
"""

import os
import re
import sys
from pathlib import Path

LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
WIRING = 2.0
# leaf cells in each block, from spice/*.spice and the ladder and comparator counts
BLOCKS = {
    "SHA amplifier": {"ota": 1},
    "stage 1 (MDAC1, amplifier, decoders, FLASH1)": {"mdac1": 1, "ota": 1, "dac_decoder": 7, "comparator": 14, "ladder": 1},
    "stage 2 (MDAC2, amplifier, decoders, FLASH2)": {"mdac2": 1, "ota": 1, "dac_decoder": 7, "comparator": 14, "ladder": 1},
    "FLASH3": {"comparator": 15, "ladder": 1},
    "clock generator": {"clockgen": 1},
}
SIZE = re.compile(r"\b(W|L|nf|m|mult)\s*=\s*([0-9.eE+-]+)")


def cell_sizes(lef):
    sizes, name = {}, None
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            name = words[1]
        elif words[:1] == ["SIZE"] and name:
            sizes[name] = float(words[1]) * float(words[3])
    return sizes


def device_area(line, standard_cells):
    """Footprint in um2 of one netlist device line, or None for a line that is not a device."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    sizes = {key: float(value) for key, value in SIZE.findall(line)}
    copies = sizes.get("m", 1) * sizes.get("mult", 1)
    for word in words[1:]:
        if word in standard_cells:
            return standard_cells[word] * copies
        if "cap_mim" in word:
            return (sizes["W"] + 1.2) * (sizes["L"] + 1.2) * copies
        if "res_" in word:
            return (sizes["W"] + 1.0) * (sizes["L"] + 2.0) * copies
        if "fet" in word:
            # thick devices keep wider diffusion and well spacing
            margin = 2.0 if "g5v0d10v5" in word else 0.8
            fingers = sizes.get("nf", 1)
            return (sizes["W"] / fingers + margin) * (fingers * (sizes["L"] + 0.6) + 0.6) * copies
    return None


def leaf_area(path, standard_cells):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    total = 0.0
    for line in text.splitlines():
        area = device_area(line, standard_cells)
        if area is not None:
            total += area
    if total == 0:
        raise ValueError(f"{path} holds no device")
    return total


def main(arguments):
    if len(arguments) != 1:
        sys.exit(__doc__)
    folder = Path(arguments[0])
    standard_cells = cell_sizes(LEF)
    leaves = {name: leaf_area(folder / f"{name}.spice", standard_cells)
              for name in {cell for block in BLOCKS.values() for cell in block}}
    total = 0.0
    for block, cells in BLOCKS.items():
        area = WIRING * sum(leaves[cell] * count for cell, count in cells.items())
        total += area
        print(f"{block}: {area:,.0f} um2 (estimate)")
    print(f"blocks other than the front end: {total:,.0f} um2 (estimate)")


if __name__ == "__main__":
    main(sys.argv[1:])
