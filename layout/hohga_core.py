"""Layout of hohga_core, the gyrator active inductor, with every size read from its netlist.

Three bands from the bottom up: the PMOS mirrors in one VDD NWell with Cb2 above them; the NMOS row,
the HBTs and Cb1 over the clamp diodes; then Cf2 over the string of Rs and Rf2, and Cf1 over that of
Rf1, both strings in one NWell tied to B2.
Run as klayout -zz -r hohga_core.py -rd netlist=X.spice -rd output=Y.gds.
"""

import os
import sys

import pya

sys.dont_write_bytecode = True  # keep layout/ free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUTS, Sheet, contacts, ends, gate_bar, joint, read_subckt, snap, snap_box, strap, string, tie  # noqa: E402

CELL = "hohga_core"
MOST_FINGERS = 30
DEVICE_GAP = 1.0
PLATE_GAP = 0.7
RSIL_PITCH = 0.68
RING_GAP = 0.8
TRANS_TO_WELL = 1.21
PLATE_SPACE = 0.25
EMITTER_SPACE = 0.22
C1_LANE = 0.25
B1_ISLAND = 3.6
B2_ISLAND = 6.0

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


# HBT row, left to right: D1 and D2 under Cb1, Q1, Q2 over the NMOS row

hbt_x, edge = {}, 0.2
for name, gap in (("XD1", 0.0), ("XD2", RING_GAP)):
    left, right = ring_span(name)
    hbt_x[name] = snap(edge + gap - left)
    edge = hbt_x[name] + right

# Q1 and Q2 leave room for the via stacks of B1 (between the Cb1 plate and Q1) and of B2 (between
# the two HBTs), each one bar width plus its Metal2 space clear of the emitter bars.
cb1_side = snap(devices["XCb1"].um("w") + 1.2)
b1_island_left = snap(cb1_side + PLATE_SPACE)
q1_emitter_left, q1_emitter_right = emitter_span("XQ1")
q2_emitter_left = emitter_span("XQ2")[0]
hbt_x["XQ1"] = snap(max(edge + RING_GAP - ring_span("XQ1")[0], b1_island_left + B1_ISLAND + EMITTER_SPACE - q1_emitter_left))
hbt_x["XQ2"] = snap(hbt_x["XQ1"] + q1_emitter_right + C1_LANE + B2_ISLAND + EMITTER_SPACE - q2_emitter_left)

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

ibias_x = -1.05
casp_x = snap(array_right + 0.9)
for strap_box in ibias_straps:
    rect("Metal1", ibias_x, strap_box.bottom, strap_box.right, strap_box.top)
for strap_box in casp_straps:
    rect("Metal1", strap_box.left, strap_box.bottom, casp_x, strap_box.top)

# bias row, every device hanging from one top edge: ish, feed, REF, PN, and CAS at the right end
bias_names = ["XM_ish", "XM_feed", "XMREF", "XMPN"]
bias_top = snap(rows * pitch + max(height(name) for name in bias_names + ["XMCAS"]))
bias_row, x = {}, 0.0
for name in bias_names:
    bias_row[name] = mos(name, x, bias_top - height(name))
    x = active(bias_row[name]).right + DEVICE_GAP
bias_row["XMCAS"] = mos("XMCAS", array_right - activ_size("XMCAS")[0], bias_top - height("XMCAS"))
ish, feed, ref, pn, cas = (bias_row[name] for name in bias_names + ["XMCAS"])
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

bias_straps = [gate_bar(sheet, inst) for inst in (ish, feed, ref, pn)]
bias_strap = rect("Metal1", ibias_x, bias_straps[0].bottom, bias_straps[-1].right, bias_straps[0].top)
ref_drain = strips(ref)[1]
rect("Metal1", ref_drain.left, ref_drain.top - 0.05, ref_drain.right, bias_strap.top)
cas_strap = gate_bar(sheet, cas)
cas_drain = strips(cas)[1]
rect("Metal1", cas_strap.left, cas_strap.bottom, casp_x, cas_strap.top)
rect("Metal1", cas_drain.left, cas_drain.top - 0.05, cas_drain.right, cas_strap.top)

