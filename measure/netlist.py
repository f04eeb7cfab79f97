"""Flat list of the kit devices under a SPICE subcircuit, schematic or extracted."""

from collections import namedtuple
from pathlib import Path

from .errors import MeasureError

# path: instance names from the top subcircuit down, joined by '.'
# nets: node names, inner ones prefixed as the extraction names them (x1/n is x1_n)
Element = namedtuple("Element", "path model nets params")


def read_subcircuits(path):
    """name -> (ports, element lines as word lists) of every .subckt in a SPICE file
    and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".include":
            found.update(read_subcircuits(path.parent / line.split()[1].strip("\"'")))
        elif words[0] == ".subckt":
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            found[current][1].append(words)
    return found


def flatten(subcircuits, name, nets=None, prefix="", path=""):
    """Every instance of a subcircuit that is not defined in `subcircuits` (a kit device)
    under `name`, as Elements."""
    if name not in subcircuits:
        raise MeasureError(f"no subcircuit {name}")
    ports, lines = subcircuits[name]
    local = dict(zip(ports, nets if nets is not None else ports))
    elements = []
    for words in lines:
        positional = [w for w in words if "=" not in w]
        instance, nodes, model = positional[0], positional[1:-1], positional[-1]
        mapped = [local.get(node, f"{prefix}{node}") for node in nodes]
        if model in subcircuits:
            elements += flatten(subcircuits, model, mapped, f"{prefix}{instance}_",
                                f"{path}{instance}.")
        else:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            elements.append(Element(f"{path}{instance}", model, mapped, params))
    return elements
