from pathlib import Path

import klayout.db as db

from esthold.layers import LAYERS

HERE = Path(__file__).parent
CELL = "esthold_ring_case"
CDL = HERE / "ring_case.cdl"
STICK = HERE / "ring_case.json"
WIDTHS = {"Mna": 0.50, "Mpa": 0.70, "Mnb": 0.60, "Mpb": 0.80}
LENGTH = 0.13
SOURCE_DRAIN = 0.31
POLY_END = 0.18
IMPLANT_MARGIN = 0.10
CONTACT = 0.16
NMOS_BOTTOM = 0.55
PMOS_TOP = 3.23
HEIGHT = 3.78
NWELL_EDGE = 1.75
NWELL_TOP = 4.17
# The kit keeps a substrate tie this far below the NWell edge and a well tie this far inside it.
TIE_TO_WELL = 0.24
STRIP = 0.15
COLUMN = 0.30


def um(value):
    return round(value * 1000)


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


# PLACES
def lower(name, x):
    return name, (x, NMOS_BOTTOM)


def upper(name, x):
    return name, (x, PMOS_TOP - WIDTHS[name])


def row(width, columns, gap=2 * TIE_TO_WELL):
    """Rail tap strips and tap columns, the ptap part of each column ending gap below its ntap part."""
    taps = [("p", (-STRIP, -STRIP, width + STRIP, STRIP)),
            ("n", (-STRIP, HEIGHT - STRIP, width + STRIP, HEIGHT + STRIP))]
    for x in columns:
        taps.append(("p", (x, STRIP, x + COLUMN, NWELL_EDGE - TIE_TO_WELL)))
        taps.append(("n", (x, NWELL_EDGE - TIE_TO_WELL + gap, x + COLUMN, HEIGHT - STRIP)))
    return taps


# DRAWING
def draw(path, devices, taps, width):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def add(name, shape):
        top.shapes(layout.layer(*LAYERS[name])).insert(shape)

    psd = db.Region()
    for name, (x, y) in devices:
        w = WIDTHS[name]
        active = box(x, y, x + 2 * SOURCE_DRAIN + LENGTH, y + w)
        add("Activ", active)
        add("GatPoly", box(x + SOURCE_DRAIN, y - POLY_END, x + SOURCE_DRAIN + LENGTH, y + w + POLY_END))
        if name.startswith("Mp"):
            psd.insert(active.enlarged(um(IMPLANT_MARGIN), um(IMPLANT_MARGIN)))
    labels = {}
    for kind, rectangle in taps:
        tap = box(*rectangle)
        add("Activ", tap)
        if kind == "p":
            psd.insert(tap.enlarged(um(IMPLANT_MARGIN), um(IMPLANT_MARGIN)))
        net = "VSS" if kind == "p" else "VDD"
        if net not in labels and tap.width() >= um(CONTACT) and tap.height() >= um(CONTACT):
            centre = tap.center()
            half = um(CONTACT) // 2
            add("Cont", db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
            add("Metal1", tap)
            add("Metal1.text", db.Text(net, db.Trans(centre)))
            labels[net] = True
    psd.merge()
    for polygon in psd.each():
        add("pSD", polygon)
    add("NWell", box(-0.5, NWELL_EDGE, width + 0.5, NWELL_TOP))
    add("prBoundary.boundary", box(0, 0, width, HEIGHT))
    layout.write(str(path))
    return path
