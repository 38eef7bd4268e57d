#!/usr/bin/env python3
"""Parameters of the real-number model, from short decks at the bench's own corner."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from loops import deck as loops_deck
from stimulus import PERIOD, ROOT, VCM, kit_cells, simulate, sine, sources

from adc import codes  # noqa: E402

RAMP = 0.5e-6
FIRST_EDGE = 0.6e-6
OPTIONS = ".options reltol=1e-3 vntol=1e-4 klu"
STEP = "4n"

# The converter's amplitude at a frequency whose five conversions spread over the whole range
# and over both slopes, which fixes each stage's gain and reference better than its own 4.84 MHz.
AMPLITUDE = 0.25
FREQUENCY = 4.44e6
# the first two conversions fall in the start-up, which ends 2 to 3 cycles after the supply ramp
WARM_UP = 2
CONVERSIONS = 5
# readings before the end of each amplify phase that give its settling
TAIL = 5e-9
TAIL_FROM = 25e-9

STAGE_BITS = {stage: [f"s{stage}{side}{index}" for side in "pn" for index in range(1, 8)] for stage in (1, 2)}
# FLASH3 as its input caps on stage 2 and its ladder on the references
FLASH3_LOAD = f"""* FLASH3 input load on stage 2, and its ladder on the references
xloadp r2p 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xloadn r2n 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xladder3 refp refn {' '.join(f"f3t{tap}" for tap in range(1, 32))} 0 ladder"""

PARAMETERS = (["sample_delay_ns", "sha_gain", "sha_offset_mv"]
              + [f"mdac{stage}_{name}" for stage in (1, 2) for name in ("gain", "reference_mv", "offset_mv", "settling")]
              + [f"flash1_threshold_mv[{index}]" for index in range(14)]
              + [f"flash2_threshold_mv[{index}]" for index in range(14)]
              + [f"flash3_threshold_mv[{index}]" for index in range(15)]
              + ["comparator_sigma_mv", "noise_uv", "noise_sha_uv", "noise_mdac1_uv"])


class CharacterisationError(RuntimeError):
    pass


# CPU seconds of each deck of the last characterisation
DECK_CPU = {}


def run_deck(folder, name, text):
    started = os.times()
    waves = simulate(folder, name, text)
    finished = os.times()
    DECK_CPU[name] = finished.children_user + finished.children_system - started.children_user - started.children_system
    return waves


def stages_deck(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    stop = FIRST_EDGE + (WARM_UP + CONVERSIONS + 1) * PERIOD + 2e-9
    saves = ["v(clk)", "v(ph1e)", "v(ph2e)", "v(shp)", "v(shn)", "v(r1p)", "v(r1n)", "v(r2p)", "v(r2n)"]
    saves += [f"v({bit})" for stage in (1, 2) for bit in STAGE_BITS[stage]]
    return f"""* sha and both stages at {environment['SIGNOFF_CORNER']}
.include {environment['SIGNOFF_HEADER']}
.include {environment['SIGNOFF_NETLIST']}
.include {ROOT}/spice/sha.spice
.include {ROOT}/spice/stage.spice
.include {ROOT}/spice/subadc.spice
{sources(vdd, RAMP, FIRST_EDGE, 3)}
{sine(AMPLITUDE, FREQUENCY)}
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ck1 ck2 vdd 0 clockgen

xsha inp inn shp shn cm cmi ibias1 ph1 ph1b ph1e ph1eb ph2 ph2b rst vdd 0 sha
xs1 shp shn r1p r1n refp refn cm cmi ibias2 ck2 {' '.join(STAGE_BITS[1])}
+ ph2 ph2b ph2e ph2eb ph1 ph1b rst vdd 0 stage1
xs2 r1p r1n r2p r2n refp refn cm cmi ibias3 ck1 {' '.join(STAGE_BITS[2])}
+ ph1 ph1b ph1e ph1eb ph2 ph2b rst vdd 0 stage2

