"""Layout of hohga_core, the gyrator active inductor, with every size read from its netlist.

Three bands from the bottom up: the PMOS mirrors and the feed in one VDD NWell with Cb2 above them;
the two NMOS rows, the HBTs and Cb1; then Cf2 over the string of Rs and Rf2, and Cf1 over that of
Rf1, both strings in one NWell tied to B2. The bias cell hohga_bias stands to the right.
Run as klayout -zz -r hohga_core.py -rd netlist=X.spice -rd output=Y.gds; hohga_bias.gds must stand
beside Y.gds.
"""

import os
import sys

import pya

sys.dont_write_bytecode = True  # keep layout/ free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CUTS, LAYERS, METALS, TEXT, Sheet, contacts, ends, gate_bar, joint, read_subckt, snap, snap_box,  # noqa: E402
                  strap, string, tie)

CELL = "hohga_core"
MOST_FINGERS = 30
DEVICE_GAP = 1.0
FEED_GAP = 1.1
NMOS_GAP = 1.0
PLATE_GAP = 0.7
RSIL_PITCH = 0.68
TRANS_TO_WELL = 1.21
PLATE_SPACE = 0.25
# every island and band beside an emitter bar is a wide line, so Mn.e's 0.24 applies, not Mn.b's 0.21
EMITTER_SPACE = 0.24
C1_LANE = 0.25
B1_ISLAND = 3.6
B2_ISLAND = 6.0
EMITTER_TO_PLATE = 1.725
WIDE_TRACK = 1.5
TRACK = 0.6
TRACK_SPACE = 0.5

devices = read_subckt(netlist, CELL)  # noqa: F821 (set by -rd)


def sized_values():
    """The values file that bin/hohga design writes, as {key: text}."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tcl", "hohga_core_values.tcl")
    values = {}
    for line in open(path):
        words = line.split()
        if len(words) == 3 and words[0] == "set" and words[1].startswith("hohga_core("):
            values[words[1][len("hohga_core("):-1]] = words[2]
    return values


# The netlist must carry the sizes of the values file, or the layout would follow a stale schematic
values = sized_values()
for name, key in (("XCb1", "cb1"), ("XCb2", "cb2"), ("XCf1", "cf1"), ("XCf2", "cf2")):
    for side in ("w", "l"):
        if abs(devices[name].um(side) - float(values["%s_%s" % (key, side)]) * 1e6) > 1e-6:
            raise ValueError("%s %s differs from the values file" % (name, side))
for prefix, key in (("XRf1", "rf1"), ("XRf2", "rf2"), ("XRs", "rs")):
    segments = [device for name, device in devices.items() if name == prefix or name.startswith(prefix + "[")]
    if len(segments) != int(values[key + "_count"]):
        raise ValueError("%s has %d segments, the values file %s" % (prefix, len(segments), values[key + "_count"]))
    if any(abs(one.um("l") - float(values[key + "_l"]) * 1e6) > 1e-6 for one in segments):
        raise ValueError("%s segment length differs from the values file" % prefix)
sheet = Sheet(CELL)
rect, wire, stack, label, via = sheet.rect, sheet.wire, sheet.stack, sheet.label, sheet.via


def parts(device):
    """The fewest equal PCell instances of at most MOST_FINGERS fingers each."""
    fingers = device.count("ng")
    return next(n for n in range(1, fingers + 1) if fingers % n == 0 and fingers // n <= MOST_FINGERS)


def mos_params(name, pieces=1):
    device = devices[name]
    return {"w": "%gu" % (device.um("w") / pieces), "l": "%gu" % device.um("l"), "ng": device.count("ng") // pieces}


def pcell(name):
    return "pmosHV" if "pmos" in devices[name].model else "nmosHV"


def mos(name, x, y, pieces=1):
    return sheet.place(pcell(name), x, y, **mos_params(name, pieces))


def halves(name):
    """Finger counts of the two rows that a wide device is folded into, the larger first."""
    fingers = devices[name].count("ng")
    return fingers - fingers // 2, fingers // 2


def row_part(name, fingers, x, y):
    """One row of a folded device: fingers of the netlist's finger width."""
    device = devices[name]
    width = snap(device.um("w") / device.count("ng") * fingers)
    return sheet.place(pcell(name), x, y, w="%gu" % width, l="%gu" % device.um("l"), ng=fingers)


def activ_size(name, pieces=1):
    """(width, height) of the Activ of a MOS variant; the PCells draw 0.62 of well or oxide beyond it."""
    box = sheet.variant(pcell(name), **mos_params(name, pieces)).dbbox()
    margin = 2 * (0.62 if pcell(name) == "pmosHV" else 0.52)
    return round(box.width() - margin, 3), round(box.height() - margin, 3)


def height(name):
    return activ_size(name)[1]


def active(inst):
    return sheet.boxes(inst, "Activ")[0]


def strips(inst):
    return sheet.columns(inst, "Metal1")


def ring(inst):
    """Outer and inner edge of an npn13G2's p+ ring."""
    polygon = max(pya.Region(pya.RecursiveShapeIterator(sheet.layout, inst.cell, sheet.layer("Activ"))).merged().each(),
                  key=lambda shape: shape.area())
    inner = pya.Polygon(list(polygon.each_point_hole(0))).bbox()
    return [box.to_dtype(sheet.layout.dbu).transformed(inst.dcplx_trans) for box in (polygon.bbox(), inner)]


def ring_span(name):
    """Left and right outer edge of the p+ ring of a device's npn13G2, relative to its origin."""
    cell = sheet.variant("npn13G2", Nx=devices[name].count("Nx"))
    region = pya.Region(pya.RecursiveShapeIterator(sheet.layout, cell, sheet.layer("Activ"))).merged()
    outer = max(region.each(), key=lambda shape: shape.area()).bbox().to_dtype(sheet.layout.dbu)
    return outer.left, outer.right


def emitter_span(name):
    """Left and right edge of the Metal2 emitter bar of a device's npn13G2, relative to its origin."""
    cell = sheet.variant("npn13G2", Nx=devices[name].count("Nx"))
    bar = pya.Region(pya.RecursiveShapeIterator(sheet.layout, cell, sheet.layer("Metal2"))).merged().bbox().to_dtype(sheet.layout.dbu)
    return bar.left, bar.right


def terminals(inst):
    """(base bar, collector bar, emitter bar) of an npn13G2."""
    base, collector = sheet.boxes(inst, "Metal1", 2)
    return base, collector, sheet.boxes(inst, "Metal2")[0]


