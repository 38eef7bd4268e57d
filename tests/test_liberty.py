from pathlib import Path

import pytest

from adc.liberty import setup_time

CASE = Path(__file__).parent / "cases" / "register.lib"


def test_largest_setup_of_rising_register():
    assert setup_time(CASE, "reg_rise", edge="rising") == pytest.approx(0.30)


def test_hold_table_is_not_setup():
    assert setup_time(CASE, "reg_rise") < 0.9


def test_falling_register_needs_its_own_edge():
    assert setup_time(CASE, "reg_fall", edge="falling") == pytest.approx(0.40)
    with pytest.raises(ValueError):
        setup_time(CASE, "reg_fall", edge="rising")


def test_missing_cell_or_pin_fails():
    with pytest.raises(ValueError):
        setup_time(CASE, "reg_none")
    with pytest.raises(ValueError):
        setup_time(CASE, "reg_rise", pin="Q")


def test_garbled_file_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text('cell ("reg_rise") { pin ("D") { timing () { values("0.1") ; ')
    with pytest.raises(ValueError):
        setup_time(broken, "reg_rise")


def test_kit_register_setup_is_plausible():
    import os
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not lib.exists():
        pytest.fail(f"the kit's Liberty is missing: {lib}")
    value = setup_time(lib, "sky130_fd_sc_hd__dfrtp_1")
    assert 0.05 < value < 1.5
