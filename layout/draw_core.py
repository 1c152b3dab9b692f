# Draws vga_core from the SG13_dev PCells into build/layout/vga_core.gds
import os

import pya

GRID = 0.005
TRACK_PITCH = 0.6
WIRE = 0.3
VIA = 0.19
GAP = 0.8


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):g}u"


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vga_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "m3text": (30, 25),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

# Wires by layer and net for the short check, and the routing segments by name
wires = {}
segments = []
drawing = True


def rect(name, x0, y0, x1, y1, net=None):
    if not drawing:
        return None
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer[name]).insert(box)
    if net is not None:
        wires.setdefault(name, {}).setdefault(net, []).append(box)
    return box


def segment(label, name, x0, y0, x1, y1, net):
    segments.append((label, name, net, rect(name, x0, y0, x1, y1, net)))


def via(name, x, y, size=VIA):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


pcells = {}


def place(kind, params, x, y):
    if not drawing:
        return
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(snap(x), snap(y))))


class Pin:
    def __init__(self, net, x, y, side, metal, label=""):
        self.net, self.x, self.y, self.side, self.metal, self.label = net, snap(x), snap(y), side, metal, label


class Item:
    """One thing in a row: its width, extents about the row line, and a function that draws it and returns its pins."""

    def __init__(self, name, width, below, above, draw, nets=()):
        self.name, self.width, self.below, self.above, self.draw, self.nets = name, width, below, above, draw, nets


# MOS with its gate bar, source bar and drain strap
def mos(name, kind, w, l, ng, d, g, s, gate_pad=0.0):
    finger = w / ng
    pitch = l + 0.38
    # A short gate leaves no room for a riser beside the drain, so the gate bar runs on past the left edge.
    if gate_pad == 0.0 and pitch - 0.34 < GAP:
        gate_pad = 0.8
    width = ng * pitch + 0.3 + gate_pad

    def draw(x, y):
        x += gate_pad
        place(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x, y)
        strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        sources, drains = strips[0::2], strips[1::2]

        # gate bar
        gate_x0, gate_x1 = x + 0.34 - gate_pad, x + 0.34 + (ng - 1) * pitch + l
        rect("poly", gate_x0, y + finger + 0.18, gate_x1, y + finger + 0.54)
        for i in range(ng):
            start = x + 0.34 + i * pitch
            if l < 0.4:
                via("cont", gate_x0 + 0.3, y + finger + 0.36, 0.16)
                continue
            count = int((l - 0.24) / 0.4) + 1
            span = (count - 1) * 0.4
            for k in range(count):
                via("cont", start + l / 2 - span / 2 + k * 0.4, y + finger + 0.36, 0.16)
        rect("m1", gate_x0, y + finger + 0.23, gate_x1, y + finger + 0.49, g)

        # source bar
        for sx in sources:
            rect("m1", sx - 0.08, y - 0.5, sx + 0.08, y + 0.05, s)
        bar_x0, bar_x1 = sources[0] - 0.08, max(sources[-1] + 0.08, sources[0] + 0.42)
        rect("m1", bar_x0, y - 0.8, bar_x1, y - 0.5, s)

        # drain strap
        strap_y = y + finger - 0.3
        for dx in drains:
            rect("m1", dx - 0.105, strap_y - 0.145, dx + 0.105, strap_y + 0.145, d)
            via("via1", dx, strap_y)
        rect("m2", drains[0] - WIRE / 2, strap_y - WIRE / 2, drains[-1] + WIRE / 2, strap_y + WIRE / 2, d)

        return [Pin(d, drains[-1], strap_y, "up", "m2", f"{name}.d"),
                Pin(g, gate_x0 + 0.15, y + finger + 0.36, "up", "m1", f"{name}.g"),
                Pin(s, (bar_x0 + bar_x1) / 2, y - 0.65, "down", "m1", f"{name}.s")]

    return Item(name, width, -0.8, w / ng + 0.54, draw, (d, g, s))


def nmos(name, w, l, ng, d, g, s):
    return mos(name, "nmos", w, l, ng, d, g, s)


def pmos(name, w, l, ng, d, g, s):
    return mos(name, "pmos", w, l, ng, d, g, s)


