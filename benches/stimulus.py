"""Bench sources shared by the command benches, and one ngspice run."""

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


def simulate(folder, name, text):
    """Run one deck in folder and read its raw file, exiting on any ngspice failure."""
    folder = Path(folder)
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
