"""Compile and run the real-number model with the correction logic in Icarus."""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/parameters.sv", "model/sha.sv", "model/mdac.sv", "model/subadc.sv", "model/adc_model.sv"]
DCL = ROOT / "rtl/dcl.sv"
CODE_LINE = re.compile(r"^code (\d+) (\S+)$")
# fixed draws of the comparator offsets, the MIM units and the noise
SEEDS = {"flash1_seed": 11, "flash2_seed": 12, "flash3_seed": 13, "mdac1_seed": 21, "mdac2_seed": 22, "noise_seed": 31}


def compile_testbench(folder, testbench, dcl=DCL):
    """Build a testbench around the model and a DCL source in folder and return the path of its image."""
    image = Path(folder) / f"{Path(testbench).stem}.vvp"
    sources = [str(ROOT / name) for name in MODEL_SOURCES] + [str(dcl), str(ROOT / testbench)]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-800:]}")
    return image


def compile_model(folder):
    """Build the model testbench in folder and return the path of its image."""
    return compile_testbench(folder, "benches/model_tb.sv")


def parse_codes(text):
    """Codes by clock edge from the testbench's "code EDGE VALUE" lines; an unknown or repeated code fails."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("code"):
            continue
        match = CODE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable code line: {line!r}")
        edge, value = int(match.group(1)), match.group(2)
        if not value.isdigit() or int(value) > 1023:
            raise ValueError(f"edge {edge} gave the code {value!r}")
        if edge in found:
            raise ValueError(f"edge {edge} appears twice")
        found[edge] = int(value)
    if not found:
        raise ValueError("the model printed no code")
    return found


def run_model(image, cycles, source, parameters=None, noise=False, mismatch=False, seeds=None, **stimulus):
    """Run the model for cycles clock periods and return its codes by clock edge.

    source is "sine" (amplitude_mv, frequency_hz) or "ramp" (from_mv, to_mv); parameters is the file
    written by the characterisation, or None for an ideal converter.
    """
    arguments = ["vvp", "-n", str(image), f"+cycles={int(cycles)}", f"+source={source}"]
    arguments += [f"+{name}={value:.12g}" for name, value in stimulus.items()]
    if parameters is not None:
        if not Path(parameters).is_file():
            raise FileNotFoundError(f"no parameter file {parameters}")
        arguments.append(f"+parameters={parameters}")
    arguments += [f"+noise={int(noise)}", f"+mismatch={int(mismatch)}"]
    arguments += [f"+{name}={int(seed)}" for name, seed in (seeds or {}).items()]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout.upper() or "error" in done.stderr.lower():
        raise RuntimeError(f"the model run failed: {(done.stdout + done.stderr).strip()[-800:]}")
    return parse_codes(done.stdout)


def rms_difference(first, second):
    """RMS difference in LSB of two code records of equal length."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size == 0:
        raise ValueError(f"records of shapes {first.shape} and {second.shape} cannot be compared")
    return float(np.sqrt(np.mean((first - second) ** 2)))
