#!/usr/bin/env python3
"""Whole converter on transistors: 64 coherent conversions after a supply ramp.

Run by signoff as a command bench. The deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, the codes come from rtl/dcl.sv in Icarus, fed with the latch
outputs sampled at the converter clock edges less the register setup time.
The blocks are then characterised at the same corner, and the model converts
the same input so that its codes can be compared with these.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from characterise import parameter_file, print_parameters
from stimulus import (PERIOD, REGISTER_CLOCK, REGISTER_INPUT_CELLS, ROOT, VCM, VCMI, VREFN, VREFP, kit_cells,
                      register_inputs, simulate, sine, sources)

from adc import codes, liberty, model, spectrum  # noqa: E402

RAMP = 0.5e-6
FIRST_EDGE = 0.6e-6
# the converter settles 2 to 2.5 cycles after the ramp, and the start-up check spans the whole run
START_CYCLES = 4
SAMPLES = 64
CYCLES = 31
LATENCY = 3
AMPLITUDE = 0.25
STAGE_BITS = [f"s{stage}{side}{index}" for stage in (1, 2) for side in "pn" for index in range(1, 8)]
FLASH_BITS = [f"b{index}" for index in range(1, 16)]
OTA_OUTPUTS = {"sha": ("shp", "shn", False), "mdac1": ("r1p", "r1n", True), "mdac2": ("r2p", "r2n", False)}
# the front end is simulated from its extracted layout, which is flat: XBP/TOP is the net xbp_top
BOOST_CAPS = ["xadc.xsha.xfe.xbp", "xadc.xsha.xfe.xbn"]
PRECHARGE_MARGIN = 1e-9
LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v60", "ff": "ff_100C_1v95"}
OPTIONS = ".options reltol=1e-3 vntol=1e-4 klu"
STEP = "4n"


def deck(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    stop = FIRST_EDGE + (START_CYCLES + SAMPLES + LATENCY) * PERIOD + 20e-9
    frequency = CYCLES / SAMPLES / PERIOD
    ports = " ".join(STAGE_BITS + FLASH_BITS)
    saves = [f"v({name})" for name in STAGE_BITS + FLASH_BITS + ["clk"]]
    saves += [f"v(xadc.{node})" for pair in OTA_OUTPUTS.values() for node in pair[:2]]
    saves += [f"v(xadc.{node})" for node in ("ph1", "ph2", "ph1e", "ph2e", "ck1", "ck2")]
    saves += [f"v({cap}_{plate})" for cap in BOOST_CAPS for plate in ("top", "bot")]
    saves += [f"i({source})" for source in ("vsupply", "vrefp", "vrefn", "vcm", "vcmi")]
    return f"""* converter at {environment['SIGNOFF_CORNER']}
.include {environment['SIGNOFF_HEADER']}
.include {environment['SIGNOFF_NETLIST']}
.include {ROOT}/spice/adc.spice
{sources(vdd, RAMP, FIRST_EDGE, 3)}
{sine(AMPLITUDE, frequency)}
xadc inp inn clk refp refn cm cmi ibias1 ibias2 ibias3 rst {ports} vdd 0 adc

* d and clock pins of the correction logic registers: FLASH1 and FLASH3 on the falling edge, FLASH2 on the rising edge
{kit_cells([REGISTER_CLOCK])}
{REGISTER_INPUT_CELLS}
{register_inputs(STAGE_BITS[:14] + FLASH_BITS, "falling")}
{register_inputs(STAGE_BITS[14:], "rising")}

