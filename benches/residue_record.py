#!/usr/bin/env python3
"""MDAC1 residue points of mdac1_residue runs, as one table for the datasheet.

Usage: residue_record.py OUT.csv CORNER=POST_LOG [CORNER=POST_LOG ...]
"""

import csv
import re
import sys
from pathlib import Path

POINT = re.compile(r"^point vin_mv\s+(\S+) code\s+(-?\d+) residue_mv\s+(\S+) vr_mv\s+(\S+) error_mv\s+(\S+)$")


def read_points(text):
    """Input, stage code, residue, reference and error of each "point" line, in mV."""
    points = []
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise ValueError(f"unreadable residue line: {line!r}")
        vin, code, residue, reference, error = match.groups()
        points.append((float(vin), int(code), float(residue), float(reference), float(error)))
    if not points:
        raise ValueError("the log holds no residue point")
    return points


def main(arguments):
    if len(arguments) < 2:
        sys.exit(__doc__)
    rows = []
    for item in arguments[1:]:
        corner, _, path = item.partition("=")
        if not path or not Path(path).is_file():
            sys.exit(f"residue_record: no log for {item!r}")
        rows += [(corner, *point) for point in read_points(Path(path).read_text())]
    with open(arguments[0], "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vin_mv", "code", "residue_mv", "vr_mv", "error_mv"])
        writer.writerows(rows)


if __name__ == "__main__":
    main(sys.argv[1:])