def units(name, kind, count, w, l, ng, d, g, s):
    return [mos(f"{name}.{k}", kind, w, l, ng, d, g, s) for k in range(count)]


# substrate and well ties
def tap(kind, net, height=1.0):
    def draw(x, y):
        place(kind, {"w": "1u", "l": um(height)}, x, y)
        rect("m1", x + 0.08, y + 0.16, x + 0.92, y + 0.92, net)
        return [Pin(net, x + 0.5, y + 0.5, "down", "m1", f"{kind}@{x:.1f}")]

    return Item(kind, 1.0, 0.0, height, draw, (net,))


# poly resistor, bent in an even number of segments so that both ends sit at the bottom
def resistor(name, kind, w, length, segments, a, b):
    segment = snap(length / segments)
    # The PCell's SegmentSpacing is the pitch of the segments, not the gap between them.
    pitch = w + 1.0
    width = (segments - 1) * pitch + w

    # Blocking layers reach 0.2 um past the body, so each resistor keeps a margin of its own.
    def draw(x, y):
        x += 0.4
        place(kind, {"w": um(w), "l": um(segment), "NumberOfSegments": str(segments),
                     "SegmentConnection": "Serial", "SegmentSpacing": um(pitch)}, x, y)
        return [Pin(a, x + w / 2, y - 0.28, "down", "m1", f"{name}.a"),
                Pin(b, x + width - w / 2, y - 0.28, "down", "m1", f"{name}.b")]

    return Item(name, width + 0.8, -0.61, segment + 0.61, draw, (a, b))


# MIM capacitor with a bottom-plate tab on Metal5 and a top-plate tab on TopMetal1, both brought down to Metal4
def capacitor(name, side, top_net, bottom_net):
    def draw(x, y):
        place("cmim", {"w": um(side), "l": um(side)}, x + 0.6, y + 0.6)
        bottom_x = x + 1.5
        rect("m5", bottom_x - 1.0, y - 2.6, bottom_x + 1.0, y + 1.0)
        via("via4", bottom_x, y - 2.2)
        rect("m4", bottom_x - WIRE / 2, y - 2.4, bottom_x + WIRE / 2, y - 2.0, bottom_net)
        top_x = x + side - 1.5
        rect("tm1", top_x - 1.0, y - 6.2, top_x + 1.0, y + 1.6)
        via("topvia1", top_x, y - 5.4, 0.42)
        rect("m5", top_x - 0.5, y - 5.9, top_x + 0.5, y - 4.9)
        via("via4", top_x, y - 5.4)
        rect("m4", top_x - WIRE / 2, y - 5.6, top_x + WIRE / 2, y - 5.2, top_net)
        return [Pin(bottom_net, bottom_x, y - 2.2, "down", "m4", f"{name}.bottom"),
                Pin(top_net, top_x, y - 5.4, "down", "m4", f"{name}.top")]

    return Item(name, side + 1.2, -6.2, side + 1.2, draw, (top_net, bottom_net))


# Rows and channels
#
# Rows are stacked from the bottom up with a routing channel below each one. A pin
# that points down is taken by a Metal2 riser (Metal4 for a capacitor) to a Metal3
# track of its net in the upper half of the channel below its row, and a pin that
# points up goes to the lower half of the channel above. So risers from the two rows
# beside a channel never meet. A net with tracks in more than one channel half is
# joined by one Metal4 trunk.

class Row:
    def __init__(self, name, items, well=False):
        self.name, self.items, self.well = name, items, well
        self.below = min(item.below for item in items)
        self.above = max(item.above for item in items)


def pins_of(item):
    global drawing
    drawing = False
    pins = item.draw(0.0, 0.0)
    drawing = True
    return pins


def tracks_for(pins, y0):
    first = {}
    for pin in pins:
        first.setdefault(pin.net, pin.x)
    order = sorted(first, key=lambda net: first[net])
    return {net: snap(y0 + k * TRACK_PITCH) for k, net in enumerate(order)}


