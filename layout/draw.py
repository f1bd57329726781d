"""Drawing helpers for SG13G2 cells made of SG13_dev PCells and hand-drawn shapes.

Lengths are in um and every edge is snapped to the 5 nm grid. Terminals of a placed PCell are read
back from its geometry (boxes()), so a layout script never types a PCell's inner coordinates.
"""

import math
import re

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0), "RES": (24, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "MIM": (36, 0), "TRANS": (26, 0), "nBuLayBlock": (32, 21),
}
PIN, TEXT = 2, 25
GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut between two metals: (layer, size, space, space in arrays over 3 x 3, enclosure below, enclosure above)
# Via1..Via4 take the 0.05 endcap on every side, so that a cut may sit anywhere in a pad.
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42),
}
CONT, CONT_SPACE, CONT_SPACE_ARRAY, CONT_ENCLOSURE = 0.16, 0.18, 0.20, 0.07


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_box(box):
    return pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


# netlist

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ValueError("not a number: %r" % text)
    return float(match[1]) * SCALE.get(match[2], 1.0)


class Device:
    """One element line of a subcircuit: nodes, model and parameters as written."""

    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def um(self, key):
        """A length parameter in um, whether written as 4u or 4e-6."""
        value = spice_number(self.params[key])
        return round(value * 1e6 if abs(value) < 1e-2 else value, 6)

    def count(self, key, default=1):
        return int(round(spice_number(self.params[key]))) if key in self.params else default


def read_subckt(path, name):
    """{element name: Device} of .subckt name in a SPICE file."""
    lines, inside, devices = [], False, {}
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and not words[0].startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = Device(words[0], plain[:-1], plain[-1], params)
    if not devices:
        raise ValueError("no devices in .subckt %s of %s" % (name, path))
    return devices


# layout

