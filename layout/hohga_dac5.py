"""Layout of hohga_dac5, the 5-bit trim DAC of the gyrator's currents, with every device and net read
from its netlist.

Each current array is a 4 x 8 common-centroid block of unit slices, a unit under its own cascode, in a
ring of dummy slices and a well tie; its switches stand to its right in four rows.
IC1's NMOS array lies at the bottom and IC2's PMOS array at the top, with the CASN generator and the
bit inverters in two rows between them. Every terminal rises on Metal3 to a Metal4 track of its row,
and Metal5 lanes join the rows.
Run as klayout -zz -r hohga_dac5.py -rd netlist=X.spice -rd output=Y.gds.
"""

import os
import sys

import pya

sys.dont_write_bytecode = True  # keep layout/ free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, gate_bar, read_subckt, snap, tie  # noqa: E402

CELL = "hohga_dac5"
PORTS = ["VDD", "VSS", "PB", "CASP", "NG", "D4", "D3", "D2", "D1", "D0", "P", "B2", "C1"]
BITS = 5

# Unit positions of each array, bottom row first: a digit is the bit of the group, "-" the spare
# position, which holds a dummy. Every group is point-symmetric about the centre but bit 0.
CENTROID = ["44433444", "43201234", "4321-234", "44433444"]

SLICE_GAP = 0.3
RING_GAP = 0.95
RING_WIDTH = 0.5
DEVICE_GAP = 1.9
GATE_PIN = 0.7
LANE_SPACE = 0.6
TRACK_SPACE = 0.26
TRACK_EDGE = 0.15
PAD = 2.0
TRACK_WIDTH = {"VDD": 0.6, "VSS": 1.0, "P": 1.0, "B2": 1.0, "C1": 1.0}
LANE_WIDTH = {"VDD": 1.0, "VSS": 1.0, "P": 1.0, "B2": 1.0, "C1": 1.0}
IC1_PITCH = 5.8
IC2_PITCH = 4.3
MIDDLE_N_HEIGHT = 3.6
MIDDLE_P_HEIGHT = 4.9

devices = read_subckt(netlist, CELL)  # noqa: F821 (set by -rd)
sheet = Sheet(CELL)
rect = sheet.rect


def box(x1, y1, x2, y2):
    return pya.DBox(x1, y1, x2, y2)


def group(prefix):
    return [name for name in devices if name == prefix or name.startswith(prefix + "[")]


def pcell(name):
    return "pmosHV" if "pmos" in devices[name].model else "nmosHV"


def params(name):
    device = devices[name]
    if device.count("m") != 1:
        raise ValueError("%s has m > 1" % name)
    return {"w": "%gu" % device.um("w"), "l": "%gu" % device.um("l"), "ng": device.count("ng")}


def place(name, x, y):
    return sheet.place(pcell(name), x, y, **params(name))


def active(inst):
    return sheet.boxes(inst, "Activ")[0]


def strips(inst):
    return sheet.columns(inst, "Metal1")


def strip_margin(name):
    """Distance from a MOS variant's Activ edge to the centre of its end strip."""
    cell = sheet.variant(pcell(name), **params(name))
    region = pya.Region(pya.RecursiveShapeIterator(sheet.layout, cell, sheet.layer("Metal1"))).merged()
    first = min((shape.bbox() for shape in region.each()), key=lambda one: one.left)
    return round(first.center().x * sheet.layout.dbu, 3)


def abutment(left, right):
    """x of device right's Activ relative to device left's, where the two share their end strip. The
    end contacts sit 0.07 from the Activ edge, off the middle of the S/D area, so the overlap is twice
    that margin rather than the S/D width, and the shared area comes out as wide as an inner one."""
    return snap(activ_width(left) - strip_margin(left) - strip_margin(right))


def activ_width(name):
    cell = sheet.variant(pcell(name), **params(name))
    return round(cell.dbbox_per_layer(sheet.layer("Activ")).width(), 3)


