import numpy as np

CODES = 1024


def ramp_histogram(codes, levels=CODES):
    """Hits of each code in a record; a code outside 0..levels-1 fails."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("the record must be a non-empty list of codes")
    if not np.all(codes == np.round(codes)) or codes.min() < 0 or codes.max() >= levels:
        raise ValueError(f"the record holds a value that is not a code of 0..{levels - 1}")
    return np.bincount(codes.astype(int), minlength=levels)


def dnl_inl(codes, levels=CODES):
    """DNL and INL in LSB of codes 1..levels-2 from a linear ramp that overdrives both ends.

    The end codes collect the overrange and are left out. INL is the running sum of DNL
    with its best straight line through the end points removed.
    """
    hits = ramp_histogram(codes, levels)
    inner = hits[1:-1].astype(float)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not overdrive both ends of the range")
    if inner.sum() < 16 * inner.size:
        raise ValueError(f"{int(inner.sum())} inner hits are too few for {inner.size} codes")
    dnl = inner / inner.mean() - 1.0
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl
