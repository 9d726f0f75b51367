import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout import plan as stick_plan  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "NWell": (31, 0), "prBoundary": (189, 4),
}
KEEP_FROM_PCELL = ("Activ", "GatPoly")
ROW_SOURCE = "sg13g2_inv_1"


class StickError(Exception):
    pass


def fail(message):
    sys.stderr.write(f"stick: {message}\n")
    sys.exit(1)


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return pya.Box(um(x1), um(y1), um(x2), um(y2))


# ROW TEMPLATE
def row_template(path):
    if not os.path.isfile(path):
        raise StickError(f"{path}: kit standard-cell GDS not found")
    kit = pya.Layout()
    kit.read(path)
    cell = kit.cell(ROW_SOURCE)
    if cell is None:
        raise StickError(f"{path}: no cell {ROW_SOURCE} to take the row from")
    boundary = shapes_of(kit, cell, "prBoundary")
    if len(boundary) != 1:
        raise StickError(f"{path}: {ROW_SOURCE} has {len(boundary)} prBoundary shapes")
    width = boundary[0].width()
    template = {"width": width}
    # the rails are the full-width pin shapes, since the kit's Metal1 joins them to the source stubs
    for layer, source in (("Metal1", "Metal1.pin"), ("Activ", "Activ")):
        full = [b for b in shapes_of(kit, cell, source) if b.left <= 0 and b.right >= width]
        if len(full) != 2:
            raise StickError(f"{path}: {ROW_SOURCE} has {len(full)} full-width {source} shapes, expected 2")
        template[layer] = sorted((b.bottom, b.top, b.left, b.right - width) for b in full)
    for layer in ("pSD", "NWell"):
        template[layer] = sorted((b.bottom, b.top, b.left, b.right - width) for b in shapes_of(kit, cell, layer))
        if not template[layer]:
            raise StickError(f"{path}: {ROW_SOURCE} has no {layer}")
    taps = []
    for b in shapes_of(kit, cell, "Cont"):
        for bottom, top, _, _ in template["Activ"]:
            if b.bottom >= bottom and b.top <= top:
                taps.append((b.left, b.bottom, b.width()))
    lefts = sorted({t[0] for t in taps})
    if len(lefts) < 2:
        raise StickError(f"{path}: cannot read the tap contact pitch from {ROW_SOURCE}")
    template["tap_offset"] = lefts[0]
    template["tap_pitch"] = lefts[1] - lefts[0]
    template["tap_rows"] = sorted({t[1] for t in taps})
    template["tap_size"] = taps[0][2]
    return template


