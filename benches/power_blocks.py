#!/usr/bin/env python3
"""Power of each block of the converter, from a short whole-converter run with one supply meter a block.

Run by make records; no row uses it.
"""

import os
from pathlib import Path

import numpy as np

from converter import power
from stimulus import IBIAS, PERIOD, REGISTER, REGISTER_CLOCK, ROOT, kit_cells, registers, simulate, sine, sources

from adc import codes  # noqa: E402

RAMP = 0.5e-6
FIRST_EDGE = 0.6e-6
START_CYCLES = 4
CYCLES = 8
AMPLITUDE = 0.25
BLOCKS = ["clockgen", "sha", "stage1", "stage2", "flash3"]
STAGE_BITS = [f"s{stage}{side}{index}" for stage in (1, 2) for side in "pn" for index in range(1, 8)]
FLASH_BITS = [f"b{index}" for index in range(1, 16)]
METER = 1e-3


def deck(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    stop = FIRST_EDGE + (START_CYCLES + CYCLES) * PERIOD
    stage1 = " ".join(STAGE_BITS[:14])
    stage2 = " ".join(STAGE_BITS[14:])
    meters = "\n".join(f"rmeter_{block} vdd vdd_{block} {METER}" for block in BLOCKS)
    saves = " ".join(["v(clk)", "v(vdd)"] + [f"v(vdd_{block})" for block in BLOCKS]
                     + [f"i({source})" for source in ("vsupply", "vrefp", "vrefn", "vcm", "vcmi")])
    return f"""* power by block at {environment['SIGNOFF_CORNER']}
.include {environment['SIGNOFF_HEADER']}
.include {environment['SIGNOFF_NETLIST']}
.include {ROOT}/spice/sha.spice
.include {ROOT}/spice/stage.spice
.include {ROOT}/spice/subadc.spice
.include {ROOT}/spice/flash.spice
{sources(vdd, RAMP, FIRST_EDGE, 3)}
{sine(AMPLITUDE, 31 / 64 / PERIOD)}

* one supply meter a block
* Zero-volt sources as meters made each cycle about three times slower, so each block is fed
* through a 1 mohm resistor and its current read from the drop.
{meters}

xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ck1 ck2 vdd_clockgen 0 clockgen
xsha inp inn shp shn cm cmi ibias1 ph1 ph1b ph1e ph1eb ph2 ph2b rst vdd_sha 0 sha
xs1 shp shn r1p r1n refp refn cm cmi ibias2 ck2 {stage1}
+ ph2 ph2b ph2e ph2eb ph1 ph1b rst vdd_stage1 0 stage1
xs2 r1p r1n r2p r2n refp refn cm cmi ibias3 ck1 {stage2}
+ ph1 ph1b ph1e ph1eb ph2 ph2b rst vdd_stage2 0 stage2
xf3 r2p r2n refp refn ck2 {' '.join(FLASH_BITS)} vdd_flash3 0 flash

* correction logic registers as the flash load
{kit_cells([REGISTER, REGISTER_CLOCK])}
{registers(STAGE_BITS[:14] + FLASH_BITS, "falling")}
{registers(STAGE_BITS[14:], "rising")}

.options reltol=1e-3 vntol=1e-4 klu
.tran 4n {stop:.6g} uic
.save {saves}
.control
set num_threads=1
run
write power.raw
.endc
.end
"""


def window_mean(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError(f"no samples between {start} and {stop}")
    return np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0])


def block_power(waves, block, start, stop):
    """Power into a block through its meter resistor."""
    supply, fed = waves["v(vdd)"], waves[f"v(vdd_{block})"]
    return window_mean(waves["time"], fed * (supply - fed) / METER, start, stop)


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    waves = simulate(folder, "power", deck(environment))
    rising = codes.clock_edges(waves["time"], waves["v(clk)"], vdd, rising=True)
    start, stop = rising[START_CYCLES], rising[START_CYCLES + CYCLES - 1]

    for block in BLOCKS:
        print(f"power_{block}_mw = {block_power(waves, block, start, stop) * 1e3:.3f}")
    # the supply's current flows into the circuit as negative
    total = power(waves, vdd, start, stop)
    supply = vdd * -window_mean(waves["time"], waves["i(vsupply)"], start, stop)
    print(f"power_references_mw = {(total - supply) * 1e3:.3f}")
    print(f"power_bias_inputs_mw = {3 * IBIAS * vdd * 1e3:.3f}")
    print(f"power_total_mw = {total * 1e3:.3f}")


if __name__ == "__main__":
    main()
