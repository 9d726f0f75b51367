import math

from layout.placement import (EDGE_CLEARANCE, RAILS, ROWS, SITE, PlanError, SpatialIndex, centred, components,
                              nm, too_close, touching, um, union_area)
from layout.router import GeometryError


# SHAPES
def build_shapes(placement, grid, router, fixed, gate_terminals):
    size = placement.size
    name = placement.name
    metal1, metal2, via1, poly = {}, {}, {}, []
    for owner, layer, rect, _ in fixed:
        if layer == "Metal1":
            metal1.setdefault(owner, []).append(rect)
    contacts_of = {}
    for net, route in router.routes.items():
        for resource in route["used"]:
            kind = grid.kind[resource]
            for layer, rect in grid.shapes[resource]:
                if kind == "pad":
                    if layer == "Metal1":
                        metal1.setdefault(net, []).append(rect)
                elif kind == "gate":
                    if layer == "GatPoly":
                        poly.append(rect)
                    else:
                        metal1.setdefault(net, []).append(rect)
                elif layer == "Metal1":
                    metal1.setdefault(net, []).append(rect)
                elif layer == "Metal2":
                    metal2.setdefault(net, []).append(rect)
                elif layer == "Via1":
                    via1.setdefault(net, []).append(rect)
            if kind == "gate":
                contacts_of.setdefault(router.gate_owner[resource], []).append(grid.position[resource])
    gate_contacts = []
    for key in gate_terminals:
        if key not in contacts_of:
            raise PlanError(f"{name}: the gate in column {key[0]} got no poly contact")
        pads, contacts = stack_pads(name, key, contacts_of[key], size)
        poly.extend(pads)
        gate_contacts.extend(contacts)

    for net in list(metal1):
        metal1[net] = fill_notches(name, net, metal1, size.metal1_space, "Metal1")
    for net in list(metal2):
        metal2[net] = fill_notches(name, net, metal2, size.metal2_space, "Metal2")
    for net in list(metal1):
        metal1[net] = grow_to_area(name, net, metal1, size.metal1_area, size.metal1_width,
                                   size.metal1_space, "Metal1", placement.width)
    for net in list(metal2):
        metal2[net] = grow_to_area(name, net, metal2, size.metal2_area, size.metal2_width,
                                   size.metal2_space, "Metal2", placement.width)
    for net, rects in via1.items():
        for i, a in enumerate(rects):
            for b in rects[i + 1:]:
                if a != b and too_close(a, b, size.via1_space):
                    raise GeometryError(f"{name}: two Via1 of net {net} sit closer than {um(size.via1_space)} um "
                                        f"near {um(a[0])} {um(a[1])}", net, "Metal1", [a, b])
    spacing_check(name, metal1, size.metal1_space, "Metal1")
    wide = wide_runs(metal1, size)
    if wide:
        net, strip = wide[0]
        raise GeometryError(f"{name}: Metal1 of net {net} merges into a strip wider than "
                            f"{um(size.wide_metal1_width)} um over {um(strip[2] - strip[0])} um near "
                            f"{um(strip[0])} {um(strip[1])}, which M1_e keeps {um(size.wide_metal1_space)} um "
                            f"from other nets", net, "Metal1", [strip])
    spacing_check(name, metal2, size.metal2_space, "Metal2")
    spacing_check(name, via1, size.via1_space, "Via1")

    return metal1, metal2, via1, poly, gate_contacts


