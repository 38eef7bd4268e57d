import numpy as np
import pytest

from adc.residue import VR, ideal_residue, ideal_stage_code, residue_error, stage_thresholds


def test_residue_value_and_sign():
    assert ideal_residue(0.1, 2) == pytest.approx(0.8 - 2 * 0.512)
    assert ideal_residue(-0.1, -2) == pytest.approx(-(0.8 - 2 * 0.512))
    assert ideal_residue(0.1, 0) == pytest.approx(0.8)
    assert ideal_residue(-0.1, 0) == pytest.approx(-0.8)


def test_thresholds():
    thresholds = stage_thresholds()
    assert thresholds.size == 14
    assert thresholds[7] == pytest.approx(0.032)
    assert thresholds[0] == pytest.approx(-0.416)
    assert np.all(np.diff(thresholds) == pytest.approx(0.064))


def test_stage_code_at_sub_range_centres():
    centres = np.arange(-7, 8) * VR / 8
    codes = ideal_stage_code(centres)
    assert list(codes) == list(range(-7, 8))
    assert np.allclose(ideal_residue(centres, codes), 0)


def test_stage_code_near_thresholds():
    assert ideal_stage_code(0.0) == 0
    assert ideal_stage_code(0.0319) == 0
    assert ideal_stage_code(0.0321) == 1
    assert ideal_stage_code(-0.0321) == -1
    assert ideal_stage_code(0.5) == 7
    assert ideal_stage_code(-0.5) == -7


def test_inner_residue_stays_within_half_reference():
    vin = np.linspace(-0.41, 0.41, 2001)
    residue = ideal_residue(vin, ideal_stage_code(vin))
    assert np.max(np.abs(residue)) <= VR / 2 + 1e-9
    outer = np.linspace(0.42, 0.512, 50)
    assert np.max(ideal_residue(outer, ideal_stage_code(outer))) == pytest.approx(VR, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_error_in_either_order(reverse):
    vin = np.array([-0.3, 0.01, 0.2, 0.45])
    offsets = np.array([0.5e-3, -2.5e-3, 1.0e-3, 2.0e-3])
    if reverse:
        vin, offsets = vin[::-1], offsets[::-1]
    measured = ideal_residue(vin, ideal_stage_code(vin)) + offsets
    worst = residue_error(vin, measured)
    assert worst.error == pytest.approx(2.5e-3)
    assert worst.vin == pytest.approx(0.01)
    assert worst.code == 0
    assert worst.index == (2 if reverse else 1)
    assert worst.measured - worst.ideal == pytest.approx(-2.5e-3)


def test_given_codes_are_used():
    vin = np.array([0.05, 0.05])
    measured = np.array([0.4 - 0.512, 0.4])
    worst = residue_error(vin, measured, code=[1, 0])
    assert worst.error == pytest.approx(0.0, abs=1e-12)
    assert residue_error(vin, measured, code=[0, 0]).error == pytest.approx(0.512)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        residue_error([0.1, 0.2], [0.1])
    with pytest.raises(ValueError):
        residue_error([], [])
    with pytest.raises(ValueError, match="non-finite"):
        residue_error([0.1, np.nan], [0.1, 0.2])
    with pytest.raises(ValueError, match="stage codes"):
        residue_error([0.1], [0.1], code=[8])
    with pytest.raises(ValueError, match="non-finite"):
        ideal_stage_code(np.inf)
