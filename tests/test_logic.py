import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

OUTPUT = """power_up_unknowns = 10
mismatch: 12.500000 mV gave 520, expected 524..524 at 900000
failures = 3
vectors = 7597
edge_vectors = 455
word_vectors = 2048
unknown_codes = 0
reset_unknowns = 0
finished
logic_tb.sv:224: $finish called at 761352000 (1ps)
"""


def test_parse_figures():
    assert logic.parse_figures(OUTPUT) == {"power_up_unknowns": 10, "failures": 3, "vectors": 7597, "edge_vectors": 455, "word_vectors": 2048,
                                           "unknown_codes": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("failures = 3", "failures = x"), "unreadable"),
    (OUTPUT.replace("vectors = 7597", "vectors = -1"), "unreadable"),
    (OUTPUT.replace("reset_unknowns = 0\n", ""), "no reset_unknowns"),
    (OUTPUT.replace("failures = 3\n", "failures = 3\nfailures = 0\n"), "twice"),
    (OUTPUT.replace("finished\n", ""), "before its end"),
    ("", "printed no"),
])
def test_parse_figures_rejects(text, message):
    with pytest.raises(ValueError, match=message):
        logic.parse_figures(text)


def test_judge_refuses_an_empty_or_unknown_run():
    figures = logic.parse_figures(OUTPUT)
    assert logic.judge(figures) is figures
    with pytest.raises(ValueError, match="no conversion"):
        logic.judge(figures | {"vectors": 0})
    with pytest.raises(ValueError, match="unknown"):
        logic.judge(figures | {"unknown_codes": 1})


def read_parameters(path):
    return {name: float(value) for name, value in (line.split() for line in path.read_text().splitlines())}


def test_parameters_offset_only_the_redundant_stages(tmp_path):
    largest = logic.write_parameters(tmp_path / "one.txt", sigma_mv=3.0)
    logic.write_parameters(tmp_path / "two.txt", sigma_mv=6.0)
    one, two = read_parameters(tmp_path / "one.txt"), read_parameters(tmp_path / "two.txt")

    offsets = []
    for stage in (1, 2):
        for k, nominal in enumerate(logic.nominal_thresholds(stage)):
            name = f"flash{stage}_threshold_mv[{k}]"
            offsets.append(one[name] - nominal)
            assert two[name] - nominal == pytest.approx(2 * offsets[-1], abs=1e-8)
    assert max(abs(offset) for offset in offsets) == pytest.approx(largest, abs=1e-8)
    assert min(abs(offset) for offset in offsets) > 0
    for k, nominal in enumerate(logic.nominal_thresholds(3)):
        assert one[f"flash3_threshold_mv[{k}]"] == nominal
    assert one["mdac1_gain"] == one["mdac2_gain"] == 8.0
    assert logic.nominal_thresholds(1)[0] == -416.0 and logic.nominal_thresholds(3)[14] == 448.0


def test_parameters_refuse_offsets_near_the_redundancy(tmp_path):
    with pytest.raises(ValueError, match="redundancy"):
        logic.write_parameters(tmp_path / "wide.txt", sigma_mv=20.0)


@pytest.fixture(scope="module")
def tools():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")


def run(folder, dcl=ROOT / "rtl/dcl.sv"):
    parameters = folder / "parameters.txt"
    logic.write_parameters(parameters)
    return logic.parse_figures(logic.run_bench(logic.compile_bench(folder, dcl), parameters))


def test_bench_passes_the_logic(tools, tmp_path):
    figures = run(tmp_path)
    assert figures["failures"] == 0
    assert figures["vectors"] >= 4096
    assert figures["unknown_codes"] == 0 and figures["reset_unknowns"] == 0
    # no power-on value before the first reset
    assert figures["power_up_unknowns"] == 10


def test_bench_catches_the_planted_fault(tools, tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/dcl.sv", tmp_path / "rtl/dcl.sv")
    patch = (ROOT / "tests/faults/dcl_stage2_edge.patch").read_text()
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], input=patch, text=True, check=True)
    figures = run(tmp_path, tmp_path / "rtl/dcl.sv")
    assert figures["failures"] > 0
    assert figures["vectors"] >= 4096


def test_bench_counts_an_output_without_reset(tools, tmp_path):
    source = (ROOT / "rtl/dcl.sv").read_text()
    register = "    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)\n            code <= '0;\n        else if"
    assert source.count(register) == 1
    (tmp_path / "dcl.sv").write_text(source.replace(register, "    always_ff @(posedge clk)\n        if"))
    figures = run(tmp_path, tmp_path / "dcl.sv")
    assert figures["reset_unknowns"] > 0
    assert figures["failures"] == 0


def test_bench_stops_without_its_parameters(tools, tmp_path):
    image = logic.compile_bench(tmp_path)
    with pytest.raises(RuntimeError, match="stopped"):
        logic.run_bench(image, tmp_path / "missing.txt")


def test_raw_words_catch_a_pair_decode_that_only_bubbles_show(tools, tmp_path):
    source = (ROOT / "rtl/dcl.sv").read_text()
    decode = "sum = sum + 5'(p[i]) + 5'(n[i]);"
    assert source.count(decode) == 1
    # equal for every consistent pair, where a set P bit implies a set N bit
    (tmp_path / "dcl.sv").write_text(source.replace(decode, "sum = sum + 5'(p[i]) + 5'(n[i] | p[i]);"))
    figures = run(tmp_path, tmp_path / "dcl.sv")
    assert figures["failures"] > 0
    assert figures["word_vectors"] >= 2048


def test_power_up_reset_shows_an_inner_register_without_reset(tools, tmp_path):
    source = (ROOT / "rtl/dcl.sv").read_text()
    clear = "            word1_aligned <= '0;\n"
    assert source.count(clear) == 1
    (tmp_path / "dcl.sv").write_text(source.replace(clear, ""))
    figures = run(tmp_path, tmp_path / "dcl.sv")
    assert figures["reset_unknowns"] > 0
