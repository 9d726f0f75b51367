from pathlib import Path

import klayout.db as db

from esthold.layers import LAYERS

CELL = "esthold_pin_case"
CDL = Path(__file__).with_name(f"{CELL}.cdl")
HEIGHT = 3.78

# Pins in microns. LIMIT is just wide and tall enough for an on-track via at every class, and
# WIDE is the same size moved by whole steps of the 60 nm lattice of the classes.
LIMIT = (1.275, 1.235, 1.845, 1.945)
WIDE = (3.015, 1.235, 3.585, 1.945)
QUARTER = (1.155, 0.5, 1.405, 3.0)


def draw(path, pins=None, width=4.80, metal1=(), via1=(), metal2=(), without_metal=(), without_pin=(),
         without_label=(), boundary=True):
    pins = {"A": [LIMIT], "Y": [WIDE]} if pins is None else pins
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def shapes(name):
        return cell.shapes(layout.layer(*LAYERS[name]))

    # PINS
    for name, boxes in pins.items():
        for box in boxes:
            box = db.DBox(*box)
            if name not in without_metal:
                shapes("Metal1").insert(box)
            if name not in without_pin:
                shapes("Metal1.pin").insert(box)
            if name not in without_label:
                shapes("Metal1.text").insert(db.DText(name, box.center().x, box.center().y))

    # OTHER SHAPES
    for name, boxes in (("Metal1", metal1), ("Via1", via1), ("Metal2", metal2)):
        for box in boxes:
            shapes(name).insert(db.DBox(*box))
    if boundary:
        shapes("prBoundary.boundary").insert(db.DBox(0, 0, width, HEIGHT))
    layout.write(str(path))
    return path
