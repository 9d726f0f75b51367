import json
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from esthold.layers import LAYERS  # noqa: E402

HEIGHT = 3.78
PLAN_FIELDS = ("cell", "width", "ports", "devices", "activ", "poly", "cont", "psd_add", "psd_cut",
               "metal1", "metal2", "via1", "pins")
# The plan draws every Activ strip, trimmed at narrower neighbours, so only the gates come from the PCells.
KEEP_FROM_PCELL = ("GatPoly",)
ROW_SOURCE = "sg13g2_inv_1"


class StickError(Exception):
    pass


def fail(message):
    # Remove the view of an earlier run too, so that a failed run cannot pass it on as current.
    target = globals().get("output")
    if target and os.path.exists(target):
        os.remove(target)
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
    boundary = shapes_of(kit, cell, "prBoundary.boundary")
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


def draw(plan, kit_gds):
    template = row_template(kit_gds)
    drawing = Drawing(plan["cell"])
    width = plan["width"]

    # DEVICES FROM PCELLS
    for name, record in plan["devices"].items():
        drawing.device(record, record["x"], record["bottom"])
    drawing.clean_pcells()

    # PLANNED SHAPES
    for layer, key in (("Activ", "activ"), ("GatPoly", "poly"), ("Cont", "cont")):
        for rect in plan[key]:
            drawing.add(layer, box(*rect))
    nets = {}
    for net, rects in plan["metal1"].items():
        region = nets.setdefault(net, pya.Region())
        for rect in rects:
            region.insert(box(*rect))
    for layer, key in (("Via1", "via1"), ("Metal2", "metal2")):
        region = pya.Region()
        for rects in plan[key].values():
            for rect in rects:
                region.insert(box(*rect))
        region.merge()
        for polygon in region.each():
            drawing.add(layer, polygon)

    # ROW
    w = um(width)
    rails = {}
    for bottom, top, left, right in template["Metal1"]:
        shape = pya.Box(left, bottom, w + right, top)
        net = "VSS" if top < um(HEIGHT) / 2 else "VDD"
        nets.setdefault(net, pya.Region()).insert(shape)
        rails[net] = pya.Region(shape)
    for bottom, top, left, right in template["Activ"]:
        drawing.add("Activ", pya.Box(left, bottom, w + right, top))
    psd = pya.Region()
    for bottom, top, left, right in template["pSD"]:
        psd.insert(pya.Box(left, bottom, w + right, top))
    for rect in plan["psd_add"]:
        psd.insert(box(*rect))
    for rect in plan["psd_cut"]:
        psd -= pya.Region(box(*rect))
    psd.merge()
    for polygon in psd.each():
        drawing.add("pSD", polygon)
    for bottom, top, left, right in template["NWell"]:
        drawing.add("NWell", pya.Box(left, bottom, w + right, top))
    size = template["tap_size"]
    x = template["tap_offset"]
    while x + size + template["tap_offset"] <= w:
        for bottom in template["tap_rows"]:
            drawing.add("Cont", pya.Box(x, bottom, x + size, bottom + size))
        x += template["tap_pitch"]
    drawing.add("prBoundary.boundary", box(0, 0, width, HEIGHT))

    # METAL1 AND PINS
    metal = pya.Region()
    ports = [p for p in plan["ports"] if p not in ("VDD", "VSS")]
    for net, region in nets.items():
        region.merge()
        metal += region
        if net in ports or net in rails:
            # every piece of a signal pin's net belongs to the pin, and a supply pin is its rail
            pieces = region if net in ports else rails[net]
            anchor = None
            if net in ports:
                anchor = pya.Point(*(um(v) for v in plan["pins"][net]["label"]))
                if not region.interacting(pya.Region(pya.Box(anchor, anchor).enlarged(1, 1))).count():
                    raise StickError(f"{plan['cell']}: the label of pin {net} is off its Metal1")
            for polygon in pieces.each():
                drawing.add("Metal1.pin", polygon)
                piece = pya.Region(polygon)
                here = anchor if anchor and polygon.inside(anchor) else label_point(piece)
                drawing.add("Metal1.text", pya.Text(net, pya.Trans(here)))
    metal.merge()
    if metal.count() != sum(region.count() for region in nets.values()):
        raise StickError(f"{plan['cell']}: Metal1 of two nets touches")
    for polygon in metal.each():
        drawing.add("Metal1", polygon)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise StickError(f"{plan['cell']}: ports {missing} have no Metal1")
    return drawing.layout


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
        fail("give -rd input=PLAN.json -rd output=CELL.gds")
    try:
        with open(source) as handle:
            plan = json.load(handle)
    except FileNotFoundError:
        fail(f"{source}: no such plan JSON")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        fail(f"{source}: garbled JSON ({error})")
    if not isinstance(plan, dict) or plan.get("generator") != "layout/plan.py":
        fail(f"{source}: not a plan JSON written by layout/plan.py")
    missing = [key for key in PLAN_FIELDS if key not in plan]
    if missing:
        fail(f"{source}: the plan has no {', '.join(missing)}")
    if not pya.Technology.has_technology("sg13g2"):
        fail("KLayout has no technology sg13g2 (set KLAYOUT_PATH to the kit's klayout folder)")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_gds = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    try:
        layout = draw(plan, kit_gds)
    except (KeyError, TypeError, ValueError, StickError) as error:
        fail(f"{source}: {error}")
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    partial = target + ".partial.gds"
    layout.write(partial)
    os.replace(partial, target)
    print(f"stick: {plan['cell']} {layout.top_cell().dbbox().width():.2f} um with wells, -> {target}")


main()
