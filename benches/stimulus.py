"""Bench sources shared by the command benches, and one ngspice run."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adc import raw  # noqa: E402

PERIOD = 100e-9
VCM, VREFP, VREFN, VCMI = 0.9, 1.156, 0.644, 0.6
IBIAS = 40e-6
SOURCE_RESISTANCE = {"clock": 50, "input": 25, "reference": 5, "reset": 1000}
RESET_HOLD = 150e-9
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# ngspice takes about three minutes to read the converter netlist without a compatibility mode,
# so each run folder gets the settings that signoff gives its decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
REGISTER = "sky130_fd_sc_hd__dfxtp_1"
REGISTER_CLOCK = "sky130_fd_sc_hd__clkinv_1"


def sources(vdd, ramp, first_edge, biases):
    """Supply ramp, bias currents that start with it, power-on reset, references, and the clock from first_edge."""
    bias_lines = "\n".join(f"ibias{index} vdd ibias{index} pwl(0 0 {ramp} {IBIAS})" for index in range(1, biases + 1))
    reference = SOURCE_RESISTANCE["reference"]
    release = ramp + RESET_HOLD
    return f"""
* supply ramp and bias currents that start with it
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
{bias_lines}

* power-on reset, released {RESET_HOLD * 1e9:g} ns after the ramp once the CMFB reference has settled
vreset reset_source 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 2e-9} 0)
rreset reset_source rst {SOURCE_RESISTANCE['reset']}

* references through their source resistance
vrefp refp_source 0 {VREFP}
vrefn refn_source 0 {VREFN}
vcm cm_source 0 {VCM}
vcmi cmi_source 0 {VCMI}
rrefp refp_source refp {reference}
rrefn refn_source refn {reference}
rcm cm_source cm {reference}
rcmi cmi_source cmi {reference}

* clock, 200 ps edges
vclock clock_source 0 pulse(0 {vdd} {first_edge - 100e-12} 200p 200p {PERIOD / 2 - 200e-12} {PERIOD})
rclock clock_source clk {SOURCE_RESISTANCE['clock']}
"""


def sine(amplitude, frequency):
    """Differential coherent sine around VCM, amplitude per side."""
    resistance = SOURCE_RESISTANCE["input"]
    return f"""
* coherent input through its source resistance on each side
vinp inp_source 0 sin({VCM} {amplitude} {frequency} 0)
vinn inn_source 0 sin({VCM} {-amplitude} {frequency} 0)
rinp inp_source inp {resistance}
rinn inn_source inn {resistance}
"""


def kit_cells(names, library=KIT_CELLS):
    """The kit's SPICE of the named standard cells, for cells that no listed cell places."""
    lines = Path(library).read_text().splitlines()
    found = []
    for name in names:
        start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]), None)
        if start is None:
            raise ValueError(f"{library} has no cell {name}")
        end = next(index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"])
        found += lines[start:end + 1]
    return "\n".join(found)


def register_clock(edge, clock):
    """The clock net of the registers of one edge, with the inverter that the falling edge shares."""
    if edge not in ("rising", "falling"):
        raise ValueError(f"edge must be rising or falling, not {edge!r}")
    if edge == "rising":
        return [], clock
    return [f"xreg_{clock}_inverted {clock} 0 0 vdd vdd {clock}_inverted {REGISTER_CLOCK}"], f"{clock}_inverted"


def registers(bits, edge, clock="clk"):
    """The correction logic registers that the flash bits drive, clocked on one edge of CLK.

    The registers of the falling edge share one inverted clock, as in the logic's own clock tree.
    """
    lines, clock = register_clock(edge, clock)
    lines += [f"xreg_{bit} {clock} {bit} 0 0 vdd vdd q_{bit} {REGISTER}" for bit in bits]
    return "\n".join(lines)


def junctions(width):
    """Drain and source areas and perimeters of a one-finger device, in the project's own form."""
    area = round(width * 0.29, 6)
    perimeter = round(2 * (width + 0.29), 6)
    squares = round(0.29 / width, 6)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={squares:g} nrs={squares:g}"


REGISTER_INPUT = "register_input"
REGISTER_CLOCK_PIN = "register_clock_pin"
# the transmission gate is held on as while the master is transparent, so the d inverter
# always drives the master node and the d pin sees the miller charge of a loaded stage
REGISTER_INPUT_CELLS = f"""
.subckt {REGISTER_INPUT} d vgnd vpwr
x5 vpwr d stage vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 {junctions(0.42)}
x21 vgnd d stage vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}
x4 stage vgnd master vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 {junctions(0.42)}
x17 stage vpwr master vgnd sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 {junctions(0.36)}
.ends

.subckt {REGISTER_CLOCK_PIN} clk vgnd vpwr
x18 clock_inverted clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}
x19 clock_inverted clk vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 {junctions(0.64)}
.ends
"""


def register_inputs(bits, edge, clock="clk"):
    """The d and clock pin stages of the correction logic registers, as the load of the flash bits.

    The rest of each flip-flop only follows its clock and loads neither pin, so it is left out.
    The registers of the falling edge keep their shared clock inverter and their clock pins behind it.
    """
    lines, clock = register_clock(edge, clock)
    if not bits:
        raise ValueError("no register bits given")
    for bit in bits:
        lines.append(f"xreg_{bit} {bit} 0 vdd {REGISTER_INPUT}")
        lines.append(f"xreg_{bit}_clock {clock} 0 vdd {REGISTER_CLOCK_PIN}")
    return "\n".join(lines)


def simulate(folder, name, text):
    """Run one deck in folder and read its raw file, exiting on any ngspice failure."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(output):
        sys.exit(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    path = folder / f"{name}.raw"
    if not path.exists():
        sys.exit(f"{name}: ngspice wrote no {path.name}")
    return raw.read_raw(path)
