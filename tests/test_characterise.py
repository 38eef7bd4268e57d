import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import characterise as ch  # noqa: E402

from adc.residue import ideal_stage_code  # noqa: E402

VDD = 1.8
PERIOD = ch.PERIOD


def test_sampling_fit_finds_gain_delay_and_offset():
    edges = ch.FIRST_EDGE + PERIOD / 2 + np.arange(3, 9) * PERIOD
    for delay in (0.45e-9, -0.3e-9):
        held = 1.002 * ch.source_input(edges + delay) + 0.003
        gain, found, offset = ch.sampling_fit(edges, held)
        assert gain == pytest.approx(1.002, abs=1e-6)
        assert found == pytest.approx(delay, abs=1e-13)
        assert offset == pytest.approx(0.003, abs=1e-7)


def test_sampling_fit_fails_on_too_few_or_garbled_points():
    edges = ch.FIRST_EDGE + PERIOD / 2 + np.arange(3) * PERIOD
    with pytest.raises(ch.CharacterisationError):
        ch.sampling_fit(edges, ch.source_input(edges))
    edges = ch.FIRST_EDGE + PERIOD / 2 + np.arange(6) * PERIOD
    held = ch.source_input(edges)
    held[2] = np.nan
    with pytest.raises(ch.CharacterisationError):
        ch.sampling_fit(edges, held)


def test_linear_fit_recovers_a_residue_transfer():
    vin = np.array([0.40, -0.34, 0.20, -0.14, 0.09, -0.41])
    code = np.array([6, -5, 3, -2, 1, -6])
    residue = 7.98 * vin - 0.5105 * code + 0.0004
    gain, reference, offset = ch.linear_fit([vin, -code, np.ones(6)], residue, ["g", "r", "o"])
    assert (gain, reference, offset) == pytest.approx((7.98, 0.5105, 0.0004), abs=1e-9)
    with pytest.raises(ch.CharacterisationError):
        ch.linear_fit([vin, 2 * vin, np.ones(6)], residue, ["g", "r", "o"])


def bits_for(codes, high=VDD):
    """P1..P7 then N1..N7 levels for each stage code, N_i high above its negative threshold."""
    rows = []
    for code in codes:
        positive = [high if index <= code else 0.0 for index in range(1, 8)]
        negative = [high if -index < code else 0.0 for index in range(1, 8)]
        rows.append(positive + negative)
    return np.array(rows)


def test_stage_code_reads_both_signs():
    codes = [-7, -3, 0, 1, 5, 7]
    time = np.arange(len(codes), dtype=float)
    levels = bits_for(codes)
    waves = {"time": time}
    for column, bit in enumerate(ch.STAGE_BITS[1]):
        waves[f"v({bit})"] = levels[:, column]
    assert list(ch.stage_code(waves, ch.STAGE_BITS[1], time, VDD)) == codes


def test_stage_code_fails_on_a_broken_thermometer():
    time = np.arange(2, dtype=float)
    levels = bits_for([2, 2])
    levels[1, 0] = 0.0
    waves = {"time": time}
    for column, bit in enumerate(ch.STAGE_BITS[1]):
        waves[f"v({bit})"] = levels[:, column]
    with pytest.raises(ch.CharacterisationError):
        ch.stage_code(waves, ch.STAGE_BITS[1], time, VDD)


def settling_phase(start, final, tau, length=50e-9):
    """Tail readings, final reading and start of a loop that settles from start with time constant tau."""
    def value(moment):
        return final + (start - final) * math.exp(-moment / tau)

    ends = [length - ch.TAIL_FROM + index * ch.TAIL for index in range(4)]
    return [value(moment) for moment in ends], value(length), (final - value(length)) / (final - start)