vbar("Metal1", ibias_x - 0.15, ibias_straps[0].bottom, bias_strap.top, 0.3)
label("Metal1", "IBIAS", box(ibias_x - 0.3, ibias_straps[0].top, ibias_x, ibias_straps[0].top + 1.0))

# well, implant, thick oxide and the VDD ties above and below
rect("ThickGateOx", -0.62, -0.62, array_right + 0.62, bias_top + 0.62)
rect("pSD", -0.18, -0.4, array_right + 0.18, bias_top + 0.5)
bottom_tie = tie(sheet, box(-0.3, -1.4, array_right + 0.3, -0.9), "n")
top_tie = tie(sheet, box(-0.3, bias_top + 0.95, array_right + 0.3, bias_top + 1.45), "n")
nwell_top = snap(top_tie.top + 0.3)
well_right = snap(array_right + 1.5)
rect("NWell", -0.9, bottom_tie.bottom - 0.3, well_right, nwell_top)

# bias row drains leave upwards on Metal3; C1 lands on the Q1 collector bar, clear of the emitter stub
b1_x, c1_x, nref_x = ish_drain.center().x, snap(hbt_x["XQ1"] + 0.6), pn_drain.center().x
if not active(feed).left < c1_x < active(feed).right:
    raise ValueError("Q1 is not above the feed device")
for x in (b1_x, c1_x, nref_x):
    via("Metal2", "Metal3", box(x - 0.3, bias_lower[0], x + 0.3, bias_lower[1]))

# Metal3 straps: VDD over the mirrors, P over the cascodes, MID in the gap between them
strap_width = 1.2
mirror_box = active(mirrors[0])
vdd_straps = [snap(mirror_box.left + mirror_box.width() * fraction) for fraction in (0.16, 0.3, 0.6, 0.76)]
for x in vdd_straps:
    if min(abs(x - other) for other in (b1_x, c1_x, nref_x)) < strap_width:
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
for x in vdd_straps:
    via("Metal2", "Metal3", box(x - strap_width / 2, bias_upper[0], x + strap_width / 2, bias_upper[1]))
    for tie_box in (bottom_tie, top_tie):
        stack("Metal1", "Metal3", x, tie_box.center().y, strap_width, tie_box.height())
    rect("Metal3", x - strap_width / 2, bottom_tie.bottom, x + strap_width / 2, top_tie.top)
label("Metal3", "VDD", box(vdd_straps[0] - 0.5, top_tie.bottom, vdd_straps[0] + 0.5, top_tie.top))

p_bus_y = snap(nwell_top + 0.4)
for x in p_straps:
    vbar("Metal3", x, buses(cascode_box)[1][0], p_bus_y, strap_width)
p_column_x = snap(array_right - 0.6)
hbar("Metal3", p_straps[0] - strap_width / 2, p_column_x + 0.5, p_bus_y, 0.8)
stack("Metal3", "Metal4", p_column_x, p_bus_y, 1.0, 0.8)

# NMOS row: e1, NREF and NCAS, gates joined by a bar underneath

nmos_y = snap(nwell_top + 2.45)
e1 = mos("XM_e1", snap(hbt_x["XQ2"] + ring_span("XQ2")[0] + 0.1), nmos_y)
nref = mos("XMNREF", active(e1).right + DEVICE_GAP, nmos_y)
ncas = mos("XMNCAS", active(nref).right + DEVICE_GAP, nmos_y)
n_lower, n_upper, n_lower_cuts, n_upper_cuts = buses(active(e1))
via_columns(e1, lambda n: "lower" if n % 2 == 0 else "upper", n_lower_cuts, n_upper_cuts)
via_columns(nref, lambda n: "lower" if n % 2 == 0 else None, n_lower_cuts, n_upper_cuts)
via_columns(ncas, lambda n: "lower" if n % 2 == 0 else "upper", n_lower_cuts, n_upper_cuts)
nref_straps = [gate_bar(sheet, inst, above=False) for inst in (e1, nref, ncas)]
rect("ThickGateOx", active(e1).left - 0.52, nmos_y - 0.52, active(ncas).right + 0.52, active(e1).top + 0.52)
nref_end = snap(active(e1).left - 1.05)
nref_strap = rect("Metal1", nref_end - 0.35, nref_straps[0].bottom, nref_straps[-1].right, nref_straps[0].top)
nref_drain = strips(nref)[1]
rect("Metal1", nref_drain.left, nref_strap.bottom, nref_drain.right, nref_drain.bottom + 0.05)
ncas_source, ncas_drain = strips(ncas)
rect("Metal2", active(e1).left - 0.1, n_lower[0], ncas_source.center().x + 0.3, n_lower[1])
rect("Metal2", active(e1).left - 0.1, n_upper[0], active(e1).right + 0.1, n_upper[1])
rect("Metal2", ncas_drain.center().x - 0.3, n_upper[0], ncas_drain.center().x + 0.3, n_upper[1])