def via_column(name, x, y1, y2):
    """A column of 0.19 cuts centred on x between y1 and y2, 0.05 inside both ends."""
    sheet.cuts(name, box(x - 0.095, y1 + 0.05, x + 0.095, y2 - 0.05), 0.19, 0.22)


class Band:
    """A horizontal band whose terminals end in vertical Metal3 pins, joined by Metal4 tracks."""

    def __init__(self, name, bottom, top):
        self.name, self.bottom, self.top = name, snap(bottom), snap(top)
        self.pins = []
        self.tracks = {}

    def pin(self, net, x, width, y1, y2):
        if not self.bottom < y1 < y2 < self.top:
            raise ValueError("pin of %s at %g sticks out of band %s" % (net, x, self.name))
        self.pins.append((net, snap(x), width, y1, y2))

    def nets(self):
        return {pin[0] for pin in self.pins}


bands = []


def new_band(name, bottom, top):
    bands.append(Band(name, bottom, top))
    return bands[-1]


def widen(strip):
    x = strip.center().x
    return rect("Metal1", x - 0.13, strip.bottom, x + 0.13, strip.top)


def strip_pin(band, net, strip, y1, y2):
    """Metal1 to Metal3 on an S/D strip between y1 and y2, ending in a pin."""
    x = strip.center().x
    widen(strip)
    for name in ("Metal2", "Metal3"):
        rect(name, x - 0.13, y1, x + 0.13, y2)
    via_column("Via1", x, y1, y2)
    via_column("Via2", x, y1, y2)
    band.pin(net, x, 0.26, y1, y2)


def gate_pin(band, net, inst, above, left):
    """The gate bar drawn out past the first or last strip to a Metal1 to Metal3 riser, GATE_PIN from it."""
    strap = gate_bar(sheet, inst, above)
    row = strips(inst)
    x = snap(row[0].center().x - GATE_PIN if left else row[-1].center().x + GATE_PIN)
    rect("Metal1", min(x - 0.15, strap.left), strap.bottom, max(x + 0.15, strap.right), strap.top)
    y1, y2 = (strap.bottom, strap.bottom + 0.5) if above else (strap.top - 0.5, strap.top)
    for name in ("Metal1", "Metal2", "Metal3"):
        rect(name, x - 0.15, y1, x + 0.15, y2)
    via_column("Via1", x, y1, y2)
    via_column("Via2", x, y1, y2)
    band.pin(net, x, 0.3, y1, y2)
    return x


