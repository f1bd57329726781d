"""Writes the test layouts of rules/wide_space.py into one GDS, a top cell a case, and the cell
kit_compare, where the cases with one narrow line stand side by side for the kit's deck.

klayout -b -r tests/cases/wide_space_layouts.py -rd output=FILE.gds
"""

import pya

LAYERS = {"M1": (8, 0), "M2": (10, 0), "M5": (67, 0), "TM2": (134, 0), "IND": (27, 0)}
PLATE = ("M1", 0, 0, 2, 5)

# case: boxes in um, (layer, left, bottom, right, top)
CASES = {
    "m1_e_past": [PLATE, ("M1", 2.215, 1, 2.415, 3)],
    "m1_e_at": [PLATE, ("M1", 2.22, 1, 2.42, 3)],
    "m1_e_mirror": [("M1", -0.415, 1, -0.215, 3), PLATE],
    "m1_run_at": [PLATE, ("M1", 2.2, 1, 2.4, 2)],
    "m1_run_past": [PLATE, ("M1", 2.2, 1, 2.4, 2.01)],
    "m1_width_at": [("M1", 0, 0, 0.3, 5), ("M1", 0.5, 1, 0.8, 3)],
    "m1_width_past": [("M1", 0, 0, 0.31, 5), ("M1", 0.51, 1, 0.81, 3)],
    "m1_both_wide": [("M1", 12.805, 58.52, 18.525, 59.88), ("M1", 18.725, 57.3, 24.725, 64.28)],
    "m1_two_sides": [("M1", -0.4, 1, -0.2, 3), PLATE, ("M1", 2.2, 3, 2.4, 4.5)],
    "m1_notch": [("M1", 0, 0, 2.4, 5), ("M1", 2.6, 0, 5, 5), ("M1", 2.4, 0, 2.6, 3)],
    "m1_f_past": [("M1", 0, 0, 10.5, 12), ("M1", 11, 0, 21.5, 12)],
    "m1_f_at": [("M1", 0, 0, 10.5, 12), ("M1", 11.1, 0, 21.6, 12)],
    "m1_f_one_wide": [("M1", 0, 0, 10.5, 12), ("M1", 11, 0, 12, 12)],
    "m2_e_past": [("M2", 0, 0, 2, 5), ("M2", 2.23, 1, 2.45, 3)],
    "m2_e_at": [("M2", 0, 0, 2, 5), ("M2", 2.24, 1, 2.46, 3)],
    "m5_e_past": [("M5", 0, 0, 2, 5), ("M5", 2.23, 1, 2.45, 3)],
    "tm2_br_past": [("TM2", 0, 0, 6, 60), ("TM2", 10.9, 0, 13.4, 60)],
    "tm2_br_inductor": [("TM2", 0, 0, 6, 60), ("TM2", 10.9, 0, 13.4, 60), ("IND", -1, -1, 14.4, 61)],
}

# cases whose pairs have one narrow line, 40 um apart
COMPARED = ["m1_e_past", "m1_e_at", "m1_e_mirror", "m1_run_at", "m1_run_past", "m1_width_past",
            "m1_f_one_wide", "m2_e_past", "m2_e_at", "m5_e_past", "tm2_br_past"]

layout = pya.Layout()
layout.dbu = 0.001
compare = layout.create_cell("kit_compare")
for offset, (name, boxes) in enumerate(CASES.items()):
    cell = layout.create_cell(name)
    for layer, left, bottom, right, top in boxes:
        shape = pya.DBox(left, bottom, right, top)
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
        if name in COMPARED:
            moved = shape.moved(40.0 * COMPARED.index(name), 0)
            compare.shapes(layout.layer(*LAYERS[layer])).insert(moved)
layout.write(output)  # noqa: F821 (set by -rd)