def via_columns(inst, assign, lower, upper):
    """Strap every S/D strip; assign(index) names the bus, "lower" or "upper", that its Via1 cuts reach."""
    for index, strip in enumerate(strips(inst)):
        side = assign(index)
        if side:
            strap(sheet, strip, *(lower if side == "lower" else upper))


def buses(box):
    """(lower bus, upper bus, lower cuts, upper cuts) y ranges over an Activ box, split at its middle."""
    middle = box.center().y
    return ((box.bottom + 0.1, middle - 0.15), (middle + 0.15, box.top - 0.1),
            (box.bottom + 0.15, middle - 0.2), (middle + 0.2, box.top - 0.15))


def chain(prefix, start):
    """The segments of a resistor string, from the one on node start to the far end."""
    left = [device for name, device in devices.items() if name == prefix or name.startswith(prefix + "[")]
    ordered, node = [], start
    while left:
        device = next(one for one in left if node in one.nodes[:2])
        left.remove(device)
        ordered.append(device)
        node = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
    return ordered


def cap(name, x, y):
    """cmim with its Metal5 plate's lower left corner at (x, y): (plate, MIM, top plate)."""
    device = devices[name]
    inst = sheet.place("cmim", x + 0.6, y + 0.6, w="%gu" % device.um("w"), l="%gu" % device.um("l"))
    return sheet.boxes(inst, "Metal5")[0], sheet.boxes(inst, "MIM")[0], sheet.boxes(inst, "TopMetal1")[0]


def hbar(name, x1, x2, y, width):
    wire(name, [(x1, y), (x2, y)], width)


def vbar(name, x, y1, y2, width):
    wire(name, [(x, y1), (x, y2)], width)


def box(x1, y1, x2, y2):
    return pya.DBox(x1, y1, x2, y2)


fields = []


def field(name, lower, upper, area):
    """A via field on one of the low-resistance paths, kept for the cut counts printed at the end."""
    count = sheet.via(lower, upper, area)
    fields.append((name, CUTS[lower][0], count))
    return count


def subckt_ports(path, name):
    """Port names of .subckt name in a SPICE file, in order."""
    for line in open(path):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return words[2:]
    raise ValueError("no .subckt %s in %s" % (name, path))


def import_cell(path, name):
    """Copy the top cell of a GDS file, with its subcells, into the sheet as cell name. Returns the cell
    and {label: (metal, box)} of its top-level labels, each with the merged drawn metal under it."""
    source = pya.Layout()
    source.read(path)
    top = source.top_cell()
    if top.name != name:
        raise ValueError("%s holds %s, not %s" % (path, top.name, name))
    metals = {LAYERS[metal][0]: metal for metal in METALS}
    trunks = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != TEXT or info.layer not in metals:
            continue
        drawn = pya.Region(top.begin_shapes_rec(source.layer(info.layer, LAYERS[metals[info.layer]][1]))).merged()
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp.to_p()
            under = [polygon for polygon in drawn.each() if polygon.inside(point)]
            if len(under) != 1 or not under[0].is_box():
                raise ValueError("label %s of %s is on no plain %s rectangle" % (shape.text.string, name, metals[info.layer]))
            trunks[shape.text.string] = (metals[info.layer], under[0].bbox().to_dtype(source.dbu))
    cell = sheet.layout.create_cell(name)
    if cell.name != name:
        raise ValueError("the sheet already holds a cell %s" % name)
    cell.copy_tree(top)
    return cell, trunks


# PMOS array: rows of XM_c2 on the left and its cascode XM_c2c on the right

c2, c2c = devices["XM_c2"], devices["XM_c2c"]
rows = parts(c2)
if parts(c2c) != rows:
    raise ValueError("XM_c2 and XM_c2c split into different row counts")
finger = height("XM_c2")
pitch = snap(finger + 1.0)
cascode_x = snap(activ_size("XM_c2", rows)[0] + DEVICE_GAP)

mirrors, cascodes, ibias_straps, casp_straps = [], [], [], []
for row in range(rows):
    mirror = mos("XM_c2", 0, row * pitch, rows)
    cascode = mos("XM_c2c", cascode_x, row * pitch, rows)
    mirrors.append(mirror)
    cascodes.append(cascode)
    lower_bus, upper_bus, lower_cuts, upper_cuts = buses(active(mirror))
    via_columns(mirror, lambda n: "upper" if n % 2 == 0 else "lower", lower_cuts, upper_cuts)
    via_columns(cascode, lambda n: "lower" if n % 2 == 0 else "upper", lower_cuts, upper_cuts)
    left, right = active(mirror).left - 0.1, active(cascode).right + 0.1
    rect("Metal2", left, lower_bus[0], right, lower_bus[1])
    rect("Metal2", left, upper_bus[0], active(mirror).right + 0.1, upper_bus[1])
    rect("Metal2", active(cascode).left - 0.1, upper_bus[0], right, upper_bus[1])
    ibias_straps.append(gate_bar(sheet, mirror))
    casp_straps.append(gate_bar(sheet, cascode))
array_right = active(cascodes[0]).right

# HBT row, left to right: Cb1, Q1, Q2 over the NMOS rows. Q2's emitter bar starts EMITTER_TO_PLATE
# left of Cb2's plate, the place that the B2 strap to Cb2 and the VSS field into its plate were sized
# for. Q1 and Cb1 close up on its left with room for the via stacks of B2 (between the two HBTs) and
# of B1 (between the Cb1 plate and Q1), each one bar width plus its Metal2 space clear of the bars.
hbt_x = {}
cb1_side = snap(devices["XCb1"].um("w") + 1.2)
cb2_side = snap(devices["XCb2"].um("w") + 1.2)
well_right = snap(array_right + 1.5)
q1_emitter_left, q1_emitter_right = emitter_span("XQ1")
q2_emitter_left = emitter_span("XQ2")[0]
hbt_x["XQ2"] = snap(well_right - cb2_side - EMITTER_TO_PLATE - q2_emitter_left)
hbt_x["XQ1"] = snap(hbt_x["XQ2"] + q2_emitter_left - EMITTER_SPACE - B2_ISLAND - C1_LANE - q1_emitter_right)
cb1_left = snap(hbt_x["XQ1"] + q1_emitter_left - EMITTER_SPACE - B1_ISLAND - PLATE_SPACE - cb1_side)
if cb1_left < 0:
    raise ValueError("Cb2 stands too far left for Q1, Q2 and Cb1")

ibias_x = -1.05
casp_x = snap(array_right + 0.9)
for strap_box in ibias_straps:
    rect("Metal1", ibias_x, strap_box.bottom, strap_box.right, strap_box.top)