def ring(inner, kind):
    """A tie ring RING_WIDTH wide around inner: kind "p" ties the substrate, kind "n" the NWell. The
    contacts of the sides stop short of the corners, which the top and bottom sides contact."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = [box(outer.left, outer.bottom, outer.right, inner.bottom), box(outer.left, inner.top, outer.right, outer.top),
             box(outer.left, inner.bottom, inner.left, inner.top), box(inner.right, inner.bottom, outer.right, inner.top)]
    for index, side in enumerate(sides):
        sheet.box("Activ", side)
        sheet.box("Metal1", side)
        if kind == "p":
            sheet.box("pSD", side.enlarged(0.05, 0.05))
        inset = 0.07 if index < 2 else 0.25
        area = box(side.left + 0.07, side.bottom + inset, side.right - 0.07, side.top - inset)
        sheet.cuts("Cont", area, 0.16, 0.18, 0.20, limit=4)
    return outer


# arrays

def slices(unit_prefix, cascode_prefix):
    """{bit: [(unit, cascode)]}, each unit with the cascode on its inner node."""
    groups = {}
    for bit in range(BITS):
        units = group("%s_%d" % (unit_prefix, bit))
        pairs = []
        for cascode in group("%s_%d" % (cascode_prefix, bit)):
            inner = devices[cascode].nodes[2]
            pairs.append((next(unit for unit in units if devices[unit].nodes[0] == inner), cascode))
        if len(pairs) != 2 ** bit or len(units) != 2 ** bit:
            raise ValueError("bit %d of %s has %d slices" % (bit, unit_prefix, len(pairs)))
        groups[bit] = pairs
    return groups


for bit in range(BITS):
    if sum(line.count(str(bit)) for line in CENTROID) != 2 ** bit:
        raise ValueError("the centroid pattern holds a wrong count of bit %d" % bit)


class Array:
    """A common-centroid block of slices in CENTROID's order, with one row and one column of dummy
    slices around it, one band to a row, and a tie ring. Every unit's source strip drops onto a Metal2
    rail of its row that ends on the ring, the gates of the units and of the cascodes go to Metal2
    lines under and over the row, and every cascode's drain rises to a pin."""

    def __init__(self, groups, band_prefix):
        self.groups, self.band_prefix = groups, band_prefix
        unit, cascode = groups[0][0]
        for pairs in groups.values():
            for one, other in pairs:
                if params(one) != params(unit) or params(other) != params(cascode):
                    raise ValueError("%s and %s differ from the unit slice" % (one, other))
        self.kind = pcell(unit)
        self.rail, self.unit_gate = devices[unit].nodes[2], devices[unit].nodes[1]
        self.cascode_gate = devices[cascode].nodes[1]
        self.unit_params, self.cascode_params = params(unit), params(cascode)
        self.height = devices[unit].um("w")
        self.cascode_offset = abutment(unit, cascode)
        self.width = snap(self.cascode_offset + activ_width(cascode))
        self.pitch_x = snap(self.width + SLICE_GAP)
        self.rows, self.columns = len(CENTROID) + 2, len(CENTROID[0]) + 2
        self.span = snap((self.columns - 1) * self.pitch_x + self.width)

    def locate(self, x0, base0, pitch):
        """Rows from base0 up, pitch apart, the first column's Activ at x0; the gate lines' pins stand
        left of the ring."""
        self.x0, self.pitch = x0, pitch
        self.bases = [snap(base0 + row * pitch) for row in range(self.rows)]
        margin = (pitch - self.height) / 2
        self.bands = [new_band("%s%d" % (self.band_prefix, row), base - margin, base + self.height + margin)
                      for row, base in enumerate(self.bases)]
        self.inner = box(x0, self.bases[0], x0 + self.span, self.bases[-1] + self.height)
        self.ring_inner = self.inner.enlarged(RING_GAP, RING_GAP)
        self.ring_x = (snap(self.ring_inner.left - RING_WIDTH / 2), snap(self.ring_inner.right + RING_WIDTH / 2))
        self.line_x = (snap(self.ring_x[0] - 1.0), snap(self.ring_x[0] - 1.6))

    def rail_span(self, base):
        return snap(base + 0.1), snap(base + self.height / 2 - 0.2)

    def draw(self):
        queue = {bit: list(pairs) for bit, pairs in self.groups.items()}
        for row, (base, band) in enumerate(zip(self.bases, self.bands)):
            low_line = (snap(base - 0.75), snap(base - 0.45))
            high_line = (snap(base + self.height + 0.45), snap(base + self.height + 0.75))
            rail = self.rail_span(base)
            line_end = None
            for column in range(self.columns):
                inner = 0 < row < self.rows - 1 and 0 < column < self.columns - 1
                mark = CENTROID[row - 1][column - 1] if inner else "-"
                x = snap(self.x0 + column * self.pitch_x)
                unit = sheet.place(self.kind, x, base, **self.unit_params)
                cascode = sheet.place(self.kind, x + self.cascode_offset, base, **self.cascode_params)
                left, middle = strips(unit)
                right = strips(cascode)[1]
                for strip in (left, middle):
                    widen(strip)
                via_column("Via1", left.center().x, *rail)
                low = gate_bar(sheet, unit, above=False)
                high = gate_bar(sheet, cascode)
                if mark == "-":
                    widen(right)
                    rect("Metal1", left.center().x - 0.13, low.bottom, right.center().x + 0.13, base + 0.05)
                    rect("Metal1", left.center().x - 0.13, base + self.height - 0.05, right.center().x + 0.13, high.top)
                    continue
                unit_name, cascode_name = queue[int(mark)].pop()
                drain_net = devices[cascode_name].nodes[0]
                if (devices[unit_name].nodes[1:3] != [self.unit_gate, self.rail]
                        or devices[cascode_name].nodes[1] != self.cascode_gate):
                    raise ValueError("%s or %s is wired unlike the unit slice" % (unit_name, cascode_name))
                strip_pin(band, drain_net, right, snap(base + self.height / 2 + 0.1), snap(base + self.height))
                rect("Metal1", low.left, low_line[0], low.right, low.top)
                rect("Metal1", high.left, high.bottom, high.right, high_line[1])
                for strap, line in ((low, low_line), (high, high_line)):
                    middle_y = (line[0] + line[1]) / 2
                    rect("Via1", strap.center().x - 0.095, middle_y - 0.095, strap.center().x + 0.095, middle_y + 0.095)
                line_end = high.right

            # rail onto the ring at both ends, and up to a pin at the left one
            rect("Metal2", self.ring_inner.left - RING_WIDTH, rail[0], self.ring_inner.right + RING_WIDTH, rail[1])
            for x in self.ring_x:
                sheet.via("Metal1", "Metal2", box(x - RING_WIDTH / 2, rail[0], x + RING_WIDTH / 2, rail[1]))
            pad = sheet.box("Metal3", box(self.ring_x[0] - RING_WIDTH / 2, rail[0], self.ring_x[0] + RING_WIDTH / 2, rail[1]))
            sheet.via("Metal2", "Metal3", pad)
            band.pin(self.rail, self.ring_x[0], RING_WIDTH, rail[0], rail[1])
            if line_end is None:
                continue

            # gate lines out past the ring to their pins
            for line, net, x in ((low_line, self.unit_gate, self.line_x[0]), (high_line, self.cascode_gate, self.line_x[1])):
                rect("Metal2", x - 0.2, line[0], line_end, line[1])
                pad = sheet.box("Metal3", box(x - 0.15, line[0], x + 0.15, line[1]))
                sheet.via("Metal2", "Metal3", pad)
                band.pin(net, x, 0.3, line[0], line[1])

        if any(queue.values()):
            raise ValueError("slices left over")
        rect("ThickGateOx", self.inner.left - 0.62, self.inner.bottom - 0.62, self.inner.right + 0.62, self.inner.top + 0.62)
        return ring(self.ring_inner, "n" if self.kind == "pmosHV" else "p")


