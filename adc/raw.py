import numpy as np

REQUIRED = ("plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    pass


def _line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError("file ends inside a header")
    try:
        text = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"header line at byte {position} is not text") from None
    return text, end + 1


def _header(data, position):
    header = {}
    while True:
        text, position = _line(data, position)
        if not text.strip() and not header:
            continue
        key, colon, value = text.partition(":")
        if not colon:
            raise RawFileError(f"header line {text!r} has no key")
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()

    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise RawFileError(f"header lacks {', '.join(missing)}")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError("variable or point count is not a number") from None
    if count < 1 or points < 0:
        raise RawFileError("variable or point count is out of range")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        kind = complex
    elif "real" in flags:
        kind = float
    else:
        raise RawFileError(f"unknown flags {header['flags']!r}")
    if "unpadded" in flags:
        raise RawFileError("unpadded raw files are not supported")

    names = []
    for number in range(count):
        text, position = _line(data, position)
        fields = text.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise RawFileError(f"variable line {text!r} is not variable {number}")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError("a variable name appears twice")

    text, position = _line(data, position)
    section = text.strip().lower()
    if section not in ("binary:", "values:"):
        raise RawFileError(f"expected Binary: or Values:, got {text!r}")
    return header["plotname"], names, points, kind, section == "binary:", position


def _binary(data, position, names, points, kind):
    width = 16 if kind is complex else 8
    size = len(names) * points * width
    if position + size > len(data):
        raise RawFileError(f"binary data is truncated: {len(data) - position} of {size} bytes")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if kind is complex:
        values = values[0::2] + 1j * values[1::2]
    values = values.reshape(points, len(names))
    return values, position + size


def _ascii(data, position, names, points, kind):
    step = len(names) + 1
    needed = points * step
    tokens = []
    while len(tokens) < needed:
        if position >= len(data):
            raise RawFileError(f"ASCII data is truncated: {len(tokens)} of {needed} values")
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError("ASCII data is truncated inside its last line")
        end += 1
        try:
            text = data[position:end].decode("ascii")
        except UnicodeDecodeError:
            raise RawFileError(f"ASCII data at byte {position} is not text") from None
        if text.startswith("Title:"):
            raise RawFileError(f"ASCII data is truncated: {len(tokens)} of {needed} values")
        tokens.extend(text.split())
        position = end
    if len(tokens) != needed:
        raise RawFileError("ASCII data holds more values than the header gives")

    rows = [tokens[point * step:(point + 1) * step] for point in range(points)]
    if [row[0] for row in rows] != [str(point) for point in range(points)]:
        raise RawFileError("ASCII points are not numbered in order")
    try:
        if kind is complex:
            values = np.array([[complex(*map(float, item.split(","))) for item in row[1:]]
                               for row in rows], dtype=complex)
        else:
            values = np.array([row[1:] for row in rows], dtype=float)
    except (TypeError, ValueError) as error:
        raise RawFileError(f"ASCII data is garbled: {error}") from None
    return values.reshape(points, len(names)), position


def read_raw_plots(path):
    """Every plot of an ngspice raw file as (plot name, {vector name: array})."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.strip():
        raise RawFileError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plotname, names, points, kind, binary, position = _header(data, position)
        reader = _binary if binary else _ascii
        values, position = reader(data, position, names, points, kind)
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"plot {plotname!r} holds a non-finite value")
        plots.append((plotname, {name: values[:, number].copy() for number, name in enumerate(names)}))
    return plots


def read_raw(path, plot=None):
    """Vectors of one plot of an ngspice raw file, keyed by lower-case name.

    A file with several plots needs `plot`, the index of the one to read.
    """
    plots = read_raw_plots(path)
    if plot is None:
        if len(plots) != 1:
            raise RawFileError(f"{path} holds {len(plots)} plots, choose one")
        plot = 0
    return plots[plot][1]