def shapes_of(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    boxes = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            continue
        if not shape.polygon.is_box():
            raise StickError(f"{ROW_SOURCE}: a {name} shape is no rectangle")
        boxes.append(shape.bbox())
    return boxes


# DRAWING
class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def add(self, layer, shape):
        self.top.shapes(self.index[layer]).insert(shape)

    def device(self, record, gate_x, bottom):
        params = {"w": f"{record['w']}u", "l": f"{record['l']}u", "ng": "1"}
        pcell = self.layout.create_cell(record["type"], "SG13_dev", params)
        if pcell is None:
            raise StickError(f"PCell {record['type']} of SG13_dev is not available")
        activ = self.pcell_box(pcell, "Activ")
        poly = self.pcell_box(pcell, "GatPoly")
        gate_centre = (poly.left + poly.right) // 2
        shift = pya.Trans(um(gate_x) - gate_centre, um(bottom) - activ.bottom)
        instance = self.top.insert(pya.CellInstArray(pcell.cell_index(), shift))
        instance.flatten()

    def pcell_box(self, pcell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        region = pya.Region(pcell.begin_shapes_rec(index)) if index is not None else pya.Region()
        if region.is_empty():
            raise StickError(f"PCell {pcell.name} draws no {layer}")
        return region.bbox()

    def clean_pcells(self):
        keep = {self.layout.find_layer(*LAYERS[name]) for name in KEEP_FROM_PCELL}
        for index in self.layout.layer_indexes():
            if index not in keep:
                self.top.shapes(index).clear()
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                cell.delete()


def draw(stick, kit_gds):
    result = stick_plan.plan(stick)
    template = row_template(kit_gds)
    drawing = Drawing(stick["cell"])
    width = result["width"]
    devices = stick["devices"]

    # DEVICES FROM PCELLS
    for index, column in enumerate(stick["columns"]):
        for side in stick_plan.SIDES:
            entry = column[side]
            if entry is None:
                continue
            record = devices[entry["device"]]
            low, _ = stick_plan.band_of(side, record["w"])
            drawing.device(record, result["gates"][index], low)
    drawing.clean_pcells()

    # ACTIVE STRIPS
    half = stick_plan.CONTACT / 2 + stick_plan.ACTIV_ENCLOSURE
    columns = stick["columns"]
    for index, column in enumerate(columns):
        for side in stick_plan.SIDES:
            if column[side] is None:
                continue
            name = column[side]["device"]
            low, high = stick_plan.band_of(side, devices[name]["w"])
            left, right = result["spans"][name]
            left, right = left - half, right + half
            # keep clear of a narrower neighbour's gate end
            for step in (-1, 1):
                other = index + step
                if not 0 <= other < len(columns) or columns[other][side] is None:
                    continue
                record = devices[columns[other][side]["device"]]
                if record["w"] >= devices[name]["w"]:
                    continue
                edge = result["gates"][other] - step * (record["l"] / 2 + stick_plan.POLY_TO_ACTIV)
                if step == 1:
                    right = min(right, edge)
                else:
                    left = max(left, edge)
            drawing.add("Activ", box(left, low, right, high))

    # GATES AND PADS
    for index, column in enumerate(stick["columns"]):
        gate = result["gates"][index]
        length = max(devices[column[s]["device"]]["l"] for s in stick_plan.SIDES if column[s])
        pad = stick_plan.pad_width(length)
        low = stick_plan.GAP - stick_plan.POLY_PAD / 2
        high = stick_plan.GAP + stick_plan.POLY_PAD / 2
        if column["n"]:
            low = stick_plan.NMOS_TOP
        if column["p"]:
            high = stick_plan.PMOS_BOTTOM
        drawing.add("GatPoly", box(gate - length / 2, low, gate + length / 2, high))
        drawing.add("GatPoly", box(gate - pad / 2, stick_plan.GAP - stick_plan.POLY_PAD / 2,
                                   gate + pad / 2, stick_plan.GAP + stick_plan.POLY_PAD / 2))
        contact(drawing, gate, stick_plan.GAP)

    # DIFFUSION CONTACTS
    for place in result["diffusions"]:
        if not place["contact"]:
            continue
        for bottom in stick_plan.contact_rows(*place["band"]):
            contact(drawing, place["x"], bottom + stick_plan.CONTACT / 2)

    # METAL1 COLUMNS
    metal = pya.Region()
    nets = {}
    for x, pieces in result["metal"].items():
        for low, high, net in pieces:
            shape = box(x - stick_plan.METAL1_WIDTH / 2, low, x + stick_plan.METAL1_WIDTH / 2, high)
            nets.setdefault(net, pya.Region()).insert(shape)

    # TRACKS
    via_half = stick_plan.VIA1 / 2
    for net, route in result["routes"].items():
        y = route["y"]
        for x in route["vias"]:
            drawing.add("Via1", box(x - via_half, y - via_half, x + via_half, y + via_half))
            nets[net].insert(box(x - stick_plan.VIA_METAL1_HALF_WIDTH, y - stick_plan.VIA_METAL1_HALF_HEIGHT,
                                 x + stick_plan.VIA_METAL1_HALF_WIDTH, y + stick_plan.VIA_METAL1_HALF_HEIGHT))
        for left, right in route["bars"]:
            nets[net].insert(box(left - stick_plan.VIA_METAL1_HALF_WIDTH, y - stick_plan.VIA_METAL1_HALF_HEIGHT,
                                 right + stick_plan.VIA_METAL1_HALF_WIDTH, y + stick_plan.VIA_METAL1_HALF_HEIGHT))
        left, right = route["span"]
        drawing.add("Metal2", box(left, y - stick_plan.METAL2_WIDTH / 2, right, y + stick_plan.METAL2_WIDTH / 2))

    # ROW
    w = um(width)
    for bottom, top, left, right in template["Metal1"]:
        shape = pya.Box(left, bottom, w + right, top)
        net = "VSS" if top < um(stick_plan.HEIGHT) / 2 else "VDD"
        nets.setdefault(net, pya.Region()).insert(shape)
    for bottom, top, left, right in template["Activ"]:
        drawing.add("Activ", pya.Box(left, bottom, w + right, top))
    for layer in ("pSD", "NWell"):
        for bottom, top, left, right in template[layer]:
            drawing.add(layer, pya.Box(left, bottom, w + right, top))
    size = template["tap_size"]
    x = template["tap_offset"]
    while x + size + template["tap_offset"] <= w:
        for bottom in template["tap_rows"]:
            drawing.add("Cont", pya.Box(x, bottom, x + size, bottom + size))
        x += template["tap_pitch"]
    drawing.add("prBoundary", box(0, 0, width, stick_plan.HEIGHT))

    # METAL1 AND PINS
    ports = list(stick["ports"])
    for net, region in nets.items():
        region.merge()
        metal += region
        if net in ports:
            # one piece carries the pin, the others join it through Metal2
            piece = max(region.each(), key=lambda p: (p.area(), -p.bbox().left))
            drawing.add("Metal1.pin", piece)
            anchor = label_point(pya.Region(piece))
            drawing.add("Metal1.text", pya.Text(net, pya.Trans(anchor)))
    metal.merge()
    if metal.count() != sum(region.count() for region in nets.values()):
        raise StickError(f"{stick['cell']}: Metal1 of two nets touches")
    for polygon in metal.each():
        drawing.add("Metal1", polygon)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise StickError(f"{stick['cell']}: ports {missing} have no Metal1")
    return drawing.layout


def contact(drawing, x, y):
    half = stick_plan.CONTACT / 2
    drawing.add("Cont", box(x - half, y - half, x + half, y + half))


def label_point(region):
    # the centre of the largest rectangle always lies on the metal
    pieces = []
    for polygon in region.each():
        pieces.extend(polygon.decompose_trapezoids())
    largest = max(pieces, key=lambda p: (p.area(), -p.bbox().left, -p.bbox().bottom))
    return largest.bbox().center()


# MAIN
def main():
    source = globals().get("input")
    target = globals().get("output")
    if not source or not target:
        fail("give -rd input=STICK.json -rd output=CELL.gds")
    try:
        with open(source) as handle:
            stick = json.load(handle)
    except FileNotFoundError:
        fail(f"{source}: no such stick JSON")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        fail(f"{source}: garbled JSON ({error})")
    if not isinstance(stick, dict):
        fail(f"{source}: the stick JSON is not an object")
    if not pya.Technology.has_technology("sg13g2"):
        fail("KLayout has no technology sg13g2 (set KLAYOUT_PATH to the kit's klayout folder)")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_gds = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    try:
        layout = draw(stick, kit_gds)
    except (stick_plan.PlanError, StickError) as error:
        fail(f"{source}: {error}")
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    partial = target + ".partial.gds"
    layout.write(partial)
    os.replace(partial, target)
    print(f"stick: {stick['cell']} {layout.top_cell().dbbox().width():.2f} um with wells, -> {target}")


main()