@pytest.mark.parametrize("start, final", [(-0.43, 0.034), (0.47, -0.19), (0.0, 0.3)])
def test_settling_fraction_recovers_a_known_decay(start, final):
    tau = 4.4e-9
    first, first_end, expected = settling_phase(start, final, tau)
    second, second_end, _ = settling_phase(-start, -final, tau)
    found = ch.settling_fraction([first, second], [first_end, second_end], [start, -start])
    assert found == pytest.approx(expected, rel=0.02)
    assert found == pytest.approx(math.exp(-50e-9 / tau), rel=0.02)


def test_settling_fraction_fails_on_garbled_or_unsettled_tails():
    tail, end, _ = settling_phase(-0.4, 0.1, 4e-9)
    with pytest.raises(ch.CharacterisationError):
        ch.settling_fraction([tail, [0.1, 0.2, np.nan, 0.3]], [end, end], [-0.4, -0.4])
    growing = [0.1, 0.101, 0.103, 0.107]
    with pytest.raises(ch.CharacterisationError):
        ch.settling_fraction([tail, growing], [end, 0.11], [-0.4, 0.0])
    with pytest.raises(ch.CharacterisationError):
        ch.settling_fraction([tail[:3]], [end], [-0.4])


def search_log(trips, taps):
    lines = ["Circuit: comparator trip points"]
    lines += [f"trip {index} {value:g}" for index, value in enumerate(trips)]
    lines += [f"tap {tap} {0.644 + tap * ch.TAP_STEP:g}" for tap in taps]
    return "\n".join(lines) + "\n"


def test_search_results_reads_trips_and_taps():
    taps = list(range(1, 32))
    trips, levels = ch.search_results(search_log([-0.4475, 0.0001, 0.4479], taps), 3, taps)
    assert list(trips) == [-0.4475, 0.0001, 0.4479]
    assert levels[16] == pytest.approx(0.9)


def test_search_results_fails_on_missing_or_garbled_lines():
    taps = list(range(1, 32))
    with pytest.raises(ch.CharacterisationError):
        ch.search_results(search_log([-0.4475, 0.0001], taps), 3, taps)
    with pytest.raises(ch.CharacterisationError):
        ch.search_results(search_log([0.1, 0.2, 0.3], taps[:-1]), 3, taps)
    with pytest.raises(ch.CharacterisationError):
        ch.search_results(search_log([0.1, 0.2, 0.3], taps).replace("trip 1 0.2", "trip 1 nan"), 3, taps)
    with pytest.raises(ch.CharacterisationError):
        ch.search_results(search_log([0.1, 0.2, 0.3], taps).replace("trip 1 0.2", "trip 1 0.2x"), 3, taps)


def test_inside_window_rejects_a_search_that_hit_its_edge():
    ch.inside_window([0.031, -0.035], [0.032, -0.032], 0.006, 7)
    with pytest.raises(ch.CharacterisationError):
        ch.inside_window([0.032 + 0.006 - 1e-6, -0.032], [0.032, -0.032], 0.006, 7)
    with pytest.raises(ch.CharacterisationError):
        ch.inside_window([0.032, -0.032 - 0.006 + 1e-6], [0.032, -0.032], 0.006, 7)


def ladder_levels(bow=0.0):
    """Tap voltages of a ladder whose middle rises by bow above the straight line."""
    levels = {}
    for tap in range(1, 32):
        place = tap / 32
        levels[tap] = 0.644 + tap * ch.TAP_STEP + bow * 4 * place * (1 - place)
    return levels


def test_flash_thresholds_carry_each_comparator_error_to_the_sub_adc_taps():
    levels = ladder_levels(bow=0.002)
    references = ch.tap_difference(levels, ch.FLASH3_TAPS)

    def error(x):
        return 0.0003 + 0.002 * x

    flash3, subadc = ch.flash_thresholds(references + error(references), levels)
    assert flash3 == pytest.approx(references + error(references))
    own = ch.tap_difference(levels, ch.SUBADC_TAPS)
    assert subadc == pytest.approx(own + error(own), abs=1e-9)
    ideal = np.array([(2 * k + 1) * 0.032 for k in range(-7, 7)])
    assert subadc[0] < subadc[-1]
    assert subadc == pytest.approx(ideal, abs=2e-3)


