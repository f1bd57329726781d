"""Layout of hohga_bias, the PTAT bias of the gyrator, with every device and net read from its netlist.

Devices sit in horizontal rows: sixteen rows of HBTs (the translinear 16 x 8 array, the delta-VBE
12 x 6 array and the single HBTs), then rows of MOS and rppd strings. Every terminal rises on Metal3
to a Metal4 track of its net that runs along the row, and the tracks of a net meet its Metal3 trunk
in a channel at the left edge, where the ports are. The three MIM capacitors lie on top.
Run as klayout -zz -r hohga_bias.py -rd netlist=X.spice -rd output=Y.gds.
"""

import os
import sys
from collections import defaultdict

import pya

sys.dont_write_bytecode = True  # keep layout/ free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Sheet, contacts, gate_bar, read_subckt, snap, tie  # noqa: E402

CELL = "hohga_bias"
PORTS = ["VDD", "VSS", "C1", "IBIAS", "PG", "NG"]
SALBLOCK = (28, 0)
HBT_RING_GAP = 0.4
DEVICE_GAP = 1.0
WELL_GAP = 3.0
RPPD_PITCH = 1.5
TRACK_SPACE = 0.25
TRUNK_SPACE = 0.3
CHANNEL_GAP = 1.0
ROW_BELOW = 1.0
ROW_ABOVE = 0.6
TIE_RISE = 1.12
PLATE_GAP = 4.0
TRACK_HEIGHT = {"VDD": 0.6, "VSS": 0.6, "C1": 1.0}
TRUNK_WIDTH = {"VDD": 1.5, "VSS": 1.5, "C1": 1.5, "IBIAS": 0.6, "PG": 0.6, "NG": 0.6}

devices = read_subckt(netlist, CELL)  # noqa: F821 (set by -rd)
sheet = Sheet(CELL)
rect = sheet.rect


def box(x1, y1, x2, y2):
    return pya.DBox(x1, y1, x2, y2)


def group(prefix):
    """Element names of a bus instance such as xqloop_bias_3[1:0], in netlist order."""
    return [name for name in devices if name == prefix or name.startswith(prefix + "[")]


class Row:
    """A band of devices whose terminals end in vertical Metal3 pins, joined by Metal4 tracks."""

    def __init__(self, bottom, top):
        self.bottom, self.top = bottom, top
        self.pins = []
        self.landings = []
        self.tracks = {}
        self.extent = {}

    def pin(self, net, x, y1, y2, width=0.3):
        self.pins.append((net, snap(x), width, y1, y2))

    def nets(self):
        return {pin[0] for pin in self.pins} | {landing[0] for landing in self.landings}


rows = []


def new_row(bottom, top):
    rows.append(Row(bottom, top))
    return rows[-1]


def via_column(name, x, y1, y2):
    """A column of 0.19 cuts centred on x between y1 and y2, 0.05 inside both ends."""
    sheet.cuts(name, box(x - 0.095, y1 + 0.05, x + 0.095, y2 - 0.05), 0.19, 0.22)


def riser(row, net, x, y1, y2):
    """Metal1 to Metal3 pads, 0.3 wide, with a column of Via1 and of Via2, ending in a pin."""
    for name in ("Metal1", "Metal2", "Metal3"):
        rect(name, x - 0.15, y1, x + 0.15, y2)
    via_column("Via1", x, y1, y2)
    via_column("Via2", x, y1, y2)
    row.pin(net, x, y1, y2)


# HBTs

def ring_edges(cell):
    """Outer and inner edge of an npn13G2's p+ ring, relative to its origin."""
    region = pya.Region(pya.RecursiveShapeIterator(sheet.layout, cell, sheet.layer("Activ"))).merged()
    polygon = max(region.each(), key=lambda shape: shape.area())
    inner = pya.Polygon(list(polygon.each_point_hole(0))).bbox()
    return [edge.to_dtype(sheet.layout.dbu) for edge in (polygon.bbox(), inner)]


def ring(inst):
    return [edge.transformed(inst.dcplx_trans) for edge in ring_edges(inst.cell)]


