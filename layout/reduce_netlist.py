"""Magic's flat extraction of the core with the parallel fingers of each transistor merged into one device."""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_PAIRS = (("ad", "as"), ("pd", "ps"))


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line):
    """Name, nodes, model and parameters of an X line."""
    tokens = line.split()
    words = [token for token in tokens[1:] if "=" not in token]
    params = OrderedDict()
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    if len(words) < 2:
        raise NetlistError(f"instance without nodes or model: {line}")
    return tokens[0], words[:-1], words[-1], params


def value_of(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def merge_fingers(devices):
    """One device for each set of fingers on the same nets with the same finger size.

    A finger drawn with source and drain the other way round is the same
    device, so its areas and perimeters are swapped before they are summed.
    """
    groups = OrderedDict()
    for name, nodes, model, params in devices:
        if len(nodes) != 4:
            raise NetlistError(f"{name}: a transistor has four nodes, found {len(nodes)}")
        drain, gate, source, bulk = nodes
        if "ng" in params and params["ng"] != "1":
            raise NetlistError(f"{name}: the extraction already gives ng={params['ng']}")
        key = (model, gate, bulk, tuple(sorted((drain, source))), params.get("l"), params.get("w"),
               tuple((k, v) for k, v in params.items() if k not in ("ad", "as", "pd", "ps")))
        groups.setdefault(key, []).append((name, drain, params))

    merged = []
    for (model, gate, bulk, (drain, source), length, width, _), fingers in groups.items():
        sums = {key: 0.0 for pair in AREA_PAIRS for key in pair}
        for _, finger_drain, params in fingers:
            swapped = finger_drain != drain
            for drain_key, source_key in AREA_PAIRS:
                first, second = (source_key, drain_key) if swapped else (drain_key, source_key)
                sums[drain_key] += value_of(params.get(first, "0"))
                sums[source_key] += value_of(params.get(second, "0"))
        params = OrderedDict(fingers[0][2])
        for key in sums:
            if key in params:
                params[key] = f"{sums[key] * (1e12 if key in ('ad', 'as') else 1e6):.6g}{'p' if key in ('ad', 'as') else 'u'}"
        params["w"] = f"{value_of(width) * len(fingers) * 1e6:.6g}u"
        params["ng"] = str(len(fingers))
        merged.append((fingers[0][0], [drain, gate, source, bulk], model, params))
    return merged


def reduce(text):
    """The netlist text with merged transistors; everything else is kept as it is."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("exactly one subcircuit is expected")

    body = lines[starts[0] + 1:ends[0]]
    devices, kept = [], []
    for line in body:
        if not line or line.startswith("*"):
            continue
        if line[0] in "xX":
            instance = split_instance(line)
            if instance[2] in MOS_MODELS:
                devices.append(instance)
                continue
        elif line[0] not in "cCrR":
            raise NetlistError(f"unexpected line in the extraction: {line}")
        kept.append(line)
    if not devices:
        raise NetlistError("no transistors in the extraction")

    merged = merge_fingers(devices)
    out = [lines[starts[0]]]
    for name, nodes, model, params in merged:
        out.append(" ".join([name] + nodes + [model] + [f"{k}={v}" for k, v in params.items()]))
    out += kept
    out.append(lines[ends[0]])
    return out, len(devices), len(merged)


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    try:
        out, before, after = reduce(text)
    except NetlistError as error:
        print(f"reduce_netlist: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* Generated by layout/reduce_netlist.py from {source}: Magic's extraction with the\n"
                     "* parallel fingers of each transistor merged into one device\n")
        handle.write("\n".join(out) + "\n")
    print(f"reduce_netlist: {before} transistor fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: reduce_netlist.py EXTRACTED REDUCED", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