def test_flash_thresholds_fail_on_swapped_taps():
    levels = ladder_levels()
    levels[2], levels[30] = levels[30], levels[2]
    with pytest.raises(ch.CharacterisationError):
        ch.flash_thresholds(ch.tap_difference(levels, ch.FLASH3_TAPS), levels)


def test_offset_sigma_is_the_sample_deviation():
    trips = np.array([1, -1, 3, -3, 2, -2, 0.5, -0.5]) * 1e-3
    assert ch.offset_sigma(trips) == pytest.approx(np.std(trips, ddof=1))
    with pytest.raises(ch.CharacterisationError):
        ch.offset_sigma(trips[:5])


def test_noise_terms_add_kt_over_c_and_ota_noise():
    kelvin = 300.0
    found = {"cap_sha": 1.2e-12, "cap_mdac1": 1.6e-12, "cap_mdac2": 0.8e-12,
             "ota_sha": 0.0, "ota_mdac1": 0.0, "ota_mdac2": 0.0}
    terms = ch.noise_terms(found, kelvin - 273.15)
    sha = math.sqrt(2 * ch.BOLTZMANN * kelvin / 1.2e-12)
    assert terms["noise_sha_uv"] == pytest.approx(sha * 1e6, rel=1e-9)
    found.update(cap_sha=1.0, cap_mdac1=1.0, cap_mdac2=1.0, ota_sha=100e-6, ota_mdac1=800e-6, ota_mdac2=6400e-6)
    terms = ch.noise_terms(found, 27)
    assert terms["noise_sha_uv"] == pytest.approx(100, rel=1e-6)
    assert terms["noise_mdac1_uv"] == pytest.approx(100, rel=1e-6)
    assert terms["noise_uv"] == pytest.approx(math.sqrt(3) * 100, rel=1e-6)


NETLIST = """.subckt sha_frontend VINP VINN TOPP TOPN OUTP OUTN VCMI PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS
X3 TOPP botp sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X4 xbp_top xbp_bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X46 TOPP botp sky130_fd_pr__cap_mim_m3_1
+ l=12.1 w=12.1
X23 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
.ends
.subckt mdac1 INP INN TOPP TOPN
XC0p TOPP bp0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=2
.ends
"""


def test_sampling_caps_takes_only_the_top_plate_caps():
    assert ch.sampling_caps(NETLIST, "sha_frontend", "topp", "bot") == [(12.1, 12.1), (12.1, 12.1)]
    assert ch.sampling_caps(NETLIST, "mdac1", "topp") == [(9.85, 9.85), (9.85, 9.85)]
    with pytest.raises(ch.CharacterisationError):
        ch.sampling_caps(NETLIST, "mdac2", "topp")
    with pytest.raises(ch.CharacterisationError):
        ch.sampling_caps(NETLIST, "mdac1", "topn")


def test_parameter_files_keep_the_contract_order(tmp_path, capsys):
    parameters = {name: float(index) for index, name in enumerate(ch.PARAMETERS)}
    path = tmp_path / "parameters.txt"
    ch.write_parameters(parameters, path)
    lines = path.read_text().splitlines()
    assert [line.split()[0] for line in lines] == ch.PARAMETERS
    assert lines[0] == "sample_delay_ns 0"
    assert "flash3_threshold_mv[14]" in ch.PARAMETERS and len(ch.PARAMETERS) == 58
    ch.print_parameters(parameters)
    printed = capsys.readouterr().out.splitlines()
    assert printed[1] == "model_sha_gain = 1"
    parameters["sha_gain"] = math.nan
    with pytest.raises(ch.CharacterisationError):
        ch.write_parameters(parameters, path)


