#!/usr/bin/env python3
"""Input delays of the flash words at the DCL, from the converter bench's transistor waves.

Every vdd/2 crossing of a latch output is timed from the nearest CLK edge of its group
(rising for FLASH1 and FLASH3, falling for FLASH2). The latest change at the slow corner
gives the maximum input delay and the earliest at the fast corner the minimum.

    python3 flow/input_delays.py SS_COLD.raw 1.62 FF_HOT.raw 1.98
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adc import codes, raw  # noqa: E402

# the converter bench captures from its fifth rising edge, after the supply ramp has settled
FIRST_EDGE = 4
GROUPS = {
    "flash1": ([f"s1{side}{index}" for side in "pn" for index in range(1, 8)], True),
    "flash2": ([f"s2{side}{index}" for side in "pn" for index in range(1, 8)], False),
    "flash3": ([f"b{index}" for index in range(1, 16)], True),
}


def crossings(time, signal, vdd):
    """Every vdd/2 crossing of a signal, either way, in time order."""
    found = []
    for rising in (True, False):
        try:
            found.append(codes.clock_edges(time, signal, vdd, rising=rising))
        except ValueError as error:
            if "has no" not in str(error):
                raise
    return np.sort(np.concatenate(found)) if found else np.array([])


def change_delays(time, bits, edges, vdd, start):
    """Delay of every bit change after start from the nearest edge, which may come after it."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("need at least two clock edges")
    period = np.median(np.diff(edges))
    changes = np.concatenate([crossings(time, bit, vdd) for bit in bits])
    changes = changes[(changes >= start) & (changes <= edges[-1] + period / 2)]
    if not changes.size:
        raise ValueError("no bit changes after the start")
    nearest = edges[np.argmin(np.abs(changes[:, None] - edges[None, :]), axis=1)]
    delays = changes - nearest
    if np.any(np.abs(delays) > period / 4):
        raise ValueError(f"a bit changes {np.max(np.abs(delays)) * 1e9:.1f} ns from its clock edge, "
                         "more than a quarter period")
    return delays


def group_delays(waves, vdd):
    """Earliest and latest change of each group after its clock edge, in seconds."""
    if "time" not in waves or "v(clk)" not in waves:
        raise ValueError("the waves lack time or v(clk)")
    time = waves["time"]
    rising = codes.clock_edges(time, waves["v(clk)"], vdd, rising=True)
    falling = codes.clock_edges(time, waves["v(clk)"], vdd, rising=False)
    if rising.size <= FIRST_EDGE + 1:
        raise ValueError(f"the run has {rising.size} rising clock edges, too few")
    start = rising[FIRST_EDGE] - (rising[FIRST_EDGE] - rising[FIRST_EDGE - 1]) / 4

    result = {}
    for group, (names, on_rising) in GROUPS.items():
        missing = [name for name in names if f"v({name})" not in waves]
        if missing:
            raise ValueError(f"the waves lack {', '.join(missing)}")
        bits = [waves[f"v({name})"] for name in names]
        delays = change_delays(time, bits, rising if on_rising else falling, vdd, start)
        result[group] = (float(delays.min()), float(delays.max()))
    return result


def main(arguments):
    if len(arguments) != 4:
        sys.exit("usage: input_delays.py SLOW.raw SLOW_VDD FAST.raw FAST_VDD")
    try:
        slow = group_delays(raw.read_raw(arguments[0]), float(arguments[1]))
        fast = group_delays(raw.read_raw(arguments[2]), float(arguments[3]))
    except (OSError, ValueError) as error:
        sys.exit(f"input_delays: {error}")

    for group in GROUPS:
        print(f"{group}_slow_min_ns = {slow[group][0] * 1e9:.3f}")
        print(f"{group}_slow_max_ns = {slow[group][1] * 1e9:.3f}")
        print(f"{group}_fast_min_ns = {fast[group][0] * 1e9:.3f}")
        print(f"{group}_fast_max_ns = {fast[group][1] * 1e9:.3f}")

    # FLASH1 and FLASH3 share the rising edge, so the SDC takes the worse of the two
    print(f"rise_max_ns = {max(slow['flash1'][1], slow['flash3'][1]) * 1e9:.3f}")
    print(f"rise_min_ns = {min(fast['flash1'][0], fast['flash3'][0]) * 1e9:.3f}")
    print(f"fall_max_ns = {slow['flash2'][1] * 1e9:.3f}")
    print(f"fall_min_ns = {fast['flash2'][0] * 1e9:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