{FLASH3_LOAD}

* the correction logic registers load only the flash outputs, so they are left out
{OPTIONS}
.tran {STEP} {stop:.6g} uic
.save {' '.join(saves)}
.control
set num_threads=1
run
write stages.raw
.endc
.end
"""


# FLASH3 tap pairs, B1 to B15, and the sub-ADC tap pairs, N7 to N1 then P1 to P7
FLASH3_TAPS = [(2 * k, 32 - 2 * k) for k in range(1, 16)]
SUBADC_TAPS = [(17 - 2 * i, 15 + 2 * i) for i in range(7, 0, -1)] + [(15 + 2 * i, 17 - 2 * i) for i in range(1, 8)]
TAP_STEP = 0.512 / 32
SEARCH_WINDOW = 0.006
SEARCH_STEPS = 7
SIGMA_COMPARATORS = 16
SIGMA_WINDOW = 0.024
SIGMA_STEPS = 6


def comparator_deck(environment, name, taps, window, steps, mismatch):
    """Every comparator with its own input, all searched at once by successive approximation.

    Each comparator sees the SHA output with the MDAC1 sampling caps as its source, as the
    existing threshold bench does, and its output drives an inverter as its next stage.
    """
    vdd = float(environment["SIGNOFF_VDD"])
    count = len(taps)
    ideal = [(high - low) * TAP_STEP for high, low in taps]
    lines = []
    for index, (high, low) in enumerate(taps, start=1):
        lines += [f"vinp{index} sinp{index} 0 dc {VCM + ideal[index - 1] / 2:.6f}",
                  f"vinn{index} sinn{index} 0 dc {VCM - ideal[index - 1] / 2:.6f}",
                  f"rinp{index} sinp{index} inp{index} 100",
                  f"rinn{index} sinn{index} inn{index} 100",
                  f"xcinp{index} inp{index} 0 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1",
                  f"xcinn{index} inn{index} 0 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1",
                  f"xc{index} inp{index} inn{index} t{high} t{low} clk out{index} outb{index} vdd 0 comparator",
                  f"xload{index} out{index} 0 0 vdd vdd load{index} sky130_fd_sc_hd__inv_2"]
    taps_saved = sorted({tap for pair in taps + SUBADC_TAPS for tap in pair})
    saves = ["v(vdd)"] + [f"v(out{index})" for index in range(1, count + 1)] + [f"v(t{tap})" for tap in taps_saved]
    switch = 1 if mismatch else 0
    return f"""* comparator trip points at {environment['SIGNOFF_CORNER']}
.include {environment['SIGNOFF_HEADER']}
.include {environment['SIGNOFF_NETLIST']}
{kit_cells(["sky130_fd_sc_hd__inv_2"])}

* The kit's mismatch is set here for this deck alone, after the header, and the header's fixed
* seed gives every separate comparator instance its own draw.
.param MC_MM_SWITCH={switch}

vdd vdd 0 {vdd}
vrefp refp_source 0 1.156
vrefn refn_source 0 0.644
rrefp refp_source refp 5
rrefn refn_source refn 5
xladder refp refn {' '.join(f"t{tap}" for tap in range(1, 32))} 0 ladder

vclk sclk 0 pulse(0 {vdd} 0.5n 200p 200p 2.1n 5n)
rclk sclk clk 50

{chr(10).join(lines)}

.save {' '.join(saves)}
.control
* successive approximation of every trip point at once
let ideal = vector({count})
let low = vector({count})
let high = vector({count})
{chr(10).join(f"let ideal[{index}] = {value:.6f}" for index, value in enumerate(ideal))}
let low = ideal - {window}
let high = ideal + {window}
let half = {vdd / 2}
let step = 0
while step < {steps}
  let mid = (low + high) / 2
  let k = 0
  while k < {count}
    let plus = {VCM} + mid[k] / 2
    let minus = {VCM} - mid[k] / 2
    let k = k + 1
    set number = "$&k"
    alter vinp$number dc = $&plus
    alter vinn$number dc = $&minus
  end
  tran 100p 2.5n
  let last = length(time) - 1
  let k = 0
  while k < {count}
    let k = k + 1
    set number = "$&k"
    if v(out$number)[last] > half
      let high[k - 1] = mid[k - 1]
    else
      let low[k - 1] = mid[k - 1]
    end
  end
  let step = step + 1
