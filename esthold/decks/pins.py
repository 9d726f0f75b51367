from typing import NamedTuple

import klayout.db as db

from esthold import access
from esthold import rules as kit_rules
from esthold import tracks as kit_tracks
from esthold.decks.findings import DeckError, Finding, Result, microns
from esthold.decks.inputs import SUPPLIES
from esthold.layers import LAYERS

LEAST = 1


class Pin(NamedTuple):
    name: str
    shape: db.Region
    missing: str = ""
    points: dict = None
    markers: tuple = ()


# LAYOUT
def cell_box(context):
    index = context.layout.find_layer(*LAYERS["prBoundary.boundary"])
    region = db.Region() if index is None else db.Region(context.top.shapes(index))
    region.merge()
    source = f"{context.gds_path}: cell {context.cell}"
    if region.is_empty():
        raise DeckError(f"{source} has no prBoundary (189/4)")
    if region.count() != 1 or not region.is_box():
        raise DeckError(f"{source}: the prBoundary is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise DeckError(f"{source}: the prBoundary starts at ({microns(box.left * context.dbu)}, "
                        f"{microns(box.bottom * context.dbu)}), not at the origin")
    return box


def labels(context):
    index = context.layout.find_layer(*LAYERS["Metal1.text"])
    found = {}
    if index is None:
        return found
    for item in context.top.begin_shapes_rec(index).each():
        shape = item.shape()
        if shape.is_text():
            point = item.trans() * (db.Point() + shape.text.trans.disp)
            found.setdefault(shape.text.string.upper(), []).append(point)
    return found


def rectangles(context, region, what):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if not piece.is_box():
                raise DeckError(f"{context.gds_path}: cell {context.cell}: {what} at "
                                f"{box.to_dtype(context.dbu)} is not made of rectangles")
            boxes.append(tuple(round(value * context.dbu, 6)
                               for value in (box.left, box.bottom, box.right, box.top)))
    return boxes


# CONNECTIVITY
# Metal1 and Metal2 pieces joined by Via1 share one net number.
def nets(metal1, via1, metal2):
    pieces = [db.Region(polygon) for polygon in metal1.each()] + [db.Region(polygon) for polygon in metal2.each()]
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for via in via1.each():
        via_region = db.Region(via)
        joined = [index for index, piece in enumerate(pieces) if not piece.overlapping(via_region).is_empty()]
        for index in joined[1:]:
            parent[root(index)] = root(joined[0])
    count = metal1.count()
    return ([(root(index), pieces[index]) for index in range(count)],
            [(root(index), pieces[index]) for index in range(count, len(pieces))])


# ACCESS POINTS
def pins(context):
    box = cell_box(context)
    try:
        tracks = kit_tracks.metal_tracks(context.tracks)
        rules = {name: context.rules[name] for name in access.RULES}
    except (kit_tracks.TrackError, kit_rules.RuleError) as error:
        raise DeckError(str(error)) from None
    width, height = box.width() * context.dbu, box.height() * context.dbu
    try:
        access.frame(width, height, tracks, access.SITE)
    except access.AccessError as error:
        raise DeckError(f"{context.gds_path}: cell {context.cell}: {error}") from None
    metal1 = context.region("Metal1")
    pin_layer = context.region("Metal1.pin")
    metal1_nets, metal2_nets = nets(metal1, context.region("Via1"), context.region("Metal2"))
    found = labels(context)
    result = []
    for port in context.circuit.each_pin():
        name = port.name()
        if name.upper() in SUPPLIES:
            continue
        spots = found.get(name.upper(), [])
        if not spots:
            result.append(Pin(name, db.Region(), "no Metal1.text label"))
            continue
        marked = db.Region([polygon for polygon in pin_layer.each() if any(polygon.inside(spot) for spot in spots)])
        if marked.is_empty():
            places = [spot.to_dtype(context.dbu) for spot in spots]
            at = " ".join(f"({microns(place.x)}, {microns(place.y)})" for place in places)
            result.append(Pin(name, db.Region(), f"no Metal1.pin under the label at {at}",
                              markers=tuple(db.DBox(place, place).enlarged(0.05, 0.05) for place in places)))
            continue
        shape = marked & metal1
        if shape.is_empty():
            result.append(Pin(name, marked, "no Metal1 under the Metal1.pin", markers=markers(context, marked)))
            continue
        own = {net for net, piece in metal1_nets if not piece.overlapping(shape).is_empty()}
        others = db.Region()
        for net, piece in metal2_nets:
            if net not in own:
                others += piece
        # The enclosure lies inside the pin's own Metal1, so it keeps the cell's Metal1 spacing and only
        # the Metal2 landing is judged against other nets.
        try:
            points = access.access_points(rectangles(context, shape, f"pin {name}"),
                                          rectangles(context, others, "Metal2"),
                                          width, height, tracks, rules)
        except access.AccessError as error:
            raise DeckError(f"{context.gds_path}: cell {context.cell}: pin {name}: {error}") from None
        result.append(Pin(name, shape, points=points, markers=markers(context, shape)))
    return result


def markers(context, region):
    return tuple(polygon.to_dtype(context.dbu) for polygon in region.each())


def least_access(context):
    return {pin.name: access.least({placement: len(found) for placement, found in pin.points.items()})
            for pin in pins(context) if pin.points is not None}


# FINDINGS
def check(context, rule):
    findings = []
    for pin in pins(context):
        subject = f"pin {pin.name}"
        if pin.points is None:
            findings.append(Finding(rule, context.cell, subject, f"{pin.missing}, so no pin shape", pin.markers))
            continue
        counts = {placement: len(found) for placement, found in pin.points.items()}
        count, first = access.least(counts)
        if count < LEAST:
            missed = sum(1 for value in counts.values() if value < LEAST)
            findings.append(Finding(rule, context.cell, subject,
                                    f"{count} access points at {missed} of {len(counts)} classes, first "
                                    f"{first.orientation} x {first.x_class} y {first.y_class}, < {LEAST}",
                                    pin.markers))
    return Result(rule, findings)
