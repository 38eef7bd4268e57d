import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from adc.netlist import mos_devices, parse_netlist
from adc.raw import RawFileError, read_raw, read_raw_plots
from adc.stress import device_stress

CASES = Path(__file__).parent / "cases"


def run_ngspice(deck, directory):
    # a private HOME keeps a user's .spiceinit out of the run
    environment = dict(os.environ, HOME=str(directory))
    shutil.copy(CASES / deck, directory / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    directory = tmp_path_factory.mktemp("divider")
    run_ngspice("divider_deck.sp", directory)
    return directory


@pytest.fixture(scope="module")
def stress_run(tmp_path_factory):
    directory = tmp_path_factory.mktemp("stress")
    run_ngspice("stress_deck.sp", directory)
    return directory


@pytest.mark.parametrize("name", ["divider_binary.raw", "divider_ascii.raw"])
def test_divider_values(divider, name):
    vectors = read_raw(divider / name)
    assert list(vectors) == ["time", "v(a)", "v(b)", "v(x1.mid)"]
    time = vectors["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(1e-6)
    assert np.all(np.diff(time) > 0)
    assert vectors["v(a)"] == pytest.approx(time * 1e6, abs=1e-9)
    assert vectors["v(b)"] == pytest.approx(0.25 * vectors["v(a)"], abs=1e-9)
    assert vectors["v(x1.mid)"] == pytest.approx(0.125 * vectors["v(a)"], abs=1e-9)
    assert all(vector.dtype == np.float64 for vector in vectors.values())


def test_binary_and_ascii_agree(divider):
    binary = read_raw(divider / "divider_binary.raw")
    text = read_raw(divider / "divider_ascii.raw")
    for name in binary:
        assert text[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-15)


def test_several_plots_need_a_choice(divider, tmp_path):
    joined = tmp_path / "joined.raw"
    joined.write_bytes((divider / "divider_binary.raw").read_bytes()
                       + (divider / "divider_ascii.raw").read_bytes())
    assert len(read_raw_plots(joined)) == 2
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(joined)
    assert read_raw(joined, plot=1)["v(b)"][-1] == pytest.approx(0.25)


@pytest.mark.parametrize("name", ["divider_binary.raw", "divider_ascii.raw"])
@pytest.mark.parametrize("keep", [0.3, 0.95, 0.999])
def test_truncated_file_fails(divider, tmp_path, name, keep):
    data = (divider / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(RawFileError):
        read_raw(cut)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pts:"),
    (b"Flags: real", b"Flags: weird"),
    (b"\t2\tv(b)", b"\t5\tv(b)"),
    (b"Variables:\n", b"Variables\n"),
])
def test_garbled_header_fails(divider, tmp_path, old, new):
    data = (divider / "divider_binary.raw").read_bytes()
    assert old in data
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(bad)


def test_garbled_values_fail(divider, tmp_path):
    data = (divider / "divider_ascii.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(b"e-01\n", b"e-0x\n", 1))
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(bad)
    bad.write_bytes((divider / "divider_binary.raw").read_bytes() + b"\x00\x01junk")
    with pytest.raises(RawFileError):
        read_raw(bad)


def test_empty_or_missing_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(empty)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


def test_stress_from_an_ngspice_run(stress_run):
    vectors = read_raw(stress_run / "stress.raw")
    netlist = parse_netlist((CASES / "stress_deck.sp").read_text(), deck=True)
    report = device_stress(vectors, mos_devices(netlist), time=vectors["time"])
    by_name = {result.name: result for result in report.devices}

    # divider mid node sits at 1 + 2.3 * 0.4 V once the source reaches 3.3 V
    inner = by_name["xdiv.x1.m2"]
    assert inner.vmax == pytest.approx(1.92, abs=1e-6)
    assert inner.pair == ("g", "b")
    assert inner.time >= 10e-9
    assert by_name["xdiv.m1"].kind == "thick"
    assert report.worst.name == "m3"
    assert report.worst.vmax == pytest.approx(3.3, abs=1e-6)

    del vectors["v(xdiv.x1.deep)"]
    with pytest.raises(KeyError, match="xdiv.x1.deep"):
        device_stress(vectors, mos_devices(netlist))
