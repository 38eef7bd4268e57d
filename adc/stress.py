from dataclasses import dataclass, field
from itertools import combinations

import numpy as np

GROUND = ("0", "gnd")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: dict = field(hash=False)


@dataclass(frozen=True)
class DeviceStress:
    name: str
    model: str
    kind: str
    vmax: float
    pair: tuple
    index: int
    time: float


@dataclass(frozen=True)
class StressReport:
    devices: list
    worst: DeviceStress
    worst_thick: DeviceStress

    @property
    def thin_vmax(self):
        if self.worst is None:
            raise ValueError("the run holds no thin device")
        return self.worst.vmax


def device_kind(model):
    """'thin' for 1.8 V MOS, 'thick' for g5v0d10v5, 'other' for anything else."""
    base = model.lower().rsplit("__", 1)[-1]
    if base.startswith(("nfet_01v8", "pfet_01v8")):
        return "thin"
    if "g5v0d10v5" in base:
        return "thick"
    return "other"


def _as_device(item):
    if isinstance(item, Device):
        return item
    name, model, terminals = item
    return Device(name, model, dict(terminals))


def _lookup(waveforms, node):
    lowered = node.lower()
    for key in (lowered, f"v({lowered})"):
        if key in waveforms:
            return key
    if lowered in GROUND:
        return None
    raise KeyError(f"node {node} is not in the waveforms")


def device_stress(waveforms, devices, time=None):
    """Largest voltage between any two terminals of every device over the run.

    The report's `worst` is the worst thin (1.8 V) device, `worst_thick`
    the worst g5v0d10v5 device. Node names are matched as given, in lower
    case, or as v(node). Ground (0, gnd) reads as zero when it is not saved.
    """
    waveforms = {key.lower() if isinstance(key, str) else key: np.asarray(value, dtype=float)
                 for key, value in waveforms.items()}
    lengths = {value.shape for value in waveforms.values()}
    if len(lengths) != 1 or len(next(iter(lengths))) != 1:
        raise ValueError("waveforms must be one-dimensional arrays of one common length")
    length = next(iter(lengths))[0]
    if length == 0:
        raise ValueError("waveforms are empty")
    if time is not None:
        time = np.asarray(time, dtype=float)
        if time.shape != (length,):
            raise ValueError("time axis does not match the waveforms")

    devices = [_as_device(item) for item in devices]
    if not devices:
        raise ValueError("no devices to check")

    ground = np.zeros(length)
    finite = {}
    results = []
    for device in devices:
        if len(device.terminals) < 2:
            raise ValueError(f"device {device.name} has fewer than two terminals")
        voltages = {}
        for terminal, node in device.terminals.items():
            key = _lookup(waveforms, node)
            if key is None:
                voltages[terminal] = ground
                continue
            if key not in finite:
                finite[key] = bool(np.all(np.isfinite(waveforms[key])))
            if not finite[key]:
                raise ValueError(f"node {node} of device {device.name} has a non-finite value")
            voltages[terminal] = waveforms[key]

        best = None
        for a, b in combinations(voltages, 2):
            difference = np.abs(voltages[a] - voltages[b])
            index = int(np.argmax(difference))
            if best is None or difference[index] > best[0]:
                best = (float(difference[index]), (a, b), index)

        vmax, pair, index = best
        results.append(DeviceStress(
            name=device.name,
            model=device.model,
            kind=device_kind(device.model),
            vmax=vmax,
            pair=pair,
            index=index,
            time=float(time[index]) if time is not None else float("nan"),
        ))

    def worst_of(kind):
        chosen = [result for result in results if result.kind == kind]
        return max(chosen, key=lambda result: result.vmax) if chosen else None

    return StressReport(devices=results, worst=worst_of("thin"), worst_thick=worst_of("thick"))