for strap_box in casp_straps:
    rect("Metal1", strap_box.left, strap_box.bottom, casp_x, strap_box.top)

# bias band: ish, the upper feed row, REF, PN, and CAS at the right end hang from one top edge; the
# lower feed row sits under the upper one with the PG bar between them
feed_fingers = halves("XM_feed")
feed_height = height("XM_feed")
mirror_top = active(mirrors[-1]).top
feed_low_y = snap(mirror_top + 2.4)
bias_top = snap(feed_low_y + 2 * feed_height + FEED_GAP)
ish = mos("XM_ish", 0, bias_top - height("XM_ish"))
feed_x = active(ish).right + DEVICE_GAP
feed = row_part("XM_feed", feed_fingers[0], feed_x, bias_top - feed_height)
feed_low = row_part("XM_feed", feed_fingers[1], feed_x, feed_low_y)
ref = mos("XMREF", active(feed).right + DEVICE_GAP, bias_top - height("XMREF"))
pn = mos("XMPN", active(ref).right + DEVICE_GAP, bias_top - height("XMPN"))
cas = mos("XMCAS", array_right - activ_size("XMCAS")[0], bias_top - height("XMCAS"))
if active(pn).right + DEVICE_GAP > active(cas).left:
    raise ValueError("the bias row runs into XMCAS")
bias_lower, bias_upper, bias_lower_cuts, bias_upper_cuts = buses(box(0, bias_top - finger, 1, bias_top))

via_columns(ish, lambda n: "upper" if n % 2 == 0 else "lower", bias_lower_cuts, bias_upper_cuts)
via_columns(feed, lambda n: "upper" if n % 2 == 0 else "lower", bias_lower_cuts, bias_upper_cuts)
via_columns(ref, lambda n: "upper" if n % 2 == 0 else None, bias_lower_cuts, bias_upper_cuts)
via_columns(pn, lambda n: "upper" if n % 2 == 0 else "lower", bias_lower_cuts, bias_upper_cuts)
via_columns(cas, lambda n: "upper" if n == 0 else None, None, (bias_top - 0.4, bias_top - 0.1))
rect("Metal2", -0.1, bias_upper[0], active(cas).right + 0.1, bias_upper[1])
ish_drain, pn_drain = strips(ish)[1], strips(pn)[1]
for drain in (ish_drain, pn_drain):
    rect("Metal2", drain.center().x - 0.5, bias_lower[0], drain.center().x + 0.5, bias_lower[1])
rect("Metal2", active(feed).left - 0.1, bias_lower[0], active(feed).right + 0.1, bias_lower[1])

# lower feed row: VDD on its lower bus, C1 on its upper one
feed_vdd, feed_c1, feed_vdd_cuts, feed_c1_cuts = buses(active(feed_low))
via_columns(feed_low, lambda n: "lower" if n % 2 == 0 else "upper", feed_vdd_cuts, feed_c1_cuts)
for bus in (feed_vdd, feed_c1):
    rect("Metal2", active(feed_low).left - 0.1, bus[0], active(feed_low).right + 0.1, bus[1])

bias_straps = [gate_bar(sheet, inst) for inst in (ish, ref, pn)]
bias_strap = rect("Metal1", ibias_x, bias_straps[0].bottom, bias_straps[-1].right, bias_straps[0].top)
ref_drain = strips(ref)[1]
rect("Metal1", ref_drain.left, ref_drain.top - 0.05, ref_drain.right, bias_strap.top)
cas_strap = gate_bar(sheet, cas)
cas_drain = strips(cas)[1]
rect("Metal1", cas_strap.left, cas_strap.bottom, casp_x, cas_strap.top)
rect("Metal1", cas_drain.left, cas_drain.top - 0.05, cas_drain.right, cas_strap.top)

vbar("Metal1", ibias_x - 0.15, ibias_straps[0].bottom, bias_strap.top, 0.3)
label("Metal1", "IBIAS", box(ibias_x - 0.3, ibias_straps[0].top, ibias_x, ibias_straps[0].top + 1.0))

# PG: the gate bars of both feed rows, their poly kept apart by FEED_GAP, meet in one Metal1 run out
# to the right under REF and PN
pg_upper = gate_bar(sheet, feed, above=False)
pg_lower = gate_bar(sheet, feed_low)
pg_end = snap(casp_x - 0.5)
pg_run = rect("Metal1", min(pg_lower.left, pg_upper.left), pg_lower.bottom, pg_end, pg_upper.top)

# well, implant, thick oxide and the VDD ties above, below and between the mirrors and the feed,
# the middle one for the 20 um of LU.a
for bottom, top in ((0, mirror_top), (feed_low_y, bias_top)):
    rect("ThickGateOx", -0.62, bottom - 0.62, array_right + 0.62, top + 0.62)
    rect("pSD", -0.18, bottom - 0.4, array_right + 0.18, top + 0.5)
bottom_tie = tie(sheet, box(-0.3, -1.4, array_right + 0.3, -0.9), "n")
middle_tie = tie(sheet, box(-0.3, mirror_top + 0.95, array_right + 0.3, mirror_top + 1.45), "n")
top_tie = tie(sheet, box(-0.3, bias_top + 0.95, array_right + 0.3, bias_top + 1.45), "n")
nwell_top = snap(top_tie.top + 0.3)
rect("NWell", -0.9, bottom_tie.bottom - 0.3, well_right, nwell_top)

# bias row drains leave upwards on Metal3, C1 under the middle of Q1's emitter bar
b1_x, nref_x = ish_drain.center().x, pn_drain.center().x
c1_x = snap(hbt_x["XQ1"] + (q1_emitter_left + q1_emitter_right) / 2)
if not active(feed).left < c1_x < active(feed).right:
    raise ValueError("Q1 is not above the feed device")
for x in (b1_x, nref_x):
    via("Metal2", "Metal3", box(x - 0.3, bias_lower[0], x + 0.3, bias_lower[1]))

# Metal3 straps: VDD over the mirrors, P over the cascodes, MID in the gap between them
strap_width = 1.2
mirror_box = active(mirrors[0])
vdd_straps = [snap(mirror_box.left + mirror_box.width() * fraction) for fraction in (0.16, 0.3, 0.6, 0.76)]
c1_width = 1.0
c1_clear = snap(strap_width / 2 + c1_width / 2 + 0.3)
for x in vdd_straps:
    if min(abs(x - other) for other in (b1_x, nref_x)) < strap_width or abs(x - c1_x) < c1_clear:
        raise ValueError("VDD strap at %g crosses a drain line" % x)