# NREF: PN drain on Metal3, onto the left end of the bar strap
wire("Metal3", [(nref_x, bias_lower[0] + 0.3), (nref_x, p_bus_y), (nref_end, p_bus_y), (nref_end, nref_strap.center().y)], 0.6)
stack("Metal1", "Metal3", nref_end, nref_strap.center().y)

# CASP: NCAS drain back to the gate line right of the array
casp_run = snap(ncas_drain.center().x + 1.0)
casp_y = snap(nwell_top + 1.2)
ncas_y = snap((n_upper[0] + n_upper[1]) / 2)
wire("Metal2", [(ncas_drain.center().x, ncas_y), (casp_run, ncas_y), (casp_run, casp_y), (casp_x + 0.15, casp_y)], 0.3)
vbar("Metal1", casp_x + 0.15, casp_straps[0].bottom, casp_y, 0.3)
stack("Metal1", "Metal2", casp_x + 0.15, casp_y, 0.3, 0.5)

# substrate tie under the row, joined to the source bus on Metal2
n_tie = tie(sheet, box(active(e1).left - 0.3, nmos_y - 1.4, active(ncas).right + 0.3, nmos_y - 0.9), "p")
vss_drops = [snap(active(e1).left + active(e1).width() * k / 4) for k in range(1, 4)]
for x in vss_drops:
    stack("Metal1", "Metal2", x, n_tie.center().y, 0.7, n_tie.height())
    rect("Metal2", x - 0.35, n_tie.center().y, x + 0.35, n_lower[0] + 0.3)

# HBT row: D1 and D2 under Cb1, then Q1 and Q2

q_y = snap(active(e1).top + 4.2)
d1, d2, q1, q2 = (sheet.place("npn13G2", hbt_x[name], q_y, Nx=devices[name].count("Nx")) for name in ("XD1", "XD2", "XQ1", "XQ2"))
(d1_outer, d1_inner), (d2_outer, d2_inner), (q1_outer, q1_inner), (q2_outer, q2_inner) = (ring(inst) for inst in (d1, d2, q1, q2))
d1_base, d1_collector, d1_emitter = terminals(d1)
d2_base, d2_collector, d2_emitter = terminals(d2)
q1_base, q1_collector, q1_emitter = terminals(q1)
q2_base, q2_collector, q2_emitter = terminals(q2)

# clamp diodes: collector and base joined by a strap left of the bars
straps = {}
for name, base, collector in (("XD1", d1_base, d1_collector), ("XD2", d2_base, d2_collector)):
    left = base.left - 0.625
    rect("Metal1", left, base.bottom, base.left + 0.05, base.top)
    rect("Metal1", left, collector.bottom, collector.left + 0.05, collector.top)
    straps[name] = rect("Metal1", left, base.bottom, left + 0.32, collector.top)
cl2_x = straps["XD2"].center().x
stack("Metal1", "Metal2", cl2_x, q_y, 0.32, 0.5)
hbar("Metal2", d1_emitter.right - 0.1, cl2_x, q_y, 0.3)