# switches

def switch(name, x, base, band, above, shared=False):
    """A switch with its gate bar above (pin at the left end) or below (pin at the right end). Its
    drain and source strips alternate so that the strip at the pin's far end is the source, which a
    pair shares; shared leaves the first strip to the device on its left. Returns (Activ, gate pin x)."""
    drain, gate, source, _ = devices[name].nodes
    inst = place(name, x, base)
    row = strips(inst)
    last = len(row) - 1
    for index, strip in enumerate(row):
        if shared and index == 0:
            continue
        on_source = (last - index) % 2 == 0 if above else index % 2 == 0
        strip_pin(band, source if on_source else drain, strip, active(inst).bottom, active(inst).top)
    return active(inst), gate_pin(band, gate, inst, above, left=above)


def switch_block(upper, lower, x0, bases, rows):
    """The switch rows of one array: rows[k] lists the bits whose pair stands in band k, or a single
    ("upper", bit) or ("lower", bit) device. Returns the Activ boxes and {gate net: pin x}."""
    boxes, pins = [], {}
    for (band, base), (offset, content) in zip(bases, rows):
        x = snap(x0 + offset)
        for item in content:
            if isinstance(item, tuple):
                side, bit = item
                name = "%s_%d" % (upper if side == "upper" else lower, bit)
                area, pin_x = switch(name, x, base, band, above=side == "upper")
                pins[devices[name].nodes[1]] = pin_x
                boxes.append(area)
            else:
                top_name, bottom_name = "%s_%d" % (upper, item), "%s_%d" % (lower, item)
                if devices[top_name].nodes[2] != devices[bottom_name].nodes[2]:
                    raise ValueError("%s and %s share no source" % (top_name, bottom_name))
                area, pin_x = switch(top_name, x, base, band, above=True)
                pins[devices[top_name].nodes[1]] = pin_x
                other, pin_x = switch(bottom_name, x + abutment(top_name, bottom_name), base, band, above=False, shared=True)
                pins[devices[bottom_name].nodes[1]] = pin_x
                area += other
                boxes.append(area)
            x = snap(area.right + DEVICE_GAP)
    return boxes, pins