def synthetic_stages(delay=0.35e-9, gain=1.001, offset=0.0004, stage_gain=(7.99, 8.02), reference=(0.511, 0.5125),
                     tau=6e-9, conversions=7):
    """Waves of the stages run from ideal blocks with known parameters, 10 ps a point."""
    period, vdd = PERIOD, VDD
    time = np.arange(0, ch.FIRST_EDGE + (conversions + 2) * period, 10e-12)
    rising = ch.FIRST_EDGE + np.arange(conversions + 2) * period
    falling = rising + period / 2

    def pulse(starts, stops):
        level = np.zeros_like(time)
        for start, stop in zip(starts, stops):
            level[(time >= start) & (time < stop)] = vdd
        return level

    waves = {"time": time, "v(clk)": pulse(rising, falling),
             "v(ph1e)": pulse(rising + 1e-9, falling + 0.5e-9), "v(ph2e)": pulse(falling + 1e-9, rising[1:] + 0.3e-9)}
    held = gain * ch.source_input(falling + delay) + offset
    shp = np.full_like(time, ch.VCM)
    for k in range(conversions + 1):
        span = (time >= falling[k]) & (time < falling[k] + period)
        shp[span] = ch.VCM + held[k] / 2
    waves["v(shp)"], waves["v(shn)"] = shp, 2 * ch.VCM - shp

    inputs = held
    for stage, starts in ((1, rising[1:]), (2, falling[1:])):
        code = np.array([ideal_stage_code(value) for value in inputs[:conversions]])
        final = stage_gain[stage - 1] * inputs[:conversions] - reference[stage - 1] * code
        out = np.zeros_like(time)
        last = 0.0
        for k in range(conversions):
            span = (time >= starts[k]) & (time < starts[k] + period)
            out[span] = final[k] + (last - final[k]) * np.exp(-(time[span] - starts[k]) / tau)
            last = out[span][-1]
        waves[f"v(r{stage}p)"], waves[f"v(r{stage}n)"] = ch.VCM + out / 2, ch.VCM - out / 2
        levels = bits_for(code)
        for column, bit in enumerate(ch.STAGE_BITS[stage]):
            level = np.zeros_like(time)
            for k in range(conversions):
                level[(time >= starts[k] - 2e-9) & (time < starts[k] + period - 2e-9)] = levels[k, column]
            waves[f"v({bit})"] = level
        inputs = np.interp(starts[:conversions] + period / 2 + 0.5e-9, time, out)
    return waves


def test_stages_parameters_recover_an_ideal_pipeline():
    tau = 6e-9
    waves = synthetic_stages(tau=tau)
    found = ch.stages_parameters(waves, VDD, 2, 7)
    assert found["sample_delay_ns"] == pytest.approx(0.35, abs=0.01)
    assert found["sha_gain"] == pytest.approx(1.001, abs=1e-4)
    assert found["sha_offset_mv"] == pytest.approx(0.4, abs=0.01)
    assert found["mdac1_gain"] == pytest.approx(7.99, abs=2e-3)
    assert found["mdac1_reference_mv"] == pytest.approx(511.0, abs=0.2)
    assert found["mdac2_gain"] == pytest.approx(8.02, abs=2e-3)
    assert found["mdac2_reference_mv"] == pytest.approx(512.5, abs=0.2)
    assert found["mdac1_settling"] == pytest.approx(math.exp(-50.5e-9 / tau), rel=0.1)


def test_stages_parameters_follow_the_sign_of_the_delay():
    early = ch.stages_parameters(synthetic_stages(delay=-0.2e-9), VDD, 2, 7)
    late = ch.stages_parameters(synthetic_stages(delay=0.6e-9), VDD, 2, 7)
    assert early["sample_delay_ns"] == pytest.approx(-0.2, abs=0.01)
    assert late["sample_delay_ns"] == pytest.approx(0.6, abs=0.01)


def test_stages_parameters_fail_on_a_missing_node():
    waves = synthetic_stages()
    del waves["v(ph1e)"]
    with pytest.raises(ch.CharacterisationError):
        ch.stages_parameters(waves, VDD, 2, 7)