def risers(pins, tracks):
    for pin in pins:
        ty = tracks[pin.net]
        metal = "m4" if pin.metal == "m4" else "m2"
        if pin.metal == "m1":
            rect("m1", pin.x - 0.145, pin.y - 0.145, pin.x + 0.145, pin.y + 0.145, pin.net)
            via("via1", pin.x, pin.y)
        segment(f"{pin.label} riser", metal, pin.x - WIRE / 2, min(pin.y, ty) - WIRE / 2, pin.x + WIRE / 2, max(pin.y, ty) + WIRE / 2, pin.net)
        via("via3" if metal == "m4" else "via2", pin.x, ty)
    spans = {}
    for pin in pins:
        spans.setdefault(pin.net, []).append(pin.x)
    return [(net, tracks[net], xs) for net, xs in spans.items()]


def draw_rows(rows, x0=0.0):
    groups = []
    y = 0.0
    up = []
    for row in rows:
        # lower half: the row below
        lower = tracks_for(up, y + 1.0)
        groups += risers(up, lower)
        y += 1.0 + len(lower) * TRACK_PITCH

        # upper half: this row, whose down pins are known before it is placed
        xs, x = [], x0
        for item in row.items:
            xs.append(x)
            x += item.width + GAP
        down_nets = [Pin(pin.net, pin.x + xs[k], 0, pin.side, pin.metal)
                     for k, item in enumerate(row.items) for pin in pins_of(item) if pin.side == "down"]
        upper = tracks_for(down_nets, y + 0.4)
        y += 0.4 + len(upper) * TRACK_PITCH + 0.6
        row.y = snap(y - row.below)
        pins = []
        for item, ix in zip(row.items, xs):
            pins += item.draw(ix, row.y)
        row.x0, row.x1 = x0, x - GAP
        if row.well:
            rect("nwell", row.x0 - 1.0, row.y - 1.2, row.x1 + 1.0, row.y + row.above + 0.6)
        groups += risers([pin for pin in pins if pin.side == "down"], upper)
        up = [pin for pin in pins if pin.side == "up"]
        y = row.y + row.above + 0.4
    lower = tracks_for(up, y + 1.0)
    groups += risers(up, lower)
    return groups