# The wide pair of bit 4 is split into its two devices; every row then spans about 15 um. The offsets
# keep the gate pins, under which the D and DB lanes run, a lane pitch apart.
SWITCH_ROWS = [(0.0, [2, 1, 0]), (0.6, [3]), (1.2, [("lower", 4)]), (1.2, [("upper", 4)])]


# floorplan: IC1, the NMOS middle row, the PMOS middle row, IC2

ic1 = Array(slices("xmu1", "xmc1"), "ic1_")
ic1.locate(0.0, RING_WIDTH + RING_GAP, IC1_PITCH)
ic1_top = ic1.ring_inner.top + RING_WIDTH
middle_n = new_band("middle_n", ic1.bands[-1].top, ic1.bands[-1].top + MIDDLE_N_HEIGHT)
middle_p = new_band("middle_p", middle_n.top, middle_n.top + MIDDLE_P_HEIGHT)
ic2 = Array(slices("xmu2", "xmc2"), "ic2_")
ic2.locate(snap(ic1.inner.right - ic2.span), middle_p.top + 0.3 + RING_WIDTH + RING_GAP, IC2_PITCH)
ic1_ring = ic1.draw()
ic2_ring = ic2.draw()

lane_x = snap(ic1.ring_x[1] + LANE_WIDTH["VSS"] / 2 + 0.25 + 0.15)
bit_lanes = {bit: snap(lane_x + bit * LANE_SPACE) for bit in range(BITS)}
switch_x = snap(bit_lanes[BITS - 1] + LANE_SPACE + GATE_PIN - strip_margin("xmsp_2"))
# the NMOS switches stand in the middle of IC1's taller rows
p_rows = list(zip(ic2.bands[1:-1], ic2.bases[1:-1]))
n_rows = [(band, snap(base + 1.0)) for band, base in zip(ic1.bands[1:-1], ic1.bases[1:-1])]
p_boxes, p_pins = switch_block("xmsp", "xmsd", switch_x, p_rows, SWITCH_ROWS)
n_boxes, n_pins = switch_block("xmsc", "xmsb", switch_x, n_rows, SWITCH_ROWS)
for boxes in (p_boxes, n_boxes):
    outline = pya.DBox()
    for area in boxes:
        outline += area
    rect("ThickGateOx", outline.left - 0.62, outline.bottom - 0.62, outline.right + 0.62, outline.top + 0.62)
switch_right = max(area.right for area in p_boxes + n_boxes)

# well ties right of the switches
tie_x = snap(switch_right + GATE_PIN + 0.8)
tie(sheet, box(tie_x - 0.25, ic1_ring.bottom, tie_x + 0.25, ic1_ring.top), "p")
tie(sheet, box(tie_x - 0.25, ic2_ring.bottom, tie_x + 0.25, ic2_ring.top), "n")
for array, net in ((ic1, "VSS"), (ic2, "VDD")):
    for band, base in zip(array.bands, array.bases):
        rail = array.rail_span(base)
        pad = box(tie_x - 0.25, rail[0], tie_x + 0.25, rail[1])
        for name in ("Metal2", "Metal3"):
            sheet.box(name, pad)
        sheet.via("Metal1", "Metal2", pad)
        sheet.via("Metal2", "Metal3", pad)
        band.pin(net, tie_x, RING_WIDTH, rail[0], rail[1])
vss_x = snap(tie_x + 1.3)
out_x = snap(vss_x + 1.3)
c1_x = snap(out_x + 1.3)


# middle rows: the CASN generator at the left, over IC1's corner, and the inverters under the switches

