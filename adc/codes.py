import numpy as np

STAGE_BITS = 7
FLASH_BITS = 15
BITS = 10


def _bits(word, width, what):
    word = np.asarray(word)
    if word.ndim == 0 or word.shape[-1] != width:
        raise ValueError(f"{what} must have {width} bits in its last axis, got shape {word.shape}")
    if not np.all((word == 0) | (word == 1)):
        raise ValueError(f"{what} holds a value other than 0 or 1")
    return word.astype(int)


def stage_code(p_bits, n_bits):
    """Stage code sum(P_i + N_i) - 7 of 7 P bits and 7 N bits (any leading axes)."""
    p_bits = _bits(p_bits, STAGE_BITS, "P word")
    n_bits = _bits(n_bits, STAGE_BITS, "N word")
    code = p_bits.sum(axis=-1) + n_bits.sum(axis=-1) - STAGE_BITS
    return int(code) if np.ndim(code) == 0 else code


def thermometer_ones(word):
    """Number of ones of a 15-bit thermometer word (any leading axes)."""
    ones = _bits(word, FLASH_BITS, "thermometer word").sum(axis=-1)
    return int(ones) if np.ndim(ones) == 0 else ones


def output_code(d1, d2, d3):
    """512 + 64*d1 + 8*d2 + d3 - 8, clipped to 0..1023."""
    d1, d2, d3 = (np.asarray(d) for d in (d1, d2, d3))
    for name, value, low, high in (("d1", d1, -7, 7), ("d2", d2, -7, 7), ("d3", d3, 0, 15)):
        if not np.all((value >= low) & (value <= high) & (value == np.round(value))):
            raise ValueError(f"{name} must be an integer in {low}..{high}")
    code = 2 ** (BITS - 1) + 64 * d1.astype(int) + 8 * d2.astype(int) + d3.astype(int) - 8
    code = np.clip(code, 0, 2**BITS - 1)
    return int(code) if code.ndim == 0 else code


def _half_cycles(value, what):
    half = 2 * float(value)
    if not np.isfinite(half) or half != round(half):
        raise ValueError(f"{what} must be a whole or half number of cycles, got {value}")
    return int(round(half))


def align_streams(stage1, stage2, stage3, latency2, latency3, phases=(0, 0, 0)):
    """Words of the same sample from three per-cycle streams.

    Word j of stream s is captured at (j + phases[s]) cycles. A sample's
    stage 2 word comes latency2 cycles after its stage 1 word and its
    stage 3 word latency3 cycles after it. Latencies and phases are whole
    or half cycles. Returns the aligned words of the three stages and the
    stage 1 index of each sample; samples that any stream lacks are dropped.
    """
    streams = [np.asarray(stream) for stream in (stage1, stage2, stage3)]
    if len(phases) != 3:
        raise ValueError("give one phase for each of the three streams")
    half_phase = [_half_cycles(phase, "a phase") for phase in phases]
    half_latency = [0, _half_cycles(latency2, "latency2"), _half_cycles(latency3, "latency3")]
    if half_latency[1] < 0 or half_latency[2] < 0:
        raise ValueError("latencies must not be negative")

    # index offset of each stream against stage 1
    offsets = []
    for stage in range(3):
        shift = half_phase[0] + half_latency[stage] - half_phase[stage]
        if shift % 2:
            raise ValueError(f"stage {stage + 1} words are never captured {half_latency[stage] / 2} "
                             "cycles after stage 1 words with these phases")
        offsets.append(shift // 2)

    first = max(0, *(-offset for offset in offsets))
    last = min(len(stream) - offset for stream, offset in zip(streams, offsets))
    if last <= first:
        raise ValueError("the streams hold no complete sample")
    index = np.arange(first, last)
    aligned = [stream[index + offset] for stream, offset in zip(streams, offsets)]
    return aligned[0], aligned[1], aligned[2], index


def words_to_codes(stage1, stage2, stage3):
    """Output codes from aligned words: 14-bit stage words (P then N) and 15-bit flash words."""
    stage1 = _bits(stage1, 2 * STAGE_BITS, "stage 1 word")
    stage2 = _bits(stage2, 2 * STAGE_BITS, "stage 2 word")
    d1 = stage_code(stage1[..., :STAGE_BITS], stage1[..., STAGE_BITS:])
    d2 = stage_code(stage2[..., :STAGE_BITS], stage2[..., STAGE_BITS:])
    return output_code(d1, d2, thermometer_ones(stage3))


def _check_axis(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time axis must be 1-D with at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("time axis must be finite and strictly increasing")
    return time


def sample_bits(time, signals, edges, setup, vdd):
    """Logic levels of each signal at every edge time less the setup time.

    Signals are interpolated linearly and compared with vdd/2. Returns an
    integer array of shape (edges, signals).
    """
    time = _check_axis(time)
    if isinstance(signals, dict):
        signals = list(signals.values())
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if not signals:
        raise ValueError("no signals to sample")
    for number, signal in enumerate(signals):
        if signal.shape != time.shape:
            raise ValueError(f"signal {number} does not match the time axis")
        if not np.all(np.isfinite(signal)):
            raise ValueError(f"signal {number} has a non-finite value")
    if not vdd > 0:
        raise ValueError("vdd must be positive")

    instants = np.atleast_1d(np.asarray(edges, dtype=float)) - float(setup)
    if instants.size == 0:
        raise ValueError("no edges to sample at")
    if np.any(instants < time[0]) or np.any(instants > time[-1]) or not np.all(np.isfinite(instants)):
        raise ValueError("a sampling instant lies outside the time axis")

    levels = np.column_stack([np.interp(instants, time, signal) for signal in signals])
    return (levels > vdd / 2).astype(int)


def clock_edges(time, clock, vdd, rising=True):
    """Times at which the clock crosses vdd/2 upwards (or downwards), interpolated."""
    time = _check_axis(time)
    clock = np.asarray(clock, dtype=float)
    if clock.shape != time.shape:
        raise ValueError("clock does not match the time axis")
    if not np.all(np.isfinite(clock)):
        raise ValueError("clock has a non-finite value")
    if not vdd > 0:
        raise ValueError("vdd must be positive")

    level = clock - vdd / 2
    if rising:
        crossing = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    else:
        crossing = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if crossing.size == 0:
        raise ValueError(f"clock has no {'rising' if rising else 'falling'} edge")
    fraction = level[crossing] / (level[crossing] - level[crossing + 1])
    return time[crossing] + fraction * (time[crossing + 1] - time[crossing])


def settled_before(time, bits, starts, deadlines, vdd, reach=20e-9):
    """Smallest time from the last bit change after each start edge to the next deadline edge.

    A bit change is any vdd/2 crossing of a bit from the start edge to reach past the deadline,
    so a bit that changes after the deadline gives a negative margin. A start edge with no
    deadline after it is passed over.
    """
    time = _check_axis(time)
    toggles = []
    for bit in bits:
        for rising in (True, False):
            try:
                toggles.append(clock_edges(time, bit, vdd, rising=rising))
            except ValueError as error:
                if "has no" not in str(error):
                    raise
    toggles = np.concatenate(toggles) if toggles else np.array([])

    deadlines = np.asarray(deadlines, dtype=float)
    margins = []
    for start in np.asarray(starts, dtype=float):
        later = deadlines[deadlines > start]
        if not later.size:
            continue
        changes = [start, *toggles[(toggles > start) & (toggles < later[0] + reach)]]
        margins.append(later[0] - max(changes))
    if not margins:
        raise ValueError("no start edge has a deadline after it")
    return min(margins)
