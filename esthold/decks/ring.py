import math

import klayout.db as db

from esthold.decks.findings import DeckError, Finding, Result, microns

GAP = 0.60
REACH = 1.60
NO_COPIES = "the cell declares no storage copies"
# Device type to the tap type of its own well, as Nets.taps() keys them.
OWN_TAPS = {"n": ("p", "substrate tap"), "p": ("n", "well tap")}
TYPES = {"n": "nmos", "p": "pmos"}
# Sizing runs on coordinates doubled, so that half of any gap in dbu is a whole number.
DOUBLE = db.ICplxTrans(2.0)
FRAME_MARGIN = 10
# The farthest point search works on coordinates times SCALE, so that boxes split far below a dbu.
SCALE = 256


def check(context, rule):
    copies = context.stick["copies"]
    if not copies:
        return Result(rule, [], NO_COPIES)
    nets = context.nets()
    devices = {copy: {name: nets.device(name) for name in names} for copy, names in copies.items()}
    taps = nets.taps()
    if rule == "EH.GR":
        regions = {copy: {name: region for name, (_, region) in members.items()}
                   for copy, members in devices.items()}
        found = ring_findings(regions, taps["n"] + taps["p"], units(GAP, context.dbu), context.dbu)
    else:
        # The device region holds its gate as well, and the gate lies under GatPoly.
        gates = context.region("GatPoly")
        diffusions = {copy: {name: (kind, region - gates) for name, (kind, region) in members.items()}
                      for copy, members in devices.items()}
        found = reach_findings(diffusions, taps, context.region("NWell"), units(REACH, context.dbu),
                               context.dbu, context.gds_path)
    return Result(rule, [Finding(rule, context.cell, subject, measured, tuple(markers))
                         for subject, measured, markers in found])


def units(value, dbu):
    count = round(value / dbu)
    if abs(count * dbu - value) > 1e-9:
        raise DeckError(f"{value} um is no whole number of database units of {dbu} um")
    return count


# GUARD RING
def ring_findings(copies, taps, gap, dbu):
    """Findings of EH.GR as (subject, measured, markers), from regions in dbu and the gap in dbu."""
    taps = taps.transformed(DOUBLE)
    taps.merge()
    copies = {copy: {name: region.transformed(DOUBLE) for name, region in members.items()}
              for copy, members in copies.items()}
    wholes = {copy: union(members.values()) for copy, members in copies.items()}
    frame = taps.bbox()
    for whole in wholes.values():
        frame += whole.bbox()
    frame = frame.enlarged(FRAME_MARGIN, FRAME_MARGIN)
    to_microns = db.CplxTrans(dbu / 2)
    closed = closing(taps, gap)
    holes = bounded_components(closed, frame)
    findings = []
    for copy, whole in wholes.items():
        hole = enclosing(whole, holes)
        if hole is None:
            found = least_gap(taps, whole, frame, gap)
            if found is None:
                findings.append(stray(copy, copies[copy], whole, holes, to_microns))
                continue
            wider, hole, bridges = found
            added = (bridges - closed).interacting(hole)
            markers = [polygon.transformed(to_microns) for polygon in added.each()]
            findings.append((f"copy {copy}", f"ring open, gap {microns(wider * dbu)} um > {microns(gap * dbu)} um",
                             markers + [whole.bbox().transformed(to_microns)]))
        for other, members in copies.items():
            inside = {name: region & hole for name, region in members.items() if other != copy}
            inside = {name: region for name, region in inside.items() if not region.is_empty()}
            if inside:
                measured = f"{' '.join(inside)} of {other} inside the ring of {copy}"
                findings.append((f"copy {copy} copy {other}", measured, [
                    polygon.transformed(to_microns) for region in inside.values() for polygon in region.each()]))
    return findings


def union(regions):
    whole = db.Region()
    for region in regions:
        whole += region
    whole.merge()
    return whole


def closing(region, half):
    return region.sized(half).sized(-half)


def bounded_components(closed, frame):
    # Pieces that touch only at a corner merge into one polygon, so a corner contact never closes a ring.
    rest = db.Region(frame) - closed
    return [db.Region(polygon) for polygon in rest.each() if polygon.bbox() != frame]


def enclosing(whole, holes):
    for hole in holes:
        if (whole - hole).is_empty():
            return hole
    return None