end
let trip = (low + high) / 2
let k = 0
while k < {count}
  let value = trip[k]
  echo "trip $&k $&value"
  let k = k + 1
end

* tap voltages at the last decision
{chr(10).join(f'let value = v(t{tap})[last]{chr(10)}echo "tap {tap} $&value"' for tap in taps_saved)}
write {name}.raw v(vdd)
.endc
.end
"""


def crossings(waves, name, vdd, rising):
    try:
        return codes.clock_edges(waves["time"], waves[name], vdd, rising=rising)
    except (KeyError, ValueError) as error:
        raise CharacterisationError(f"no {'rising' if rising else 'falling'} edge of {name}: {error}") from None


def differential(waves, plus, minus, moments):
    time_axis = waves["time"]
    moments = np.asarray(moments, dtype=float)
    if np.any(moments < time_axis[0]) or np.any(moments > time_axis[-1]):
        raise CharacterisationError(f"v({plus}, {minus}) is read outside the run")
    return np.interp(moments, time_axis, waves[f"v({plus})"]) - np.interp(moments, time_axis, waves[f"v({minus})"])


def next_after(edges, moments):
    """The first edge after each moment."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for moment in np.atleast_1d(moments):
        later = edges[edges > moment]
        if later.size == 0:
            raise CharacterisationError(f"no edge after {moment * 1e9:.2f} ns")
        found.append(later[0])
    return np.array(found)


def stage_code(waves, bits, moments, vdd):
    """D = (P1..P7 and N1..N7 that are high) - 7, with N_i high above its negative threshold."""
    levels = codes.sample_bits(waves["time"], [waves[f"v({bit})"] for bit in bits], moments, 0.0, vdd)
    positive, negative = levels[:, :7], levels[:, 7:]
    # a thermometer broken inside either half means a decision that was not made
    for half in (positive, negative[:, ::-1]):
        if np.any(np.diff(half, axis=1) > 0):
            raise CharacterisationError("a stage code is not a thermometer code")
    return positive.sum(axis=1) + negative.sum(axis=1) - 7


def linear_fit(columns, values, names):
    """Least squares of values on the columns, failing where the columns don't fix every term."""
    matrix = np.column_stack(columns)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(values)):
        raise CharacterisationError(f"a non-finite value in the fit of {', '.join(names)}")
    if matrix.shape[0] <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise CharacterisationError(f"the points do not fix {', '.join(names)}")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return solution


def source_input(moments, frequency=FREQUENCY):
    """Differential input of the stages run."""
    return 2 * AMPLITUDE * np.sin(2 * math.pi * frequency * np.asarray(moments, dtype=float))


def sampling_fit(edges, held, source=source_input, rounds=20):
    """Gain, delay and offset with held = gain * source(edge + delay) + offset.

    Each round solves the first-order expansion about the last delay by least squares.
    """
    edges = np.asarray(edges, dtype=float)
    ones = np.ones(edges.size)
    names = ["sha_gain", "sample_delay_ns", "sha_offset_mv"]
    delay = 0.0
    for _ in range(rounds):
        value = source(edges + delay)
        slope = (source(edges + delay + 1e-12) - source(edges + delay - 1e-12)) / 2e-12
        gain, shift, offset = linear_fit([value, slope, ones], held, names)
        if not gain > 0:
            raise CharacterisationError(f"the SHA gain fits to {gain:.4g}")
        delay += shift / gain
        if abs(delay) > 0.25 * PERIOD:
            raise CharacterisationError(f"the sampling instant fits to {delay * 1e9:.3f} ns from the edge")
        if abs(shift / gain) < 1e-16:
            return gain, delay, offset
    raise CharacterisationError("the sampling instant does not converge")


