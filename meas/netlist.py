"""SPICE netlist reading: numbers, logical lines, subcircuits and a flat device list."""

import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MAX_DEPTH = 12


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_lines(text):
    """Logical lines of a SPICE file, with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    body = None
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            body = [line]
        elif body is not None:
            body.append(line)
            if words[0].lower() == ".ends":
                return body
    raise NetlistError(f"no subcircuit {name}")


def subckt_ports(text, name):
    """Port names and default parameters of a subcircuit."""
    words = subckt_body(text, name)[0].split()[2:]
    words = [word for word in words if word.lower() != "params:"]
    ports = [word for word in words if "=" not in word]
    defaults = dict(word.split("=", 1) for word in words if "=" in word)
    return ports, defaults


def subckts(text):
    """Every subcircuit of a file: name to (ports, body lines without .subckt and .ends)."""
    found = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            if len(words) < 2:
                raise NetlistError("a .subckt line with no name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def flatten(text, top):
    """Leaf devices of subcircuit top, as dicts of path, kind and nets named at the top level.

    Instances of subcircuits defined in text are expanded. Any other X instance is a kit
    device whose kind is its subcircuit name; R, C and other elements keep their letter.
    Paths are lower case, as ngspice names the devices below an instance.
    """
    cells = subckts(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def expand(name, prefix, nets, depth):
        if depth > MAX_DEPTH:
            raise NetlistError(f"{name} nests deeper than {MAX_DEPTH} levels")
        for line in cells[name][1]:
            words = line.split()
            instance = words[0].lower()
            path = f"{prefix}.{instance}" if prefix else instance
            nodes = [word for word in words[1:] if "=" not in word]
            if instance[0] == "x":
                if len(nodes) < 2:
                    raise NetlistError(f"{name}: instance {words[0]} has no nodes")
                cell = nodes[-1]
                mapped = [nets.get(node, f"{prefix}.{node}" if prefix else node) for node in nodes[:-1]]
                if cell in cells:
                    ports = cells[cell][0]
                    if len(ports) != len(mapped):
                        raise NetlistError(f"{name}: {words[0]} gives {len(mapped)} nodes to {cell}, which has {len(ports)}")
                    expand(cell, path, dict(zip(ports, mapped)), depth + 1)
                else:
                    devices.append(dict(path=path, kind=cell, nets=mapped))
            elif instance[0] in "rclvie":
                if len(nodes) < 3:
                    raise NetlistError(f"{name}: element {words[0]} has too few nodes")
                mapped = [nets.get(node, f"{prefix}.{node}" if prefix else node) for node in nodes[:2]]
                devices.append(dict(path=path, kind=instance[0].upper(), nets=mapped))
            elif instance[0] != ".":
                raise NetlistError(f"{name}: cannot read the line '{line}'")

    ports = cells[top][0]
    expand(top, "", {port: port for port in ports}, 0)
    return devices
