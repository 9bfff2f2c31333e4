"""Transistors of one subcircuit, flattened, with the nets on their terminals."""

import re
from dataclasses import dataclass

from richold import MeasurementError

MOS_CELL = re.compile(r"sg13_(?:lv|hv)_[np]mos")


@dataclass(frozen=True)
class Transistor:
    path: str
    cell: str
    drain: str
    gate: str
    source: str
    bulk: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and instance lines of every subcircuit, lower case.

    ngspice keeps the first definition of a name, so later ones are skipped here too.
    """
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            name, ports, body = current
            found.setdefault(name, (ports, body))
            current = None
        elif current is not None and words[0][0] in "xm":
            current[2].append(words)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return found


def transistors(text, cell):
    """Every MOS inside cell, with its instance path from cell and its nets.

    Nets of cell itself keep their names. A net inside a nested instance is
    named by the instance path, such as xcm1.topp.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")

    found = []

    def expand(name, prefix, nets, depth):
        if depth > 20:
            raise MeasurementError(f"subcircuit {name} nests too deep")
        ports, body = cells[name]
        for words in body:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise MeasurementError(f"instance {words[0]} in {name} has no cell")
            inner, terminals = nodes[-1], nodes[:-1]
            local = [nets.get(net, prefix + net) for net in terminals]
            path = prefix + words[0]
            if MOS_CELL.fullmatch(inner):
                if len(local) != 4:
                    raise MeasurementError(f"transistor {path} has {len(local)} terminals, not 4")
                found.append(Transistor(path, inner, *local))
            elif inner in cells:
                inner_ports = cells[inner][0]
                if len(inner_ports) != len(local):
                    raise MeasurementError(f"instance {path} gives {len(local)} nets to the {len(inner_ports)} ports of {inner}")
                expand(inner, path + ".", dict(zip(inner_ports, local)), depth + 1)

    ports = cells[cell][0]
    expand(cell, "", {port: port for port in ports}, 0)
    return found