cascode_box = active(cascodes[0])
p_straps = [snap(cascode_box.left + cascode_box.width() * (k + 0.5) / 3) for k in range(3)]
mid_strap = snap((mirror_box.right + cascode_box.left) / 2)
for row in range(rows):
    lower_bus, upper_bus, _, _ = buses(active(mirrors[row]))
    for x in p_straps + vdd_straps:
        via("Metal2", "Metal3", box(x - strap_width / 2, upper_bus[0], x + strap_width / 2, upper_bus[1]))
    via("Metal2", "Metal3", box(mid_strap - 0.4, lower_bus[0], mid_strap + 0.4, lower_bus[1]))
vbar("Metal3", mid_strap, buses(active(mirrors[0]))[0][0], buses(active(mirrors[-1]))[0][1], 0.8)
if sum(active(feed_low).left + 1 < x < active(feed_low).right - 1 for x in vdd_straps) < 2:
    raise ValueError("fewer than two VDD straps cross the lower feed row")
for x in vdd_straps:
    via("Metal2", "Metal3", box(x - strap_width / 2, bias_upper[0], x + strap_width / 2, bias_upper[1]))
    if active(feed_low).left + 1 < x < active(feed_low).right - 1:
        via("Metal2", "Metal3", box(x - strap_width / 2, feed_vdd[0], x + strap_width / 2, feed_vdd[1]))
    for tie_box in (bottom_tie, middle_tie, top_tie):
        stack("Metal1", "Metal3", x, tie_box.center().y, strap_width, tie_box.height())
    rect("Metal3", x - strap_width / 2, bottom_tie.bottom, x + strap_width / 2, top_tie.top)
label("Metal3", "VDD", box(vdd_straps[0] - 0.5, top_tie.bottom, vdd_straps[0] + 0.5, top_tie.top))

p_bus_y = snap(nwell_top + 0.4)
for x in p_straps:
    vbar("Metal3", x, buses(cascode_box)[1][0], p_bus_y, strap_width)
p_column_x = snap(array_right - 0.6)
hbar("Metal3", p_straps[0] - strap_width / 2, p_column_x + 0.5, p_bus_y, 0.8)
stack("Metal3", "Metal4", p_column_x, p_bus_y, 1.0, 0.8)

# C1: Metal3 columns join the drain buses of both feed rows, and a Metal4 run over the upper row
# gathers them for the bias cell
feed_span = active(feed_low)
c1_columns = [c1_x]
for k in range(6):
    x = snap(feed_span.left + feed_span.width() * (k + 0.5) / 6)
    if feed_span.left + 0.6 < x < feed_span.right - 0.6 and min(abs(x - other) for other in vdd_straps + c1_columns) > c1_clear:
        c1_columns.append(x)
for x in c1_columns:
    rect("Metal3", x - c1_width / 2, feed_c1[0], x + c1_width / 2, bias_lower[1])
    via("Metal2", "Metal3", box(x - c1_width / 2, feed_c1[0], x + c1_width / 2, feed_c1[1]))
    via("Metal2", "Metal3", box(x - c1_width / 2, bias_lower[0], x + c1_width / 2, bias_lower[1]))
    via("Metal3", "Metal4", box(x - c1_width / 2, bias_lower[0], x + c1_width / 2, bias_lower[1]))
c1_run = rect("Metal4", min(c1_columns) - c1_width / 2, bias_lower[0], active(cas).right, bias_lower[1])

# NMOS rows: the upper one holds the smaller part of e1 under Q2, so that NREF, MNB and NCAS fit
# beside it within the array's width; the lower one the rest of e1, its sources facing those of the
# upper row. Every gate bar lies under its row.

e1_fingers = halves("XM_e1")[::-1]
nmos_low_y = snap(nwell_top + 2.45)
nmos_y = snap(nmos_low_y + height("XM_e1") + NMOS_GAP)
e1_x = snap(hbt_x["XQ2"] + ring_span("XQ2")[0] + 0.1)
e1 = row_part("XM_e1", e1_fingers[0], e1_x, nmos_y)
e1_low = row_part("XM_e1", e1_fingers[1], e1_x, nmos_low_y)
nref = mos("XMNREF", active(e1).right + DEVICE_GAP, nmos_y)
mnb = mos("XMNB", active(nref).right + DEVICE_GAP, nmos_y)
ncas = mos("XMNCAS", active(mnb).right + DEVICE_GAP, nmos_y)
n_lower, n_upper, n_lower_cuts, n_upper_cuts = buses(active(e1))
via_columns(e1, lambda n: "lower" if n % 2 == 0 else "upper", n_lower_cuts, n_upper_cuts)
via_columns(nref, lambda n: "lower" if n % 2 == 0 else None, n_lower_cuts, n_upper_cuts)
for inst in (mnb, ncas):
    via_columns(inst, lambda n: "lower" if n % 2 == 0 else "upper", n_lower_cuts, n_upper_cuts)
low_b2, low_vss, low_b2_cuts, low_vss_cuts = buses(active(e1_low))
via_columns(e1_low, lambda n: "upper" if n % 2 == 0 else "lower", low_b2_cuts, low_vss_cuts)
rect("ThickGateOx", active(e1).left - 0.52, nmos_low_y - 0.52, active(ncas).right + 0.52, active(e1).top + 0.52)

ncas_source, ncas_drain = strips(ncas)
mnb_drain = strips(mnb)[1]
rect("Metal2", active(e1).left - 0.1, n_lower[0], ncas_source.center().x + 0.3, n_lower[1])
rect("Metal2", active(e1).left - 0.1, n_upper[0], active(e1).right + 0.1, n_upper[1])
for drain in (mnb_drain, ncas_drain):
    rect("Metal2", drain.center().x - 0.3, n_upper[0], drain.center().x + 0.3, n_upper[1])
rect("Metal2", active(e1_low).left - 0.1, low_b2[0], active(e1_low).right + 0.1, low_b2[1])
rect("Metal2", active(e1_low).left - 0.1, low_vss[0], active(e1_low).right + 0.1, low_vss[1])
rect("Metal2", active(e1).left - 0.1, low_vss[0], min(active(e1).right, active(e1_low).right) + 0.1, n_lower[1])

# NG: both e1 bars joined left of the rows, the lower one running on to the bias cell
ng_upper = gate_bar(sheet, e1, above=False)
ng_lower = gate_bar(sheet, e1_low, above=False)
ng_x = snap(active(e1).left - 0.7)
rect("Metal1", ng_x - 0.15, ng_upper.bottom, ng_upper.right, ng_upper.top)
rect("Metal1", ng_x - 0.15, ng_lower.bottom, ng_x + 0.15, ng_upper.top)
ng_run = rect("Metal1", ng_x - 0.15, ng_lower.bottom, active(ncas).right, ng_lower.top)

