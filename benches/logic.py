#!/usr/bin/env python3
"""Self-checking bench of rtl/dcl.sv around the real-number model, with its reset test, in Icarus.

Run by signoff as a command bench and by make logic.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adc import model  # noqa: E402

TESTBENCH = "benches/logic_tb.sv"
FIGURES = ("power_up_unknowns", "failures", "vectors", "edge_vectors", "word_vectors", "unknown_codes", "reset_unknowns")
FINISHED = "finished"
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")

# stage 1 and 2 comparator offsets, a fixed draw kept to half the redundancy
OFFSET_SIGMA_MV = 6.0
OFFSET_SEED = 2027
REDUNDANCY_MV = 32.0


def nominal_thresholds(stage):
    if stage == 3:
        return [(k - 7) * 64.0 for k in range(15)]
    return [(2 * (k - 7) + 1) * 32.0 for k in range(14)]


def write_parameters(path, sigma_mv=OFFSET_SIGMA_MV, seed=OFFSET_SEED):
    """Write an ideal converter whose FLASH1 and FLASH2 thresholds carry a fixed offset draw.

    FLASH3 and the MDACs stay ideal, so every code edge lies exactly on a 1 mV step of the input.
    Returns the largest offset in mV.
    """
    values = {"sample_delay_ns": 0.4, "sha_gain": 1.0, "sha_offset_mv": 0.0, "comparator_sigma_mv": 0.0,
              "noise_uv": 0.0}
    draw = np.random.default_rng(seed)
    largest = 0.0
    for stage in (1, 2):
        values |= {f"mdac{stage}_gain": 8.0, f"mdac{stage}_reference_mv": 512.0, f"mdac{stage}_offset_mv": 0.0,
                   f"mdac{stage}_settling": 0.0}
        offsets = draw.normal(0.0, sigma_mv, 14)
        largest = max(largest, float(np.max(np.abs(offsets))))
        for k, (threshold, offset) in enumerate(zip(nominal_thresholds(stage), offsets)):
            values[f"flash{stage}_threshold_mv[{k}]"] = threshold + float(offset)
    values |= {f"flash3_threshold_mv[{k}]": threshold for k, threshold in enumerate(nominal_thresholds(3))}

    if largest >= REDUNDANCY_MV / 2:
        raise ValueError(f"an offset of {largest:.2f} mV is not well inside the {REDUNDANCY_MV:.0f} mV redundancy")
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in values.items()))
    return largest


def compile_bench(folder, dcl=model.DCL):
    """Build the testbench around the given DCL source and return the path of its image."""
    return model.compile_testbench(folder, TESTBENCH, dcl)


def run_bench(image, parameters):
    """Run the testbench and return its output; a simulator error or a fatal stop raises."""
    done = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text.upper() or "error" in done.stderr.lower():
        raise RuntimeError(f"the logic bench stopped: {text.strip()[-800:]}")
    return text


def parse_figures(text):
    """Figures of the testbench; a missing, repeated or garbled figure, or a missing end line, raises."""
    found = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == FINISHED:
            finished = True
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if not value.isdigit():
            raise ValueError(f"unreadable figure line: {line!r}")
        if name in found:
            raise ValueError(f"{name} appears twice")
        found[name] = int(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    if not finished:
        raise ValueError("the bench stopped before its end")
    return found


def judge(figures):
    """Refuse a run that checked nothing or met an unknown code where one was expected."""
    if figures["vectors"] == 0:
        raise ValueError("the bench checked no conversion")
    if figures["word_vectors"] == 0:
        raise ValueError("the bench checked no raw comparator word")
    if figures["unknown_codes"] > 0:
        raise ValueError(f"{figures['unknown_codes']} expected codes were unknown")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parameters = folder / "parameters.txt"
        largest = write_parameters(parameters)
        image = compile_bench(folder)
        text = run_bench(image, parameters)
        (folder / "logic_tb.log").write_text(text)
        figures = judge(parse_figures(text))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    for line in text.splitlines():
        if line.startswith(("mismatch", "unknown code")):
            print(line, file=sys.stderr)
    print(f"largest_offset_mv = {largest:.3f}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