def inverter_order():
    """Bits left to right, each inverter under the mean of its two lanes."""
    centre = {bit: (p_pins["D%d" % bit] + p_pins["DB%d" % bit]) / 2 for bit in range(BITS)}
    return sorted(range(BITS), key=lambda bit: centre[bit])


n_base = snap(ic1_top + 1.2)
casn_n = place("xmcasn", 0.0, n_base)
casn_drain, casn_source = strips(casn_n)
if devices["xmcasn"].nodes[0] != devices["xmcasn"].nodes[1]:
    raise ValueError("xmcasn is no longer a diode")
strap = gate_bar(sheet, casn_n)
rect("Metal1", casn_drain.center().x - 0.13, active(casn_n).top - 0.05, strap.left + 0.2, strap.top)
strip_pin(middle_n, devices["xmcasn"].nodes[0], casn_drain, active(casn_n).bottom, active(casn_n).top)
strip_pin(middle_n, devices["xmcasn"].nodes[2], casn_source, active(casn_n).bottom, active(casn_n).top)
n_middle_boxes = [active(casn_n)]

p_tie = tie(sheet, box(-0.5, middle_p.bottom + 0.3, tie_x + 0.25, middle_p.bottom + 0.8), "n")
p_base = snap(p_tie.top + 1.2)
feed = place("xmcasn_source", 0.0, p_base)
cascode = place("xmcasn_cascode", abutment("xmcasn_source", "xmcasn_cascode"), p_base)
if devices["xmcasn_source"].nodes[0] != devices["xmcasn_cascode"].nodes[2]:
    raise ValueError("the CASN generator's PMOS are not in series")
strip_pin(middle_p, devices["xmcasn_source"].nodes[2], strips(feed)[0], p_base, p_base + active(feed).height())
widen(strips(feed)[1])
strip_pin(middle_p, devices["xmcasn_cascode"].nodes[0], strips(cascode)[1], p_base, p_base + active(feed).height())
gate_pin(middle_p, devices["xmcasn_source"].nodes[1], feed, above=False, left=True)
gate_pin(middle_p, devices["xmcasn_cascode"].nodes[1], cascode, above=True, left=False)
p_middle_boxes = [active(feed) + active(cascode)]

for slot, bit in enumerate(inverter_order()):
    x = snap(switch_x + 0.6 + 3.4 * slot)
    for name, base, band, boxes in (("xminv_n%d" % bit, n_base, middle_n, n_middle_boxes),
                                    ("xminv_p%d" % bit, p_base, middle_p, p_middle_boxes)):
        drain, gate, source, _ = devices[name].nodes
        inst = place(name, x, base)
        first, second = strips(inst)
        strip_pin(band, drain, first, active(inst).bottom, active(inst).top)
        strip_pin(band, source, second, active(inst).bottom, active(inst).top)
        gate_pin(band, gate, inst, above=True, left=True)
        boxes.append(active(inst))
for boxes in (n_middle_boxes, p_middle_boxes):
    outline = pya.DBox()
    for area in boxes:
        outline += area
    rect("ThickGateOx", outline.left - 0.62, outline.bottom - 0.62, outline.right + 0.62, outline.top + 0.62)
for x in (ic2.ring_x[0], tie_x):
    pad = box(x - 0.25, p_tie.bottom, x + 0.25, p_tie.top)
    for name in ("Metal2", "Metal3"):
        sheet.box(name, pad)
    sheet.via("Metal1", "Metal2", pad)
    sheet.via("Metal2", "Metal3", pad)
    middle_p.pin("VDD", x, RING_WIDTH, pad.bottom, pad.top)

# one NWell for every PMOS; the deck grows a buried layer 1 um inside a wide NWell, which a block
# 0.5 inside the well stops
well = rect("NWell", min(-0.9, ic2_ring.left - 0.3), p_tie.bottom - 0.3, tie_x + 0.55, ic2_ring.top + 0.3)
sheet.box("nBuLayBlock", well.enlarged(-0.5, -0.5))