def hbt(name, x, y, row):
    """An npn13G2 centred on (x, y) with pins for collector, emitter and base, and a substrate tie on
    the left side of its ring."""
    collector_net, base_net, emitter_net, substrate_net = devices[name].nodes
    inst = sheet.place("npn13G2", x, y, Nx=devices[name].count("Nx"))
    base, collector = sheet.boxes(inst, "Metal1", 2)
    emitter = sheet.boxes(inst, "Metal2")[0]
    outer, inner = ring(inst)

    # collector up and base down, each on a Metal2 pad that stays 0.26 clear of the emitter bar
    for bar, net, side, x_pad in ((collector, collector_net, 1, x - 0.6), (base, base_net, -1, x + 0.6)):
        near = bar.bottom + 0.02 if side > 0 else bar.top - 0.02
        sheet.cuts("Via1", box(x_pad - 0.095, bar.bottom + 0.025, x_pad + 0.095, bar.top - 0.025), 0.19, 0.22)
        rect("Metal2", x_pad - 0.15, near, x_pad + 0.15, near + side * 0.6)
        cut = near + side * 0.455
        rect("Via2", x_pad - 0.095, cut - 0.095, x_pad + 0.095, cut + 0.095)
        pin = rect("Metal3", x_pad - 0.15, near + side * 0.31, x_pad + 0.15, near + side * 0.91)
        row.pin(net, x_pad, pin.bottom, pin.top)

    x_emitter, y_emitter = emitter.center().x, emitter.center().y
    rect("Metal3", x_emitter - 0.15, y_emitter - 0.7, x_emitter + 0.15, y_emitter + 0.7)
    via_column("Via2", x_emitter, y_emitter - 0.7, y_emitter + 0.7)
    row.pin(emitter_net, x_emitter, y_emitter - 0.7, y_emitter + 0.7)

    tie_box = box(outer.left, y - 2.0, inner.left, y + 2.0)
    contacts(sheet, tie_box)
    sheet.box("Metal2", tie_box)
    sheet.box("Metal3", tie_box)
    x_tie = tie_box.center().x
    via_column("Via1", x_tie, tie_box.bottom, tie_box.top)
    via_column("Via2", x_tie, tie_box.bottom, tie_box.top)
    row.pin(substrate_net, x_tie, tie_box.bottom, tie_box.top, tie_box.width())


