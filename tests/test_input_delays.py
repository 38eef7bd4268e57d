import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import input_delays  # noqa: E402

VDD = 1.8
PERIOD = 100e-9
CYCLES = 9


def square(time, delay):
    """A clock whose rising edges fall at delay + k * PERIOD, 50% duty, 0.2 ns edges."""
    phase = np.mod(time - delay, PERIOD)
    rising = np.clip(phase / 0.2e-9, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / 0.2e-9, 0, 1)
    return VDD * (rising - falling)


def toggling(time, edges, delays):
    """A bit that flips at each edge plus its own delay (cycled from delays), 0.1 ns edges."""
    level = np.zeros_like(time)
    for number, edge in enumerate(edges):
        when = edge + delays[number % len(delays)]
        step = np.clip((time - when) / 0.1e-9 + 0.5, 0, 1)
        level = level + step if number % 2 == 0 else level - step
    return VDD * level


def waves(flash1=(1.5e-9,), flash2=(2.0e-9,), flash3=(1.2e-9,)):
    time = np.arange(0, CYCLES * PERIOD, 0.01e-9)
    # the clock crosses vdd/2 halfway up its 0.2 ns edge
    rising = 10.1e-9 + PERIOD * np.arange(CYCLES - 1)
    falling = rising + PERIOD / 2
    result = {"time": time, "v(clk)": square(time, 10e-9)}
    quiet = np.zeros_like(time)
    for group, delays, edges in (("flash1", flash1, rising), ("flash2", flash2, falling),
                                 ("flash3", flash3, rising)):
        for number, name in enumerate(input_delays.GROUPS[group][0]):
            result[f"v({name})"] = toggling(time, edges, delays) if number == 3 else quiet
    return result


def test_known_delays():
    found = input_delays.group_delays(waves(), VDD)
    assert found["flash1"] == pytest.approx((1.5e-9, 1.5e-9), abs=0.02e-9)
    assert found["flash2"] == pytest.approx((2.0e-9, 2.0e-9), abs=0.02e-9)
    assert found["flash3"] == pytest.approx((1.2e-9, 1.2e-9), abs=0.02e-9)


def test_earliest_and_latest_in_either_order():
    for delays in ((0.7e-9, 2.6e-9), (2.6e-9, 0.7e-9)):
        found = input_delays.group_delays(waves(flash2=delays), VDD)
        assert found["flash2"] == pytest.approx((0.7e-9, 2.6e-9), abs=0.02e-9)
        assert found["flash1"] == pytest.approx((1.5e-9, 1.5e-9), abs=0.02e-9)


def test_change_before_the_edge_is_negative():
    found = input_delays.group_delays(waves(flash3=(-0.4e-9, 1.0e-9)), VDD)
    assert found["flash3"] == pytest.approx((-0.4e-9, 1.0e-9), abs=0.02e-9)


def test_change_far_from_its_edge_fails():
    with pytest.raises(ValueError, match="quarter period"):
        input_delays.group_delays(waves(flash1=(1.5e-9, 30e-9)), VDD)


def test_missing_bit_fails():
    broken = waves()
    del broken["v(s2p3)"]
    with pytest.raises(ValueError, match="s2p3"):
        input_delays.group_delays(broken, VDD)


def test_quiet_group_fails():
    quiet = waves()
    for name in input_delays.GROUPS["flash3"][0]:
        quiet[f"v({name})"] = np.zeros_like(quiet["time"])
    with pytest.raises(ValueError, match="no bit changes"):
        input_delays.group_delays(quiet, VDD)


def test_garbled_raw_file_fails(tmp_path):
    garbled = tmp_path / "converter.raw"
    garbled.write_text("Title: converter\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: x\n")
    with pytest.raises(SystemExit):
        input_delays.main([str(garbled), "1.62", str(garbled), "1.98"])