nref_straps = [gate_bar(sheet, inst, above=False) for inst in (nref, mnb, ncas)]
nref_strap = rect("Metal1", nref_straps[0].left, nref_straps[0].bottom, nref_straps[-1].right, nref_straps[0].top)
nref_drain = strips(nref)[1]
rect("Metal1", nref_drain.left, nref_strap.bottom, nref_drain.right, nref_drain.bottom + 0.05)

# NREF: PN drain up on Metal3, over the P bus on Metal4, and down onto the bar right of the lower row
nref_drop_x = snap(max(active(e1_low).right + 1.0, nref_strap.left + 0.35))
if nref_drop_x > nref_strap.right - 0.15:
    raise ValueError("the NREF drop misses its bar")
nref_turn_y = snap(top_tie.center().y - 0.2)
nref_run_y = snap(active(e1_low).center().y)
vbar("Metal3", nref_x, bias_lower[0] + 0.3, nref_turn_y, 0.6)
stack("Metal3", "Metal4", nref_x, nref_turn_y)
wire("Metal4", [(nref_x, nref_turn_y), (nref_x, nref_run_y), (nref_drop_x, nref_run_y)], 0.6)
stack("Metal1", "Metal4", nref_drop_x, nref_run_y)
rect("Metal1", nref_drop_x - 0.15, nref_run_y, nref_drop_x + 0.15, nref_strap.top)

# IB1: MNB drain out to the right on Metal3
ib1_x = mnb_drain.center().x
via("Metal2", "Metal3", box(ib1_x - 0.3, n_upper[0], ib1_x + 0.3, n_upper[1]))
ib1_run = rect("Metal3", ib1_x - 0.3, n_upper[0], active(ncas).right, n_upper[1])

# CASP: NCAS drain back to the gate line right of the array
casp_run = snap(max(ncas_drain.center().x + 1.0, casp_x + 0.15))
casp_y = snap(nwell_top + 1.2)
ncas_y = snap((n_upper[0] + n_upper[1]) / 2)
wire("Metal2", [(ncas_drain.center().x, ncas_y), (casp_run, ncas_y), (casp_run, casp_y), (casp_x + 0.15, casp_y)], 0.3)
vbar("Metal1", casp_x + 0.15, casp_straps[0].bottom, casp_y, 0.3)
stack("Metal1", "Metal2", casp_x + 0.15, casp_y, 0.3, 0.5)

# substrate tie under the lower row
n_tie = tie(sheet, box(active(e1).left - 0.3, nmos_low_y - 1.4, active(ncas).right + 0.3, nmos_low_y - 0.9), "p")
vss_drops = [snap(active(e1).left + active(e1).width() * k / 4) for k in range(1, 4)]
for x in vss_drops:
    stack("Metal1", "Metal2", x, n_tie.center().y, 0.7, n_tie.height())

# HBT row: Q1 and Q2

q_y = snap(active(e1).top + 4.2)
q1, q2 = (sheet.place("npn13G2", hbt_x[name], q_y, Nx=devices[name].count("Nx")) for name in ("XQ1", "XQ2"))
(q1_outer, q1_inner), (q2_outer, q2_inner) = (ring(inst) for inst in (q1, q2))
q1_base, q1_collector, q1_emitter = terminals(q1)
q2_base, q2_collector, q2_emitter = terminals(q2)

# VSS: Q1's ring tie down to the source bus
q1_tie = box(q1_inner.left + 0.6, q1_outer.bottom, q1_emitter.center().x + 0.5, q1_inner.bottom)
contacts(sheet, q1_tie)
vss_run = snap((n_lower[0] + n_lower[1]) / 2)
q1_vss_x = snap(q1_tie.left + 0.3)
vbar("Metal2", q1_vss_x, vss_run, q1_tie.center().y, 0.5)
stack("Metal1", "Metal2", q1_vss_x, q1_tie.center().y, 0.5, q1_tie.height())
hbar("Metal2", q1_vss_x, active(e1).left, vss_run, 0.5)

# C1: the feed column under Q1 rises between the B1 and B2 stacks onto Q1's collector bar, as wide
# as the emitter bar less the 0.24 that wide lines keep from the stacks, since it carries all of IC1
c1_left, c1_right = snap(q1_emitter.left + 0.03), snap(q1_emitter.right - 0.03)
c1_tap = box(c1_left, snap(q1_collector.top + 0.35), c1_right, snap(q1_collector.top + 1.05))
rect("Metal1", c1_left, q1_collector.bottom, c1_right, c1_tap.top)
for lower, upper in (("Metal1", "Metal2"), ("Metal2", "Metal3")):
    sheet.box(upper, c1_tap)
    via(lower, upper, c1_tap)
rect("Metal3", c1_left, bias_lower[0], c1_right, c1_tap.top)

# capacitors of the middle band: Cb1 left of Q1, Cb2 over the PMOS array

cb1_plate, cb1_mim, cb1_top = cap("XCb1", cb1_left, snap(q1_outer.top + 0.2 - cb1_side))
cb2_plate, cb2_mim, cb2_top = cap("XCb2", snap(well_right - cb2_side), snap(active(e1).top - cb2_side))
# a drop that lands over the end of a P strap would break the Metal3 space to it, so it is left out
for x in vss_drops:
    clear = all(abs(x - strap) > strap_width / 2 + 0.35 + 0.21 for strap in p_straps)
    if x > cb2_plate.left + 0.5 and clear:
        stack("Metal2", "Metal5", x, n_tie.center().y, 0.7, n_tie.height())

# The loop of Cb2, Q2's base and Q2's emitter is the gyrated capacitance, and every ohm in series
# with Cb2 adds about omega^2 L R Cb2 to Re(Z). So Cb2's bottom plate runs on Metal5 over Q2 and
# comes down onto the emitter bar through a via field at every level, and B2 rises to the top
# plate through one wide stack between Q1 and Q2, where Q1's emitter and Q2's base meet.

# B2: Metal1 and Metal2 band along Q2's base, Q1's emitter, the e1 drains, and the stack
b2_island = snap_box(box(q1_emitter.right + C1_LANE, n_upper[0], q2_emitter.left - EMITTER_SPACE, q2_outer.top - 0.2))
b2_band = snap_box(box(b2_island.right - 0.5, q2_inner.bottom + 0.15, q2_base.right, q2_emitter.bottom - EMITTER_SPACE))
rect("Metal1", b2_band.left, b2_band.bottom, q2_base.right, q2_base.top)
rect("Metal1", b2_island.left, snap(active(e1).top + 0.6), b2_island.right, b2_island.top)
sheet.box("Metal2", b2_band)
sheet.box("Metal2", b2_island)
rect("Metal2", q1_emitter.right - 0.1, q1_emitter.bottom, b2_island.left + 0.1, q1_emitter.top)

