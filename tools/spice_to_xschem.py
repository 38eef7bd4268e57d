#!/usr/bin/env python3
"""Draw an xschem schematic and symbol from a leaf cell's annotated subcircuit.

The subcircuit in xschem/src/CELL.spice is the text that is written and reviewed.
Every device becomes its kit symbol with a net label on each pin, placed on a grid,
and the comment after a device (after ';') is written beside it as its sizing note.
A comment line starts a new row of devices under that heading.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

PDK_XSCHEM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
STDCELL_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

MOS_MODELS = {"nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5", "pfet_01v8_hvt"}
PITCH_X, PITCH_Y = 560, 300
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class SourceError(Exception):
    pass


def symbol_pins(path):
    """{pin name: (x, y)} of a symbol, from its pin boxes."""
    pins = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", path.read_text()):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise SourceError(f"{path}: no pins")
    return pins


def stdcell_ports():
    ports = {}
    for match in re.finditer(r"(?m)^\.subckt sky130_fd_sc_hd__(\S+) (.*)$", STDCELL_SPICE.read_text()):
        ports[match[1]] = match[2].split()
    return ports


def junctions(width, fingers):
    """Drain and source areas and perimeters of a MOS device, as the kit's symbols compute them."""
    per = width / fingers
    inner, outer = (fingers + 1) // 2, (fingers + 2) // 2
    return {"ad": inner * per * 0.29, "as": outer * per * 0.29,
            "pd": 2 * inner * (per + 0.29), "ps": 2 * outer * (per + 0.29)}


def fmt(value):
    return f"{value:.6g}"


def parse(text):
    """(name, ports, rows) with rows = [(heading, [device, ...])]."""
    lines = text.replace("\n+", " ").split("\n")
    head = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if head is None:
        raise SourceError("no .subckt line")
    words = head.split()
    name, ports = words[1], words[2:]
    rows, heading = [], ""
    for line in lines[lines.index(head) + 1:]:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.lower().startswith(".ends"):
            break
        if stripped.startswith("*"):
            heading = stripped.lstrip("* ").strip()
            rows.append((heading, []))
            continue
        body, _, note = stripped.partition(";")
        if not rows:
            rows.append(("", []))
        rows[-1][1].append((body.split(), note.strip()))
    return name, ports, rows


def device(words, note, cells, project):
    """(symbol, {pin: node}, attributes) of one source line."""
    name = words[0]
    letter = name[0].upper()
    nodes = [word for word in words[1:] if "=" not in word]
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    model = nodes.pop()
    if letter == "M":
        if model not in MOS_MODELS or len(nodes) != 4:
            raise SourceError(f"{name}: a MOS device takes d g s b and one of {sorted(MOS_MODELS)}")
        width, length, fingers = float(values["W"]), float(values["L"]), int(values.get("nf", 1))
        attributes = {"name": name, "L": fmt(length), "W": fmt(width), "nf": fingers, "mult": values.get("m", 1),
                      **{key: fmt(value) for key, value in junctions(width, fingers).items()},
                      "nrd": fmt(0.29 / width), "nrs": fmt(0.29 / width), "sa": 0, "sb": 0, "sd": 0,
                      "model": model, "spiceprefix": "X"}
        return f"sky130_fd_pr/{model}.sym", dict(zip("DGSB", nodes)), attributes
    if letter == "C" and model == "cap_mim_m3_1":
        attributes = {"name": name, "model": model, "W": values["W"], "L": values["L"], "MF": values.get("MF", 1), "spiceprefix": "X"}
        return "sky130_fd_pr/cap_mim_m3_1.sym", {"c0": nodes[0], "c1": nodes[1]}, attributes
    if letter == "C":
        if not name.lower().startswith("cwire"):
            raise SourceError(f"{name}: only estimated wire loads (cwire_*) may be ideal capacitors")
        return "capa.sym", {"p": nodes[0], "m": nodes[1]}, {"name": name, "value": model, "m": 1}
    if letter == "R" and model == "res_high_po":
        attributes = {"name": name, "W": values["W"], "L": values["L"], "model": model, "spiceprefix": "X", "mult": values.get("m", 1)}
        return "sky130_fd_pr/res_high_po.sym", dict(zip(["P", "M", "B"], nodes)), attributes
    if letter == "D":
        attributes = {"name": name, "model": model, "area": values["area"], "perim": values["perim"], "spiceprefix": "X"}
        return "sky130_fd_pr/diode.sym", {"d0": nodes[0], "d1": nodes[1]}, attributes
    if letter == "X" and model.startswith("sky130_fd_sc_hd__"):
        cell = model.removeprefix("sky130_fd_sc_hd__")
        ports = cells.get(cell)
        if ports is None or len(ports) != len(nodes):
            raise SourceError(f"{name}: {model} takes {ports}")
        pins = dict(zip(ports, nodes))
        power = {key: pins.pop(key) for key in ("VGND", "VNB", "VPB", "VPWR")}
        return f"sky130_stdcells/{cell}.sym", pins, {"name": name, **power, "prefix": "sky130_fd_sc_hd__"}
    if letter == "X" and model in project:
        ports = project[model]
        if len(ports) != len(nodes):
            raise SourceError(f"{name}: {model} takes {ports}")
        return f"{model}.sym", dict(zip(ports, nodes)), {"name": name}
    raise SourceError(f"{name}: no symbol for {model}")


