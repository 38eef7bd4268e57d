from dataclasses import dataclass

import numpy as np

VR = 0.512
GAIN = 8
LEVELS = 7


def ideal_residue(vin, code, vr=VR):
    """Ideal MDAC output 8*vin - code*vr for a differential input and stage code."""
    return GAIN * np.asarray(vin, dtype=float) - np.asarray(code) * vr


def stage_thresholds(vr=VR):
    """The 14 sub-ADC thresholds +-(2k+1)*vr/16, ascending."""
    positive = (2 * np.arange(LEVELS) + 1) * vr / 16
    return np.concatenate([-positive[::-1], positive])


def ideal_stage_code(vin, vr=VR):
    """Stage code -7..7 of an ideal sub-ADC: thresholds below vin, less 7."""
    vin = np.asarray(vin, dtype=float)
    if not np.all(np.isfinite(vin)):
        raise ValueError("input has a non-finite value")
    code = np.searchsorted(stage_thresholds(vr), vin, side="left") - LEVELS
    return int(code) if code.ndim == 0 else code


@dataclass(frozen=True)
class ResidueError:
    error: float
    index: int
    vin: float
    code: int
    measured: float
    ideal: float


def residue_error(vin, measured, code=None, vr=VR):
    """Largest |measured - ideal| residue and the point that gives it.

    Without `code`, every point takes the ideal sub-ADC code of its input.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    measured = np.atleast_1d(np.asarray(measured, dtype=float))
    if vin.ndim != 1 or vin.shape != measured.shape:
        raise ValueError("inputs and measured residues must be 1-D and of equal length")
    if vin.size == 0:
        raise ValueError("no points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(measured))):
        raise ValueError("inputs or measured residues hold a non-finite value")

    if code is None:
        code = ideal_stage_code(vin, vr)
    code = np.atleast_1d(np.asarray(code))
    if code.shape != vin.shape:
        raise ValueError("codes and inputs differ in length")
    if not np.all(np.abs(code) <= LEVELS) or not np.all(code == np.round(code)):
        raise ValueError(f"stage codes must be integers in -{LEVELS}..{LEVELS}")

    ideal = ideal_residue(vin, code, vr)
    error = np.abs(measured - ideal)
    index = int(np.argmax(error))
    return ResidueError(
        error=float(error[index]),
        index=index,
        vin=float(vin[index]),
        code=int(code[index]),
        measured=float(measured[index]),
        ideal=float(ideal[index]),
    )
