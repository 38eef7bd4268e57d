import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VR = 0.512


def stage_bits(vin):
    p = [int(vin > (2 * i - 1) * VR / 16) for i in range(1, 8)]
    n = [int(vin > -(2 * i - 1) * VR / 16) for i in range(1, 8)]
    return sum(p) + sum(n) - 7, p, n


def conversion(vin):
    """Flash words of an ideal pipeline, and the code they stand for."""
    d1, p1, n1 = stage_bits(vin)
    residue1 = 8 * vin - d1 * VR
    d2, p2, n2 = stage_bits(residue1)
    residue2 = 8 * residue1 - d2 * VR
    flash = [int(residue2 > k * VR / 8) for k in range(-7, 8)]
    word = lambda bits: int("".join(map(str, bits)), 2)
    return word(p1 + n1), word(p2 + n2), word(flash), 512 + 64 * d1 + 8 * d2 + sum(flash) - 8


@pytest.fixture(scope="module")
def replay(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    folder = tmp_path_factory.mktemp("dcl")
    binary = folder / "dcl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/dcl.sv"), str(ROOT / "benches/dcl_replay.sv")],
                   check=True)

    def run(lines):
        vectors = folder / "vectors.txt"
        vectors.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}"], capture_output=True, text=True)
        return done.returncode, done.stdout

    return run


def schedule(records, extra=4):
    """Stage 1 words at the falling edge after their sample, stage 2 at the next rising, stage 3 at the falling after."""
    count = len(records) + extra
    rise, fall1, fall3 = [0] * count, [0] * count, [0] * count
    for index, (word1, word2, word3, _) in enumerate(records):
        fall1[index + 1] = word1
        rise[index + 2] = word2
        fall3[index + 2] = word3
    lines = []
    for edge in range(count):
        lines += [f"R {rise[edge]:x} 0", f"F {fall1[edge]:x} {fall3[edge]:x}"]
    return lines


def codes_of(output):
    found = {}
    for line in output.splitlines():
        if line.startswith("code"):
            _, edge, value = line.split()
            found[int(edge)] = int(value)
    return found


def test_codes_follow_the_input_in_both_directions(replay):
    generator = random.Random(7)
    inputs = [generator.uniform(-0.512, 0.511) for _ in range(100)] + [-0.4, 0.4]
    records = [conversion(vin) for vin in inputs]
    status, output = replay(schedule(records))
    assert status == 0
    found = codes_of(output)
    for index, vin in enumerate(inputs):
        assert found[index + 3] == records[index][3]
        assert abs(found[index + 3] - 512 - vin * 1000) <= 1.0
    assert found[len(inputs) + 1] < 200 and found[len(inputs) + 2] > 800


def test_a_word_one_edge_late_gives_other_codes(replay):
    inputs = [0.3, -0.3, 0.1, -0.2, 0.45, -0.45]
    records = [conversion(vin) for vin in inputs]
    late = [(word1, word2, word3, code) for (word1, _, word3, code), (_, word2, _, _) in zip(records, records[1:] + records[:1])]
    _, output = replay(schedule(late))
    found = codes_of(output)
    assert any(found[index + 3] != records[index][3] for index in range(len(inputs)))


def test_every_code_is_known_after_reset(replay):
    status, output = replay(["R 0 0", "F 0 0"])
    assert status == 0
    assert "x" not in output.lower().replace("code", "")


def test_garbled_vectors_fail(replay):
    status, output = replay(["R 0 0", "Q 12"])
    assert status != 0 or "unreadable" in output.lower()