class Sheet:
    """A top cell and the drawing operations on it."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def variant(self, pcell, **params):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise ValueError("no PCell %s" % pcell)
        return cell

    def place(self, pcell, x, y, **params):
        """An SG13_dev PCell with its origin at (x, y)."""
        cell = self.variant(pcell, **params)
        return self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def boxes(self, inst, name, purpose=0):
        """Merged boxes of one layer of a placed PCell in top coordinates, bottom to top, then left to right."""
        region = pya.Region(pya.RecursiveShapeIterator(self.layout, inst.cell, self.layer(name, purpose)))
        region.transform(inst.trans)
        found = [shape.bbox().to_dtype(self.layout.dbu) for shape in region.merged().each()]
        return sorted(found, key=lambda box: (round(box.bottom, 3), round(box.left, 3)))

    def columns(self, inst, name):
        """The same boxes, left to right."""
        return sorted(self.boxes(inst, name), key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    def rect(self, name, x1, y1, x2, y2, purpose=0):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(name, purpose)).insert(box)
        return box

    def box(self, name, box, purpose=0):
        return self.rect(name, box.left, box.bottom, box.right, box.top, purpose)

    def wire(self, name, points, width):
        """Manhattan wire through points; square ends reach width / 2 past the end points."""
        width = snap(width)
        if round(width / GRID) % 2:
            raise ValueError("wire width %g is no multiple of 10 nm" % width)
        path = pya.DPath([pya.DPoint(snap(x), snap(y)) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.layer(name)).insert(pya.Region(path.to_itype(self.layout.dbu).polygon()))

    def cuts(self, name, box, size, space, space_array=None, limit=3):
        """An array of square cuts centred in box; the wider space applies above limit x limit."""
        def count(length, gap):
            return max(0, int(math.floor((length + gap) / (size + gap) + 1e-6)))

        columns, rows = count(box.width(), space), count(box.height(), space)
        if space_array and columns > limit and rows > limit:
            space = space_array
            columns, rows = count(box.width(), space), count(box.height(), space)
        if not columns or not rows:
            raise ValueError("no %s fits in %s" % (name, box))
        pitch = size + space
        x0 = snap(box.center().x - ((columns - 1) * pitch + size) / 2)
        y0 = snap(box.center().y - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.rect(name, x, y, x + size, y + size)
        return columns * rows

    def via(self, lower, upper, box):
        """Cuts from metal lower to the metal above it, filling box less both enclosures."""
        name, size, space, space_array, below, above = CUTS[lower]
        margin = max(below, above)
        inner = pya.DBox(box.left + margin, box.bottom + margin, box.right - margin, box.top - margin)
        return self.cuts(name, inner, size, space, space_array)

    def stack(self, bottom, top, x, y, width=0.7, height=0.7):
        """Metal pads and cuts from bottom to top, centred on (x, y); TopMetal1 and its TopVia1
        pad grow to their minimum size. Returns the box of the bottom pad."""
        layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
        pad = snap_box(pya.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
        for lower, upper in zip(layers, layers[1:]):
            if upper == "TopMetal1":
                cut = pya.DBox(x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.rect("TopVia1", cut.left, cut.bottom, cut.right, cut.top)
                self.box(lower, pad + cut.enlarged(0.10, 0.10))
                self.box(upper, pad + pya.DBox(x - 0.82, y - 0.82, x + 0.82, y + 0.82))
            else:
                self.box(lower, pad)
                self.box(upper, pad)
                self.via(lower, upper, pad)
        return pad

    def label(self, name, text, box):
        """A port: a pin box on <metal>.pin inside the drawn metal, and the text on <metal>.text."""
        box = self.box(name, box, PIN)
        centre = box.center()
        self.top.shapes(self.layer(name, TEXT)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(centre.x), snap(centre.y)))))

    def write(self, path):
        self.layout.write(path)


# device helpers

def contacts(sheet, box):
    """Cont in an Activ area, 0.07 inside its edges, with Metal1 over the area."""
    inner = pya.DBox(box.left + CONT_ENCLOSURE, box.bottom + CONT_ENCLOSURE, box.right - CONT_ENCLOSURE, box.top - CONT_ENCLOSURE)
    sheet.cuts("Cont", inner, CONT, CONT_SPACE, CONT_SPACE_ARRAY, limit=4)
    sheet.box("Metal1", box)


def tie(sheet, box, kind):
    """A plain tap, no ptap1/ntap1 device: kind "p" ties the substrate, kind "n" the NWell drawn around it."""
    box = sheet.box("Activ", box)
    if kind == "p":
        sheet.box("pSD", box.enlarged(0.05, 0.05))
    contacts(sheet, box)
    return box


def gate_bar(sheet, mos, above=True):
    """Poly bar across every gate finger at the top or bottom end, one contact per finger and a Metal1
    strap over them; returns the strap. The PCells draw no gate contact of their own."""
    gates = sheet.columns(mos, "GatPoly")
    active = sheet.boxes(mos, "Activ")[0]
    side = 1 if above else -1
    edge = active.top if above else active.bottom
    left, right = gates[0].left, gates[-1].right
    # 0.14 from Activ keeps every contact clear of Cnt.e; the strap sits 0.18 from the S/D strips (M1.b)
    sheet.rect("GatPoly", left, edge + side * 0.14, right, edge + side * 0.44)
    for gate in gates:
        x = gate.center().x
        sheet.rect("Cont", x - 0.08, edge + side * 0.21, x + 0.08, edge + side * 0.37)
    return sheet.rect("Metal1", left, edge + side * 0.18, right, edge + side * 0.40)


def strap(sheet, strip, y1, y2):
    """Widen a 0.16 S/D strip to 0.26 over its length and put Via1 cuts on it between y1 and y2."""
    x = strip.center().x
    sheet.rect("Metal1", x - 0.13, strip.bottom, x + 0.13, strip.top)
    sheet.cuts("Via1", pya.DBox(x - 0.095, y1, x + 0.095, y2), 0.19, 0.22)


def string(sheet, segments, x, y, pitch):
    """Straight rsil PCells side by side from x, each (w, l) of segments with its body from y, joined in
    series by Metal1 at alternate ends, the first pair at the top. Returns the (bottom, top) Metal1 heads
    of every segment."""
    heads = []
    for index, (width, length) in enumerate(segments):
        inst = sheet.place("rsil", x + index * pitch, y, w="%gu" % width, l="%gu" % length)
        heads.append(sheet.boxes(inst, "Metal1"))
    for index in range(1, len(heads)):
        end = joint(index)
        left, right = heads[index - 1][end], heads[index][end]
        sheet.rect("Metal1", left.left, left.bottom, right.right, left.top)
    return heads


def joint(index):
    """0 where a string joins segment index to the one before it at the bottom, 1 at the top."""
    return index % 2


def ends(heads):
    """The Metal1 heads left free at both ends of a string."""
    last = len(heads) - 1
    return heads[0][0], heads[last][1 - joint(last)]
