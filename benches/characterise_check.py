#!/usr/bin/env python3
"""Stage parameters measured on a whole-converter run, and how well a characterisation predicts that run.

    python3 benches/characterise_check.py CONVERTER_RAW VDD [PARAMETERS]

PARAMETERS is the parameters.txt that the characterise bench writes.
"""

import sys
from pathlib import Path

import numpy as np

from characterise import (PERIOD, STAGE_BITS, CharacterisationError, crossings, differential, next_after,
                          source_input, stage_code, stages_parameters)

from adc import raw  # noqa: E402

FIRST = 4
SAMPLES = 64
FREQUENCY = 31 / 64 / PERIOD
LSB = 1.024 / 1024
NAMES = ["sample_delay_ns", "sha_gain", "sha_offset_mv", "mdac1_gain", "mdac1_reference_mv", "mdac1_offset_mv",
         "mdac1_settling", "mdac2_gain", "mdac2_reference_mv", "mdac2_offset_mv", "mdac2_settling"]


def converter_input(moments):
    return source_input(moments, FREQUENCY)


def converter_waves(path):
    """The converter's waves under the node names of the stages run."""
    return {name.replace("v(xadc.", "v("): values for name, values in raw.read_raw(path).items()}


def read_parameters(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise CharacterisationError(f"{path}: unreadable line {line!r}")
        found[fields[0]] = float(fields[1])
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise CharacterisationError(f"{path} has no {', '.join(missing)}")
    return found


def prediction_errors(waves, vdd, parameters, first=FIRST, samples=FIRST + SAMPLES):
    """Rms error, in volts, of the SHA hold value and of each residue predicted from the parameters.

    Each stage is fed what the transistors fed it, so the errors do not add up along the pipeline.
    """
    falling = crossings(waves, "v(clk)", vdd, False)
    ph1e = crossings(waves, "v(ph1e)", vdd, False)
    ph2e = crossings(waves, "v(ph2e)", vdd, False)
    sampled = falling[first:samples]
    held_at = next_after(ph2e, sampled)
    amplified_at = next_after(ph1e, held_at)
    second_at = next_after(ph2e, amplified_at)
    held = differential(waves, "shp", "shn", held_at)

    errors = {}
    for name, delay in (("sha", parameters["sample_delay_ns"] * 1e-9), ("sha_at_edge", 0.0)):
        predicted = parameters["sha_gain"] * converter_input(sampled + delay) + parameters["sha_offset_mv"] * 1e-3
        errors[name] = held - predicted

    stages = {"mdac1": (held, held_at, "r1p", "r1n", amplified_at, STAGE_BITS[1]),
              "mdac2": (differential(waves, "r1p", "r1n", amplified_at), amplified_at, "r2p", "r2n", second_at, STAGE_BITS[2])}
    for name, (stage_input, sampled_at, plus, minus, end, bits) in stages.items():
        code = stage_code(waves, bits, (sampled_at + end) / 2, vdd)
        ideal = (parameters[f"{name}_gain"] * stage_input - parameters[f"{name}_reference_mv"] * 1e-3 * code
                 + parameters[f"{name}_offset_mv"] * 1e-3)
        errors[name] = differential(waves, plus, minus, end) - (1 - parameters[f"{name}_settling"]) * ideal
    return {name: float(np.sqrt(np.mean(error ** 2))) for name, error in errors.items()}


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.strip().splitlines()[2].strip())
    waves = converter_waves(Path(sys.argv[1]))
    vdd = float(sys.argv[2])
    measured = stages_parameters(waves, vdd, FIRST, FIRST + SAMPLES, converter_input)
    for name in NAMES:
        print(f"{name} = {measured[name]:.6g}")
    if len(sys.argv) == 4:
        errors = prediction_errors(waves, vdd, read_parameters(sys.argv[3]))
        # stage outputs referred to the converter input through the ideal gains
        referred = {"sha": 1, "sha_at_edge": 1, "mdac1": 8, "mdac2": 64}
        for name, error in errors.items():
            print(f"{name}_error_mv = {error * 1e3:.4f}")
            print(f"{name}_error_lsb = {error / referred[name] / LSB:.4f}")


if __name__ == "__main__":
    main()