def translinear_pattern(rows=16, columns=8):
    """rows x columns groups (0 bias, 1 ptat, 2 difference, 3 out): the left half holds every group once
    in each half row, and the right half is its image through the centre, so every group has the array's
    centroid."""
    pattern = [[None] * columns for _ in range(rows)]
    for r in range(rows):
        for c in range(columns // 2):
            pattern[r][c] = (r + c) % 4
            pattern[rows - 1 - r][columns - 1 - c] = pattern[r][c]
    return pattern


# the arrays are of unit HBTs, their rings HBT_RING_GAP apart
if any(device.count("Nx") != 1 for device in devices.values() if device.model == "npn13G2"):
    raise ValueError("an npn13G2 is no unit device")
unit_ring = ring_edges(sheet.variant("npn13G2", Nx=1))[0]
pitch_x = snap(unit_ring.width() + HBT_RING_GAP)
pitch_y = snap(unit_ring.height() + HBT_RING_GAP)


def hbt_centre(r, c):
    return c * pitch_x + HBT_RING_GAP / 2 - unit_ring.left, r * pitch_y + HBT_RING_GAP / 2 - unit_ring.bottom


hbt_rows = [new_row(r * pitch_y, (r + 1) * pitch_y) for r in range(16)]

loop_groups = [[name for name in devices if name.startswith("xqloop_%s_" % kind)] for kind in ("bias", "ptat", "difference", "out")]
for r, line in enumerate(translinear_pattern()):
    for c, kind in enumerate(line):
        hbt(loop_groups[kind].pop(), *hbt_centre(r, c), hbt_rows[r])

# delta-VBE array right of it, the eight units in the middle; the single HBTs fill the rows above and below
units = group("xqptat_unit")
eights = [name for name in devices if name.startswith("xqptat_eight_")]
for r in range(2, 14):
    for c in range(8, 14):
        unit = 6 <= r <= 9 and c in (10, 11)
        hbt((units if unit else eights).pop(), *hbt_centre(r, c), hbt_rows[r])
for r, c, name in ((0, 8, "xqvbe"), (0, 9, "xqrail_upper"), (0, 10, "xqrail_lower"), (15, 8, "xqrep_upper"),
                   (15, 9, "xqrep_lower")):
    hbt(name, *hbt_centre(r, c), hbt_rows[r])
if any(loop_groups) or units or eights:
    raise ValueError("HBTs left over")


# MOS and rppd rows

def pcell(name):
    return "pmosHV" if "pmos" in devices[name].model else "nmosHV"


def mos_fingers(name, fingers=None):
    """(total width, length, fingers) of a device drawn as one PCell; m becomes more fingers."""
    device = devices[name]
    count = device.count("ng") * device.count("m")
    return device.um("w") * device.count("m"), device.um("l"), fingers or count


def transistor(kind, width, length, fingers, x, base, row, strip_nets, gate_net):
    """A MOS PCell with its Activ's lower left corner at (x, base): every S/D strip strapped up to
    Metal3, and the gate bar with its pin above the first finger. Returns the Activ box."""
    inst = sheet.place(kind, x, base, w="%gu" % width, l="%gu" % length, ng=fingers)
    active = sheet.boxes(inst, "Activ")[0]
    strips = sheet.columns(inst, "Metal1")
    if len(strips) != len(strip_nets):
        raise ValueError("%d strips for %d nets" % (len(strips), len(strip_nets)))
    for strip, net in zip(strips, strip_nets):
        x_strip = strip.center().x
        for name in ("Metal1", "Metal2", "Metal3"):
            rect(name, x_strip - 0.13, active.bottom, x_strip + 0.13, active.top)
        via_column("Via1", x_strip, active.bottom, active.top)
        via_column("Via2", x_strip, active.bottom, active.top)
        row.pin(net, x_strip, active.bottom, active.top, 0.26)
    gate_bar(sheet, inst)
    x_gate = sheet.columns(inst, "GatPoly")[0].center().x
    rect("Metal1", x_gate - 0.15, active.top + 0.18, x_gate + 0.15, active.top + 0.85)
    riser(row, gate_net, x_gate, active.top + 0.35, active.top + 0.85)
    return active


def mos(name, x, base, row, fingers=None):
    drain, gate, source, _ = devices[name].nodes
    width, length, count = mos_fingers(name, fingers)
    nets = [source if k % 2 == 0 else drain for k in range(count + 1)]
    return transistor(pcell(name), width, length, count, x, base, row, nets, gate)


def chain(prefix, start):
    """The segments of a resistor string, from the one on node start to the far end."""
    left = [device for name, device in devices.items() if name.startswith(prefix)]
    ordered, node = [], start
    while left:
        device = next(one for one in left if node in one.nodes[:2])
        left.remove(device)
        ordered.append(device)
        node = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
    return ordered, node


def rppd_string(prefix, start, x, base, row):
    """rppd segments side by side from x, in series by Metal1 at alternate ends, the first joint at
    the top; both free ends rise to Metal3 pins. Returns the right edge."""
    segments, end = chain(prefix, start)
    heads, placed = [], []
    for k, device in enumerate(segments):
        placed.append(sheet.place("rppd", x + k * RPPD_PITCH, base, w="%gu" % device.um("w"), l="%gu" % device.um("l")))
        heads.append(sheet.boxes(placed[-1], "Metal1"))
    for k in range(1, len(heads)):
        left, right = heads[k - 1][k % 2], heads[k][k % 2]
        rect("Metal1", left.left, left.bottom, right.right, left.top)
    last = len(heads) - 1
    for head, net, below in ((heads[0][0], start, True), (heads[last][1 - last % 2], end, last % 2 == 1)):
        x_head = head.center().x
        y1, y2 = (head.top - 0.8, head.top) if below else (head.bottom, head.bottom + 0.8)
        rect("Metal1", x_head - 0.15, y1, x_head + 0.15, y2)
        riser(row, net, x_head, y1, y2)
    # The kit's rppd draws pSD, EXTBlock and SalBlock to just short of the next segment (Sal.b), so
    # one box of each covers the whole string.
    for number, datatype in (LAYERS["pSD"], LAYERS["EXTBlock"], SALBLOCK):
        layer = sheet.layout.layer(number, datatype)
        outline = pya.DBox()
        for inst in placed:
            outline += inst.cell.dbbox_per_layer(layer).transformed(inst.dcplx_trans)
        sheet.top.shapes(layer).insert(outline)
    return snap(placed[-1].dbbox().right)


def track_height(net):
    return TRACK_HEIGHT.get(net, 0.3)


def member_height(name, fingers):
    if isinstance(name, tuple):
        return name[1] / name[3]
    width, _, count = mos_fingers(name, fingers)
    return width / count


def device_row(bottom, parts):
    """One row of parts left to right: ("ntap" or "ptap", bulk net, [(device, fingers)]) for MOS in an
    NWell of their own or on the substrate, with a tie above them, or ("rppd", prefix, start node) for
    a string. The devices stand on one base line, lifted where the row needs room for its tracks."""
    tallest = max(member_height(name, fingers) for kind, _, members in parts if kind != "rppd" for name, fingers in members)
    nets = row_nets(parts)
    tracks = sum(track_height(net) for net in nets) + (len(nets) + 1) * TRACK_SPACE
    span = ROW_BELOW + tallest + TIE_RISE + 0.5 + ROW_ABOVE
    base = snap(bottom + ROW_BELOW + max(0.0, tracks - span))
    tie_y = snap(base + tallest + TIE_RISE)
    row = new_row(bottom, snap(tie_y + 0.5 + ROW_ABOVE))
    x = 0.0
    for kind, bulk, members in parts:
        if kind == "rppd":
            x = rppd_string(bulk, members, x + 0.5, base, row) + WELL_GAP
            continue
        left = x = x + 1.2
        boxes = []
        for name, fingers in members:
            if isinstance(name, tuple):
                boxes.append(transistor(*name[:4], x, base, row, *name[4:]))
            else:
                boxes.append(mos(name, x, base, row, fingers))
            x = boxes[-1].right + DEVICE_GAP
        right = boxes[-1].right
        top = max(one.top for one in boxes)
        strap_box = tie(sheet, box(left - 0.9, tie_y, right + 0.3, tie_y + 0.5), kind[0])
        riser(row, bulk, left - 0.6, strap_box.bottom, strap_box.top)
        rect("ThickGateOx", left - 0.62, base - 0.62, right + 0.62, top + 0.62)
        if kind == "ntap":
            well = rect("NWell", strap_box.left - 0.3, base - 0.62, right + 0.62, strap_box.top + 0.3)
            # The deck grows a buried layer 1 um inside wide NWell. A block 0.5 inside the well stops it
            # and keeps the blocks of wells in adjacent rows apart by more than NBLB.b.
            sheet.box("nBuLayBlock", well.enlarged(-0.5, -0.5))
            rect("pSD", left - 0.18, base - 0.4, right + 0.18, top + 0.4)
        x = right + 0.62 + WELL_GAP
    return row


def row_nets(parts):
    nets = set()
    for kind, bulk, members in parts:
        if kind == "rppd":
            nets |= {members, chain(bulk, members)[1]}
            continue
        nets.add(bulk)
        for name, _ in members:
            if isinstance(name, tuple):
                nets |= set(name[4]) | {name[5]}
            else:
                nets |= set(devices[name].nodes[:3])
    return nets


def mirror_piece(drains):
    """Four fingers of the PTAT mirror (w=2u l=8u each) whose two drain strips go to drains."""
    device = devices["xmptat_diode"]
    nets = ["VDD", drains[0], "VDD", drains[1], "VDD"]
    return (("pmosHV", 4 * device.um("w"), device.um("l"), 4, nets, device.nodes[1]), None)


# The four PTAT mirror devices share their source strips: four pieces of four fingers, each device in
# two of them, placed A B C D over D C B A so that the four share a centroid.
mirror_names = ("xmptat_diode", "xmptat_feed", "xmptat_sink", "xmptat_subtract")
mirror = [devices[name].nodes[0] for name in mirror_names]
for name in mirror_names:
    if devices[name].count("m") != 4 or devices[name].nodes[1] != devices[mirror_names[0]].nodes[1]:
        raise ValueError("%s no longer fits the PTAT mirror pieces" % name)

# The C1 devices come first, under the edge of Cc1. xmrep_shift (w=20u) is drawn as two fingers of
# 10 um, which LVS merges, so that it is no taller than the rest of its row.
mos_rows = [
    [("ptap", "VSS", [("xnshunt", None), ("xnshunt_diode", None), ("xnrep_sink", None), ("xnout_diode", None),
                      ("xnstart_kick", None)]),
     ("ntap", "C1", [("xmsense", None)]),
     ("ntap", "rep_top", [("xmrep_shift", 2)]),
     ("ntap", "VDD", [("xmout_diode", None), ("xmout_copy", None), ("xmrep_follow", None), ("xmrep_law", None),
                      ("xmrep_const", None), ("xmstart_pull", None)]),
     ("rppd", "xrrep", "rep_top")],
    [("ptap", "VSS", [("xnptat_shift", None), ("xnptat_cascode", None), ("xnvbe_cascode", None),
                      ("xnvbe_follower", None), ("xnloop_cascode", None), ("xnloop_out_cascode", None)]),
     ("rppd", "xrptat_", "ptat_emitter"),
     ("rppd", "xrvbe_", "vbe_base")],
    [("ptap", "VSS", [("xnsink_ptat_diode", None), ("xnsink_ptat", None), ("xnsink_difference_diode", None),
                      ("xnsink_difference", None), ("xnstart_sense", None)]),
     ("ntap", "VDD", [("xmdifference_diode", None), ("xmdifference_copy", None)])],
    [("ntap", "VDD", [mirror_piece(mirror[0:2]), mirror_piece(mirror[2:4]),
                      ("xmbias", None), ("xmvbe_feed", None), ("xmloop_feed", None), ("xmrail_feed", None)])],
    [("ntap", "VDD", [mirror_piece(mirror[3:1:-1]), mirror_piece(mirror[1::-1])])],
]

mos_bands = []
bottom = hbt_rows[-1].top
for parts in mos_rows:
    mos_bands.append(device_row(bottom, parts))
    bottom = mos_bands[-1].top


# Capacitors: Cc1 over the upper half of the HBT rows and the first MOS row, Cloop and Cvbe side by
# side over the rows above it. Each top plate comes down through an island left of its plate onto a
# track of its net, and the track is drawn out to wherever the island stands. Cc1 stays level with the
# first MOS row rather than the foot of the cell: all three islands stand at the same x, and a lower
# Cc1 would bring its TopMetal1 strap down past Cloop's island.

def cap(name, x, y):
    """cmim with its Metal5 plate's lower left corner at (x, y): (plate, top plate)."""
    device = devices[name]
    inst = sheet.place("cmim", x + 0.6, y + 0.6, w="%gu" % device.um("w"), l="%gu" % device.um("l"))
    return sheet.boxes(inst, "Metal5")[0], sheet.boxes(inst, "TopMetal1")[0]


caps = {"xcc1": cap("xcc1", 0.0, hbt_rows[8].bottom)}
upper_y = snap(caps["xcc1"][0].top + PLATE_GAP)
caps["xcloop"] = cap("xcloop", 0.0, upper_y)
caps["xcvbe"] = cap("xcvbe", snap(caps["xcloop"][0].right + PLATE_GAP), upper_y)
landings = []
for name, row in (("xcc1", mos_bands[0]), ("xcloop", mos_bands[1]), ("xcvbe", mos_bands[1])):
    net = devices[name].nodes[0]
    if net not in row.nets():
        raise ValueError("no %s track in the row of the %s island" % (net, name))
    x = snap(caps[name][0].left - 2.0)
    row.landings.append((net, x))
    landings.append((name, row, net, x))


# tracks

def mean_y(row, net):
    heights = [(pin[3] + pin[4]) / 2 for pin in row.pins if pin[0] == net]
    return sum(heights) / len(heights) if heights else (row.bottom + row.top) / 2


for row in rows:
    nets = sorted(row.nets(), key=lambda net: (mean_y(row, net), net))
    heights = [track_height(net) for net in nets]
    space = ((row.top - row.bottom) - sum(heights)) / len(nets)
    if space < TRACK_SPACE:
        raise ValueError("row at %g holds %d tracks, too many" % (row.bottom, len(nets)))
    y = row.bottom + space / 2
    for net, track in zip(nets, heights):
        row.tracks[net] = (snap(y), snap(y) + track)
        y += track + space

# trunks, the ports leftmost

rows_of = defaultdict(list)
for row in rows:
    for net in row.tracks:
        rows_of[net].append(row)
trunk_nets = PORTS + sorted((net for net in rows_of if len(rows_of[net]) > 1 and net not in PORTS),
                            key=lambda net: (rows.index(rows_of[net][0]), net))
widths = [TRUNK_WIDTH.get(net, 0.3) for net in trunk_nets]
edge = x = snap(-CHANNEL_GAP - sum(widths) - TRUNK_SPACE * len(trunk_nets))
trunks = {}
for net, width in zip(trunk_nets, widths):
    trunks[net] = (snap(x), snap(x + width))
    x += width + TRUNK_SPACE
for net, (left, right) in trunks.items():
    spans = [row.tracks[net] for row in rows_of[net]]
    rect("Metal3", left, min(span[0] for span in spans), right, max(span[1] for span in spans))

for row in rows:
    for net, (y1, y2) in row.tracks.items():
        ends = [pin[1] + sign * pin[2] / 2 for pin in row.pins if pin[0] == net for sign in (-1, 1)]
        ends += [landing[1] + sign * 0.8 for landing in row.landings if landing[0] == net for sign in (-1, 1)]
        if net in trunks:
            left, right = trunks[net]
            ends.append(left + 0.05)
            sheet.cuts("Via3", box(left + 0.05, y1 + 0.05, right - 0.05, y2 - 0.05), 0.19, 0.22, 0.29)
        row.extent[net] = (snap(min(ends) - 0.05), snap(max(ends) + 0.05))
        rect("Metal4", row.extent[net][0], y1, row.extent[net][1], y2)
    for net, x, width, y1, y2 in row.pins:
        t1, t2 = row.tracks[net]
        rect("Metal3", x - width / 2, min(y1, t1), x + width / 2, max(y2, t2))
        via_column("Via3", x, t1, t2)

# Every port is a Metal2 pin at the left edge, on the level of one of its tracks, dropped onto its
# trunk. Metal2 is free across the channel, so the pins cross the other trunks.
port_rows = {"VSS": hbt_rows[0], "C1": mos_bands[0], "NG": mos_bands[0], "PG": mos_bands[1],
             "IBIAS": mos_bands[3], "VDD": mos_bands[4]}
ports = {}
for net, row in port_rows.items():
    y1, y2 = row.tracks[net]
    if net in ("VDD", "VSS"):
        y1, y2 = snap((y1 + y2) / 2 - 0.75), snap((y1 + y2) / 2 + 0.75)
    left, right = trunks[net]
    ports[net] = box(edge, y1, right, y2)
    sheet.box("Metal2", ports[net])
    sheet.via("Metal2", "Metal3", rect("Metal3", left, y1, right, y2))
    sheet.label("Metal2", net, ports[net])


# islands and plates

for name, row, net, x in landings:
    y1, y2 = row.tracks[net]
    middle = snap((y1 + y2) / 2)
    rect("Metal5", x - 0.8, min(y1, middle - 0.5), x + 0.8, max(y2, middle + 0.5))
    sheet.cuts("Via4", box(x - 0.75, y1 + 0.05, x + 0.75, y2 - 0.05), 0.19, 0.22, 0.29)
    sheet.cuts("TopVia1", box(x - 0.3, middle - 0.3, x + 0.3, middle + 0.3), 0.42, 0.42)
    pad = rect("TopMetal1", x - 0.82, middle - 0.82, x + 0.82, middle + 0.82)
    top_plate = caps[name][1]
    level = min(max(middle, top_plate.bottom + 0.82), top_plate.top - 0.82)
    rect("TopMetal1", pad.left, min(middle, level) - 0.82, pad.right, max(middle, level) + 0.82)
    rect("TopMetal1", pad.left, level - 0.82, top_plate.left + 1.0, level + 0.82)

# bottom plates onto every VSS track under them
for plate, _ in caps.values():
    inner = plate.enlarged(-0.3, -0.3)
    for row in rows:
        y1, y2 = row.tracks.get("VSS", (None, None))
        if y1 is None or not inner.bottom < y1 < y2 < inner.top:
            continue
        left, right = max(inner.left, row.extent["VSS"][0] + 0.3), min(inner.right, row.extent["VSS"][1] - 0.3)
        if right - left > 1.0:
            sheet.cuts("Via4", box(left, y1 + 0.05, right, y2 - 0.05), 0.19, 0.22)

sheet.write(output)  # noqa: F821 (set by -rd)
print("hohga_bias bbox", sheet.top.dbbox())
for net, pin in ports.items():
    print("port %-5s Metal2 %s" % (net, pin))