{OPTIONS}
.tran {STEP} {stop:.6g} uic
.save {' '.join(saves)}
.control
set num_threads=1
run
rusage all
write converter.raw
.endc
.end
"""


def fail(message):
    print(f"converter: {message}", file=sys.stderr)
    sys.exit(1)


def run(environment, folder):
    started = os.times()
    begun = time.time()
    waves = simulate(folder, "converter", deck(environment))
    finished = os.times()
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system
    return waves, time.time() - begun, cpu


def setup_times(process):
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    library = folder / f"sky130_fd_sc_hd__{LIBERTY[process]}.lib"
    return (liberty.setup_time(library, "sky130_fd_sc_hd__dfrtp_1", edge="rising"),
            liberty.setup_time(library, "sky130_fd_sc_hd__dfrtn_1", edge="falling"))


def replay(rising, falling, waves, vdd, setup_rise, setup_fall, folder):
    """Sample the latch outputs at each DCL edge less setup, and run the DCL on them."""
    clock_time = waves["time"]
    stage1 = codes.sample_bits(clock_time, [waves[f"v({name})"] for name in STAGE_BITS[:14]], falling, setup_fall * 1e-9, vdd)
    stage3 = codes.sample_bits(clock_time, [waves[f"v({name})"] for name in FLASH_BITS], falling, setup_fall * 1e-9, vdd)
    stage2 = codes.sample_bits(clock_time, [waves[f"v({name})"] for name in STAGE_BITS[14:]], rising, setup_rise * 1e-9, vdd)

    def word(bits):
        return int("".join(str(bit) for bit in bits), 2)

    events = [(edge, "R", f"{word(bits):x} 0") for edge, bits in zip(rising, stage2)]
    events += [(edge, "F", f"{word(b1):x} {word(b3[::-1]):x}") for edge, b1, b3 in zip(falling, stage1, stage3)]
    lines = [f"{kind} {payload}" for _, kind, payload in sorted(events)]
    vectors = folder / "vectors.txt"
    vectors.write_text("\n".join(lines) + "\n")
    binary = folder / "dcl_replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/dcl.sv"), str(ROOT / "benches/dcl_replay.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}"], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout.upper():
        fail(f"the DCL replay failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    found = {}
    for line in done.stdout.splitlines():
        parts = line.split()
        if parts and parts[0] == "code":
            if len(parts) != 3 or not parts[2].isdigit():
                fail(f"the DCL gave an unknown code: {line}")
            found[int(parts[1])] = int(parts[2])
    return found


def startup(waves, rising, falling, vdd):
    """Cycles from the end of the ramp until every OTA and boost cap has settled."""
    clock_time = waves["time"]
    settled = []
    for name, (plus, minus, active_in_ph1) in OTA_OUTPUTS.items():
        ends = falling if active_in_ph1 else rising[1:]
        ends = np.asarray(ends) - 2e-9
        common = (np.interp(ends, clock_time, waves[f"v(xadc.{plus})"]) + np.interp(ends, clock_time, waves[f"v(xadc.{minus})"])) / 2
        good = np.abs(common - VCM) <= 0.010
        settled.append(first_settled(good, ends))

    # each boost cap just before PH1 ends its precharge, where its charge no longer depends on the input
    ends = codes.clock_edges(clock_time, waves["v(xadc.ph1)"], vdd, rising=True) - PRECHARGE_MARGIN
    if ends.size < SAMPLES:
        raise ValueError(f"the run holds {ends.size} precharge phases, fewer than {SAMPLES}")
    for cap in BOOST_CAPS:
        charge = np.interp(ends, clock_time, waves[f"v({cap}_top)"]) - np.interp(ends, clock_time, waves[f"v({cap}_bot)"])
        if not np.all(np.isfinite(charge)):
            raise ValueError(f"boost cap {cap} has a non-finite charge")
        final = np.median(charge[-SAMPLES:])
        good = np.abs(charge - final) <= 0.01 * abs(final)
        settled.append(first_settled(good, ends))
    if any(value is None for value in settled):
        return float(START_CYCLES + SAMPLES + LATENCY)
    return (max(settled) - RAMP) / PERIOD


def first_settled(good, ends):
    """The time after which every later check is good, or None."""
    bad = np.flatnonzero(~good)
    if bad.size == 0:
        return ends[0]
    if bad[-1] == len(good) - 1:
        return None
    return ends[bad[-1] + 1]


def edge_order(waves, vdd, first, last):
    """Smallest margins of the clock phases and flash words over the converted cycles, in ns."""
    clock_time = waves["time"]
    edges = {}
    for name in ("ph1", "ph2", "ph1e", "ph2e", "ck1", "ck2"):
        for rising in (True, False):
            found = codes.clock_edges(clock_time, waves[f"v(xadc.{name})"], vdd, rising=rising)
            edges[name, rising] = found[(found > first) & (found < last)]

    def after(late, early):
        return min(np.min(late[late > time] - time) for time in early if np.any(late > time)) * 1e9

    margins = {
        "nonoverlap_ns": min(after(edges["ph2e", True], edges["ph1", False]), after(edges["ph1e", True], edges["ph2", False])),
        "ck2_after_ph2e_ns": after(edges["ck2", True], edges["ph2e", False]),
        "ck1_after_ph1e_ns": after(edges["ck1", True], edges["ph1e", False]),
    }

    # the last FLASH1 bit to settle against the start of the MDAC1 amplify phase
    bits = [waves[f"v({name})"] for name in STAGE_BITS[:14]]
    margins["flash1_before_amplify_ns"] = codes.settled_before(clock_time, bits, edges["ph2e", False],
                                                                edges["ph1", True], vdd) * 1e9
    return margins


def power(waves, vdd, start, stop):
    clock_time = waves["time"]
    window = (clock_time >= start) & (clock_time <= stop)
    levels = {"vsupply": vdd, "vrefp": VREFP, "vrefn": VREFN, "vcm": VCM, "vcmi": VCMI}
    total = 0.0
    for source, level in levels.items():
        current = waves[f"i({source})"]
        total += level * -np.trapezoid(current[window], clock_time[window]) / (clock_time[window][-1] - clock_time[window][0])
    return total


def model_codes(environment, folder, wanted):
    """The model's codes for the same input and edges, with its parameters from this corner."""
    parameters, path = parameter_file(environment, folder)
    image = model.compile_model(folder)
    # transient simulation is noiseless and the schematic has no mismatch, so neither is drawn here
    found = model.run_model(image, max(wanted) + 1, "sine", path, noise=False, mismatch=False,
                            amplitude_mv=2 * AMPLITUDE * 1e3, frequency_hz=CYCLES / SAMPLES / PERIOD,
                            first_edge_ns=FIRST_EDGE * 1e9)
    if any(index not in found for index in wanted):
        fail("the model gave too few codes")
    return parameters, np.array([found[index] for index in wanted])


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    started = os.times()
    waves, wall, cpu = run(environment, folder)

    rising = codes.clock_edges(waves["time"], waves["v(clk)"], vdd, rising=True)
    falling = codes.clock_edges(waves["time"], waves["v(clk)"], vdd, rising=False)
    setup_rise, setup_fall = setup_times(environment["SIGNOFF_PROCESS"])
    found = replay(rising, falling, waves, vdd, setup_rise, setup_fall, folder)

    wanted = [START_CYCLES + LATENCY + index for index in range(SAMPLES)]
    if any(index not in found for index in wanted):
        fail("the DCL gave too few codes")
    record = np.array([found[index] for index in wanted])
    np.savetxt(folder / "codes.txt", record, fmt="%d")
    result = spectrum.coherent_spectrum(record, SAMPLES, CYCLES)

    print(f"codes: {' '.join(str(code) for code in record)}")
    print(f"sndr_db = {result.sndr:.3f}")
    print(f"sfdr_db = {result.sfdr:.3f}")
    print(f"enob_bits = {result.enob:.3f}")
    print(f"startup_cycles = {startup(waves, rising, falling, vdd):.1f}")
    print(f"power_mw = {power(waves, vdd, rising[START_CYCLES], rising[START_CYCLES + SAMPLES]) * 1e3:.3f}")
    for name, value in edge_order(waves, vdd, rising[START_CYCLES], rising[START_CYCLES + SAMPLES]).items():
        print(f"{name} = {value:.3f}")
    print(f"setup_rise_ns = {setup_rise:.3f}")
    print(f"setup_fall_ns = {setup_fall:.3f}")
    del waves

    parameters, predicted = model_codes(environment, folder, wanted)
    np.savetxt(folder / "model_codes.txt", predicted, fmt="%d")
    print_parameters(parameters)
    print(f"model codes: {' '.join(str(code) for code in predicted)}")
    print(f"model_rms_lsb = {model.rms_difference(predicted, record):.3f}")

    finished = os.times()
    total = finished.children_user + finished.children_system - started.children_user - started.children_system
    print(f"transistor_cpu_minutes = {cpu / 60:.2f}")
    print(f"cpu_minutes = {total / 60:.2f}")
    print(f"wall_minutes = {wall / 60:.2f}")


if __name__ == "__main__":
    main()
