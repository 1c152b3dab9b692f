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


def group_devices(devices, kind, side, other):
    """Paths of the devices of one group; every side net must be reached."""
    found = []
    reached = set()
    for device in devices:
        if device["kind"] != kind:
            continue
        if other is None:
            gate = device["nets"][1] if len(device["nets"]) > 1 else None
            if gate in side:
                found.append(device["path"])
                reached.add(gate)
        else:
            ends = set(device["nets"][:2])
            if ends & side and ends & other:
                found.append(device["path"])
                reached |= ends & side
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