def settling_fraction(tail, final, start, least_step=0.5e-3):
    """Fraction of its step that a residue still has to settle at the end of the amplify phase.

    The OTA output starts each amplify phase from the last residue, so the fraction is taken of the
    step from that start to the final value. tail holds four readings TAIL apart from TAIL_FROM before
    the end, where the loop settles linearly and the steps stand clear of the simulator's own noise.
    The ratio of the last step to the first gives the decay a step, and the steps still to come,
    carried to the end, are the part that never arrives. Phases whose tail is not a clean decay
    (a first step under least_step, or a ratio outside 0 to 1) are passed over, and at least two must remain.
    """
    tail = np.atleast_2d(np.asarray(tail, dtype=float))
    final = np.atleast_1d(np.asarray(final, dtype=float))
    start = np.atleast_1d(np.asarray(start, dtype=float))
    if tail.shape[1] != 4 or tail.shape[0] != final.size or start.size != final.size:
        raise CharacterisationError("settling needs four tail readings, a start and an end for every phase")
    if not np.all(np.isfinite(tail)) or not np.all(np.isfinite(final)) or not np.all(np.isfinite(start)):
        raise CharacterisationError("a non-finite reading in the settling tail")
    first = tail[:, 1] - tail[:, 0]
    last = tail[:, 3] - tail[:, 2]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = last / first
    used = (np.abs(first) >= least_step) & (ratio > 0) & (ratio < 1) & (np.abs(final - start) >= least_step)
    if np.count_nonzero(used) < 2:
        raise CharacterisationError("fewer than two amplify phases settle cleanly enough to give the settling")
    decay = np.sqrt(ratio[used])
    steps_to_end = (TAIL_FROM - 3 * TAIL) / TAIL
    remaining = last[used] * decay / (1 - decay) * decay ** steps_to_end
    return float(np.mean(remaining / (final[used] + remaining - start[used])))


def stages_parameters(waves, vdd, first=WARM_UP, samples=WARM_UP + CONVERSIONS, source=source_input):
    """SHA transfer and sampling instant, and both MDAC transfers with their settling."""
    clock_rising = crossings(waves, "v(clk)", vdd, True)
    clock_falling = crossings(waves, "v(clk)", vdd, False)
    ph1e_falling = crossings(waves, "v(ph1e)", vdd, False)
    ph2e_falling = crossings(waves, "v(ph2e)", vdd, False)
    if clock_falling.size < samples:
        raise CharacterisationError(f"the run holds {clock_falling.size} sampling edges, fewer than {samples}")

    # phase ends: SHA hold, stage 1 amplify, stage 2 amplify
    sampled = clock_falling[first:samples]
    held_at = next_after(ph2e_falling, sampled)
    amplified_at = next_after(ph1e_falling, held_at)
    second_at = next_after(ph2e_falling, amplified_at)

    # The instant is taken from the CLK pin's falling edge against the source voltage, so the track
    # delay of the front end and the 25 ohm source resistance are both in it.
    held = differential(waves, "shp", "shn", held_at)
    gain, delay, offset = sampling_fit(sampled, held, source)
    parameters = {"sample_delay_ns": delay * 1e9, "sha_gain": gain, "sha_offset_mv": offset * 1e3}

    # residue = gain * input - reference * D + offset, at the end of the amplify phase
    stages = {1: (held, held_at, "r1p", "r1n", amplified_at, clock_rising),
              2: (differential(waves, "r1p", "r1n", amplified_at), amplified_at, "r2p", "r2n", second_at, clock_falling)}
    for stage, (stage_input, sampled_at, plus, minus, end, starts) in stages.items():
        residue = differential(waves, plus, minus, end)
        code = stage_code(waves, STAGE_BITS[stage], (sampled_at + end) / 2, vdd)
        names = [f"mdac{stage}_gain", f"mdac{stage}_reference_mv", f"mdac{stage}_offset_mv"]
        slope, reference, stage_offset = linear_fit([stage_input, -code, np.ones(end.size)], residue, names)

        tail = np.column_stack([differential(waves, plus, minus, end - TAIL_FROM + index * TAIL) for index in range(4)])
        begun = np.array([starts[starts < moment][-1] if np.any(starts < moment) else np.nan for moment in end])
        if np.any(~np.isfinite(begun)) or np.any(end - begun < TAIL_FROM + TAIL):
            raise CharacterisationError(f"an amplify phase of stage {stage} has no start or is too short")
        sigma = settling_fraction(tail, residue, differential(waves, plus, minus, begun))
        parameters[f"mdac{stage}_gain"] = slope / (1 - sigma)
        parameters[f"mdac{stage}_reference_mv"] = reference * 1e3 / (1 - sigma)
        parameters[f"mdac{stage}_offset_mv"] = stage_offset * 1e3 / (1 - sigma)
        parameters[f"mdac{stage}_settling"] = sigma
    return parameters


