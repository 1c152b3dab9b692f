"""Noise vectors of the main contributors at the top of the range, found in the core by their nets.

Called from the noise deck before its noise analysis. It writes an ngspice script of
let and echo lines, so it works on the schematic and on the extracted core alike.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import netlist  # noqa: E402

CORE = "vga_core"
INSTANCE = "xcore"

# group: device kind, nets of one terminal, nets of another (None: a MOS gate)
GROUPS = {
    "rhigh_in": ("rhigh", {"g1p", "g1n"}, {"vcm_in"}),
    "c1_pair": ("sg13_lv_nmos", {"g1p", "g1n"}, None),
    "c1_load": ("rppd", {"o1p", "o1n"}, {"vdd"}),
    "rhigh_c2": ("rhigh", {"g2p", "g2n"}, {"vcm_mid"}),
}

# the noise source inside each kit device, as ngspice names it
SOURCES = {"rhigh": "nr1", "rppd": "nr1", "sg13_lv_nmos": "nsg13_lv_nmos"}


def chains(devices, kind, keep=frozenset()):
    """Devices of one kind joined end to end through nets that nothing else touches.

    A resistor drawn as a meander extracts as a chain of segments, so the group is
    the chain whose outer ends reach the nets. Parasitic capacitors do not count,
    and no chain runs through a net in keep.
    """
    uses = {}
    for index, device in enumerate(devices):
        if device["kind"] == "C":
            continue
        ends = device["nets"][:2] if device["kind"] == kind else device["nets"]
        for net in ends:
            uses.setdefault(net, []).append(index)
    members = [index for index, device in enumerate(devices) if device["kind"] == kind]
    parent = {index: index for index in members}

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for net, users in uses.items():
        if net not in keep and len(users) == 2 and all(devices[user]["kind"] == kind for user in users):
            parent[root(users[0])] = root(users[1])
    found = {}
    for index in members:
        found.setdefault(root(index), []).append(index)
    result = []
    for group in found.values():
        ends = [net for index in group for net in devices[index]["nets"][:2]]
        outer = {net for net in ends if ends.count(net) == 1 or net in keep or len(uses.get(net, [])) != 2}
        result.append(([devices[index]["path"] for index in group], outer))
    return result


def group_devices(devices, kind, side, other):
    """Paths of the devices of one group; every side net must be reached."""
    found = []
    reached = set()
    if other is None:
        for device in devices:
            gate = device["nets"][1] if device["kind"] == kind and len(device["nets"]) > 1 else None
            if gate in side:
                found.append(device["path"])
                reached.add(gate)
    else:
        for paths, outer in chains(devices, kind, side | other):
            if outer & side and outer & other:
                found += paths
                reached |= outer & side
    if reached != side:
        raise netlist.NetlistError(f"no {kind} on {', '.join(sorted(side - reached))}")
    return found


def group_script(devices):
    """ngspice lines that print each group's input-referred density in nV/rtHz."""
    lines = ["* main noise contributors", ".control"]
    for group, (kind, side, other) in GROUPS.items():
        paths = group_devices(devices, kind, side, other)
        terms = " + ".join(f"onoise_n.{INSTANCE}.{path}.{SOURCES[kind]}^2" for path in paths)
        lines.append(f"let noise_{group}_nv = 1e9*sqrt({terms})/const.gain_lin")
        lines.append(f'echo "noise_{group}_nv = $&noise_{group}_nv"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        raise netlist.NetlistError("usage: noise_groups.py OUT.cmd (run in the bench's folder)")
    out = argv[1]
    if os.path.exists(out):
        os.remove(out)

    # The run's own deck holds the core, its cells file the blocks below it
    text = ""
    for name in ("cells.spice", "run.sp"):
        with open(name) as handle:
            text += handle.read() + "\n"
    script = group_script(netlist.flatten(text, CORE))
    with open(out, "w") as handle:
        handle.write(script)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, netlist.NetlistError) as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        sys.exit(1)
