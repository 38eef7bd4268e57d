#!/usr/bin/env python3
"""The sha_sfdr stress run again, with every standard cell from its extracted layout.

signoff simulates a kit cell nested in an own cell from the kit's SPICE, which has
no junction areas. `make kit-stress` extracts the cells and runs this bench.
"""

import os
import sys
from pathlib import Path

from stimulus import ROOT, simulate

import sha_sfdr
from adc import netlist, stress  # noqa: E402

KIT = "sky130_fd_sc_hd__"
EXTRACTED = ROOT / "build" / "kitcells"


def fail(message):
    print(f"kit_stress: {message}", file=sys.stderr)
    sys.exit(1)


def extracted_cells(text, folder=EXTRACTED):
    """The extracted layout of every standard cell that text defines, by cell name."""
    names = sorted(name for name in netlist.parse_netlist(text).subcircuits if name.startswith(KIT))
    replacements = {}
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; make kit-stress extracts it")
        replacements[name] = path.read_text()
    return replacements


def main():
    environment = dict(os.environ)
    folder = Path(environment["SIGNOFF_DIR"])
    text = Path(environment["SIGNOFF_NETLIST"]).read_text()

    # extracted standard cells in place of the kit's SPICE
    try:
        replacements = extracted_cells(text)
    except FileNotFoundError as error:
        fail(str(error))
    if not replacements:
        fail("the netlist holds no standard cell")
    cells = folder / "extracted_cells.spice"
    cells.write_text(netlist.replace_subcircuits(text, replacements))
    environment["SIGNOFF_NETLIST"] = str(cells)

    # the stress deck of sha_sfdr, whose correction logic registers are kit cells of the deck itself
    base = sha_sfdr.circuit(environment)
    try:
        bench_cells = extracted_cells(base)
    except FileNotFoundError as error:
        fail(str(error))
    base = netlist.replace_subcircuits(base, bench_cells)
    waves = simulate(folder, "stress", sha_sfdr.stress_deck(base))

    parsed = sha_sfdr.stress_netlist(folder, cells.read_text())
    every = stress.device_stress(waves, netlist.mos_devices(parsed, opaque=["sky130_fd_pr__*"]), time=waves["time"])
    for name in [*replacements, *bench_cells]:
        del parsed.subcircuits[name]
    own = {device.name for device in netlist.mos_devices(parsed, opaque=["sky130_fd_pr__*", f"{KIT}*"])}
    kit = [result for result in every.devices if result.name not in own and result.kind == "thin"]
    if not kit:
        fail("no thin device of a standard cell was found in the run")

    kit.sort(key=lambda result: -result.vmax)
    for result in kit[:5]:
        print(f"{result.name} {result.model.rsplit('__', 1)[-1]} {result.pair}: {result.vmax:.4f} V at {result.time * 1e9:.2f} ns")

    highest = kit[0]
    print(f"kit_vmax_v = {highest.vmax:.4f}")
    print(f"kit_worst: {highest.name} {highest.pair} at {highest.time * 1e9:.2f} ns")
    clock = [result for result in kit if result.name.startswith("xclk.")]
    if not clock:
        fail("no standard cell of the clock generator was found in the run")
    print(f"clock_vmax_v = {clock[0].vmax:.4f}")
    print(f"clock_worst: {clock[0].name} {clock[0].pair} at {clock[0].time * 1e9:.2f} ns")
    print(f"thin_vmax_v = {every.thin_vmax:.4f}")
    print(f"kit_devices_checked = {len(kit)}")


if __name__ == "__main__":
    main()
