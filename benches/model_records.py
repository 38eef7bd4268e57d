#!/usr/bin/env python3
"""Long records from the model at each corner: DNL and INL, SNDR against input frequency and level.

Usage: model_records.py OUT CORNER=PARAMETERS [CORNER=PARAMETERS ...]

PARAMETERS is the file that the characterise bench wrote at that corner. The
records take minutes, so they are a make target and stay out of CI.
"""

import csv
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adc import linearity, model, spectrum  # noqa: E402

PERIOD = 100e-9
START = 8
SAMPLES = 4096
FULL_SCALE_MV = 512.0
RAMP_SAMPLES = 2**17
RAMP_MV = 530.0
FREQUENCY_BINS = [31, 255, 511, 1021, 1531, 2015]
LEVELS_DBFS = [-60.0, -40.0, -30.0, -20.0, -12.0, -6.0, -3.0, -1.0, -0.21]
SPECTRUM_BIN = 2015


def sine_record(image, parameters, cycles, amplitude_mv):
    found = model.run_model(image, START + SAMPLES, "sine", parameters, noise=True, mismatch=True, seeds=model.SEEDS,
                            amplitude_mv=amplitude_mv, frequency_hz=cycles / SAMPLES / PERIOD)
    return np.array([found[START + index] for index in range(SAMPLES)])


def corner_records(image, corner, parameters):
    found = model.run_model(image, START + RAMP_SAMPLES, "ramp", parameters, noise=True, mismatch=True, seeds=model.SEEDS,
                            from_mv=-RAMP_MV, to_mv=RAMP_MV)
    ramp = np.array([found[START + index] for index in range(RAMP_SAMPLES)])
    dnl, inl = linearity.dnl_inl(ramp)

    by_frequency = []
    for cycles in FREQUENCY_BINS:
        result = spectrum.coherent_spectrum(sine_record(image, parameters, cycles, 500.0), SAMPLES, cycles)
        by_frequency.append((corner, cycles / SAMPLES / PERIOD / 1e6, result.sndr, result.sfdr, result.enob))

    by_level = []
    for level in LEVELS_DBFS:
        record = sine_record(image, parameters, SPECTRUM_BIN, FULL_SCALE_MV * 10 ** (level / 20))
        result = spectrum.coherent_spectrum(record, SAMPLES, SPECTRUM_BIN)
        by_level.append((corner, level, result.sndr, result.sfdr))
    return dnl, inl, by_frequency, by_level


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(arguments):
    if len(arguments) < 2:
        sys.exit(__doc__)
    out = Path(arguments[0])
    corners = {}
    for item in arguments[1:]:
        corner, _, path = item.partition("=")
        if not path or not Path(path).is_file():
            sys.exit(f"model_records: no parameter file for {item!r}")
        corners[corner] = Path(path)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as scratch:
        image = model.compile_model(scratch)
        linear_rows, frequency_rows, level_rows, summary = [], [], [], []
        for corner, parameters in corners.items():
            dnl, inl, by_frequency, by_level = corner_records(image, corner, parameters)
            linear_rows += [(corner, code, f"{d:.4f}", f"{i:.4f}") for code, d, i in zip(range(1, 1023), dnl, inl)]
            frequency_rows += [(c, f"{f:.4f}", f"{s:.2f}", f"{p:.2f}", f"{e:.3f}") for c, f, s, p, e in by_frequency]
            level_rows += [(c, f"{level:.2f}", f"{s:.2f}", f"{p:.2f}") for c, level, s, p in by_level]
            summary.append((corner, np.abs(dnl).max(), np.abs(inl).max(), int(np.sum(dnl <= -0.99)),
                            min(row[2] for row in by_frequency)))
            if corner == "tt":
                codes = sine_record(image, parameters, SPECTRUM_BIN, 500.0)
                write_csv(out / "spectrum_tt.csv", ["code"], [[code] for code in codes])

    write_csv(out / "linearity.csv", ["corner", "code", "dnl_lsb", "inl_lsb"], linear_rows)
    write_csv(out / "sndr_frequency.csv", ["corner", "frequency_mhz", "sndr_db", "sfdr_db", "enob_bits"], frequency_rows)
    write_csv(out / "sndr_level.csv", ["corner", "level_dbfs", "sndr_db", "sfdr_db"], level_rows)
    for corner, dnl_max, inl_max, missing, worst in summary:
        print(f"{corner}: DNL {dnl_max:.3f} LSB, INL {inl_max:.3f} LSB, {missing} missing codes, "
              f"lowest SNDR over frequency {worst:.2f} dB")


if __name__ == "__main__":
    main(sys.argv[1:])
