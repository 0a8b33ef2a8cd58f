"""Flattening of a SPICE deck down to its npn13G2 instances."""

import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def _logical_lines(path, seen, title=True):
    path = Path(path)
    if path in seen:
        return
    seen.add(path)
    text = path.read_text(errors="replace")
    if title:
        text = text.split("\n", 1)[-1] if "\n" in text else ""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = match[1]
            if "/libs.tech/" in name:
                continue
            other = path.parent / name
            if not other.exists():
                raise NetlistError(f"{path}: included file {name} not found")
            yield from _logical_lines(other, seen, title=False)
        else:
            yield line


def read(path):
    """Subcircuits {name: (ports, elements)} and top-level elements of a deck; the first line is its title."""
    subcircuits, top, inside = {}, [], None
    for line in _logical_lines(path, set()):
        words = [word for word in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line)) if word]
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            inside = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            subcircuits.setdefault(inside, (ports, []))
        elif head == ".ends":
            if inside is None:
                raise NetlistError(".ends without .subckt")
            inside = None
        elif head.startswith("."):
            continue
        elif head[0] == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            element = (words[0].lower(), nodes[:-1], nodes[-1])
            (subcircuits[inside][1] if inside else top).append(element)
    if inside is not None:
        raise NetlistError(f".subckt {inside} has no .ends")
    return subcircuits, top


def hbts(path, model="npn13g2"):
    """Every instance of the model as (path, collector, base, emitter) with flattened ngspice node names."""
    subcircuits, top = read(path)
    found = []

    def walk(elements, prefix, mapping):
        for name, nodes, cell in elements:
            full = prefix + name
            named = [mapping.get(node, node if not prefix or node == "0" else prefix + node) for node in nodes]
            if cell == model:
                if len(named) < 3:
                    raise NetlistError(f"{full}: an {model} with {len(named)} nodes")
                found.append((full, named[0], named[1], named[2]))
            elif cell in subcircuits:
                ports, inner = subcircuits[cell]
                if len(ports) != len(named):
                    raise NetlistError(f"{full}: {len(named)} nodes for the {len(ports)} ports of {cell}")
                walk(inner, full + ".", dict(zip(ports, named)))

    walk(top, "", {})
    return found
