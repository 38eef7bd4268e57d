from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class TripPoint:
    voltage: float
    low: float
    high: float

    @property
    def resolution(self):
        return self.high - self.low


def _pairs(points):
    points = list(points)
    if not points:
        raise ValueError("no decisions")
    try:
        voltages = np.array([float(v) for v, _ in points])
        bits = np.array([int(b) for _, b in points])
    except (TypeError, ValueError) as error:
        raise ValueError(f"decisions must be (voltage, bit) pairs: {error}") from None
    if not np.all(np.isfinite(voltages)):
        raise ValueError("an input voltage is not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    return voltages, bits


def trip_point(points):
    """Input where the decision goes from 0 to 1, midway between the last 0 and the first 1.

    The decisions, ordered by input, must change exactly once and upwards.
    """
    voltages, bits = _pairs(points)
    order = np.lexsort((bits, voltages))
    voltages, bits = voltages[order], bits[order]
    if np.all(bits == bits[0]):
        raise ValueError(f"every decision is {bits[0]}, so there is no crossing")

    changes = np.flatnonzero(np.diff(bits))
    same_input = voltages[changes] == voltages[changes + 1]
    if changes.size != 1 or np.any(same_input):
        raise ValueError(f"decisions change {changes.size} times along the input, "
                         "so they give no single crossing")
    step = changes[0]
    if bits[step] != 0:
        raise ValueError("decisions fall from 1 to 0 as the input rises")
    low, high = voltages[step], voltages[step + 1]
    return TripPoint((low + high) / 2, float(low), float(high))


def trip_from_search(steps):
    """Trip point from a bisection record of (input, decision) steps, in the order tried.

    Every step must lie inside the bracket that the earlier decisions leave.
    """
    voltages, bits = _pairs(steps)
    low, high = -np.inf, np.inf
    for number, (voltage, bit) in enumerate(zip(voltages, bits)):
        if not low < voltage < high:
            raise ValueError(f"step {number} at {voltage} V lies outside the bracket "
                             f"{low} to {high} V left by the earlier decisions")
        if bit:
            high = voltage
        else:
            low = voltage
    if not (np.isfinite(low) and np.isfinite(high)):
        raise ValueError("the search never saw both decisions, so the bracket is open")
    return TripPoint((low + high) / 2, float(low), float(high))
