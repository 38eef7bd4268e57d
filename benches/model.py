#!/usr/bin/env python3
"""Real-number model at this corner: characterise the blocks, then 4096 conversions with noise and mismatch.

Run by signoff as a command bench.
"""

import os
import sys
import time
from pathlib import Path

from characterise import parameter_file, print_parameters
from stimulus import PERIOD, ROOT

sys.path.insert(0, str(ROOT))

from adc import model, spectrum  # noqa: E402

SAMPLES = 4096
CYCLES = 2015
AMPLITUDE_MV = 500.0
START = 8


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    started = os.times()
    begun = time.time()

    parameters, path = parameter_file(environment, folder)

    image = model.compile_model(folder)
    found = model.run_model(image, START + SAMPLES, "sine", path, noise=True, mismatch=True, seeds=model.SEEDS,
                            amplitude_mv=AMPLITUDE_MV, frequency_hz=CYCLES / SAMPLES / PERIOD)
    record = [found[START + index] for index in range(SAMPLES)]
    (folder / "codes.txt").write_text("\n".join(str(code) for code in record) + "\n")
    result = spectrum.coherent_spectrum(record, SAMPLES, CYCLES)

    finished = os.times()
    cpu = finished.children_user + finished.children_system + finished.user + finished.system \
        - started.children_user - started.children_system - started.user - started.system
    print_parameters(parameters)
    print(f"sndr_db = {result.sndr:.3f}")
    print(f"sfdr_db = {result.sfdr:.3f}")
    print(f"enob_bits = {result.enob:.3f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"wall_minutes = {(time.time() - begun) / 60:.2f}")


if __name__ == "__main__":
    main()
