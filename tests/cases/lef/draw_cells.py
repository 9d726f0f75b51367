import sys

import klayout.db as db

from esthold.layers import LAYERS

METAL1 = LAYERS["Metal1"]
METAL1_PIN = LAYERS["Metal1.pin"]
METAL1_TEXT = LAYERS["Metal1.text"]
VIA1 = LAYERS["Via1"]
METAL2 = LAYERS["Metal2"]
BOUNDARY = LAYERS["prBoundary.boundary"]

CELL = "esthold_test_1"


def pins(width):
    return {
        "VSS": ([(0, -220, width, 220), (330, 220, 590, 900)], [(0, -220, width, 220)], (720, 0)),
        "VDD": ([(0, 3560, width, 4000), (330, 2900, 590, 3560)], [(0, 3560, width, 4000)], (720, 3780)),
        "A": ([(240, 1500, 720, 1900), (480, 1900, 720, 2500)], [(240, 1500, 720, 1900)], (480, 1700)),
    }


def draw(path, cell_name=CELL, width=1440, height=3780, origin=(0, 0), omit=(), shapes=(), texts=(),
         dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(cell_name)

    def layer(pair):
        return layout.layer(*pair)

    # PINS
    for name, (metal, pin, label) in pins(width).items():
        if f"metal_{name}" not in omit:
            for box in metal:
                cell.shapes(layer(METAL1)).insert(db.Box(*box))
        if f"pin_{name}" not in omit:
            for box in pin:
                cell.shapes(layer(METAL1_PIN)).insert(db.Box(*box))
        if f"label_{name}" not in omit:
            cell.shapes(layer(METAL1_TEXT)).insert(db.Text(name, *label))

    # INNER NET AND WIRE
    cell.shapes(layer(METAL1)).insert(db.Box(960, 700, 1200, 3000))
    cell.shapes(layer(VIA1)).insert(db.Box(1000, 2500, 1190, 2690))
    cell.shapes(layer(METAL2)).insert(db.Box(200, 2450, 1250, 2740))

    if "boundary" not in omit:
        x, y = origin
        cell.shapes(layer(BOUNDARY)).insert(db.Box(x, y, x + width, y + height))
    for pair, shape in shapes:
        cell.shapes(layer(pair)).insert(shape)
    for pair, name, x, y in texts:
        cell.shapes(layer(pair)).insert(db.Text(name, x, y))
    layout.write(str(path))
    return path


if __name__ == "__main__":
    draw(sys.argv[1])
