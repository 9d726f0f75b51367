import math
from fractions import Fraction

import klayout.db as db

from esthold.decks.findings import Finding, Result, microns

# The specification's least distance between drain diffusions of one group.
LIMIT = 2.00


class Measure:
    """The least distance between the drains of two nets, exact as a squared distance in dbu."""

    def __init__(self, squared, edges):
        self.squared = squared
        self.edges = edges

    def microns(self, dbu):
        return math.sqrt(self.squared) * dbu


def check(context, rule):
    groups = (context.stick or {}).get("groups") or {}
    if not groups:
        return Result(rule, [], "the cell declares no groups")
    nets = context.nets()
    limit = round(LIMIT / context.dbu)
    findings = []
    for name, group in groups.items():
        missing = [net for member in group["members"] for net in member if nets.layout_net(net, shared=True) is None]
        for net in dict.fromkeys(missing):
            findings.append(Finding(rule, context.cell, net, "no layout net, so no distance"))
        if missing:
            continue
        pairs = measure_group(nets, group)
        if not pairs:
            findings.append(Finding(rule, context.cell, name,
                                    f"no drain pair of {', '.join(group['drains'])} to measure"))
        for (first, first_kind, second, second_kind), measure in pairs.items():
            if measure.squared < limit * limit:
                findings.append(Finding(rule, context.cell, f"{first}({first_kind}) {second}({second_kind})",
                                        f"{shown(measure, context.dbu)} um < {LIMIT:.2f} um",
                                        markers(measure, context.dbu)))
    return Result(rule, findings)


def least(context):
    """The least distance per group, as (microns, subject), for the comparison with the planner."""
    nets = context.nets()
    result = {}
    for name, group in ((context.stick or {}).get("groups") or {}).items():
        pairs = measure_group(nets, group)
        if pairs:
            (first, first_kind, second, second_kind), measure = min(pairs.items(), key=lambda item: item[1].squared)
            result[name] = (measure.microns(context.dbu), f"{first}({first_kind}) {second}({second_kind})")
    return result


def measure_group(nets, group):
    pairs = {}
    members = group["members"]
    for i, first_member in enumerate(members):
        for second_member in members[i + 1:]:
            for combination in group["drains"]:
                first_kind, second_kind = combination[0], combination[1]
                for first in first_member:
                    for second in second_member:
                        first_region = nets.drains(first)[first_kind]
                        second_region = nets.drains(second)[second_kind]
                        if first_region.is_empty() or second_region.is_empty():
                            continue
                        pairs[(first, first_kind, second, second_kind)] = distance(first_region, second_region)
    return pairs


def shown(measure, dbu):
    # Round down to the database unit, so that a distance below the limit never prints as the limit.
    return microns(math.floor(math.sqrt(measure.squared) + 1e-9) * dbu)


def markers(measure, dbu):
    first, second = measure.edges
    return (db.DEdgePair(first.to_dtype(dbu), second.to_dtype(dbu)),)


# DISTANCE
def distance(first, second):
    best = None
    for a in first.each_merged():
        for b in second.each_merged():
            found = polygon_distance(a, b)
            if best is None or found.squared < best.squared:
                best = found
    return best


def polygon_distance(a, b):
    if a.touches(b):
        overlap = (db.Region(a) & db.Region(b)).bbox()
        if overlap.empty():
            overlap = a.bbox() & b.bbox()
        edge = db.Edge(overlap.p1, overlap.p2)
        return Measure(Fraction(0), (edge, edge))
    best = None
    for first in a.each_edge():
        for second in b.each_edge():
            squared = segment_distance(first, second)
            if best is None or squared < best.squared:
                best = Measure(squared, (first, second))
    return best


def segment_distance(first, second):
    if first.intersects(second):
        return Fraction(0)
    return min(point_distance(first.p1, second), point_distance(first.p2, second),
               point_distance(second.p1, first), point_distance(second.p2, first))


def point_distance(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    length = dx * dx + dy * dy
    along = px * dx + py * dy
    if length == 0 or along <= 0:
        return Fraction(px * px + py * py)
    if along >= length:
        qx, qy = point.x - edge.p2.x, point.y - edge.p2.y
        return Fraction(qx * qx + qy * qy)
    cross = px * dy - py * dx
    return Fraction(cross * cross, length)
