import numpy as np
import pytest

from adc.codes import (align_streams, clock_edges, output_code, sample_bits, stage_code,
                       thermometer_ones, words_to_codes)
from adc.residue import VR, ideal_residue, ideal_stage_code


def test_stage_code():
    zeros, ones = [0] * 7, [1] * 7
    assert stage_code(zeros, ones) == 0
    assert stage_code(ones, ones) == 7
    assert stage_code(zeros, zeros) == -7
    assert stage_code([1, 0, 0, 0, 0, 0, 0], ones) == 1
    assert stage_code(zeros, [1, 1, 1, 1, 1, 0, 0]) == -2
    both = stage_code(np.array([ones, zeros]), np.array([ones, zeros]))
    assert list(both) == [7, -7]


def test_stage_code_rejects_bad_words():
    with pytest.raises(ValueError, match="7 bits"):
        stage_code([0] * 6, [0] * 7)
    with pytest.raises(ValueError, match="other than 0 or 1"):
        stage_code([0] * 6 + [2], [0] * 7)


def test_thermometer_ones():
    assert thermometer_ones([1] * 8 + [0] * 7) == 8
    assert thermometer_ones([0] * 15) == 0
    assert thermometer_ones([1, 1, 0, 1] + [0] * 11) == 3
    with pytest.raises(ValueError):
        thermometer_ones([1] * 14)


def test_output_code():
    assert output_code(0, 0, 8) == 512
    assert output_code(0, 0, 7) == 511
    assert output_code(1, 0, 8) == 576
    assert output_code(-1, 0, 8) == 448
    assert output_code(0, -1, 8) == 504
    assert output_code(7, 7, 15) == 1023
    assert output_code(-7, -7, 0) == 0
    assert list(output_code([0, 2], [1, -3], [8, 0])) == [520, 512 + 128 - 24 - 8]
    with pytest.raises(ValueError):
        output_code(8, 0, 0)
    with pytest.raises(ValueError):
        output_code(0, 0, 16)


def ideal_conversion(vin):
    d1 = ideal_stage_code(vin)
    residue1 = ideal_residue(vin, d1)
    d2 = ideal_stage_code(residue1)
    residue2 = ideal_residue(residue1, d2)
    d3 = np.searchsorted(np.arange(-7, 8) * VR / 8, residue2, side="left")
    return output_code(d1, d2, d3)


def test_ideal_pipeline_is_a_mid_rise_quantiser():
    rng = np.random.default_rng(7)
    vin = rng.uniform(-0.5119, 0.5119, 500)
    vin = vin[np.abs(vin * 1000 - np.round(vin * 1000)) > 1e-3]
    assert np.array_equal(ideal_conversion(vin), np.floor(vin * 1000).astype(int) + 512)


def test_words_to_codes():
    stage1 = [1] + [0] * 6 + [1] * 7
    stage2 = [0] * 7 + [1] * 5 + [0] * 2
    stage3 = [1] * 10 + [0] * 5
    assert words_to_codes(stage1, stage2, stage3) == 512 + 64 - 16 + 10 - 8


def test_alignment_with_half_cycle_latency():
    # stage 1 and 3 on falling edges (phase 0.5), stage 2 on rising edges
    samples = np.arange(100, 110)
    stage1 = samples
    stage2 = samples - 1
    stage3 = samples - 1
    one, two, three, index = align_streams(stage1, stage2, stage3, latency2=0.5, latency3=1.0,
                                           phases=(0.5, 0.0, 0.5))
    assert np.array_equal(one, two) and np.array_equal(one, three)
    assert list(one) == list(range(100, 109))
    assert list(index) == list(range(0, 9))


def test_alignment_on_one_edge():
    samples = np.arange(20)
    stage1 = samples
    stage2 = samples - 1
    stage3 = samples - 2
    one, two, three, _ = align_streams(stage1, stage2, stage3, latency2=1, latency3=2)
    assert np.array_equal(one, two) and np.array_equal(one, three)
    assert one[0] == 0 and one[-1] == 17


