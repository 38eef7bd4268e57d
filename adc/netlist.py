import fnmatch
import re
from dataclasses import dataclass, field

from .stress import Device

MOS_TERMINALS = ("d", "g", "s", "b")
MAX_DEPTH = 50


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    subcircuits: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)


def _strip_comment(line):
    for marker in (" $", "\t$", ";", "//"):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    return line


def _logical_lines(text, deck):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if deck and number == 1:
            continue
        line = _strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def _split(line):
    line = re.sub(r"\s*=\s*", "=", line.lower())
    tokens = line.split()
    if "params:" in tokens:
        tokens = tokens[:tokens.index("params:")]
    while tokens and "=" in tokens[-1]:
        tokens.pop()
    return tokens


def parse_netlist(*texts, deck=False):
    """Subcircuits, top-level elements and globals of one or more netlist texts.

    Names are folded to lower case, as ngspice does. With deck true the
    first line of every text is its title and is skipped.
    """
    netlist = Netlist()
    redefined = []
    for text in texts:
        current = None
        skipping = False
        for number, line in _logical_lines(text, deck):
            tokens = _split(line)
            keyword = tokens[0] if tokens else line.split()[0].lower()

            if skipping:
                skipping = keyword != ".endc"
                continue
            if keyword == ".control":
                skipping = True
            elif keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"line {number}: .subckt inside {current.name}")
                if len(tokens) < 2:
                    raise ValueError(f"line {number}: .subckt without a name")
                current = Subcircuit(tokens[1], tokens[2:])
                earlier = netlist.subcircuits.setdefault(current.name, current)
                if earlier is not current:
                    redefined.append((number, earlier, current))
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"line {number}: .ends without .subckt")
                current = None
            elif keyword == ".global":
                netlist.globals.update(tokens[1:])
            elif keyword == ".end":
                break
            elif keyword.startswith("."):
                continue
            elif keyword[0] in "mx":
                if current is not None:
                    current.elements.append((number, tokens))
                else:
                    netlist.top.append((number, tokens))
        if current is not None:
            raise ValueError(f"subcircuit {current.name} has no .ends")

    # ngspice keeps the first of two definitions, so only an equal copy is harmless
    for number, earlier, later in redefined:
        if earlier.ports != later.ports or [tokens for _, tokens in earlier.elements] != [tokens for _, tokens in later.elements]:
            raise ValueError(f"line {number}: subcircuit {later.name} is defined twice, in different ways")
    return netlist


def _is_mos(cell):
    return re.search(r"(^|_)[np]fet", cell.rsplit("__", 1)[-1]) is not None


def mos_devices(netlist, cell=None, instance=None, nets=None, opaque=()):
    """Every MOS device under the top level, or under `cell` placed as `instance`.

    Node names are hierarchical as in ngspice vectors (xdut.x1.n); a port
    takes its parent's net. The ports of `cell` connect to `nets`, or to
    top-level nets of the same names. Instances of undefined cells are an
    error unless they are kit primitives (sky130_fd_pr__*) or match a
    pattern in `opaque`.
    """
    if isinstance(netlist, str):
        netlist = parse_netlist(netlist)
    devices = []

    def net(node, prefix, ports):
        if node in ("0", "gnd"):
            return "0"
        if node in netlist.globals:
            return node
        if node in ports:
            return ports[node]
        return prefix + node

    def expand(elements, prefix, ports, depth):
        if depth > MAX_DEPTH:
            raise ValueError(f"hierarchy deeper than {MAX_DEPTH} levels at {prefix}")
        for number, tokens in elements:
            name = tokens[0]
            path = prefix + name
            if name[0] == "m":
                if len(tokens) < 6:
                    raise ValueError(f"line {number}: MOS {name} needs four nodes and a model")
                nodes = [net(node, prefix, ports) for node in tokens[1:5]]
                devices.append(Device(path, tokens[5], dict(zip(MOS_TERMINALS, nodes))))
                continue

            if len(tokens) < 2:
                raise ValueError(f"line {number}: instance {name} has no cell")
            target = tokens[-1]
            nodes = [net(node, prefix, ports) for node in tokens[1:-1]]
            if target in netlist.subcircuits:
                inner = netlist.subcircuits[target]
                if len(nodes) != len(inner.ports):
                    raise ValueError(f"line {number}: {name} connects {len(nodes)} nodes "
                                     f"to {target}, which has {len(inner.ports)} ports")
                expand(inner.elements, path + ".", dict(zip(inner.ports, nodes)), depth + 1)
            elif _is_mos(target):
                if len(nodes) != 4:
                    raise ValueError(f"line {number}: MOS {name} needs four nodes, has {len(nodes)}")
                devices.append(Device(path, target, dict(zip(MOS_TERMINALS, nodes))))
            elif target.startswith("sky130_fd_pr__"):
                continue
            elif any(fnmatch.fnmatch(target, pattern.lower()) for pattern in opaque):
                continue
            else:
                raise KeyError(f"line {number}: {name} places {target}, which is not defined")

    if cell is None:
        expand(netlist.top, "", {}, 0)
        return devices

    cell = cell.lower()
    if cell not in netlist.subcircuits:
        raise KeyError(f"subcircuit {cell} is not defined")
    ports = netlist.subcircuits[cell].ports
    outer = [node.lower() for node in nets] if nets is not None else list(ports)
    if len(outer) != len(ports):
        raise ValueError(f"{cell} has {len(ports)} ports, {len(outer)} nets given")
    outer = [net(node, "", {}) for node in outer]
    prefix = instance.lower() + "." if instance else ""
    expand(netlist.subcircuits[cell].elements, prefix, dict(zip(ports, outer)), 0)
    return devices