def attribute_text(attributes):
    return " ".join(f"{key}={value}" for key, value in attributes.items())


def schematic(name, ports, rows, cells, project, source):
    out = [HEADER.rstrip("\n")]
    out.append(f"T {{generated from {source} by tools/spice_to_xschem.py}} 0 -160 0 0 0.3 0.3 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} {-300} {index * 40} 0 0 {{name=p{index} lab={port}}}")
    y = 0
    for heading, devices in rows:
        if heading:
            out.append(f"T {{{heading}}} 0 {y} 0 0 0.4 0.4 {{}}")
        y += 80
        for column, (words, note) in enumerate(devices):
            if column and column % 4 == 0:
                y += PITCH_Y
            x = 100 + (column % 4) * PITCH_X
            symbol, pins, attributes = device(words, note, cells, project)
            place = PDK_XSCHEM / symbol if "/" in symbol else None
            geometry = symbol_pins(place) if place else project_pins(project[words[-1]] if symbol != "capa.sym" else None, symbol)
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attribute_text(attributes)}}}")
            for pin, node in pins.items():
                if pin not in geometry:
                    raise SourceError(f"{words[0]}: {symbol} has no pin {pin}")
                px, py = geometry[pin]
                flip = 1 if px > 0 else 0
                out.append(f"C {{lab_pin.sym}} {fmt(x + px)} {fmt(y + py)} 0 {flip} {{name=l_{words[0]}_{pin} lab={node}}}")
            if note:
                out.append(f"T {{{note}}} {x + 110} {y - 10} 0 0 0.2 0.2 {{}}")
        y += PITCH_Y
    return "\n".join(out) + "\n"


CAPA_PINS = {"p": (0, -30), "m": (0, 30)}


def project_pins(ports, symbol):
    if symbol == "capa.sym":
        return CAPA_PINS
    return {port: (-100 if index % 2 == 0 else 100, (index // 2) * 20 - 100) for index, port in enumerate(ports)}


def symbol_text(name, ports):
    rows = (len(ports) + 1) // 2
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}', "V {}", "S {}", "E {}",
             f"B 4 -80 -120 80 {rows * 20 - 100} {{}}", f"T {{@symname}} -60 -140 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(ports):
        x, y = project_pins(ports, "")[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"L 4 {x} {y} {x * 0.8} {y} {{}}")
        lines.append(f"T {{{port}}} {x * 0.75} {y - 6} 0 {1 if x > 0 else 0} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("xschem"))
    parser.add_argument("--library", type=Path, default=Path("xschem/src"), help="folder of the other cells' sources")
    arguments = parser.parse_args()
    cells = stdcell_ports()
    project = {}
    for other in sorted(arguments.library.glob("*.spice")):
        head = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", other.read_text())
        if head:
            project[head[1]] = head[2].split()
    parsed = {}
    for source in arguments.sources:
        name, ports, rows = parse(source.read_text())
        if name != source.stem:
            raise SourceError(f"{source}: holds {name}")
        parsed[name] = (ports, rows, source)
    project |= {name: ports for name, (ports, _, _) in parsed.items()}
    for name, (ports, rows, source) in parsed.items():
        (arguments.out / f"{name}.sch").write_text(schematic(name, ports, rows, cells, project, source))
        (arguments.out / f"{name}.sym").write_text(symbol_text(name, ports))


if __name__ == "__main__":
    try:
        main()
    except (SourceError, KeyError) as error:
        sys.exit(f"spice_to_xschem: {error}")