def test_alignment_keeps_word_bits():
    words = np.arange(30).reshape(10, 3)
    one, two, three, _ = align_streams(words, words, words, latency2=0.5, latency3=1.0,
                                       phases=(0.0, 0.5, 0.0))
    assert one.shape == (9, 3)
    assert np.array_equal(two, one)
    assert np.array_equal(three, words[1:])


def test_swapped_latencies_misalign():
    samples = np.arange(10)
    one, two, three, _ = align_streams(samples, samples - 1, samples - 2, latency2=2, latency3=1)
    assert not np.array_equal(one, two) and not np.array_equal(one, three)
    with pytest.raises(ValueError, match="never captured"):
        align_streams(samples, samples - 1, samples - 1, latency2=1.0, latency3=0.5,
                      phases=(0.5, 0.0, 0.5))


def test_bad_latencies_fail():
    samples = np.arange(10)
    with pytest.raises(ValueError, match="half"):
        align_streams(samples, samples, samples, latency2=0.25, latency3=1.0)
    with pytest.raises(ValueError, match="never captured"):
        align_streams(samples, samples, samples, latency2=0.5, latency3=1.0)
    with pytest.raises(ValueError, match="no complete sample"):
        align_streams(samples[:1], samples[:1], samples[:1], latency2=1, latency3=2)


def ramp_axis():
    time = np.array([0.0, 4.0, 6.0, 10.0]) * 1e-9
    rising = np.array([0.0, 0.0, 1.8, 1.8])
    falling = 1.8 - rising
    return time, rising, falling


def test_sampling_subtracts_setup():
    time, rising, falling = ramp_axis()
    bits = sample_bits(time, [rising, falling], edges=[5.1e-9, 9e-9], setup=0.2e-9, vdd=1.8)
    assert bits.tolist() == [[0, 1], [1, 0]]
    bits = sample_bits(time, {"a": rising}, edges=[5.1e-9], setup=0.0, vdd=1.8)
    assert bits.tolist() == [[1]]


def test_sampling_outside_the_run_fails():
    time, rising, _ = ramp_axis()
    with pytest.raises(ValueError, match="outside"):
        sample_bits(time, [rising], edges=[0.1e-9], setup=0.2e-9, vdd=1.8)
    with pytest.raises(ValueError, match="time axis"):
        sample_bits(time, [rising[:3]], edges=[5e-9], setup=0.0, vdd=1.8)
    with pytest.raises(ValueError, match="non-finite"):
        sample_bits(time, [np.array([0, np.nan, 1, 1])], edges=[5e-9], setup=0.0, vdd=1.8)


def clock_waveform():
    time = np.array([0.0, 10.0, 10.15, 10.2, 50.0, 60.0, 60.05, 60.2, 100.0, 110.0, 110.15, 110.2,
                     120.0]) * 1e-9
    clock = np.array([0.0, 0.0, 1.35, 1.8, 1.8, 1.8, 1.2, 0.0, 0.0, 0.0, 1.35, 1.8, 1.8])
    return time, clock


def test_rising_edges_are_interpolated():
    time, clock = clock_waveform()
    edges = clock_edges(time, clock, vdd=1.8)
    assert edges == pytest.approx([10.1e-9, 110.1e-9], abs=1e-15)


def test_falling_edge_is_found_separately():
    time, clock = clock_waveform()
    edges = clock_edges(time, clock, vdd=1.8, rising=False)
    assert edges == pytest.approx([60.05e-9 + 0.15e-9 * 0.3 / 1.2], abs=1e-15)


def test_clock_without_edges_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="no rising edge"):
        clock_edges(time, np.full(11, 1.8), vdd=1.8)
    with pytest.raises(ValueError, match="increasing"):
        clock_edges(time[::-1], np.zeros(11), vdd=1.8)
    with pytest.raises(ValueError):
        clock_edges(time, np.zeros(10), vdd=1.8)
