import numpy as np
import pytest

from adc.linearity import dnl_inl, ramp_histogram


def ramp(widths):
    """Codes of an ideal ramp that spends widths[k] samples on code k."""
    return np.repeat(np.arange(len(widths)), widths)


def test_ideal_ramp_is_flat():
    dnl, inl = dnl_inl(ramp([50] + [32] * 62 + [50]), levels=64)
    assert np.allclose(dnl, 0.0) and np.allclose(inl, 0.0)


def test_wide_and_missing_codes():
    widths = [50] + [32] * 62 + [50]
    widths[10] = 64
    widths[20] = 0
    dnl, inl = dnl_inl(ramp(widths), levels=64)
    assert dnl[9] == pytest.approx(1.0, abs=0.01)
    assert dnl[19] == pytest.approx(-1.0, abs=0.01)
    # a wide code before a missing one bows the transfer up by a whole LSB between them
    assert inl[9:19].max() == pytest.approx(1.0, abs=0.05)
    assert inl.min() > -0.1


def test_bow_sign():
    # codes narrower at the bottom than at the top bow the INL downwards
    widths = [40] + list(np.linspace(24, 40, 62).round().astype(int)) + [40]
    _, inl = dnl_inl(ramp(widths), levels=64)
    assert inl[30] < -1.0


def test_rejects_bad_records():
    with pytest.raises(ValueError, match="overdrive"):
        dnl_inl(ramp([0] + [32] * 62 + [50]), levels=64)
    with pytest.raises(ValueError, match="too few"):
        dnl_inl(ramp([5] + [2] * 62 + [5]), levels=64)
    with pytest.raises(ValueError, match="not a code"):
        ramp_histogram([0, 1, 1024])
    with pytest.raises(ValueError, match="not a code"):
        ramp_histogram([0, 1.5])
    with pytest.raises(ValueError, match="non-empty"):
        ramp_histogram([])
