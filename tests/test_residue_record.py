import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from residue_record import read_points  # noqa: E402

LOG = """run started
point vin_mv  -507.00 code  -7 residue_mv  -477.10 vr_mv  511.208 error_mv   0.417
point vin_mv    27.00 code   0 residue_mv   215.80 vr_mv  511.208 error_mv  -0.200
error_mv = 0.417
"""


def test_read_points():
    points = read_points(LOG)
    assert points[0] == (-507.0, -7, -477.1, 511.208, 0.417)
    assert points[1] == (27.0, 0, 215.8, 511.208, -0.2)


def test_garbled_or_empty_log_fails():
    with pytest.raises(ValueError, match="unreadable"):
        read_points("point vin_mv -507.00 code x residue_mv 1 vr_mv 2 error_mv 3\n")
    with pytest.raises(ValueError, match="no residue point"):
        read_points("error_mv = 0.4\n")
