import klayout.db as db

from esthold.layers import LAYERS

HEIGHT = 3780
PITCH = 10000

# GATE CASES
# Each case stands in its own column of one cell, in nm from the column's origin.
ACTIVE = ("Activ", (0, 0, 1000, 600))
STRIPE = ("GatPoly", (435, -180, 565, 780))


def pad_contact(left, right):
    return [("GatPoly", (left, 710, right, 1010)), ("GatPoly", (435, 600, 565, 1010)), ("Cont", (420, 780, 580, 940))]


def jog(gap):
    return [ACTIVE, ("GatPoly", (435, -180, 565, 600 + gap)), ("GatPoly", (535, 600 + gap, 665, 1200))]


def run(gap):
    return [ACTIVE, ("GatPoly", (435, -180, 565, 730 + gap)), ("GatPoly", (435, 600 + gap, 1300, 730 + gap))]


def between(low, high):
    upper = ("Activ", (0, 1300, 1000, 1900))
    return [ACTIVE, upper, ("GatPoly", (435, -180, 565, 2080)), ("GatPoly", (565, low, 1200, high))]


GATE_CASES = {
    "straight": [ACTIVE, STRIPE],
    "pad": [ACTIVE, STRIPE] + pad_contact(350, 650),
    "jog_018": jog(180),
    "run_018": run(180),
    "free_vertical": [ACTIVE, ("GatPoly", (1100, 0, 1230, 600))],
    "bent": [ACTIVE, ("GatPoly", (435, -180, 565, 300)), ("GatPoly", (485, 300, 615, 780))],
    "l_gate": [ACTIVE, ("GatPoly", (435, 300, 565, 780)), ("GatPoly", (435, 170, 1200, 300))],
    "horizontal_gate": [("Activ", (0, 0, 600, 1000)), ("GatPoly", (-180, 435, 780, 565))],
    "not_crossing": [ACTIVE, ("GatPoly", (435, 300, 565, 780))],
    "bar": [ACTIVE, STRIPE, ("GatPoly", (350, 710, 650, 1010))],
    "one_sided_pad": [ACTIVE, STRIPE] + pad_contact(350, 565),
    "jog_017": jog(170),
    "run_017": run(170),
    "nearer_above": between(770, 1200),
    "nearer_below": between(700, 1130),
    "fingers": [ACTIVE, ("GatPoly", (300, -180, 430, 780)), ("GatPoly", (700, -180, 830, 780)),
                ("GatPoly", (430, 710, 700, 1010)), ("Cont", (485, 780, 645, 940))],
    "free_horizontal": [ACTIVE, ("GatPoly", (0, 700, 1000, 830))],
}


def column(name):
    return list(GATE_CASES).index(name) * PITCH


def draw_gate_cases(path, cell_name, names=None):
    shapes = []
    for name in names or GATE_CASES:
        x = column(name)
        for layer, (left, bottom, right, top) in GATE_CASES[name]:
            shapes.append((layer, (left + x, bottom, right + x, top)))
    return write(path, {cell_name: shapes})


# ROW CASES
# The row is read from the kit cell at run time and stretched to the case width, as the stick
# step does, so that no kit position is written here.
def kit_row(kit_gds, reference, width):
    kit = db.Layout()
    kit.read(str(kit_gds))
    cell = kit.cell(reference)
    boundary = boxes(kit, cell, "prBoundary.boundary")[0]
    stretch = width - boundary.width()
    shapes = []
    # rails and taps are the full-width shapes, since the kit's Metal1 joins the rails to the source stubs
    for layer, source in (("Metal1", "Metal1.pin"), ("Activ", "Activ"), ("NWell", "NWell"), ("pSD", "pSD")):
        for box in boxes(kit, cell, source):
            across = box.left <= 0 and box.right >= boundary.width()
            if across or layer in ("NWell", "pSD"):
                shapes.append((layer, (box.left, box.bottom, box.right + stretch, box.top)))
    return shapes


def boxes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]


def rails(shapes, layer):
    found = sorted((shape for shape in shapes if shape[0] == layer), key=lambda shape: shape[1][1])
    return found[0], found[-1]


def row_case(kit_gds, reference, fault, width=2880):
    shapes = kit_row(kit_gds, reference, width)
    lower_rail, upper_rail = rails(shapes, "Metal1")
    lower_tap, _ = rails(shapes, "Activ")
    _, upper_psd = rails(shapes, "pSD")
    boundary = [("prBoundary.boundary", (0, 0, width, HEIGHT))]
    extra = []
    if fault == "nwell_moved":
        shapes = [(layer, (l, b + 5, r, t)) if layer == "NWell" else (layer, (l, b, r, t))
                  for layer, (l, b, r, t) in shapes]
    elif fault == "rail_moved":
        left, bottom, right, top = upper_rail[1]
        shapes[shapes.index(upper_rail)] = ("Metal1", (left, bottom + 5, right, top + 5))
    elif fault == "rail_narrowed":
        left, bottom, right, top = lower_rail[1]
        shapes[shapes.index(lower_rail)] = ("Metal1", (left, bottom, right, top - 10))
    elif fault == "psd_missing":
        left, bottom, right, top = upper_psd[1]
        shapes[shapes.index(upper_psd)] = ("pSD", (left, bottom, width - 300, top))
    elif fault == "rail_broken":
        left, bottom, right, top = upper_rail[1]
        shapes[shapes.index(upper_rail)] = ("Metal1", (left, bottom, 1300, top))
        extra.append(("Metal1", (1500, bottom, right, top)))
    elif fault == "tap_broken":
        left, bottom, right, top = lower_tap[1]
        shapes[shapes.index(lower_tap)] = ("Activ", (left, bottom, 1300, top))
        extra.append(("Activ", (1500, bottom, right, top)))
    elif fault == "metal_at_edge":
        extra.append(("Metal1", (0, 1500, 300, 1900)))
    elif fault == "no_boundary":
        boundary = []
    elif fault != "clean":
        raise ValueError(f"no row fault {fault}")
    return shapes + extra + boundary


# FILES
def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    layout.write(str(path))
    return path


def write_cdl(path, cell_name):
    path.write_text(f".SUBCKT {cell_name} A Y VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    return path
