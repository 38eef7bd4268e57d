#!/usr/bin/env python3
"""Writes runs/crossings.md from one `make crossings` run: the figures of every row at every crossing."""

import csv
import subprocess
import sys
from pathlib import Path

BLOCKS = {
    "converter": "clockgen under its real loads, with the whole converter",
    "switch_ron": "bootstrap_switch",
    "loops": "ota",
    "comparator_offset": "comparator",
    "subadc_thresholds": "ladder, comparator",
    "mdac1_residue": "mdac1 with its DAC decoder, FLASH1 timing against clockgen",
    "sha_sfdr": "sha_frontend",
}


def read_values(folder):
    path = Path(folder) / "spec/values.csv"
    if not path.exists():
        raise SystemExit(f"crossings_report: {path} is missing, so the run made no figures")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) < {"row", "where", "value", "unit"}:
        raise SystemExit(f"crossings_report: {path} has no figures")
    return rows


def table(rows, corners):
    # a sampled row reads "CORNER, sigma of 40 samples" as its place
    names, values, units = [], {}, {}
    for row in rows:
        corner, _, statistic = row["where"].partition(",")
        name = f"{row['row']} ({statistic.strip()})" if statistic.strip() else row["row"]
        if name not in names:
            names.append(name)
        values[name, corner.strip()] = f"{float(row['value']):.5g}" if row["value"] else ""
        units[name] = row["unit"]
    lines = ["| Row | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name in names:
        cells = [values.get((name, corner), "not run") or "no value" for corner in corners]
        lines.append(f"| {name} | {units[name]} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    folder, corners, benches = sys.argv[1], sys.argv[2].split(","), sys.argv[3].split()
    rows = read_values(folder)
    verdicts = (Path(folder) / "spec/table.md").read_text().strip()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    listed = "\n".join(f"| `{bench}` | {BLOCKS.get(bench, '')} |" for bench in benches)
    skipped = [bench for bench in BLOCKS if bench not in benches]
    if skipped:
        listed += "\n\nNot run in this pass: " + ", ".join(f"`{bench}` ({BLOCKS[bench]})" for bench in skipped) + "."
    print(f"""# Crossings

The shortest bench of each block was run once at each crossing of the specification's ranges, outside CI,
on the schematic with the front end from its extracted layout, by `make crossings` on commit {commit}. This file is written by `benches/crossings_report.py`
from that run:

    signoff sim benches/crossings.toml {' '.join(benches)} --corner {','.join(corners)}

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 105 C | high |
| ff_hot_low | ff | 1.62 V | 105 C | low |
| ss_passives_low | ss | 1.8 V | 27 C | low |
| ff_passives_high | ff | 1.8 V | 27 C | high |

| Bench | Blocks |
|---|---|
{listed}

## Figures at each crossing

{table(rows, corners)}

## Rows against the specification's limits

The worst figure of each row over the crossings, as signoff judged it.

{verdicts}
""")


if __name__ == "__main__":
    main()
