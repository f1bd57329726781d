"""Wide-line spacing of SG13G2: M1.e, M1.f, Mn.e, Mn.f and TM2.bR, read with their values from the kit.

The kit's deck checks these rules as a separation between a metal and its own wide part, which
reports nothing where both lines are wide. Here every space on the merged metal that is under the
rule's value over a run longer than the rule's is found first, and a pair is kept when one of its
edges lies on the wide part over more than that run.

klayout -b -r rules/wide_space.py -rd gds=build/gds/CELL.gds -rd cell=CELL [-rd rules=JSON]
"""

import json
import os

import pya

RULES_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# rule, layer, keys of space, width and run in the kit's table, name of the metal in the message
RULES = [
    ("M1.e", (8, 0), "M1_e", "M1_e_w", "M1_e_cr", "Metal1"),
    ("M1.f", (8, 0), "M1_f", "M1_f_w", "M1_f_cr", "Metal1"),
    ("M2.e", (10, 0), "Mn_e", "Mn_e_w", "Mn_e_cr", "Metal2"),
    ("M2.f", (10, 0), "Mn_f", "Mn_f_w", "Mn_f_cr", "Metal2"),
    ("M3.e", (30, 0), "Mn_e", "Mn_e_w", "Mn_e_cr", "Metal3"),
    ("M3.f", (30, 0), "Mn_f", "Mn_f_w", "Mn_f_cr", "Metal3"),
    ("M4.e", (50, 0), "Mn_e", "Mn_e_w", "Mn_e_cr", "Metal4"),
    ("M4.f", (50, 0), "Mn_f", "Mn_f_w", "Mn_f_cr", "Metal4"),
    ("M5.e", (67, 0), "Mn_e", "Mn_e_w", "Mn_e_cr", "Metal5"),
    ("M5.f", (67, 0), "Mn_f", "Mn_f_w", "Mn_f_cr", "Metal5"),
    ("TM2.bR", (134, 0), "TM2_bR", "TM2_bR_w", "TM2_bR_cr", "TopMetal2"),
]
INDUCTOR = (27, 0)
SHOWN = 3


def fail(message):
    raise RuntimeError("wide_space: " + message)


def rule_values(path):
    try:
        with open(path) as handle:
            table = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        fail("cannot read the kit's rule values in %s (%s)" % (path, error))
    values = {}
    for rule, layer, space, width, run, metal in RULES:
        try:
            values[rule] = tuple(float(table[key]) for key in (space, width, run))
        except (KeyError, TypeError, ValueError):
            fail("%s: the kit's table has no number for %s, %s or %s" % (rule, space, width, run))
    return values


def on_wide(edge, wide_edges):
    return sum(part.length() for part in (pya.Edges(edge) & wide_edges).each())


def violations(metal, space, width, run, dbu):
    """Edge pairs closer than space over more than run, with one side on a part wider than width."""
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges()
    run_dbu = round(run / dbu)
    pairs = metal.space_check(round(space / dbu), False, pya.Region.Projection, None, run_dbu + 1, None)
    found = []
    for pair in pairs.each():
        if max(on_wide(pair.first, wide_edges), on_wide(pair.second, wide_edges)) > run_dbu:
            found.append(pair)
    return found


def main():
    gds = globals().get("gds")
    cell = globals().get("cell")
    if not gds or not cell:
        fail("give -rd gds=FILE -rd cell=NAME")
    rules_path = globals().get("rules") or os.path.join(os.environ.get("PDK_ROOT", ""), RULES_JSON)
    values = rule_values(rules_path)

    layout = pya.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail("cannot read %s (%s)" % (gds, error))
    if not layout.has_cell(cell):
        fail("%s has no cell %s" % (gds, cell))
    top = layout.cell(cell)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return pya.Region()
        return pya.Region(top.begin_shapes_rec(index)).merged()

    total = 0
    for rule, layer, *_, metal_name in RULES:
        space, width, run = values[rule]
        metal = region(layer)
        if rule == "TM2.bR":
            metal = metal - region(INDUCTOR)
        found = violations(metal, space, width, run, dbu)
        total += len(found)
        if not found:
            print("%s/%s: clean" % (cell, rule))
            continue
        places = []
        centres = [pair.bbox().to_dtype(dbu).center() for pair in found]
        for x, y in sorted((round(centre.x, 4), round(centre.y, 4)) for centre in centres):
            places.append("(%g, %g)" % (x, y))
        shown = ", ".join(places[:SHOWN])
        if len(places) > SHOWN:
            shown += " and %d more" % (len(places) - SHOWN)
        print("%s/%s: %d of 'Min. space beside a %s line wider than %g um, over a run of more than %g um,"
              " is %g um' at %s" % (cell, rule, len(found), metal_name, width, run, space, shown))

    print("%s: %d wide-line spacing violations in %d rules" % (cell, total, len(RULES)))
    if total:
        fail("%s breaks the wide-line spacing rules" % cell)


main()