# Rcl under the diodes, its upper head on the D1 strap, its lower head on C1
rcl_device = devices["XRcl"]
rcl = sheet.place("rppd", snap(straps["XD2"].left - 1.0), snap(nmos_y + 0.6), w="%gu" % rcl_device.um("w"), l="%gu" % rcl_device.um("l"))
rcl_low, rcl_high = sheet.boxes(rcl, "Metal1")
cl1_x = straps["XD1"].center().x
wire("Metal1", [(rcl_high.center().x, rcl_high.center().y), (rcl_high.center().x, rcl_high.top + 0.5),
                (cl1_x, rcl_high.top + 0.5), (cl1_x, straps["XD1"].bottom + 0.1)], 0.3)

# VSS: D2 emitter down to the source bus, ring ties of D1, D2 and Q1 on the way
d2_vss_x = snap(d2_emitter.right - 0.3)
d1_tie = box(cl1_x + 0.5, d1_outer.bottom, d1_inner.right - 0.2, d1_inner.bottom)
d2_tie = box(d2_inner.left + 0.6, d2_outer.bottom, d2_inner.right - 0.2, d2_inner.bottom)
q1_tie = box(q1_inner.left + 0.6, q1_outer.bottom, q1_emitter.center().x + 0.5, q1_inner.bottom)
for tie_box in (d1_tie, d2_tie, q1_tie):
    contacts(sheet, tie_box)
rect("Metal1", d1_tie.right - 0.1, d1_tie.bottom, d2_tie.left + 0.1, d1_tie.top)
vss_run = snap((n_lower[0] + n_lower[1]) / 2)
vbar("Metal2", d2_vss_x, vss_run, q_y, 0.5)
stack("Metal1", "Metal2", d2_vss_x, d2_tie.center().y, 0.5, d2_tie.height())
q1_vss_x = snap(q1_tie.left + 0.3)
vbar("Metal2", q1_vss_x, vss_run, q1_tie.center().y, 0.5)
stack("Metal1", "Metal2", q1_vss_x, q1_tie.center().y, 0.5, q1_tie.height())
hbar("Metal2", d2_vss_x, active(e1).left, vss_run, 0.5)

# C1: feed drains up to the Q1 collector, and along Metal3 to the lower head of Rcl
c1_tap_y = snap(q1_collector.top + 0.7)
vbar("Metal1", c1_x, q1_collector.center().y, c1_tap_y, 0.3)
stack("Metal1", "Metal3", c1_x, c1_tap_y)
vbar("Metal3", c1_x, bias_lower[0] + 0.3, c1_tap_y, 0.6)
rcl_tap_y = snap(rcl_low.center().y)
stack("Metal1", "Metal3", rcl_low.center().x, rcl_tap_y, 0.46, 0.7)
hbar("Metal3", rcl_low.center().x, c1_x, rcl_tap_y, 0.6)

# capacitors of the middle band: Cb1 over the diodes, Cb2 over the PMOS array

cb1_plate, cb1_mim, cb1_top = cap("XCb1", 0, snap(max(d1_outer.top, q1_outer.top) + 0.2 - cb1_side))
cb2_side = devices["XCb2"].um("w") + 1.2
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
rect("Metal1", b1_island.left, b1_island.bottom, q1_base.right, q1_base.top)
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
trans_top = max(sheet.boxes(inst, "TRANS")[0].top for inst in (d1, d2, q1, q2))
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
b1_over_y = snap(max(d2_outer.top, q1_outer.top) + 0.5)
wire("Metal1", [(b1_head.center().x, b1_head.center().y), (b1_head.center().x, b1_over_y), (b1_column_x, b1_over_y),
                (b1_column_x, b1_island.top - 0.3)], 0.3)
b1_run_y = snap(q_y + 1.6)
stack("Metal3", "Metal4", b1_x, b1_run_y)
vbar("Metal3", b1_x, bias_lower[0] + 0.3, b1_run_y, 0.6)
hbar("Metal4", b1_x, b1_column_x, b1_run_y, 0.6)

sheet.write(output)  # noqa: F821 (set by -rd)
print("hohga_core bbox", sheet.top.dbbox())
for name, cut, count in fields:
    print("via field %-30s %-7s %4d cuts" % (name, cut, count))
