"""Timing constraints read from a Liberty file."""

import re
from pathlib import Path


def _block(text, start):
    """The text of the braced group that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise ValueError("unbalanced braces in the Liberty text")


def setup_time(path, cell, pin="D", edge="rising"):
    """The largest setup value (ns) of a register's data pin, over every table entry.

    edge is the clock edge that the register captures on: "rising" or "falling".
    """
    if edge not in ("rising", "falling"):
        raise ValueError(f"edge must be rising or falling, not {edge!r}")
    text = Path(path).read_text()
    found = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    if not found:
        raise ValueError(f"{path} has no cell {cell}")
    body = _block(text, found.end())
    found = re.search(rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)', body)
    if not found:
        raise ValueError(f"{cell} has no pin {pin}")
    pin_body = _block(body, found.end())
    values = []
    position = 0
    while (timing := re.search(r"\btiming\s*\(\s*\)", pin_body[position:])):
        group = _block(pin_body, position + timing.end())
        position += timing.end() + len(group)
        if re.search(rf'timing_type\s*:\s*"?setup_{edge}"?', group):
            for table in re.findall(r'values\s*\(([^;]*)\)\s*;', group):
                values += [float(number) for number in re.findall(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", table)]
    if not values:
        raise ValueError(f"{cell} pin {pin} has no setup_{edge} table")
    return max(values)