# Metal3 tracks, and a Metal4 trunk for every net that has more than one
def draw_tracks(groups):
    by_net = {}
    for net, ty, xs in groups:
        by_net.setdefault(net, []).append((ty, xs))
    taken = [(box, net) for net, boxes in wires.get("m4", {}).items() for box in boxes]
    for net, rows in by_net.items():
        trunk = None
        if len(rows) > 1:
            low, high = min(ty for ty, _ in rows), max(ty for ty, _ in rows)
            every = sorted(x for _, xs in rows for x in xs)
            centre = every[len(every) // 2]
            for step in range(2000):
                candidate = snap(centre + (step + 1) // 2 * TRACK_PITCH * (1 if step % 2 else -1))
                box = pya.DBox(candidate - WIRE / 2 - 0.3, low - WIRE / 2 - 0.3, candidate + WIRE / 2 + 0.3, high + WIRE / 2 + 0.3)
                if candidate > 0 and not any(box.overlaps(used) for used, _ in taken):
                    trunk = candidate
                    break
            segment(f"{net} trunk", "m4", trunk - WIRE / 2, low - WIRE / 2, trunk + WIRE / 2, high + WIRE / 2, net)
            taken.append((pya.DBox(trunk - WIRE / 2, low - WIRE / 2, trunk + WIRE / 2, high + WIRE / 2), net))
        for k, (ty, xs) in enumerate(sorted(rows)):
            ends = xs + ([trunk] if trunk is not None else [])
            low, high = min(ends), max(max(ends), min(ends) + 0.6)
            segment(f"{net} track {k}", "m3", low - WIRE / 2, ty - WIRE / 2, high + WIRE / 2, ty + WIRE / 2, net)
            if trunk is not None:
                via("via3", trunk, ty)
    return by_net


# Shorts between nets on the drawn wires, found before DRC and LVS
def check_wires():
    spacing = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21}
    problems = []
    for name, nets in wires.items():
        regions = {}
        for net, boxes in nets.items():
            region = pya.Region()
            for box in boxes:
                region.insert(box.to_itype(layout.dbu))
            regions[net] = region.merged()
        for net, region in regions.items():
            grown = region.sized(int(spacing.get(name, 0.21) / layout.dbu) - 1)
            others = pya.Region()
            for other, shapes in regions.items():
                if other != net:
                    others += shapes
            clash = grown & others
            if not clash.is_empty():
                problems.append(f"{name} {net}: {clash.bbox().to_dtype(layout.dbu)}")
    return problems


# Circuit
CTRL = {"c2a": ("g2p", "g2n", "o2p", "o2n"), "c2b": ("g2p", "g2n", "o2p", "o2n"), "c2c": ("g2p", "g2n", "o2p", "o2n"),
        "c3": ("g3p", "g3n", "o3p", "o3n"), "c4": ("g4p", "g4n", "o4p", "o4n"), "c5": ("g5p", "g5n", "o5p", "o5n")}
COUPLING = [("k0", "inp", "inn", "g1p", "g1n", "vcm_in", 72.9, 2470.6, 32),
            ("k1", "o1p", "o1n", "g2p", "g2n", "vcm_mid", 57.7, 1235.3, 16),
            ("k2", "o2p", "o2n", "g3p", "g3n", "vcm_mid", 36.5, 308.8, 4),
            ("k3", "o3p", "o3n", "g4p", "g4n", "vcm_mid", 36.5, 308.8, 4),
            ("k4", "o4p", "o4n", "g5p", "g5n", "vcm_mid", 36.5, 308.8, 4),
            ("k5", "o5p", "o5n", "g6p", "g6n", "vcm_out", 36.5, 308.8, 4)]
PORTS = ["inp", "inn", "outp", "outn", "vbridge", "iref", "ten", "tenb", "istr", "vg0", "itest", "vdd", "vss"]


def with_taps(items, kind, net, every=20.0):
    height = max(1.0, max(item.above for item in items) - 0.54)
    placed, run = [tap(kind, net, height)], 0.0
    for item in items:
        if run + item.width > every:
            placed.append(tap(kind, net, height))
            run = 0.0
        placed.append(item)
        run += item.width + GAP
    placed.append(tap(kind, net, height))
    return placed


def dummy(kind, w, l, ng):
    net = "vss" if kind == "nmos" else "vdd"
    return mos("dummy", kind, w, l, ng, net, net, net)


def interleave(*groups):
    order = []
    for k in range(max(len(group) for group in groups)):
        order += [group[k] for group in groups if k < len(group)]
    return order


# mirror row: tails and bias sinks from iref, l = 7 um
tail_c1 = units("xc1.xmt", "nmos", 6, 7, 7, 1, "xc1.tail", "iref", "vss")
tail_c6 = units("xc6.xmt", "nmos", 7, 7, 7, 1, "xc6.tail", "iref", "vss")
tail_ctrl = {cell: units(f"x{cell}.xmt", "nmos", 2, 5.25, 7, 1, f"x{cell}.tail", "iref", "vss") for cell in CTRL}
bias_sinks = [nmos("xbias.xmnp", 7, 7, 1, "vbp", "iref", "vss"),
              nmos("xbias.xmr", 7, 7, 1, "iref", "iref", "vss"),
              nmos("xbias.xmno", 7, 7, 1, "vbp_out", "iref", "vss"),
              nmos("xbias.xmnt", 7, 7, 1, "xbias.dtst", "iref", "vss")]
left = interleave(*[tail_ctrl[cell][:1] for cell in CTRL])
right = interleave(*[tail_ctrl[cell][1:] for cell in reversed(list(CTRL))])
tail_replica = [nmos(f"xrep.xmt{k}", 5.25, 7, 1, "xrep.tail", "iref", "vss") for k in range(1, 5)]
mirror_row = ([dummy("nmos", 7, 7, 1)] + left + tail_replica[:2]
              + interleave(tail_c1[:3], tail_c6[:4]) + bias_sinks + interleave(tail_c6[4:], tail_c1[3:])
              + tail_replica[2:] + right + [dummy("nmos", 7, 7, 1)]
              + [dummy("nmos", 11, 21, 1), nmos("xbias.xmns", 11, 21, 1, "xbias.pstr", "iref", "vss"),
                 nmos("xbias.xmnk", 11, 21, 1, "rep_ocm", "iref", "vss"), dummy("nmos", 11, 21, 1)])


# input pairs, common centroid ABBA
def pair(cell, count, w, ng, inp, inn, outp, outn):
    first = units(f"x{cell}.xm1", "nmos", count, w, 0.5, ng, outn, inp, f"x{cell}.tail")
    second = units(f"x{cell}.xm2", "nmos", count, w, 0.5, ng, outp, inn, f"x{cell}.tail")
    order = []
    for k in range(0, count, 2):
        order += [first[k], second[k], second[k + 1], first[k + 1]]
    return order


pair_row = ([dummy("nmos", 10, 0.5, 2)] + pair("c1", 8, 10, 2, "g1p", "g1n", "o1p", "o1n")
            + [unit for cell, nets in CTRL.items() for unit in pair(cell, 2, 10, 2, *nets)]
            + pair("c6", 2, 12, 2, "g6p", "g6n", "outp", "outn")
            + units("xrep.xmi", "nmos", 8, 10, 0.5, 2, "rep_ocm", "vcm_mid", "xrep.tail")
            + [nmos("xbias.xmnc1", 5.33, 0.5, 1, "vcm_in", "vcm_in", "xbias.src1"),
               nmos("xbias.xmnc2", 5.33, 0.5, 1, "vcm_mid", "vcm_mid", "xbias.src2"),
               nmos("xbias.xmnc6", 2, 0.5, 1, "vcm_out", "vcm_out", "xbias.src6"),
               nmos("xbias.xmtw", 2, 0.13, 1, "itest", "ten", "xbias.dtst"),
               dummy("nmos", 10, 0.5, 2)])


# bridges, with the replica bridge among them
def bridge(cell):
    return nmos(f"x{cell}.xmb", 20, 0.5, 4, CTRL[cell][2], "vbridge", CTRL[cell][3])


# Six bridges and four replica units, common centroid at the middle of the row
replica = [nmos(f"xrep.xmb{k}", 20, 0.5, 4, "vg0", "vg0", "rep_ocm") for k in range(1, 5)]
bridge_row = [dummy("nmos", 20, 0.5, 4), bridge("c2a"), replica[0], bridge("c2b"), bridge("c3"), replica[1],
              replica[2], bridge("c4"), bridge("c2c"), replica[3], bridge("c5"), dummy("nmos", 20, 0.5, 4)]


# PMOS source units from vbp, l = 9 um
def source_unit(name, d):
    return pmos(name, 6.3, 9, 1, d, "vbp", "vdd")


sources = {cell: [source_unit(f"x{cell}.xms1", nets[3]), source_unit(f"x{cell}.xms2", nets[2])] for cell, nets in CTRL.items()}
source_row = ([dummy("pmos", 6.3, 9, 1)]
              + interleave(*[sources[cell][:1] for cell in CTRL])
              + [source_unit("xbias.xmpc1", "vcm_in"), source_unit("xbias.xmpc2", "vcm_mid")]
              + [pmos(f"xbias.xmpp.{k}", 6.3, 9, 1, "vbp", "vbp", "vdd") for k in range(5)]
              + [source_unit("xbias.xmpc6", "vcm_out")]
              + [source_unit(f"xrep.xms{k}", "rep_ocm") for k in range(1, 5)]
              + interleave(*[sources[cell][1:] for cell in reversed(list(CTRL))])
              + [dummy("pmos", 6.3, 9, 1)])


# PMOS diode loads and the short C6 sources, l = 2 um
diodes = {cell: [pmos(f"x{cell}.xmd1", 10, 2, 2, nets[3], nets[3], "vdd"), pmos(f"x{cell}.xmd2", 10, 2, 2, nets[2], nets[2], "vdd")]
          for cell, nets in CTRL.items()}
load_row = ([dummy("pmos", 10, 2, 2)]
            + interleave(*[diodes[cell][:1] for cell in CTRL])
            + [pmos(f"xrep.xmd{k}", 10, 2, 2, "rep_ocm", "rep_ocm", "vdd") for k in (1, 2)]
            + [pmos("xc6.xms1", 14, 2, 2, "outn", "vbp_out", "vdd"),
               pmos("xbias.xmpd", 7, 2, 1, "vbp_out", "vbp_out", "vdd"),
               pmos("xc6.xms2", 14, 2, 2, "outp", "vbp_out", "vdd")]
            + [pmos(f"xrep.xmd{k}", 10, 2, 2, "rep_ocm", "rep_ocm", "vdd") for k in (3, 4)]
            + interleave(*[diodes[cell][1:] for cell in reversed(list(CTRL))])
            + [dummy("pmos", 10, 2, 2)])

# string source and its diode, l = 5 um
# Each is drawn as three parallel thirds of its fingers so that a well tie sits within 20 um of every part.
string_row = ([dummy("pmos", 25, 5, 1)] + interleave(units("xbias.xmps", "pmos", 3, 100, 5, 4, "xbias.pstr", "xbias.pstr", "vdd"),
                                                     units("xbias.xmpo", "pmos", 3, 100, 5, 4, "istr", "xbias.pstr", "vdd"))
              + [dummy("pmos", 25, 5, 1)])


# rppd loads and common-mode drops
rppd_row = [resistor("xc1.xr1", "rppd", 2, 123.4, 4, "vdd", "o1n"),
            resistor("xc1.xr2", "rppd", 2, 123.4, 4, "vdd", "o1p"),
            resistor("xc6.xr1", "rppd", 2, 184.9, 6, "vdd", "outn"),
            resistor("xc6.xr2", "rppd", 2, 184.9, 6, "vdd", "outp"),
            resistor("xbias.xrc1", "rppd", 0.5, 292, 8, "xbias.src1", "vss"),
            resistor("xbias.xrc2", "rppd", 0.5, 292, 8, "xbias.src2", "vss"),
            resistor("xbias.xrc6", "rppd", 0.5, 292, 8, "xbias.src6", "vss")]

# rhigh common-mode feeds and MIM coupling capacitors
rhigh_row = [resistor(f"x{name}.x{side}", "rhigh", 0.5, length, segments, out, vcm)
             for name, _, _, outp, outn, vcm, _, length, segments in COUPLING
             for side, out in (("rp", outp), ("rn", outn))]
caps = [capacitor(f"x{name}.x{side}", cap_side, inp if side == "cp" else inn, outp if side == "cp" else outn)
        for name, inp, inn, outp, outn, _, cap_side, _, _ in COUPLING for side in ("cp", "cn")]

rows = [Row("mirrors", with_taps(mirror_row, "ptap1", "vss")),
        Row("pairs", with_taps(pair_row, "ptap1", "vss")),
        Row("bridges", with_taps(bridge_row, "ptap1", "vss")),
        Row("sources", with_taps(source_row, "ntap1", "vdd"), well=True),
        Row("loads", with_taps(load_row, "ntap1", "vdd"), well=True),
        Row("string source", with_taps(string_row, "ntap1", "vdd"), well=True),
        Row("rppd", rppd_row),
        Row("rhigh", rhigh_row),
        Row("large caps", caps[:4]),
        Row("small caps", caps[4:])]

groups = draw_rows(rows)
nets = draw_tracks(groups)

# port labels on Metal3
spare_y = -2.0
for port in PORTS:
    if port in nets:
        ty, xs = nets[port][0]
        top.shapes(layer["m3text"]).insert(pya.DText(port, pya.DTrans(snap(min(xs)), ty)))
    else:
        # tenb reaches no device in vga_bias, so it gets a labelled stub of its own.
        rect("m3", 0.0, spare_y - WIRE / 2, 2.0, spare_y + WIRE / 2, port)
        top.shapes(layer["m3text"]).insert(pya.DText(port, pya.DTrans(1.0, spare_y)))
        spare_y -= 1.0

problems = check_wires()
for problem in problems:
    print("short:", problem)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/vga_core.gds")
with open("build/layout/vga_core.segments.txt", "w") as listing:
    for label, name, net, box in segments:
        listing.write(f"{label:32} {name:3} {net:12} {box.left:9.3f} {box.bottom:9.3f} {box.right:9.3f} {box.top:9.3f}\n")
box = top.dbbox()
print(f"vga_core {box.width():.1f} x {box.height():.1f} um, {len(segments)} routing segments, {len(problems)} shorts in the drawn wires")
