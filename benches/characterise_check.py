#!/usr/bin/env python3
"""The stage parameters measured on a whole-converter run, for comparison with the characterisation."""

import sys
from pathlib import Path

from characterise import stages_parameters

from adc import raw  # noqa: E402

FIRST = 4
SAMPLES = 64
NAMES = ["sample_delay_ns", "sha_gain", "sha_offset_mv", "mdac1_gain", "mdac1_reference_mv", "mdac1_offset_mv",
         "mdac1_settling", "mdac2_gain", "mdac2_reference_mv", "mdac2_offset_mv", "mdac2_settling"]


def converter_waves(path):
    """The converter's waves under the node names of the stages run."""
    waves = raw.read_raw(path)
    renamed = {}
    for name, values in waves.items():
        renamed[name.replace("v(xadc.", "v(")] = values
    return renamed


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: characterise_check.py CONVERTER_RAW VDD")
    parameters = stages_parameters(converter_waves(Path(sys.argv[1])), float(sys.argv[2]), FIRST, FIRST + SAMPLES)
    for name in NAMES:
        print(f"{name} = {parameters[name]:.6g}")


if __name__ == "__main__":
    main()