def open_gate(text, cell, device, copy):
    """A copy of subcircuit cell, named copy, whose device has its gate on a port of its own.

    The copy has two more ports than the cell: the net that drove the gate, then the gate.
    A loop through that gate can then be opened by a bench for a loop-gain injection.
    """
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if _split(line)[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if _split(lines[index])[:1] == [".ends"]), None)
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")

    body = []
    for line in lines[start + 1:end]:
        if line.lstrip().startswith("+") and body:
            body[-1] += " " + line.lstrip()[1:].strip()
        else:
            body.append(line.strip())
    header = lines[start].strip()

    found = [index for index, line in enumerate(body) if line.split()[:1] and line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise ValueError(f"subcircuit {cell} holds {len(found)} devices named {device}")
    tokens = body[found[0]].split()
    if len(tokens) < 6 or "=" in "".join(tokens[1:5]):
        raise ValueError(f"{device} in {cell} is not a four-terminal device: {body[found[0]]}")
    driver = tokens[2]
    gate = f"{driver}_opened"
    ports = [token.lower() for token in _split(header)[2:]]
    if driver.lower() in ports:
        raise ValueError(f"the gate of {device} is the port {driver}, which needs no copy")
    tokens[2] = gate
    body[found[0]] = " ".join(tokens)
    return "\n".join([f"{header.split()[0]} {copy} {' '.join(header.split()[2:])} {driver} {gate}", *body, ".ends", ""])


def replace_subcircuits(text, replacements):
    """The netlist text with each named subcircuit swapped for the one given.

    Every replacement must define exactly the subcircuit it stands for, with
    the same ports in the same order, and the text must define it once.
    """
    wanted = {name.lower(): body for name, body in replacements.items()}
    kept, found, block = [], set(), None
    for line in text.splitlines(keepends=True):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if block is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            name = words[1].lower()
            if name in found:
                raise ValueError(f"subcircuit {name} is defined twice")
            found.add(name)
            block = [line]
            continue
        if block is not None:
            block.append(line)
            if keyword == ".ends":
                old = parse_netlist("".join(block)).subcircuits[name]
                new = parse_netlist(wanted[name]).subcircuits
                if list(new) != [name]:
                    raise ValueError(f"the replacement of {name} defines {', '.join(new) or 'nothing'}")
                if new[name].ports != old.ports:
                    raise ValueError(f"the replacement of {name} has ports {new[name].ports}, not {old.ports}")
                kept.append(wanted[name].rstrip("\n") + "\n")
                block = None
            continue
        kept.append(line)
    if block is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    missing = sorted(set(wanted) - found)
    if missing:
        raise KeyError(f"the netlist defines no {', '.join(missing)}")
    return "".join(kept)