def least_gap(taps, whole, frame, gap):
    """The least gap above the allowed one whose closing holds the copy in one hole, as (gap, hole, closed)."""
    limit = max(frame.width(), frame.height())
    # Doubled coordinates make every facing distance even, and half of it the gap in dbu.
    gaps = sorted({pair.distance() // 2 for pair in taps.space_check(limit, False, db.Region.Projection).each()})
    for wider in (value for value in gaps if value > gap):
        closed = closing(taps, wider)
        hole = enclosing(whole, bounded_components(closed, frame))
        if hole is not None:
            return wider, hole, closed
    return None


def stray(copy, members, whole, holes, to_microns):
    touched = [hole for hole in holes if not (whole & hole).is_empty()]
    if not touched:
        return f"copy {copy}", "no closed ring of taps around it", [whole.bbox().transformed(to_microns)]
    outside = whole - union(touched)
    if not outside.is_empty():
        names = [name for name, region in members.items() if not (region & outside).is_empty()]
        return (f"copy {copy} {' '.join(names)}", "outside the ring of the copy",
                [polygon.transformed(to_microns) for polygon in outside.each()])
    parts = sorted(" ".join(name for name, region in members.items() if not (region & hole).is_empty())
                   for hole in touched)
    return (f"copy {copy} {' / '.join(parts)}", f"split across {len(touched)} rings",
            [polygon.transformed(to_microns) for hole in touched for polygon in (whole & hole).each()])


# TAP REACH
def reach_findings(copies, taps, nwell, reach, dbu, source, scale=SCALE):
    """Findings of EH.TAP as (subject, measured, markers), from regions in dbu and the reach in dbu."""
    findings = []
    for copy, members in copies.items():
        for kind in ("n", "p"):
            pieces = {name: region for name, (own, region) in members.items() if own == kind}
            if not pieces:
                continue
            tap_kind, tap_name = OWN_TAPS[kind]
            own_taps = taps[tap_kind]
            diffusion = union(pieces.values())
            if kind == "p":
                own_taps = own_taps & nwell.interacting(diffusion)
            subject = f"copy {copy} {TYPES[kind]}"
            if own_taps.is_empty():
                findings.append((subject, f"no {tap_name} of its own well",
                                 [diffusion.bbox().to_dtype(dbu)]))
                continue
            boxes = [(name, box) for name, region in pieces.items() for box in rectangles(region, source)]
            outcome = farthest(boxes, rectangles(own_taps, source), reach, scale)
            if outcome is None:
                continue
            distance, device, point, nearest, decided = outcome
            where = f"{device} ({microns(point.x * dbu)}, {microns(point.y * dbu)})"
            marker = db.DEdge(point * dbu, nearest * dbu)
            if decided:
                measured = f"{microns(distance * dbu)} um > {microns(reach * dbu)} um"
            else:
                measured = f"undecided, {microns(distance * dbu)} um against {microns(reach * dbu)} um"
            findings.append((f"{subject} {where}", measured, [marker]))
    return findings


def rectangles(region, source):
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            raise DeckError(f"{source}: a diffusion or tap at {polygon.bbox()} is not rectilinear")
        for piece in polygon.decompose_trapezoids():
            boxes.append(piece.bbox())
    return boxes


def farthest(boxes, taps, reach, scale=SCALE):
    """The farthest point beyond the reach as (distance, device, point, nearest tap point, decided) in dbu, or None."""
    taps = [scaled(box, scale) for box in taps]
    limit = (reach * scale) ** 2
    tolerance = scale / 16
    best = None
    stack = []
    for device, box in boxes:
        box = scaled(box, scale)
        stack.append((device, box))
        for corner in corners(box):
            best = better(best, device, corner, taps)
    undecided = None
    while stack:
        device, box = stack.pop()
        bound = upper_bound(box, taps)
        if bound <= best[0] or bound <= limit:
            continue
        if best[0] > limit and math.sqrt(bound) - math.sqrt(best[0]) <= tolerance:
            continue
        pieces = split(box, taps)
        if pieces is None:
            undecided = undecided or (device, box)
            continue
        for piece in pieces:
            stack.append((device, piece))
            for corner in corners(piece):
                best = better(best, device, corner, taps)
    if best[0] <= limit and undecided is None:
        return None
    square, device, point = best
    decided = best[0] > limit
    if not decided:
        device, box = undecided
        point = (box[0], box[1])
        square = nearest_square(point, taps)[0]
    nearest = nearest_square(point, taps)[1]
    return (math.sqrt(square) / scale, device, db.DPoint(point[0] / scale, point[1] / scale),
            db.DPoint(nearest[0] / scale, nearest[1] / scale), decided)


def scaled(box, scale):
    return (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)


def corners(box):
    left, bottom, right, top = box
    return ((left, bottom), (left, top), (right, bottom), (right, top))


def square_distance(point, box):
    x, y = point
    left, bottom, right, top = box
    dx = max(left - x, 0, x - right)
    dy = max(bottom - y, 0, y - top)
    return dx * dx + dy * dy


def nearest_square(point, taps):
    x, y = point
    square, box = min((square_distance(point, box), box) for box in taps)
    left, bottom, right, top = box
    return square, (min(max(x, left), right), min(max(y, bottom), top))


def better(best, device, point, taps):
    square = nearest_square(point, taps)[0]
    if best is None or square > best[0]:
        return square, device, point
    return best


def upper_bound(box, taps):
    # The distance to a box is convex, so over a box it peaks at a corner.
    return min(max(square_distance(corner, tap) for corner in corners(box)) for tap in taps)


def split(box, taps):
    # Of the two halvings keep the one with the lower bound, so that a line of equal distance along
    # one axis is cut across and not along.
    left, bottom, right, top = box
    halvings = []
    if right - left >= 2:
        middle = (left + right) // 2
        halvings.append(((left, bottom, middle, top), (middle, bottom, right, top)))
    if top - bottom >= 2:
        middle = (bottom + top) // 2
        halvings.append(((left, bottom, right, middle), (left, middle, right, top)))
    if not halvings:
        return None
    return min(halvings, key=lambda pieces: max(upper_bound(piece, taps) for piece in pieces))