# lanes

lanes = []


def lane(net, x, served):
    lanes.append((net, snap(x), LANE_WIDTH.get(net, 0.3), served))


for x in (ic1.ring_x[0], tie_x):
    lane("VSS", x, ic1.bands + [middle_n])
for x in (ic2.ring_x[0], tie_x):
    lane("VDD", x, ic2.bands + [middle_p])
lane("VSS", vss_x, [middle_n] + ic2.bands)
lane("P", out_x, ic2.bands)
lane("B2", out_x, ic1.bands)
lane("C1", c1_x, ic1.bands)
lane(ic1.unit_gate, ic1.line_x[0], ic1.bands)
lane(ic1.cascode_gate, ic1.line_x[1], ic1.bands + [middle_n, middle_p])
lane(ic2.unit_gate, ic2.line_x[0], ic2.bands + [middle_p])
lane(ic2.cascode_gate, ic2.line_x[1], ic2.bands + [middle_p])
for array in (ic1, ic2):
    for bit in range(BITS):
        group_net = devices[array.groups[bit][0][1]].nodes[0]
        lane(group_net, bit_lanes[bit], array.bands)
for net, x in p_pins.items():
    if n_pins[net] != x:
        raise ValueError("the %s pins of the two switch blocks are not in line" % net)
    lane(net, x, ic1.bands + [middle_n, middle_p] + ic2.bands)


# tracks

# the supply lanes meet in the middle rows, where each supply runs as one track across the cell
JOINED = {(middle_n, "VSS"), (middle_p, "VDD")}


def pieces(band):
    """[(net, left, right, pins)] of the band's tracks: every pin runs to the nearest lane of its net
    that serves the band, and runs that overlap merge; a net with no lane here gets one track."""
    served = {}
    for net, x, width, bands_served in lanes:
        if band in bands_served:
            served.setdefault(net, []).append((x, width))
    found = []
    for net in sorted(band.nets()):
        pins = [pin for pin in band.pins if pin[0] == net]
        runs = []
        for pin in pins:
            ends = [pin[1] - pin[2] / 2, pin[1] + pin[2] / 2]
            if net in served:
                x, width = min(served[net], key=lambda one: abs(one[0] - pin[1]))
                ends += [x - width / 2, x + width / 2]
            runs.append([snap(min(ends) - 0.05), snap(max(ends) + 0.05), [pin]])
        if net not in served or (band, net) in JOINED:
            ends = [end for run in runs for end in run[:2]]
            ends += [snap(x + side * (width / 2 + 0.05)) for x, width in served.get(net, []) for side in (-1, 1)]
            runs = [[min(ends), max(ends), pins]]
        runs.sort(key=lambda run: run[0])
        merged = [runs[0]]
        for run in runs[1:]:
            if run[0] <= merged[-1][1] + TRACK_SPACE:
                merged[-1][1] = max(merged[-1][1], run[1])
                merged[-1][2] += run[2]
            else:
                merged.append(run)
        for left, right, members in merged:
            if right - left < 0.5:
                left, right = snap((left + right) / 2 - 0.25), snap((left + right) / 2 + 0.25)
            found.append((net, left, right, members))
    return found


def piece_width(piece):
    """A piece no longer than PAD only takes one pin onto its lane, and stays narrow."""
    net, left, right = piece[:3]
    return TRACK_WIDTH.get(net, 0.3) if right - left > PAD else 0.3


