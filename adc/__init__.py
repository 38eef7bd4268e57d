from .codes import (align_streams, clock_edges, output_code, sample_bits, stage_code,
                    thermometer_ones, words_to_codes)
from .netlist import mos_devices, parse_netlist
from .raw import RawFileError, read_raw, read_raw_plots
from .residue import ideal_residue, ideal_stage_code, residue_error, stage_thresholds
from .spectrum import coherent_spectrum, ideal_codes
from .stress import Device, device_kind, device_stress
from .trip import trip_from_search, trip_point

__all__ = [
    "align_streams", "clock_edges", "output_code", "sample_bits", "stage_code",
    "thermometer_ones", "words_to_codes",
    "mos_devices", "parse_netlist",
    "RawFileError", "read_raw", "read_raw_plots",
    "ideal_residue", "ideal_stage_code", "residue_error", "stage_thresholds",
    "coherent_spectrum", "ideal_codes",
    "Device", "device_kind", "device_stress",
    "trip_from_search", "trip_point",
]