def search_results(log, count, taps):
    """Trip points (V) and tap voltages read from the echo lines of a comparator run."""
    trips, levels = {}, {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("trip", "tap"):
            try:
                key, value = int(fields[1]), float(fields[2])
            except ValueError:
                raise CharacterisationError(f"unreadable line in the comparator run: {line!r}") from None
            if not math.isfinite(value):
                raise CharacterisationError(f"non-finite value in the comparator run: {line!r}")
            (trips if fields[0] == "trip" else levels)[key] = value
    if sorted(trips) != list(range(count)):
        raise CharacterisationError(f"the comparator run gave {len(trips)} trip points, not {count}")
    missing = sorted(set(taps) - set(levels))
    if missing:
        raise CharacterisationError(f"the comparator run gave no level for taps {missing}")
    return np.array([trips[index] for index in range(count)]), levels


def inside_window(trips, ideal, window, steps):
    """A search that ends within a step of its window's edge found no trip inside the window."""
    resolution = 2 * window / 2 ** steps
    outside = np.abs(np.asarray(trips) - np.asarray(ideal)) > window - resolution
    if np.any(outside):
        raise CharacterisationError(f"{np.count_nonzero(outside)} comparators trip outside their search window")


def tap_difference(levels, pairs):
    return np.array([levels[high] - levels[low] for high, low in pairs])


def flash_thresholds(trips, levels):
    """FLASH3 thresholds as measured, and the sub-ADC thresholds on their own taps.

    The sub-ADC comparators are the same cell as FLASH3's on a ladder of the same cell, so
    each takes the voltage of its own tap pair plus the comparator's own error, interpolated
    between the FLASH3 comparators on either side of it.
    """
    flash3 = np.asarray(trips, dtype=float)
    references = tap_difference(levels, FLASH3_TAPS)
    if np.any(np.diff(references) <= 0):
        raise CharacterisationError("the FLASH3 tap differences do not rise from B1 to B15")
    errors = flash3 - references
    subadc_references = tap_difference(levels, SUBADC_TAPS)
    subadc = subadc_references + np.interp(subadc_references, references, errors)
    return flash3, subadc


def offset_sigma(trips):
    trips = np.asarray(trips, dtype=float)
    if trips.size < 8:
        raise CharacterisationError("the mismatch run has fewer than eight comparators")
    return float(np.std(trips, ddof=1))


def comparator_run(environment, folder, name, taps, window, steps, mismatch):
    ideal = [(high - low) * TAP_STEP for high, low in taps]
    run_deck(folder, name, comparator_deck(environment, name, taps, window, steps, mismatch))
    trips, levels = search_results((Path(folder) / f"{name}.log").read_text(errors="replace"), len(taps),
                                   sorted({tap for pair in taps + SUBADC_TAPS for tap in pair}))
    inside_window(trips, ideal, window, steps)
    return trips, levels


BOLTZMANN = 1.380649e-23
NOISE_BAND = "dec 20 10k 10G"
NOISE_LOOPS = {"sha": ("shaop", "shaon", "vshap"), "mdac1": ("m1op", "m1on", "vm1p"), "mdac2": ("m2op", "m2on", "vm2p")}
MIM = "sky130_fd_pr__cap_mim_m3_1"
CAP_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+" + MIM + r"\b(.*)$", re.I)


def subcircuit(netlist, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", netlist)
    if not found:
        raise CharacterisationError(f"the netlist has no cell {name}")
    return found.group(0)


def sampling_caps(netlist, cell, top, bottom=""):
    """W and L of every MIM cap of cell from the top plate net to a net starting with bottom."""
    caps = []
    for line in re.sub(r"\n\+", " ", subcircuit(netlist, cell)).splitlines():
        match = CAP_LINE.match(line.strip())
        if not match or match.group(1).lower() != top.lower() or not match.group(2).lower().startswith(bottom.lower()):
            continue
        sizes = dict(re.findall(r"\b([wlm])\s*=\s*([0-9.eE+-]+)", match.group(3), re.I))
        sizes = {key.lower(): float(value) for key, value in sizes.items()}
        if "w" not in sizes or "l" not in sizes:
            raise CharacterisationError(f"a sampling cap of {cell} has no size: {line.strip()}")
        caps += [(sizes["w"], sizes["l"])] * int(sizes.get("m", 1))
    if not caps:
        raise CharacterisationError(f"no sampling cap found in {cell}")
    return caps


def noise_deck(environment, caps):
    """The OTA loops of the loops bench with .noise in place of its loop gains.

    The resistors that give the loops their dc point are made noiseless, since their noise belongs to
    no circuit. Copies of each sampling cap on a probe give its capacitance at the corner for kT/C.
    """
    text = loops_deck(environment)
    circuit = text[:text.index("\n.control")]
    circuit = re.sub(r"(?m)^(r\S+\s+\S+\s+\S+\s+\{tau/[^}]*\})\s*$", r"\1 noisy=0", circuit)
    probes = []
    for name, sizes in caps.items():
        probes.append(f"vprobe_{name} probe_{name} 0 dc 0 ac 1")
        probes += [f"xprobe_{name}_{index} probe_{name} 0 {MIM} W={w} L={l} m=1" for index, (w, l) in enumerate(sizes)]
    control = [".control", "ac lin 1 1meg 1meg"]
    control += [f"let value = mag(i(vprobe_{name})) / (2 * pi * 1e6){chr(10)}echo \"cap_{name} = $&value\"" for name in caps]
    for number, (name, (plus, minus, source)) in enumerate(NOISE_LOOPS.items(), start=1):
        control += [f"noise v({plus}, {minus}) {source} {NOISE_BAND}", f"setplot noise{2 * number}",
                    "let value = onoise_total", f"echo \"ota_{name} = $&value\""]
    control += ["write noise.raw", ".endc", ".end", ""]
    return "\n".join([circuit, "* sampling caps for kT/C", *probes, *control])


def noise_parameters(environment, folder):
    """Input-referred noise: kT/C of the SHA, MDAC1 and MDAC2 sampling caps and the OTA noise of each loop.

    ngspice has no periodic noise analysis, so this is an estimate: each OTA's output noise comes from
    .noise of its loop held in the phase that the next stage samples, integrated over the whole band
    since that sampling folds all of it, and the switches' noise is taken as kT/C of the sampling caps.
    """
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text(errors="replace")
    caps = {"sha": sampling_caps(netlist, "sha_frontend", "topp", "bot"),
            "mdac1": sampling_caps(netlist, "mdac1", "topp"),
            "mdac2": sampling_caps(netlist, "mdac2", "topp")}
    run_deck(folder, "noise", noise_deck(environment, caps))
    found = {}
    for line in (Path(folder) / "noise.log").read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(cap_\w+|ota_\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacterisationError(f"unreadable line in the noise run: {line!r}") from None
    wanted = [f"cap_{name}" for name in caps] + [f"ota_{name}" for name in NOISE_LOOPS]
    if any(name not in found or not found[name] > 0 for name in wanted):
        raise CharacterisationError(f"the noise run gave no value for {[name for name in wanted if name not in found]}")
    return noise_terms(found, float(environment["SIGNOFF_TEMP"]))


def noise_terms(found, temperature, stage_gain=8.0):
    """Noise parts referred to the converter input, in uV rms, from capacitances (F) and OTA noise (V rms)."""
    kelvin = temperature + 273.15

    def sampled(cap):
        # kT/C on each side of a differential pair of caps
        return 2 * BOLTZMANN * kelvin / cap

    sha = sampled(found["cap_sha"]) + found["ota_sha"] ** 2
    mdac1 = sampled(found["cap_mdac1"]) + (found["ota_mdac1"] / stage_gain) ** 2
    later = sampled(found["cap_mdac2"]) / stage_gain ** 2 + (found["ota_mdac2"] / stage_gain ** 2) ** 2
    return {"noise_uv": math.sqrt(sha + mdac1 + later) * 1e6, "noise_sha_uv": math.sqrt(sha) * 1e6,
            "noise_mdac1_uv": math.sqrt(mdac1) * 1e6}


def characterise(environment, folder):
    """Every model parameter at the corner of environment, from decks run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environment["SIGNOFF_VDD"])
    parameters = stages_parameters(run_deck(folder, "stages", stages_deck(environment)), vdd)

    # FLASH1 and FLASH2 are the same sub-ADC cell on the same references, so they share one set
    trips, levels = comparator_run(environment, folder, "thresholds", FLASH3_TAPS, SEARCH_WINDOW, SEARCH_STEPS, False)
    flash3, subadc = flash_thresholds(trips, levels)
    for index, value in enumerate(subadc):
        parameters[f"flash1_threshold_mv[{index}]"] = value * 1e3
        parameters[f"flash2_threshold_mv[{index}]"] = value * 1e3
    for index, value in enumerate(flash3):
        parameters[f"flash3_threshold_mv[{index}]"] = value * 1e3

    trips, _ = comparator_run(environment, folder, "mismatch", [(16, 16)] * SIGMA_COMPARATORS, SIGMA_WINDOW, SIGMA_STEPS, True)
    parameters["comparator_sigma_mv"] = offset_sigma(trips) * 1e3

    parameters.update(noise_parameters(environment, folder))
    missing = [name for name in PARAMETERS if name not in parameters or not math.isfinite(parameters[name])]
    if missing:
        raise CharacterisationError(f"no value for {', '.join(missing)}")
    return {name: parameters[name] for name in PARAMETERS}


def parameter_file(environment, folder):
    """Characterise with the decks in folder/characterise and write folder/parameters.txt for the model."""
    parameters = characterise(environment, Path(folder) / "characterise")
    path = Path(folder) / "parameters.txt"
    write_parameters(parameters, path)
    return parameters, path


def write_parameters(parameters, path):
    lines = []
    for name in PARAMETERS:
        value = parameters[name]
        if not math.isfinite(value):
            raise CharacterisationError(f"{name} is not a number")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def print_parameters(parameters):
    for name in PARAMETERS:
        print(f"model_{name} = {parameters[name]:.9g}")


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    started = os.times()
    try:
        parameters = characterise(environment, folder)
    except (CharacterisationError, ValueError, KeyError) as error:
        sys.exit(f"characterise: {error}")
    finished = os.times()
    write_parameters(parameters, folder / "parameters.txt")
    print_parameters(parameters)
    cpu = finished.children_user + finished.children_system - started.children_user - started.children_system
    for name, seconds in DECK_CPU.items():
        print(f"cpu_{name}_minutes = {seconds / 60:.2f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
