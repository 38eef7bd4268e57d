#!/usr/bin/env python3
"""OTA loops from benches/loops.sp, with the MDAC1 amplifier's reference loop opened for injection.

Run by signoff as a command bench. The deck needs a copy of the ota cell whose
reference amplifier input (the gate of MRA1) is a port, so the copy is made
here from the netlist that signoff supplies.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adc.netlist import open_gate  # noqa: E402
from stimulus import SPICEINIT  # noqa: E402

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector")


def deck(environment):
    # the control section takes no parameters, so the supply is written in as a number
    template = (ROOT / "benches/loops.sp").read_text().replace("{vdd}", environment["SIGNOFF_VDD"]).splitlines()
    opened = open_gate(Path(environment["SIGNOFF_NETLIST"]).read_text(), "ota", "XMRA1", "ota_open")
    return "\n".join([template[0],
                      f".include {environment['SIGNOFF_HEADER']}",
                      f".include {environment['SIGNOFF_NETLIST']}",
                      opened, *template[1:], ""])


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "loops.sp").write_text(deck(environment))
    done = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "loops.log").write_text(output)
    if done.returncode != 0 or FAILURE.search(output):
        sys.exit(f"loops: ngspice failed, see {folder / 'loops.log'}")
    found = figures(output)
    wanted = ["gain_mdac1_db", "pm_sha_deg", "pm_mdac1_deg", "pm_mdac2_deg", "cm_pm_sha_deg", "cm_pm_mdac1_deg",
              "cm_pm_mdac2_deg", "pm_cmref_deg", "swing_v"]
    missing = [name for name in wanted if name not in found]
    if missing:
        sys.exit(f"loops: no figure for {', '.join(missing)}, see {folder / 'loops.log'}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