# The PCell strap of Q1's emitter has two columns of Via1 and is most of the B2 resistance, so its
# Metal1 is widened to the bar and a column of cuts added on each side, at the PCell's row pitch
# and just over 0.29 from its cuts, so that the columns do not join its array (V1.b1).
rect("Metal1", q1_emitter.left, q1_emitter.bottom, q1_emitter.right, q1_emitter.top)
cut_rows = sorted({(cut.bottom, cut.top) for cut in sheet.boxes(q1, "Via1") if q1_emitter.contains(cut.center())})
for bottom, top in cut_rows:
    for x in (q1_emitter.center().x - 0.79, q1_emitter.center().x + 0.6):
        rect("Via1", x, bottom, x + 0.19, top)
field("Q2 base band", "Metal1", "Metal2", box(q2_base.left, b2_band.bottom, b2_band.right, q2_base.top))
field("B2 stack", "Metal1", "Metal2", box(b2_island.left, snap(active(e1).top + 0.6), b2_island.right, b2_island.top))
for lower, upper in (("Metal2", "Metal3"), ("Metal3", "Metal4"), ("Metal4", "Metal5"), ("Metal5", "TopMetal1")):
    sheet.box(upper, b2_island)
    field("B2 stack", lower, upper, b2_island)

# B2 on TopMetal1 over the shielded part of Q2 to the top plate of Cb2
rect("TopMetal1", b2_island.left, snap(cb2_top.top - 3.0), cb2_top.left + 4.0, q2_emitter.bottom)

# VSS: Metal3, Metal4 and Metal5 fields over Q2 from its emitter bar down to the NMOS source bus,
# the Metal5 field joined to the Cb2 plate
vss_field = snap_box(box(b2_island.right + EMITTER_SPACE, n_lower[0], q2_outer.right, q2_emitter.top))
for name in ("Metal3", "Metal4"):
    sheet.box(name, vss_field)
rect("Metal5", vss_field.left, cb2_plate.top - 1.0, vss_field.right, vss_field.top)
field("Q2 emitter bar", "Metal2", "Metal3", box(q2_emitter.left, q2_emitter.bottom, q2_emitter.right, q2_emitter.top))
field("VSS field on the NMOS sources", "Metal2", "Metal3", box(vss_field.left, n_lower[0], vss_field.right, n_lower[1]))
field("VSS field", "Metal3", "Metal4", vss_field)
field("VSS field to the Cb2 plate", "Metal4", "Metal5", box(vss_field.left, cb2_plate.top - 1.0, vss_field.right, vss_field.top))
label("Metal3", "VSS", box(q2_emitter.center().x - 0.5, q2_emitter.bottom, q2_emitter.center().x + 0.5, q2_emitter.top))

# Q2's ring tied on its right side, up into the Metal3 field
q2_tie = box(q2_inner.right, q2_outer.bottom + 0.6, q2_outer.right, q2_emitter.top - 0.2)
contacts(sheet, q2_tie)
sheet.box("Metal2", q2_tie)
sheet.via("Metal1", "Metal2", q2_tie)
sheet.via("Metal2", "Metal3", q2_tie)

# lower NMOS row: drains through Metal3 columns right of the VSS field into the B2 bus of the upper row
b2_columns = []
x = snap(vss_field.right + 0.6)
while x < min(active(e1).right, active(e1_low).right) - 0.3:
    b2_columns.append(x)
    x = snap(x + 2.0)
if not b2_columns:
    raise ValueError("no room for the B2 columns of the lower NMOS row")
for x in b2_columns:
    rect("Metal3", x - 0.3, low_b2[0], x + 0.3, n_upper[1])
    via("Metal2", "Metal3", box(x - 0.3, low_b2[0], x + 0.3, low_b2[1]))
    via("Metal2", "Metal3", box(x - 0.3, n_upper[0], x + 0.3, n_upper[1]))

# P: Q2's collector bar widened over the ring, and Metal2 and Metal3 bands to the column
p_band = snap_box(box(q2_collector.left, q2_emitter.top + EMITTER_SPACE, p_column_x + 0.5, q2_outer.top))
rect("Metal1", q2_collector.left, q2_collector.bottom, q2_collector.right, q2_inner.top - 0.15)
sheet.box("Metal2", p_band)
sheet.box("Metal3", p_band)
field("Q2 collector", "Metal1", "Metal2", box(q2_collector.left, p_band.bottom, q2_collector.right, q2_inner.top - 0.15))
field("P band", "Metal2", "Metal3", p_band)
label("Metal3", "P", box(q2_collector.center().x - 0.5, p_band.bottom, q2_collector.center().x + 0.5, p_band.top))

# B1: the stack between Cb1 and Q1, from Q1's base up into the Cb1 top plate
b1_island_right = q1_emitter.left - EMITTER_SPACE
b1_island = snap_box(box(b1_island_right - B1_ISLAND, q1_inner.bottom + 0.25, b1_island_right, q1_outer.top - 0.2))
# Q1's base bar reaches 0.05 past its emitter, towards the B2 island; the feed stops at the
# emitter's edge so that its full height keeps the M1.e space to the island
rect("Metal1", b1_island.left, b1_island.bottom, q1_emitter.right, q1_base.top)
for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
    sheet.box(name, b1_island)
