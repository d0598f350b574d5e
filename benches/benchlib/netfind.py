# ------------------------------------------------------------------
# netfind.py  find devices in a SPICE netlist by their nets
# ------------------------------------------------------------------
"""Devices are renumbered by extraction, so a bench names a device by where it is wired.

A query gives a cell, a device model and the nets of some of its terminals, in the cell's own
net names (its ports or its inner nets). The answer is the hierarchical path of every matching
device under that cell, e.g. 'xbmult.xmn1', which a deck turns into '@n.xdut.xcore.xbmult.xmn1.n...'.
"""

import re

TERMINALS = ("d", "g", "s", "b")


class NetlistError(Exception):
    """The netlist can't answer the query: absent, garbled, or the answer is ambiguous."""


def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line[0] in "*$;":
            continue
        line = re.split(r"\s[$;]\s|\s[$;]$", line)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """{subcircuit name (lower case): (ports, [(instance, nodes, model)])} of every .subckt."""
    cells, inside, again = {}, None, {}
    for line in _logical_lines(text):
        words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if word.lower() != "params:"]
        first = words[0].lower()
        if first == ".subckt":
            if inside is not None:
                raise NetlistError(f".subckt {words[1] if len(words) > 1 else '?'} opens inside {inside}")
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            inside = words[1].lower()
            body = ([w.lower() for w in words[2:] if "=" not in w], [])
            if inside in cells:
                again[inside] = body
            else:
                cells[inside] = body
        elif first == ".ends":
            if inside is None:
                raise NetlistError(".ends without .subckt")
            # ngspice takes the first definition; a second is harmless only if it is the same
            if inside in again and again.pop(inside) != cells[inside]:
                raise NetlistError(f"{inside} is defined twice, in different ways")
            inside = None
        elif first.startswith("."):
            continue
        elif inside is not None and first[0] in "xmn":
            plain = [w.lower() for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise NetlistError(f"instance {words[0]} in {inside} has no model")
            values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            (again.get(inside) or cells[inside])[1].append((words[0].lower(), plain[:-1], plain[-1], values))
    if inside is not None:
        raise NetlistError(f".subckt {inside} has no .ends")
    return cells


def find(text, cell, model, **nets):
    """Paths of the devices of this model under cell whose terminals sit on the given nets."""
    return list(_search(text, cell, model, nets))


def _search(text, cell, model, nets):
    """{path: parameters} of the devices of this model under cell whose terminals sit on the given nets.

    nets: d, g, s, b as net names of cell. A device instance is one whose model is not a
    subcircuit of the netlist; its first four nodes are taken as d g s b. A MOS is symmetric,
    and an extraction writes drain and source in either order, so d and s also fit swapped.
    """
    cells = parse(text)
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist defines no .subckt {cell}")
    if unknown := set(nets) - set(TERMINALS):
        raise NetlistError(f"no terminal {sorted(unknown)}")
    wanted = {key: value.lower() for key, value in nets.items()}
    found = {}

    def walk(name, mapping, prefix, depth):
        if depth > 20:
            raise NetlistError(f"{name} nests too deep")
        ports, elements = cells[name]
        for instance, nodes, child, values in elements:
            outer = [mapping.get(node, prefix + node) for node in nodes]
            if child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(nodes):
                    raise NetlistError(f"{instance} in {name} gives {child} {len(nodes)} nodes for {len(child_ports)} ports")
                walk(child, dict(zip(child_ports, outer)), f"{prefix}{instance}.", depth + 1)
            elif child == model.lower():
                if len(outer) < 4:
                    raise NetlistError(f"{instance} in {name} has fewer than four terminals")
                terminals = dict(zip(TERMINALS, outer))
                swapped = dict(terminals, d=terminals["s"], s=terminals["d"])
                if any(all(nets[key] == value for key, value in wanted.items()) for nets in (terminals, swapped)):
                    found[prefix + instance] = values | {"@" + key: net for key, net in terminals.items()}

    top_ports = cells[cell.lower()][0]
    walk(cell.lower(), {port: port for port in top_ports}, "", 0)
    return found


def size(text, cell, model, **nets):
    """(w, l) as written on the single device that fits, e.g. ('4u', '4u')."""
    found = _search(text, cell, model, nets)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} devices {model} in {cell} with {nets}: {list(found)}")
    path, values = next(iter(found.items()))
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{path} in {cell} has no w and l")
    return values["w"], values["l"]


def terminals(text, cell, model, **nets):
    """{path: {'d': net, 'g': net, 's': net, 'b': net}} of the devices that fit, nets as seen in cell."""
    found = _search(text, cell, model, nets)
    return {path: {key: values["@" + key] for key in TERMINALS} for path, values in found.items()}


def sizes(text, cell, model, **nets):
    """[(w, l)] as written on every device that fits (the units of one device); none is an error."""
    found = _search(text, cell, model, nets)
    if not found:
        raise NetlistError(f"no device {model} in {cell} with {nets}")
    for path, values in found.items():
        if "w" not in values or "l" not in values:
            raise NetlistError(f"{path} in {cell} has no w and l")
    return [(values["w"], values["l"]) for values in found.values()]


def one(text, cell, model, **nets):
    """The single device that fits; none or several is an error."""
    paths = find(text, cell, model, **nets)
    if len(paths) != 1:
        raise NetlistError(f"{len(paths)} devices {model} in {cell} with {nets}: {paths}")
    return paths[0]


def some(text, cell, model, **nets):
    """Every device that fits (the units of one device); none is an error."""
    paths = find(text, cell, model, **nets)
    if not paths:
        raise NetlistError(f"no device {model} in {cell} with {nets}")
    return paths


def parameters(text, cell, model, **nets):
    """{path: {parameter: value as written}} of every device that fits; none is an error."""
    found = _search(text, cell, model, nets)
    if not found:
        raise NetlistError(f"no device {model} in {cell} with {nets}")
    return {path: {key: value for key, value in values.items() if not key.startswith("@")}
            for path, values in found.items()}


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def length(text):
    """A width or length as written ('1.2u', '3.6e-06') in metres."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is no length")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def finger_units(values, path="a device"):
    """[(w, l)] in metres, one for each finger: a device of ng fingers is ng units of w / ng. An
    extraction may write a transistor's fingers as devices of their own or as one device."""
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{path} has no w and l")
    fingers = values.get("ng", "1")
    if not re.fullmatch(r"\d+", fingers) or int(fingers) < 1:
        raise NetlistError(f"{path} has ng={fingers}")
    width = length(values["w"]) / int(fingers)
    return [(round(width, 12), round(length(values["l"]), 12))] * int(fingers)


def units(text, cell, model, **nets):
    """[(w, l)] in metres of every finger of every device that fits; none is an error."""
    found = parameters(text, cell, model, **nets)
    return [unit for path, values in found.items() for unit in finger_units(values, path)]
