import json
import math
import os
import re
import tempfile
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as db

from esthold.layers import LAYERS

DATABASE_UNIT = 0.001
SITE_WIDTH = 480
ROW_HEIGHT = 3780

METAL1 = LAYERS["Metal1"]
METAL1_PIN = LAYERS["Metal1.pin"]
METAL1_TEXT = LAYERS["Metal1.text"]
BOUNDARY = LAYERS["prBoundary.boundary"]

# Stop on these layers, since the abstract would leave their metal uncovered.
UNCOVERED = ["Metal1.filler", "Metal2.pin", "Metal2.filler", "Via2", "Metal3", "Via3", "Metal4",
             "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")


class LefError(Exception):
    pass


# DIRECTIONS

def parse_directions(text):
    directions = {}
    for entry in text.split(","):
        pin, equals, direction = entry.strip().partition("=")
        if not equals or not pin:
            raise LefError(f"--directions: '{entry}' is not PIN=DIRECTION")
        if pin in directions:
            raise LefError(f"--directions: pin {pin} is given twice")
        directions[pin] = direction
    return check_directions(directions, "--directions")


def read_json(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise LefError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise LefError(f"{path}: not JSON ({error})") from None


def read_stick(path):
    stick = read_json(path)
    if not isinstance(stick, dict) or "directions" not in stick:
        raise LefError(f"{path}: no directions field")
    return stick


def stick_directions(stick, path):
    directions = stick["directions"]
    if not isinstance(directions, dict):
        raise LefError(f"{path}: directions is not a map of pin to direction")
    return check_directions(directions, str(path))


def read_stick_directions(path):
    return stick_directions(read_stick(path), path)


def check_directions(directions, source):
    checked = {}
    for pin, direction in directions.items():
        if not isinstance(direction, str) or direction.lower() not in DIRECTIONS:
            raise LefError(f"{source}: pin {pin} has direction {direction!r}, "
                           f"not one of {', '.join(DIRECTIONS)}")
        checked[pin] = direction.lower()
    return checked


# ANTENNA AREAS

def number(value):
    # Take the shortest decimal of each float, so that 0.13 * 0.74 is 0.0962 and rounds as the kit
    # prints it.
    if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
        return Decimal(repr(value))
    return None


def area_text(area):
    text = f"{area.quantize(Decimal('0.0001'), rounding=ROUND_HALF_UP):f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def gate_areas(stick, path):
    devices = stick.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise LefError(f"{path}: no devices field")
    areas = {}
    for name, device in devices.items():
        if not isinstance(device, dict) or not isinstance(device.get("g"), str):
            raise LefError(f"{path}: device {name} has no gate net")
        width, length = number(device.get("w")), number(device.get("l"))
        if width is None or length is None or width <= 0 or length <= 0:
            raise LefError(f"{path}: device {name} has w {device.get('w')!r} and l {device.get('l')!r}, "
                           f"not two positive numbers")
        areas[device["g"]] = areas.get(device["g"], 0) + width * length
    return areas


def rectangle_corners(rectangle):
    if not isinstance(rectangle, list) or len(rectangle) != 4:
        return None
    corners = [number(value) for value in rectangle]
    if None in corners or corners[0] >= corners[2] or corners[1] >= corners[3]:
        return None
    return corners


def overlap(first, second):
    return (max(first[0], second[0]) < min(first[2], second[2])
            and max(first[1], second[1]) < min(first[3], second[3]))


def diffusion_areas(path, cell_name):
    plan = read_json(path)
    if not isinstance(plan, dict) or "diffusions" not in plan:
        raise LefError(f"{path}: no diffusions field")
    if plan.get("cell") != cell_name:
        raise LefError(f"{path}: plan of cell {plan.get('cell')!r}, not of {cell_name}")
    diffusions = plan["diffusions"]
    if not isinstance(diffusions, list):
        raise LefError(f"{path}: diffusions is not a list")
    areas = {}
    placed = []
    for index, diffusion in enumerate(diffusions):
        if not isinstance(diffusion, dict) or not isinstance(diffusion.get("net"), str):
            raise LefError(f"{path}: diffusion {index} has no net")
        net = diffusion["net"]
        rectangles = diffusion.get("rects")
        if not isinstance(rectangles, list) or not rectangles:
            raise LefError(f"{path}: diffusion {index} on {net} has no rects")
        for rectangle in rectangles:
            corners = rectangle_corners(rectangle)
            if corners is None:
                raise LefError(f"{path}: diffusion {index} on {net} has the rectangle "
                               f"{json.dumps(rectangle)}, not [x0, y0, x1, y1] with x0 < x1 and y0 < y1")
            for other_index, other_rectangle, other in placed:
                if overlap(corners, other):
                    raise LefError(f"{path}: rectangle {json.dumps(rectangle)} of diffusion {index} "
                                   f"overlaps {json.dumps(other_rectangle)} of diffusion {other_index}")
            placed.append((index, rectangle, corners))
            areas[net] = areas.get(net, 0) + (corners[2] - corners[0]) * (corners[3] - corners[1])
    return areas


def antenna_lines(stick, stick_path, plan_path, cell_name):
    if stick.get("cell") != cell_name:
        raise LefError(f"{stick_path}: stick of cell {stick.get('cell')!r}, not of {cell_name}")
    gates = gate_areas(stick, stick_path)
    drains = diffusion_areas(plan_path, cell_name)
    lines = {}
    for pin, direction in stick_directions(stick, stick_path).items():
        if pin in SUPPLIES:
            continue
        if direction == "input":
            if pin not in gates:
                raise LefError(f"{stick_path}: input {pin} drives no gate")
            lines[pin] = ["ANTENNAMODEL OXIDE1 ;",
                          f"  ANTENNAGATEAREA {area_text(gates[pin])} LAYER Metal1 ;"]
        elif direction == "output":
            if pin not in drains:
                raise LefError(f"{plan_path}: output {pin} has no diffusion")
            lines[pin] = [f"ANTENNADIFFAREA {area_text(drains[pin])} LAYER Metal1 ;"]
    return lines


# GEOMETRY

def microns(value):
    whole, fraction = divmod(abs(value), 1000)
    text = f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")
    return "-" + text if value < 0 else text


def point_text(point):
    return f"({microns(point.x)}, {microns(point.y)})"


def box_text(box):
    return f"{microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)}"


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def has_shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return index is not None and not cell.begin_shapes_rec(index).at_end()


def geometry_lines(region):
    rectangles = []
    polygons = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                rectangles.append(piece.bbox())
            else:
                polygons.append([(point.x, point.y) for point in piece.each_point()])
    rectangles.sort(key=lambda box: (box.left, box.bottom, box.right, box.top))
    polygons.sort()
    lines = [f"RECT {box_text(box)} ;" for box in rectangles]
    for points in polygons:
        coordinates = " ".join(f"{microns(x)} {microns(y)}" for x, y in points)
        lines.append(f"POLYGON {coordinates} ;")
    return lines


# LAYOUT

def read_cell(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: cannot read as GDS ({error})") from None
    if abs(layout.dbu - DATABASE_UNIT) > 1e-9:
        raise LefError(f"{gds_path}: database unit is {layout.dbu} um, not {DATABASE_UNIT} um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {cell_name}")
    return layout, cell


def cell_size(layout, cell, source):
    index = layout.find_layer(*BOUNDARY)
    boundary = db.Region() if index is None else db.Region(cell.shapes(index))
    boundary.merge()
    if boundary.is_empty():
        raise LefError(f"{source}: cell {cell.name} has no prBoundary (189/4)")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{source}: the prBoundary of {cell.name} is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{source}: the prBoundary of {cell.name} starts at "
                       f"{point_text(box.p1)}, not at the origin")
    if box.width() % SITE_WIDTH:
        raise LefError(f"{source}: width {microns(box.width())} um of {cell.name} "
                       f"is not a multiple of the {microns(SITE_WIDTH)} um site")
    if box.height() != ROW_HEIGHT:
        raise LefError(f"{source}: height {microns(box.height())} um of {cell.name} "
                       f"is not the {microns(ROW_HEIGHT)} um row")
    return box


def labels(layout, cell):
    index = layout.find_layer(*METAL1_TEXT)
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.text
            found.append((text.string, db.Point(text.trans.disp.x, text.trans.disp.y)))
    return found


def pin_regions(layout, cell, metal1, source):
    pin_shapes = flat_region(layout, cell, METAL1_PIN)
    cell_labels = labels(layout, cell)
    for name, point in cell_labels:
        if not PIN_NAME.fullmatch(name):
            raise LefError(f"{source}: label {name!r} at {point_text(point)} is no pin name")
        if not any(shape.inside(point) for shape in pin_shapes.each()):
            raise LefError(f"{source}: label {name} at {point_text(point)} "
                           f"has no Metal1.pin shape under it")
    pins = {}
    for shape in pin_shapes.each():
        names = sorted({name for name, point in cell_labels if shape.inside(point)})
        if not names:
            raise LefError(f"{source}: Metal1.pin shape at {box_text(shape.bbox())} has no label")
        if len(names) > 1:
            raise LefError(f"{source}: Metal1.pin shape at {box_text(shape.bbox())} "
                           f"has the labels {' '.join(names)}")
        if not (db.Region(shape) - metal1).is_empty():
            raise LefError(f"{source}: Metal1.pin shape of {names[0]} at "
                           f"{box_text(shape.bbox())} is not covered by Metal1")
        pins.setdefault(names[0], db.Region()).insert(shape)
    return pins


def pin_geometry(metal1, pins, source):
    geometry = {name: db.Region() for name in pins}
    obstruction = db.Region()
    for polygon in metal1.each():
        piece = db.Region(polygon)
        names = [name for name, shapes in pins.items() if not piece.interacting(shapes).is_empty()]
        if len(names) > 1:
            raise LefError(f"{source}: Metal1 at {box_text(polygon.bbox())} "
                           f"joins the pins {' '.join(sorted(names))}")
        if names:
            geometry[names[0]].insert(polygon)
        else:
            obstruction.insert(polygon)
    return geometry, obstruction


def pin_directions(pins, directions, source, directions_source):
    for supply in SUPPLIES:
        if supply not in pins:
            raise LefError(f"{source}: no {supply} pin")
    resolved = {}
    for name in pins:
        if name in SUPPLIES:
            if directions.get(name, "inout") != "inout":
                raise LefError(f"{directions_source}: supply pin {name} "
                               f"is given direction {directions[name]}")
            resolved[name] = "INOUT"
        elif name in directions:
            resolved[name] = DIRECTIONS[directions[name]]
        else:
            raise LefError(f"{directions_source}: pin {name} of {source} has no direction")
    unknown = sorted(set(directions) - set(pins))
    if unknown:
        raise LefError(f"{directions_source}: {' '.join(unknown)} is no pin of {source}")
    return resolved


# ABSTRACT

def abstract(gds_path, cell_name, directions, directions_source="--directions", antennas=None):
    source = str(gds_path)
    layout, cell = read_cell(gds_path, cell_name)
    for layer_name in UNCOVERED:
        layer = LAYERS[layer_name]
        if has_shapes(layout, cell, layer):
            raise LefError(f"{source}: cell {cell_name} has shapes on {layer_name} "
                           f"({layer[0]}/{layer[1]}), which the abstract does not cover")
    box = cell_size(layout, cell, source)
    metal1 = flat_region(layout, cell, METAL1)
    pins = pin_regions(layout, cell, metal1, source)
    resolved = pin_directions(pins, directions, source, directions_source)
    geometry, metal1_obstruction = pin_geometry(metal1, pins, source)
    obstructions = {
        "Metal1": metal1_obstruction,
        "Via1": flat_region(layout, cell, LAYERS["Via1"]),
        "Metal2": flat_region(layout, cell, LAYERS["Metal2"]),
    }

    lines = [
        f"# Generated by esthold lef from {Path(gds_path).name}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {microns(box.width())} BY {microns(box.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    # Keep signal pins in the order of the directions, which is the port order of the schematic.
    signals = [name for name in directions if name in pins and name not in SUPPLIES]
    signals += sorted(name for name in pins if name not in SUPPLIES and name not in signals)
    for name in signals + list(SUPPLIES):
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {resolved[name]} ;")
        lines.append(f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;")
        lines.extend("    " + line for line in (antennas or {}).get(name, []))
        if name in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        lines.extend("        " + line for line in geometry_lines(geometry[name]))
        lines.append("    END")
        lines.append(f"  END {name}")
    if any(not region.is_empty() for region in obstructions.values()):
        lines.append("  OBS")
        for layer_name, region in obstructions.items():
            if region.is_empty():
                continue
            lines.append(f"    LAYER {layer_name} ;")
            lines.extend("      " + line for line in geometry_lines(region))
        lines.append("  END")
    lines.append(f"END {cell_name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write(gds_path, cell_name, directions, out_path, directions_source="--directions", antennas=None):
    out_path = Path(out_path)
    text = abstract(gds_path, cell_name, directions, directions_source, antennas)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out_path.parent, prefix=f".{out_path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, out_path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
