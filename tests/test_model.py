import shutil

import numpy as np
import pytest

from adc import model, spectrum

PERIOD = 100e-9



def ideal_parameters(path, **changes):
    values = {"sample_delay_ns": 0.0, "sha_gain": 1.0, "sha_offset_mv": 0.0, "comparator_sigma_mv": 0.0, "noise_uv": 0.0}
    for stage in (1, 2):
        values |= {f"mdac{stage}_gain": 8.0, f"mdac{stage}_reference_mv": 512.0, f"mdac{stage}_offset_mv": 0.0,
                   f"mdac{stage}_settling": 0.0}
        values |= {f"flash{stage}_threshold_mv[{k}]": (2 * (k - 7) + 1) * 32.0 for k in range(14)}
    values |= {f"flash3_threshold_mv[{k}]": (k - 7) * 64.0 for k in range(15)}
    values |= changes
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def test_parse_codes():
    found = model.parse_codes("VCD info\ncode 0 12\ncode 1 1023\nother\n")
    assert found == {0: 12, 1: 1023}


@pytest.mark.parametrize("text, message", [
    ("code 0 x\n", "gave the code"),
    ("code 0 1024\n", "gave the code"),
    ("code 0 5\ncode 0 6\n", "twice"),
    ("code zero 5\n", "unreadable"),
    ("nothing here\n", "no code"),
])
def test_parse_codes_rejects(text, message):
    with pytest.raises(ValueError, match=message):
        model.parse_codes(text)


def test_rms_difference():
    assert model.rms_difference([0, 0, 0, 0], [1, -1, 1, -1]) == pytest.approx(1.0)
    assert model.rms_difference([3, 0], [0, 0]) == pytest.approx(np.sqrt(4.5))
    assert model.rms_difference([0, 0], [3, 0]) == pytest.approx(np.sqrt(4.5))
    with pytest.raises(ValueError):
        model.rms_difference([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        model.rms_difference([], [])


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return model.compile_model(tmp_path_factory.mktemp("model"))


def test_ideal_model_quantises_a_ramp(image):
    found = model.run_model(image, 1040, "ramp", from_mv=-520.0, to_mv=520.0)
    record = np.array([found[edge] for edge in range(8, 1040)])
    assert record[0] == 0 and record[-1] == 1023
    assert np.all(np.diff(record) >= 0)
    assert set(range(1024)) <= set(record.tolist())


def test_beyond_full_scale_clips(image):
    for level, expected in ((-700.0, 0), (700.0, 1023)):
        found = model.run_model(image, 20, "ramp", from_mv=level, to_mv=level)
        assert all(found[edge] == expected for edge in range(8, 20))


def test_ideal_model_spectrum(image):
    found = model.run_model(image, 8 + 1024, "sine", amplitude_mv=500.0, frequency_hz=503 / 1024 / PERIOD)
    result = spectrum.coherent_spectrum([found[8 + index] for index in range(1024)], 1024, 503)
    # ideal 10-bit quantisation of a -0.21 dBFS sine
    assert 61.0 < result.sndr < 62.5


def test_sampling_delay_and_stage_gain_move_the_codes(image, tmp_path):
    frequency = 31 / 64 / PERIOD
    reference = model.run_model(image, 80, "sine", ideal_parameters(tmp_path / "ideal.txt"),
                                amplitude_mv=500.0, frequency_hz=frequency)
    late = model.run_model(image, 80, "sine", ideal_parameters(tmp_path / "late.txt", sample_delay_ns=1.0),
                           amplitude_mv=500.0, frequency_hz=frequency)
    edges = range(8, 72)
    difference = model.rms_difference([late[e] for e in edges], [reference[e] for e in edges])
    # a 0.5 V peak at 4.84 MHz moves about 10.8 LSB rms a nanosecond
    assert 8.0 < difference < 13.0

    # a quarter low in stage 1 leaves 16 LSB steps at every stage 1 threshold
    low = model.run_model(image, 80, "sine", ideal_parameters(tmp_path / "low.txt", mdac1_gain=6.0),
                          amplitude_mv=500.0, frequency_hz=frequency)
    result = spectrum.coherent_spectrum([low[e] for e in edges], 64, 31)
    assert result.sndr < 50.0


def test_missing_parameter_fails(image, tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("sha_gain 1.0\n")
    with pytest.raises(RuntimeError, match="holds no"):
        model.run_model(image, 20, "sine", path, amplitude_mv=500.0, frequency_hz=1e6)


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(FileNotFoundError):
        model.run_model(image, 20, "sine", tmp_path / "absent.txt", amplitude_mv=500.0, frequency_hz=1e6)