def route(band):
    """Pack the band's track pieces into slots, left edge first, spread the slots over the band and
    drop every pin onto its piece. Returns the height that the slots need."""
    slots = []
    for piece in sorted(pieces(band), key=lambda one: (one[1], one[0])):
        for slot in slots:
            if slot["right"] + TRACK_SPACE <= piece[1]:
                break
        else:
            slot = {"right": None, "pieces": []}
            slots.append(slot)
        slot["right"] = piece[2]
        slot["pieces"].append(piece)
    heights = [max(piece_width(piece) for piece in slot["pieces"]) for slot in slots]
    room = band.top - band.bottom - 2 * TRACK_EDGE
    need = sum(heights) + TRACK_SPACE * (len(slots) - 1)
    if need > room + 1e-6:
        return need + 2 * TRACK_EDGE

    def mean_y(slot):
        ys = [(pin[3] + pin[4]) / 2 for piece in slot["pieces"] for pin in piece[3]]
        return sum(ys) / len(ys)

    order = sorted(range(len(slots)), key=lambda index: mean_y(slots[index]))
    space = (room - sum(heights)) / (len(slots) - 1) if len(slots) > 1 else 0.0
    y = band.bottom + TRACK_EDGE + (0.0 if len(slots) > 1 else (room - heights[0]) / 2)
    for index in order:
        for net, left, right, members in slots[index]["pieces"]:
            width = piece_width((net, left, right))
            y1 = snap(y + (heights[index] - width) / 2)
            y2 = snap(y1 + width)
            band.tracks.setdefault(net, []).append((left, right, y1, y2))
            rect("Metal4", left, y1, right, y2)
            for _, x, pin_width, p1, p2 in members:
                low, high = min(p1, y1), max(p2, y2)
                if high - low < 0.5:
                    low = max(band.bottom, snap(high - 0.5))
                    high = snap(low + 0.5)
                rect("Metal3", x - pin_width / 2, low, x + pin_width / 2, high)
                via_column("Via3", x, y1, y2)
        y += heights[index] + space
    return need + 2 * TRACK_EDGE


short = ["%s needs %.2f um, has %.2f" % (band.name, need, band.top - band.bottom)
         for band, need in ((band, route(band)) for band in bands) if need > band.top - band.bottom + 1e-6]
if short:
    raise ValueError("bands too low for their tracks: " + "; ".join(short))

# every net's lanes must meet through tracks, not through a well or the substrate
groups = {index: index for index in range(len(lanes))}


def root(index):
    while groups[index] != index:
        index = groups[index]
    return index


for band in bands:
    for net, tracks in band.tracks.items():
        for left, right, _, _ in tracks:
            inside = [index for index, one in enumerate(lanes)
                      if one[0] == net and band in one[3] and left <= one[1] - one[2] / 2 and one[1] + one[2] / 2 <= right]
            for index in inside[1:]:
                groups[root(index)] = root(inside[0])
for net in {one[0] for one in lanes}:
    if len({root(index) for index, one in enumerate(lanes) if one[0] == net}) > 1:
        raise ValueError("the lanes of %s do not meet" % net)

drawn = []
for net, x, width, served in lanes:
    spans = [(y1, y2) for band in served for left, right, y1, y2 in band.tracks.get(net, [])
             if left <= x - width / 2 and x + width / 2 <= right]
    if not spans:
        raise ValueError("lane of %s at %g meets no track" % (net, x))
    bottom, top = min(span[0] for span in spans), max(span[1] for span in spans)
    for other, other_x, other_width, other_bottom, other_top in drawn:
        apart = abs(x - other_x) - (width + other_width) / 2
        if other != net and apart < 0.21 - 1e-6 and bottom < other_top and other_bottom < top:
            raise ValueError("lanes of %s and %s at %g and %g are too close" % (net, other, x, other_x))
    rect("Metal5", x - width / 2, bottom, x + width / 2, top)
    for y1, y2 in spans:
        sheet.cuts("Via4", box(x - width / 2 + 0.05, y1 + 0.05, x + width / 2 - 0.05, y2 - 0.05), 0.19, 0.22, 0.29)
    drawn.append((net, x, width, bottom, top))

# ports on the lanes
for net in PORTS:
    _, x, width, _, top = next(one for one in drawn if one[0] == net)
    sheet.label("Metal5", net, box(x - width / 2, top - 1.0, x + width / 2, top))

sheet.write(output)  # noqa: F821 (set by -rd)
size = sheet.top.dbbox()
print("hohga_dac5 bbox %s: %.2f x %.2f um, %.0f um2" % (size, size.width(), size.height(), size.width() * size.height()))