for lower, upper in zip(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")):
    field("B1 stack", lower, upper, b1_island)
rect("TopMetal1", cb1_top.right - 1.0, b1_island.bottom, b1_island.right, min(b1_island.top, cb1_top.top))

# B2: Cb1's bottom plate on Metal5, under the B1 stack, into the B2 stack
rect("Metal5", cb1_plate.right - 1.0, b2_island.bottom, b2_island.left + 1.0, snap(b1_island.bottom - PLATE_SPACE))

# feedback band: Cf2 on the left, Cf1 on the right, each over its rsil string

band_y = snap(cb1_plate.top + PLATE_GAP)
cf2_plate, cf2_mim, cf2_top = cap("XCf2", 0, band_y)
cf1_plate, cf1_mim, cf1_top = cap("XCf1", cf2_plate.right + PLATE_GAP, band_y)

# Rs leads the Rf2 string from its B1 end, so that the Rs/Rf2 joint is N2
rs = chain("XRs", "B1")
rf2 = rs + chain("XRf2", "N2")
rf1 = chain("XRf1", "N1")
if joint(len(rs)):
    raise ValueError("Rs does not end at the bottom of the Rf2 string")
longest = max(device.um("l") for device in rf1 + rf2)
string_y = snap(band_y + (cf2_plate.height() - longest) / 2)
rf2_x = snap(cf2_plate.right - 1.5 - (len(rf2) - 1) * RSIL_PITCH - 0.5)
rf2_heads = string(sheet, [(one.um("w"), one.um("l")) for one in rf2], rf2_x, string_y, RSIL_PITCH)
b1_head, rf2_n1 = ends(rf2_heads)
rs_joint = rf2_heads[len(rs)][0]
rf1_x = snap(cf1_plate.left + 0.6)
rf1_heads = string(sheet, [(one.um("w"), one.um("l")) for one in rf1], rf1_x, string_y, RSIL_PITCH)
rf1_n1, p_head = ends(rf1_heads)
rf1_extent = pya.DBox()
for segment in rf1_heads:
    for head in segment:
        rf1_extent += head

# The well spans the whole N1 plate of Cf2, so that it faces B2 rather than the substrate, but only
# the string under the P plate of Cf1, which would otherwise gain capacitance to B2.
trans_top = max(sheet.boxes(inst, "TRANS")[0].top for inst in (q1, q2))
well_bottom = snap(trans_top + TRANS_TO_WELL + 0.05)
well_split = snap(rf1_x - 1.0)
well = pya.Region()
for part in (box(-1.0, well_bottom, well_split, cf2_plate.top), box(well_split, string_y - 1.2, rf1_extent.right + 0.8, rf1_extent.top + 0.9)):
    well.insert(part.to_itype(sheet.layout.dbu))
well.merge()
sheet.top.shapes(sheet.layer("NWell")).insert(well)
# nBuLay:block over the whole well: the deck grows a buried layer under wide NWell, and RES would notch it
sheet.top.shapes(sheet.layer("nBuLayBlock")).insert(well)

# B2 well tie on the left edge of the well, down into the Cb1 bottom plate
well_tie = tie(sheet, box(rf2_x - 1.9, string_y, rf2_x - 1.5, string_y + 7.4), "n")
well_tap_x = snap(well_tie.center().x)
if not cb1_plate.left + 0.35 < well_tap_x < cb1_plate.right - 0.35:
    raise ValueError("the B2 well tie misses the Cb1 plate")
vbar("Metal1", well_tap_x, well_tie.bottom + 0.2, cb1_plate.top - 0.5, 0.4)
stack("Metal1", "Metal5", well_tap_x, snap(cb1_plate.top - 0.5))

# N1: both string ends into the Cf2 plate beside the last Rf2 segment, and the Cf1 top plate through a tab
n1_stack_x = snap(rf2_n1.right + 0.6)
for head in (rf2_n1, rf1_n1):
    rect("Metal1", min(head.left, n1_stack_x), head.bottom, max(head.right, n1_stack_x), head.top)
    stack("Metal1", "Metal5", n1_stack_x, snap(head.center().y))
# N1 sits in series between Cf1 and Cf2, so the tab carries a field of TopVia1 rather than one cut.
# The pad keeps the 1.64 of TM1.b from the Cf2 top plate, which is wider than the 0.6 of MIM.e, and
# from the lower of the two top plates, since the PCell's top plate inset moves with the cap size.
n1_tab = rect("Metal5", cf2_plate.right - 4.0, q2_emitter.top + 0.25, cf2_plate.right, cf2_plate.bottom + 0.1)
n1_pad = rect("TopMetal1", n1_tab.left, n1_tab.bottom, n1_tab.right, min(cf2_top.bottom, cf1_top.bottom) - 1.64)
field("N1 tab", "Metal5", "TopMetal1", n1_pad)
n1_drop_x = snap(cf1_mim.left + 1.8)
rect("TopMetal1", n1_pad.left, n1_pad.bottom, n1_drop_x + 0.82, n1_pad.top)
vbar("TopMetal1", n1_drop_x, n1_pad.center().y, cf1_top.bottom + 1.0, 1.64)

# P: Rf1 end into the Cf1 plate, and a wide Metal4 column from the P band up under the plate.
# Both strings are centred on the Cf2 plate, so a Cf1 plate lower than that leaves the top head of
# Rf1 above it, and a Metal5 strap brings the head back onto the plate.
p_pad = stack("Metal1", "Metal5", p_head.center().x, snap(p_head.center().y), 0.46, 0.7)
if p_pad.top > cf1_plate.top:
    rect("Metal5", p_pad.left, cf1_plate.top - 1.0, p_pad.right, p_pad.top)
# A narrow Cf1 plate ends left of the array's edge, so the column moves under it and a Metal4 foot
# over the P band joins it back to the riser from the P bus.
vbar("Metal4", p_column_x, p_bus_y, p_band.bottom, 1.0)
p_column_right = min(p_column_x + 0.5, snap(cf1_plate.right - 0.6))
p_foot = rect("Metal4", p_column_right - 2.5, p_band.bottom, p_column_x + 0.5, p_band.top)
p_column = rect("Metal4", p_column_right - 2.5, p_band.bottom, p_column_right, cf1_plate.bottom + 2.7)
field("P column", "Metal3", "Metal4", p_foot)
field("P column to the Cf1 plate", "Metal4", "Metal5", box(p_column.left, cf1_plate.bottom + 0.2, p_column.right, p_column.top))

# N2: the Rs/Rf2 joint out past the left edge of the Cf2 plate on Metal2, and up to its top plate.
# The stack stands clear of every Metal5 plate, since its Metal5 pad would short N2 to the N1 plate
# of Cf2 or the B2 plate of Cb1.
n2_y = snap(rs_joint.top - 0.25)
n2_x = snap(cf2_plate.left - PLATE_SPACE - 0.31)
stack("Metal1", "Metal2", rs_joint.center().x, n2_y, 0.5, 0.5)
hbar("Metal2", n2_x, rs_joint.center().x, n2_y, 0.5)
stack("Metal2", "TopMetal1", n2_x, n2_y, 0.62, 0.62)
rect("TopMetal1", n2_x, n2_y - 0.82, cf2_top.left + 1.0, n2_y + 0.82)

# B1: the Rs end and the ish drain into the B1 stack
b1_column_x = snap(b1_island.center().x)
b1_over_y = snap(q1_outer.top + 0.5)
wire("Metal1", [(b1_head.center().x, b1_head.center().y), (b1_head.center().x, b1_over_y), (b1_column_x, b1_over_y),
                (b1_column_x, b1_island.top - 0.3)], 0.3)
b1_run_y = snap(q_y + 1.6)
stack("Metal3", "Metal4", b1_x, b1_run_y)
vbar("Metal3", b1_x, bias_lower[0] + 0.3, b1_run_y, 0.6)
hbar("Metal4", b1_x, b1_column_x, b1_run_y, 0.6)

# bias cell right of the core, its ports down its left edge: Metal2 stubs that end at the edge, or
# Metal3 trunks. Each net leaves the core on its own height and rises to a Metal3 track of its own in
# the gap, from which it crosses to its port on Metal2. The tracks are ordered so that no exit passes
# a landing on its own metal: IB1 leaves on Metal3 and takes the first track, VSS on Metal5 the last.

bias_path = os.path.join(os.path.dirname(os.path.abspath(output)), "hohga_bias.gds")  # noqa: F821
if not os.path.exists(bias_path):
    raise ValueError("no %s: build hohga_bias first" % bias_path)
bias_cell, trunks = import_cell(bias_path, "hohga_bias")
bias_nets = dict(zip(subckt_ports(netlist, "hohga_bias"), devices["Xbias"].nodes))  # noqa: F821

vdd_tap = snap_box(box(p_straps[-1] + strap_width / 2 + 0.5, bias_upper[0], active(cas).left - 0.3, bias_upper[1]))
for lower, upper in (("Metal2", "Metal3"), ("Metal3", "Metal4")):
    sheet.box(upper, vdd_tap)
    via(lower, upper, vdd_tap)
pg_tap_x = snap(pg_end - 0.35)
stack("Metal1", "Metal4", pg_tap_x, pg_run.center().y)
vss_y = snap(cb2_plate.center().y)
exits = {  # net: (metal, y, height, x where it leaves the core)
    "IB1": ("Metal3", ib1_run.center().y, ib1_run.height(), ib1_run.right),
    "NG": ("Metal1", ng_run.center().y, ng_run.height(), ng_run.right),
    "PG": ("Metal4", pg_run.center().y, 0.7, pg_tap_x),
    "C1": ("Metal4", c1_run.center().y, c1_run.height(), c1_run.right),
    "VDD": ("Metal4", vdd_tap.center().y, vdd_tap.height(), vdd_tap.left),
    "VSS": ("Metal5", vss_y, 2.0, cb2_plate.right - 1.0),
}
if sorted(exits) != sorted(bias_nets.values()):
    raise ValueError("the core has exits for %s, the bias cell takes %s" % (sorted(exits), sorted(bias_nets.values())))
missing = [port for port in bias_nets if port not in trunks]
if missing:
    raise ValueError("hohga_bias labels no %s" % " ".join(missing))

core_box = sheet.top.dbbox()
order = sorted(exits, key=lambda net: {"Metal3": 0, "Metal5": 2}.get(exits[net][0], 1))
width = {net: WIDE_TRACK if net in ("VDD", "VSS", "C1") else TRACK for net in exits}
track_x, x = {}, core_box.right + 0.8
for net in order:
    track_x[net] = snap(x + width[net] / 2)
    x += width[net] + TRACK_SPACE
bias_box = bias_cell.dbbox()
shift = pya.DVector(snap(x + 0.3 - bias_box.left), snap(core_box.bottom - bias_box.bottom))
sheet.top.insert(pya.DCellInstArray(bias_cell.cell_index(), pya.DTrans(shift)))

# Metal2 crossings take distinct heights, clear of the Metal2 in the landings of Metal1 exits: the
# stubs fix theirs, then the shortest trunks choose, each as near its exit as its trunk allows
crossings = [(net, exits[net][1] - 0.3, exits[net][1] + 0.3) for net in exits if exits[net][0] == "Metal1"]
landing = {}
for port in sorted(bias_nets, key=lambda port: (trunks[port][0] == "Metal3", trunks[port][1].height())):
    net = bias_nets[port]
    metal, trunk = trunks[port]
    trunk = trunk.moved(shift)
    if metal == "Metal2" and abs(trunk.left - bias_box.moved(shift).left) < 0.1:
        height_2 = trunk.height()
        low = high = trunk.center().y
    elif metal == "Metal3":
        height_2 = min(width[net], trunk.height())
        low, high = trunk.bottom + height_2 / 2, trunk.top - height_2 / 2
    else:
        raise ValueError("port %s of hohga_bias is neither a Metal2 stub at its left edge nor a Metal3 trunk" % port)
    preferred = snap(min(max(exits[net][1], low), high))
    steps = int((high - low) / 0.05 + 1e-6)
    heights = sorted({preferred} | {snap(low + step * 0.05) for step in range(steps + 1)}, key=lambda y: abs(y - preferred))
    y = next((y for y in heights if all(other == net or y + height_2 / 2 + 0.3 <= bottom or y - height_2 / 2 - 0.3 >= top
                                        for other, bottom, top in crossings)), None)
    if y is None:
        raise ValueError("no free Metal2 height for %s on its trunk" % port)
    crossings.append((net, y - height_2 / 2, y + height_2 / 2))
    landing[net] = (metal, trunk, y, height_2)

for net in order:
    metal, y, height_1, start = exits[net]
    port_metal, trunk, y2, height_2 = landing[net]
    left, right = track_x[net] - width[net] / 2, track_x[net] + width[net] / 2
    rect(metal, start, y - height_1 / 2, right, y + height_1 / 2)
    pad = snap_box(box(left, y - max(height_1, 0.6) / 2, right, y + max(height_1, 0.6) / 2))
    first, last = sorted((METALS.index(metal), METALS.index("Metal3")))
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        sheet.box(lower, pad)
        sheet.box(upper, pad)
        via(lower, upper, pad)
    rect("Metal3", left, min(pad.bottom, y2 - height_2 / 2), right, max(pad.top, y2 + height_2 / 2))
    via("Metal2", "Metal3", box(left, y2 - height_2 / 2, right, y2 + height_2 / 2))
    if port_metal == "Metal2":
        rect("Metal2", left, y2 - height_2 / 2, trunk.left + 0.1, y2 + height_2 / 2)
    else:
        rect("Metal2", left, y2 - height_2 / 2, trunk.right, y2 + height_2 / 2)
        via("Metal2", "Metal3", box(trunk.left, y2 - height_2 / 2, trunk.right, y2 + height_2 / 2))

sheet.write(output)  # noqa: F821 (set by -rd)
print("hohga_core bbox", sheet.top.dbbox())
for name, cut, count in fields:
    print("via field %-30s %-7s %4d cuts" % (name, cut, count))