def stack_pads(name, key, positions, size):
    """Contacts of one gate, with stacked pads on one stripe drawn as one pad. Stacked contacts keep Cnt_b."""
    contacts = [centred(x, y, size.contact, size.contact) for x, y in sorted(positions)]
    pads = []
    for (x, low), (other, high) in zip(sorted(positions), sorted(positions)[1:]):
        if x != other:
            continue
        if high - low < size.contact + size.contact_space:
            raise PlanError(f"{name}: the stacked poly contacts of the gate in column {key[0]} at {um(low)} and "
                            f"{um(high)} um sit closer than Cnt_b ({um(size.contact_space)} um)")
        if high - low < size.pad + size.poly_space:
            pads.append((x - size.pad // 2, low, x + size.pad - size.pad // 2, high))
    return pads, contacts


# FIX-UPS
def fill_notches(name, net, shapes, space, layer):
    """Join pieces of one net that sit closer than the spacing, since the deck counts that as a notch."""
    mine = list(shapes[net])
    others = [r for other, rects in shapes.items() if other != net for r in rects]
    changed = True
    rounds = 0
    while changed and rounds < 20:
        changed = False
        rounds += 1
        for i in range(len(mine)):
            for j in range(i + 1, len(mine)):
                a, b = mine[i], mine[j]
                if touching(a, b) or not too_close(a, b, space):
                    continue
                options = bridges(a, b)
                if not options or any(all(covered(piece, mine) for piece in option) for option in options):
                    continue
                for bridge in options:
                    if not any(too_close(piece, o, space) for piece in bridge for o in others):
                        break
                else:
                    raise GeometryError(f"{name}: {layer} of net {net} leaves a notch near "
                                        f"{um(a[2])} {um(a[3])} that cannot be filled", net, layer,
                                        [piece for option in options for piece in option])
                mine.extend(bridge)
                changed = True
                break
            if changed:
                break
    return mine


def bridges(a, b):
    """Ways to join two nearby pieces: straight across the gap, or an L round a corner."""
    options = []
    for option in joins(a, b):
        pieces = [r for r in option if r[0] < r[2] and r[1] < r[3]]
        if pieces:
            options.append(pieces)
    return options


def joins(a, b):
    low_x, high_x = max(a[0], b[0]), min(a[2], b[2])
    low_y, high_y = max(a[1], b[1]), min(a[3], b[3])
    if low_x < high_x:
        return [[(low_x, min(a[3], b[3]), high_x, max(a[1], b[1]))]]
    if low_y < high_y:
        return [[(min(a[2], b[2]), low_y, max(a[0], b[0]), high_y)]]
    if a[0] > b[0]:
        a, b = b, a
    # a is left of b
    result = []
    for first, second in ((a, b), (b, a)):
        # run along first's rows to second's columns, then along second's columns
        if first is a:
            horizontal = (a[2], a[1], b[2], a[3])
        else:
            horizontal = (a[0], b[1], b[0], b[3])
        column = second if first is a else a
        if horizontal[1] < column[1]:
            vertical = (column[0], horizontal[3], column[2], column[1])
        else:
            vertical = (column[0], column[3], column[2], horizontal[1])
        if first is a:
            vertical = (b[0], vertical[1], b[2], vertical[3])
        result.append([horizontal, vertical])
    return result


def covered(box, rects):
    if box[0] >= box[2] or box[1] >= box[3]:
        return True
    pieces = [(max(box[0], r[0]), max(box[1], r[1]), min(box[2], r[2]), min(box[3], r[3])) for r in rects]
    pieces = [r for r in pieces if r[0] < r[2] and r[1] < r[3]]
    return union_area(pieces) == (box[2] - box[0]) * (box[3] - box[1])


def grow_to_area(name, net, shapes, area, width, space, layer, cell_width):
    mine = list(shapes[net])
    if net in RAILS.values():
        return mine
    others = [r for other, rects in shapes.items() if other != net for r in rects]
    result = []
    for piece in components(mine):
        result.extend(piece)
        missing = area - union_area(piece)
        if missing <= 0:
            continue
        box = (min(r[0] for r in piece), min(r[1] for r in piece), max(r[2] for r in piece),
               max(r[3] for r in piece))
        for direction in ("up", "down", "right", "left"):
            if direction in ("up", "down"):
                length = grid_up(-(-missing // (box[2] - box[0])), 5)
                stub = ((box[0], box[3], box[2], box[3] + length) if direction == "up"
                        else (box[0], box[1] - length, box[2], box[1]))
            else:
                length = grid_up(-(-missing // (box[3] - box[1])), 5)
                stub = ((box[2], box[1], box[2] + length, box[3]) if direction == "right"
                        else (box[0] - length, box[1], box[0], box[3]))
            inside = EDGE_CLEARANCE <= stub[0] and stub[2] <= cell_width - EDGE_CLEARANCE and ROWS[0] - 80 <= stub[1] and \
                stub[3] <= ROWS[-1] + 130
            if inside and not any(too_close(stub, o, space) for o in others):
                result.append(stub)
                break
        else:
            raise GeometryError(f"{name}: {layer} of net {net} near {um(box[0])} {um(box[1])} is below the "
                                f"minimum area and has no room to grow", net, layer,
                                [(box[0] - width, box[1] - width, box[2] + width, box[3] + width)])
    return result


def grid_up(value, grid):
    return -(-value // grid) * grid


def spacing_check(name, shapes, space, layer):
    index = SpatialIndex()
    for net, rects in shapes.items():
        for rect in rects:
            index.add(rect, net)
    for net, rects in shapes.items():
        for rect in rects:
            for other in index.near(rect, space):
                if other != net:
                    raise PlanError(f"{name}: {layer} of nets {net} and {other} sit closer than "
                                    f"{um(space)} um near {um(rect[0])} {um(rect[1])}")


def wide_runs(metal1, size):
    """Strips of one net's Metal1 wider than M1_e_w and longer than M1_e_cr, with another net within M1_e
    of them. Pieces closer than the Metal1 spacing count as merged, as fill_notches joins them."""
    def turn(rect):
        return (rect[1], rect[0], rect[3], rect[2])

    found = wide_rows(metal1, size)
    turned = {net: [turn(rect) for rect in rects] for net, rects in metal1.items()}
    found += [(net, turn(strip)) for net, strip in wide_rows(turned, size)]
    return found


def wide_rows(metal1, size):
    found = []
    others = SpatialIndex()
    for net, rects in metal1.items():
        for rect in rects:
            others.add(rect, net)
    for net, pieces in metal1.items():
        # Runs first: pieces of one band that touch along x.
        bands = {}
        for rect in pieces:
            bands.setdefault((rect[1], rect[3]), []).append((rect[0], rect[2]))
        rects = [(left, low, right, high) for (low, high), intervals in bands.items()
                 for left, right in joined(intervals)]
        spans = []
        for i, a in enumerate(rects):
            for b in rects[i:]:
                low, high = min(a[1], b[1]), max(a[3], b[3])
                gap = max(a[1], b[1]) - min(a[3], b[3])
                left, right = max(a[0], b[0]), min(a[2], b[2])
                if gap < size.metal1_space and min(right - left, high - low) > size.wide_metal1_width:
                    spans.append((low, high, left, right))
        spans.sort()
        merged = []
        for low, high, left, right in spans:
            last = merged[-1] if merged else None
            if last and (low, high) == (last[1], last[3]) and left <= last[2]:
                merged[-1] = (last[0], low, max(last[2], right), high)
            else:
                merged.append((left, low, right, high))
        for strip in merged:
            if strip[2] - strip[0] <= size.wide_metal1_run:
                continue
            beside = {}
            for rect, other in others.near_items(strip, size.wide_metal1_space):
                if other == net or not too_close(rect, strip, size.wide_metal1_space):
                    continue
                side = "above" if rect[1] >= strip[3] else "below" if rect[3] <= strip[1] else None
                left, right = max(rect[0], strip[0]), min(rect[2], strip[2])
                if side and right > left:
                    beside.setdefault((other, side), []).append((left, right))
            if any(right - left > size.wide_metal1_run for runs in beside.values() for left, right in joined(runs)):
                found.append((net, strip))
    return found


def joined(intervals):
    """Intervals that touch or overlap, joined, from left to right."""
    result = []
    for left, right in sorted(intervals):
        if result and left <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], right))
        else:
            result.append((left, right))
    return result


def metal2_blockage(metal2, width, tracks, size):
    """Worst count of the flow's Metal2 tracks that our Metal2 blocks, over the placement offsets."""
    m2_pitch = nm(tracks[1])
    step = math.gcd(SITE, m2_pitch)
    reach = size.metal2_width // 2 + size.metal2_space
    worst = 0
    total = 0
    shapes = [r for rects in metal2.values() for r in rects]
    for shift in range(0, m2_pitch, step):
        tracks_here = range(shift, width, m2_pitch)
        blocked = sum(1 for x in tracks_here if any(x + reach > r[0] and x - reach < r[2] for r in shapes))
        worst = max(worst, blocked)
        total = max(total, len(tracks_here))
    return worst, total
