import argparse
import heapq
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from esthold import access as pin_access  # noqa: E402
from esthold import rules as kit_rules  # noqa: E402
from esthold import tracks as kit_tracks  # noqa: E402
from esthold.files import write_atomic  # noqa: E402

# Lengths are integer nanometres inside the planner and microns in its JSON.

# ROW
SITE = 480
HEIGHT = 3780
# Actives sit against their rail side, so that every diffusion contact lies on one of two rows
# and the band between them is left to the gate contacts and the wiring.
NMOS_BOTTOM = 550
PMOS_TOP = 3230
NMOS_MAX_WIDTH = 740
PMOS_MAX_WIDTH = 1120
MIN_WIDTH = 300
NWELL_EDGE = 1750
RAIL_HALF = 220
ROW_PITCH = 170
ROWS = tuple(530 + ROW_PITCH * k for k in range(17))
EDGE_MARGIN = 120
# Metal1 of ours keeps this far from the cell edge, so that two cells side by side keep M1_b.
EDGE_CLEARANCE = 100

RAILS = {"nmos": "VSS", "pmos": "VDD"}
SIDES = ("n", "p")
SIDE_TYPE = {"n": "nmos", "p": "pmos"}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
DRAINS = ("nn", "pp", "np", "pn")
FIELDS = ("cell", "generator", "technology", "ports", "directions", "devices",
          "columns", "groups", "copies", "tracks")

# ROUTING
ROUNDS = 60
GEOMETRY_RETRIES = 8
PRESENT_START = 0.2
PRESENT_GROWTH = 1.4
HISTORY_STEP = 1.0
VIA_COST = 1.5
METAL2_FACTOR = 3.0
SEARCH_MARGIN = 2000
ROOM_STEPS = 14
ROOM_STEP = 255


class PlanError(ValueError):
    pass


def um(value):
    return round(value / 1000, 4)


def nm(value):
    return int(round(value * 1000))


def microns(rects):
    return [[um(v) for v in r] for r in rects]


# CHECK INPUT
def check(stick):
    name = stick.get("cell", "?") if isinstance(stick, dict) else "?"
    if not isinstance(stick, dict):
        raise PlanError("the stick JSON is not an object")
    for field in FIELDS:
        if field not in stick:
            raise PlanError(f"{name}: stick field '{field}' is missing")
    if stick["technology"] != "sg13g2":
        raise PlanError(f"{name}: technology '{stick['technology']}' is not known, only sg13g2")
    devices = stick["devices"]
    placed = []
    for index, column in enumerate(stick["columns"]):
        if not isinstance(column, dict):
            raise PlanError(f"{name}: column {index} is not an object")
        if column.get("tap"):
            if set(column) != {"n", "p", "tap"} or column["n"] is not None or column["p"] is not None:
                raise PlanError(f"{name}: tap column {index} must hold no device")
            continue
        if set(column) != {"n", "p"}:
            raise PlanError(f"{name}: column {index} needs exactly the keys n and p")
        if column["n"] is None and column["p"] is None:
            raise PlanError(f"{name}: column {index} is empty")
        for side in SIDES:
            entry = column[side]
            if entry is None:
                continue
            for key in ("device", "left", "right"):
                if key not in entry:
                    raise PlanError(f"{name}: column {index} {side} has no '{key}'")
            device = devices.get(entry["device"])
            if device is None:
                raise PlanError(f"{name}: column {index} names unknown device '{entry['device']}'")
            for key in ("type", "model", "w", "l", "d", "s", "b"):
                if key not in device:
                    raise PlanError(f"{name}: device '{entry['device']}' has no '{key}'")
            if not device.get("g"):
                raise PlanError(f"{name}: column {index} {side} device '{entry['device']}' has no gate net")
            if device["type"] != SIDE_TYPE[side]:
                raise PlanError(f"{name}: device '{entry['device']}' is {device['type']}, "
                                f"not {SIDE_TYPE[side]}, in column {index} {side}")
            if device["model"] != MODELS[device["type"]]:
                raise PlanError(f"{name}: device '{entry['device']}' model '{device['model']}' "
                                f"is not {MODELS[device['type']]}")
            if {entry["left"], entry["right"]} != {device["d"], device["s"]} or (
                    entry["left"] == entry["right"] and device["d"] != device["s"]):
                raise PlanError(f"{name}: column {index} {side} sides {entry['left']}/{entry['right']} "
                                f"are not the drain and source of '{entry['device']}'")
            if device["b"] != RAILS[device["type"]]:
                raise PlanError(f"{name}: device '{entry['device']}' bulk is '{device['b']}', "
                                f"not {RAILS[device['type']]}")
            width = device["w"]
            limit = NMOS_MAX_WIDTH if side == "n" else PMOS_MAX_WIDTH
            if not isinstance(width, (int, float)) or not MIN_WIDTH <= nm(width) <= limit:
                raise PlanError(f"{name}: device '{entry['device']}' width {width} is outside "
                                f"{um(MIN_WIDTH)} to {um(limit)} um")
            if not isinstance(device["l"], (int, float)) or nm(device["l"]) < 130:
                raise PlanError(f"{name}: device '{entry['device']}' length {device['l']} is below 0.13 um")
            placed.append(entry["device"])
    for device in devices:
        if placed.count(device) != 1:
            raise PlanError(f"{name}: device '{device}' is placed {placed.count(device)} times")
    groups = stick["groups"]
    if not isinstance(groups, dict):
        raise PlanError(f"{name}: groups is not an object")
    for group, value in groups.items():
        if not isinstance(value, dict) or set(value) != {"members", "drains"}:
            raise PlanError(f"{name}: group {group} needs exactly members and drains")
        members = value["members"]
        if not isinstance(members, list) or len(members) < 2 or not all(
                isinstance(member, list) and member for member in members):
            raise PlanError(f"{name}: group {group} needs two or more members, each a list of nets")
        if not value["drains"] or any(drain not in DRAINS for drain in value["drains"]):
            raise PlanError(f"{name}: group {group} drains {value['drains']} are not among {', '.join(DRAINS)}")


# DESIGN RULES
class Dimensions:
    """Derived lengths in nanometres, each from the kit's rule values by name."""

    def __init__(self, rules):
        def rule(name):
            return nm(rules[name])

        self.grid = rule("grid")
        self.contact = rule("Cnt_a")
        self.activ_enclosure = rule("Cnt_c")
        self.poly_enclosure = rule("Cnt_d")
        self.poly_contact_to_activ = rule("Cnt_e")
        self.contact_to_gate = rule("Cnt_f")
        self.activ_space = rule("Act_b")
        self.poly_space = rule("Gat_b")
        self.endcap = rule("Gat_c")
        self.poly_to_activ = rule("Gat_d")
        self.metal1_width = rule("M1_a")
        self.metal1_space = rule("M1_b")
        self.metal1_endcap = rule("M1_c1")
        self.metal1_area = nm(nm(rules["M1_d"]))
        self.wide_metal1_space = rule("M1_e")
        self.wide_metal1_width = rule("M1_e_w")
        self.wide_metal1_run = rule("M1_e_cr")
        self.via1 = rule("V1_a")
        self.via1_space = rule("V1_b")
        self.via1_side = rule("V1_c")
        self.via1_endcap = rule("V1_c1")
        self.metal2_width = rule("Mn_a")
        self.metal2_space = rule("Mn_b")
        self.metal2_enclosure = rule("Mn_c")
        self.metal2_area = nm(nm(rules["Mn_d"]))
        self.substrate_tie_to_nwell = rule("NW_e")
        self.psd_enclosure_pwell = rule("pSD_c1")
        self.half_contact = self.contact // 2
        self.pad = self.contact + 2 * self.poly_enclosure
        self.contact_reach = self.half_contact + self.activ_enclosure
        self.break_pitch = 2 * self.contact_reach + self.activ_space
        self.metal2_node = max(self.metal2_width, self.via1 + 2 * self.metal2_enclosure)
        self.spacing = {"Metal1": self.metal1_space, "Metal2": self.metal2_space,
                        "Via1": self.via1_space, "GatPoly": self.poly_space}

    def gate_to_contact(self, length):
        return length // 2 + self.contact_to_gate + self.half_contact

    def series_pitch(self, left, right):
        return max(left // 2 + self.poly_space + right // 2,
                   self.pad // 2 + self.poly_space + max(left, right) // 2)


# GEOMETRY
def distance_squared(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return dx * dx + dy * dy


def too_close(a, b, space):
    return distance_squared(a, b) < space * space


def centred(x, y, width, height):
    return (x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def union_area(rects):
    xs = sorted({v for r in rects for v in (r[0], r[2])})
    area = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((r[1], r[3]) for r in rects if r[0] <= left and r[2] >= right)
        covered, top = 0, None
        for low, high in spans:
            if top is None or low > top:
                covered += high - low
                top = high
            elif high > top:
                covered += high - top
                top = high
        area += covered * (right - left)
    return area


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def components(rects):
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if touching(rects[i], rects[j]):
                parent[find(i)] = find(j)
    groups = {}
    for i in range(len(rects)):
        groups.setdefault(find(i), []).append(rects[i])
    return list(groups.values())


class SpatialIndex:
    def __init__(self, bucket=1000):
        self.bucket = bucket
        self.cells = {}

    def keys(self, rect, margin=0):
        b = self.bucket
        for i in range((rect[0] - margin) // b, (rect[2] + margin) // b + 1):
            for j in range((rect[1] - margin) // b, (rect[3] + margin) // b + 1):
                yield i, j

    def add(self, rect, item):
        for key in self.keys(rect):
            self.cells.setdefault(key, []).append((rect, item))

    def near_items(self, rect, margin):
        seen = set()
        for key in self.keys(rect, margin):
            for other, item in self.cells.get(key, ()):
                if id(other) not in seen:
                    seen.add(id(other))
                    yield other, item

    def near(self, rect, space):
        for other, item in self.near_items(rect, space):
            if too_close(rect, other, space):
                yield item


# PLACEMENT
class Placement:
    def __init__(self, stick, size):
        self.stick = stick
        self.size = size
        self.name = stick["cell"]
        self.devices = stick["devices"]
        self.columns = stick["columns"]
        self.ports = set(stick["ports"])
        self.gate_nets = {d["g"] for d in self.devices.values()}
        self.terminals = {}
        for column in self.columns:
            for side in SIDES:
                entry = column.get(side)
                if entry:
                    for key in ("left", "right"):
                        self.terminals[(side, entry[key])] = self.terminals.get((side, entry[key]), 0) + 1

    def device(self, index, side):
        entry = self.columns[index].get(side)
        return None if entry is None else self.devices[entry["device"]]

    def is_tap(self, index):
        return bool(self.columns[index].get("tap"))

    def length(self, index):
        return max(nm(self.device(index, side)["l"]) for side in SIDES if self.columns[index][side])

    def band(self, index, side):
        width = nm(self.device(index, side)["w"])
        return (NMOS_BOTTOM, NMOS_BOTTOM + width) if side == "n" else (PMOS_TOP - width, PMOS_TOP)

    def joint(self, index, side):
        left, right = self.columns[index].get(side), self.columns[index + 1].get(side)
        if left is None and right is None:
            return "none"
        if left is None or right is None:
            return "open"
        if left["right"] != right["left"]:
            return "break"
        net = left["right"]
        other = "p" if side == "n" else "n"
        inner = (net not in self.ports and net != RAILS[SIDE_TYPE[side]] and net not in self.gate_nets
                 and self.terminals[(side, net)] == 2 and (other, net) not in self.terminals)
        return "series" if inner else "shared"

    def contact_range(self, index):
        size = self.size
        reach = size.pad // 2 + size.poly_to_activ
        low = max([self.band(index, "n")[1] + reach] if self.columns[index]["n"] else [ROWS[0]])
        high = min([self.band(index, "p")[0] - reach] if self.columns[index]["p"] else [ROWS[-1]])
        return low, high

    # Series gates close to the poly spacing only where their pads can sit one above the other.
    def staggered(self, left, right):
        a, b = self.contact_range(left), self.contact_range(right)
        apart = self.size.pad + self.size.poly_space
        return b[1] - a[0] >= apart or a[1] - b[0] >= apart

    def place(self, spread):
        """Place the gates, with `spread` steps of routing room added at the joints nearest the middle."""
        size = self.size
        count = len(self.columns)
        roomy = sorted((index for index in range(1, count)
                        if self.is_tap(index) or self.is_tap(index - 1)
                        or any(self.joint(index - 1, side) in ("shared", "break") for side in SIDES)),
                       key=lambda index: (abs(2 * index - count), index))
        room = {}
        for step in range(spread if roomy else 0):
            joint = roomy[step % len(roomy)]
            room[joint] = room.get(joint, 0) + 2 * ROOM_STEP
        self.room = room
        xs = []
        x = 0
        for index in range(count):
            if index == 0:
                x = 0
            elif self.is_tap(index) or self.is_tap(index - 1):
                previous = 0 if self.is_tap(index - 1) else size.gate_to_contact(self.length(index - 1))
                here = 0 if self.is_tap(index) else size.gate_to_contact(self.length(index))
                x = xs[-1] + previous + size.break_pitch + here + room.get(index, 0)
            else:
                joints = [self.joint(index - 1, side) for side in SIDES]
                left = size.gate_to_contact(self.length(index - 1))
                right = size.gate_to_contact(self.length(index))
                if "break" in joints:
                    x = xs[-1] + left + size.break_pitch + right + room.get(index, 0)
                elif "shared" in joints or "open" in joints:
                    x = xs[-1] + left + right + room.get(index, 0)
                elif self.staggered(index - 1, index):
                    x = xs[-1] + size.series_pitch(self.length(index - 1), self.length(index))
                else:
                    x = xs[-1] + size.pad + size.poly_space
            xs.append(x)

        # diffusions and their contacts
        diffusions = []
        spans = {}
        for index in range(count):
            if self.is_tap(index):
                continue
            reach = size.gate_to_contact(self.length(index))
            for side in SIDES:
                entry = self.columns[index][side]
                if entry is None:
                    continue
                first = index == 0 or self.is_tap(index - 1) or self.joint(index - 1, side) in ("open", "break")
                last = index == count - 1 or self.is_tap(index + 1) or self.joint(index, side) in ("open", "break")
                if first:
                    place = xs[index] - reach
                    diffusions.append(dict(side=side, net=entry["left"], x=place, contact=True,
                                           columns=[index]))
                    spans[entry["device"]] = [place, None]
                if last:
                    place = xs[index] + reach
                    diffusions.append(dict(side=side, net=entry["right"], x=place, contact=True,
                                           columns=[index]))
                    spans[entry["device"]][1] = place
                    continue
                joint = self.joint(index, side)
                if joint == "series" or (joint == "shared" and index + 1 in room):
                    place = (xs[index] + xs[index + 1]) // 2
                    place -= place % size.grid
                else:
                    place = xs[index] + reach
                diffusions.append(dict(side=side, net=entry["right"], x=place, contact=joint == "shared",
                                       columns=[index, index + 1]))
                spans[entry["device"]][1] = place
                spans[self.columns[index + 1][side]["device"]] = [place, None]
        taps = []
        for index in range(count):
            if self.is_tap(index):
                taps.append(xs[index])

        # width in sites
        reach = size.contact_reach + EDGE_MARGIN
        points = [d["x"] for d in diffusions] + taps
        first, last = min(points), max(points)
        content = last - first + 2 * reach
        width = math.ceil(content / SITE) * SITE
        shift = (width - content) // 2
        shift -= shift % size.grid
        shift += reach - first
        self.width = width
        self.gates = [x + shift for x in xs]
        for d in diffusions:
            d["x"] += shift
        self.diffusions = diffusions
        self.taps = [x + shift for x in taps]
        self.spans = {name: (a + shift, b + shift) for name, (a, b) in spans.items()}
        return self


# FRONT END SHAPES
def front_end(placement):
    """Activ strips, diffusion regions, PCell spots, fixed poly and the tap columns."""
    size = placement.size
    columns = placement.columns
    activ = []
    pcells = {}
    fixed_poly = []
    for index, column in enumerate(columns):
        if placement.is_tap(index):
            continue
        gate = placement.gates[index]
        for side in SIDES:
            entry = column[side]
            if entry is None:
                continue
            record = placement.devices[entry["device"]]
            low, high = placement.band(index, side)
            length = nm(record["l"])
            pcells[entry["device"]] = (gate, low)
            left, right = placement.spans[entry["device"]]
            left, right = left - size.contact_reach, right + size.contact_reach
            for step in (-1, 1):
                other = index + step
                if not 0 <= other < len(columns) or placement.is_tap(other) or columns[other][side] is None:
                    continue
                neighbour = placement.devices[columns[other][side]["device"]]
                if nm(neighbour["w"]) >= nm(record["w"]):
                    continue
                edge = placement.gates[other] - step * (nm(neighbour["l"]) // 2 + size.poly_to_activ)
                if step == 1:
                    right = min(right, edge)
                else:
                    left = max(left, edge)
            activ.append((left, low, right, high))
            fixed_poly.append(((index, side), (gate - length // 2, low - size.endcap,
                                               gate + length - length // 2, high + size.endcap)))
    # source and drain regions outside the gates
    for d in placement.diffusions:
        pieces = []
        for rect in activ_of_side(activ, d["side"]):
            lefts = [placement.gates[i] for i in d["columns"]]
            left_gate = min(lefts) if len(d["columns"]) == 2 or d["x"] > lefts[0] else None
            right_gate = max(lefts) if len(d["columns"]) == 2 or d["x"] < lefts[0] else None
            low_x = d["x"] - 10 ** 7
            high_x = d["x"] + 10 ** 7
            if left_gate is not None:
                index = d["columns"][0]
                low_x = left_gate + placement.length(index) - placement.length(index) // 2
            if right_gate is not None:
                index = d["columns"][-1]
                high_x = right_gate - placement.length(index) // 2
            clipped = (max(rect[0], low_x), rect[1], min(rect[2], high_x), rect[3])
            if clipped[0] < clipped[2] and clipped[0] <= d["x"] <= clipped[2]:
                pieces.append(clipped)
        d["rects"] = disjoint(pieces)
    return dict(activ=activ, pcells=pcells, fixed_poly=fixed_poly)


def activ_of_side(activ, side):
    return [r for r in activ if (r[1] < NWELL_EDGE) == (side == "n")]


def disjoint(rects):
    result = []
    for rect in rects:
        pieces = [rect]
        for other in result:
            pieces = [p for piece in pieces for p in subtract(piece, other)]
        result.extend(pieces)
    return result


def subtract(a, b):
    if not (a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]):
        return [a]
    pieces = []
    if a[1] < b[1]:
        pieces.append((a[0], a[1], a[2], b[1]))
    if b[3] < a[3]:
        pieces.append((a[0], b[3], a[2], a[3]))
    low, high = max(a[1], b[1]), min(a[3], b[3])
    if a[0] < b[0]:
        pieces.append((a[0], low, b[0], high))
    if b[2] < a[2]:
        pieces.append((b[2], low, a[2], high))
    return pieces


def tap_shapes(placement, x):
    """A ptap from the VSS strip to below the NWell and an ntap from above it to the VDD strip."""
    size = placement.size
    half = size.contact_reach
    ptap_top_limit = NWELL_EDGE - size.substrate_tie_to_nwell
    ntap_bottom_limit = NWELL_EDGE + size.substrate_tie_to_nwell
    low_rows = [y for y in ROWS if y + size.half_contact + size.activ_enclosure <= ptap_top_limit]
    high_rows = [y for y in ROWS if y - size.half_contact - size.activ_enclosure >= ntap_bottom_limit]
    high_rows.append(high_rows[-1] + 2 * ROW_PITCH)
    low_rows = low_rows[::2]
    high_rows = high_rows[-1::-2][::-1]
    ptap_top = low_rows[-1] + size.contact_reach
    ntap_bottom = high_rows[0] - size.contact_reach
    return dict(
        activ=[(x - half, 0, x + half, ptap_top), (x - half, ntap_bottom, x + half, HEIGHT)],
        contacts=[centred(x, y, size.contact, size.contact) for y in low_rows + high_rows],
        vss=(x - size.metal1_width // 2, 0, x + size.metal1_width // 2,
             low_rows[-1] + size.half_contact + size.metal1_endcap),
        vdd=(x - size.metal1_width // 2, high_rows[0] - size.half_contact - size.metal1_endcap,
             x + size.metal1_width // 2, HEIGHT),
        psd_add=(x - half - size.psd_enclosure_pwell, 0, x + half + size.psd_enclosure_pwell, NWELL_EDGE + 10),
        psd_cut=(x - half - size.psd_enclosure_pwell, ntap_bottom - size.psd_enclosure_pwell,
                 x + half + size.psd_enclosure_pwell, HEIGHT),
    )


# ROUTING GRID
class Grid:
    """Routing resources with their shapes, and which resources conflict."""

    def __init__(self, placement):
        self.placement = placement
        self.size = size = placement.size
        self.shapes = []
        self.kind = []
        self.base = []
        self.owner_fixed = []
        self.adjacent = []
        self.position = []
        self.node = {}
        self.via = {}
        self.edge = {}
        width = placement.width

        # slots
        slots = set(placement.gates) | {d["x"] for d in placement.diffusions} | set(placement.taps)
        ordered = sorted(slots)
        filled = []
        for a, b in zip(ordered, ordered[1:]):
            filled.append(a)
            gap = b - a
            if gap >= 2 * 255:
                steps = gap // 255
                for k in range(1, steps):
                    filled.append(a + k * gap // steps)
        filled.append(ordered[-1])
        low_limit = EDGE_CLEARANCE + size.metal1_width // 2
        x = filled[0] - 255
        while x >= low_limit:
            filled.insert(0, x)
            x -= 255
        x = filled[-1] + 255
        while x <= width - low_limit:
            filled.append(x)
            x += 255
        self.slots = [s - s % size.grid for s in filled]

        half1 = size.metal1_width // 2
        half2 = size.metal2_node // 2
        metal2_limit = size.metal2_space // 2 + half2
        via_limit = EDGE_CLEARANCE + size.via1 // 2 + size.via1_endcap
        for s, x in enumerate(self.slots):
            for r, y in enumerate(ROWS):
                self.node[("m1", s, r)] = self.add("m1", [("Metal1", centred(x, y, size.metal1_width,
                                                                         size.metal1_width))], 0.01, (x, y))
                if metal2_limit <= x <= width - metal2_limit:
                    self.node[("m2", s, r)] = self.add("m2", [("Metal2", centred(x, y, size.metal2_node,
                                                                             size.metal2_node))], 0.02, (x, y))
        for s, x in enumerate(self.slots):
            for r, y in enumerate(ROWS):
                if s + 1 < len(self.slots):
                    x2 = self.slots[s + 1]
                    edge = self.add("m1h", [("Metal1", (x, y - half1, x2, y + half1))], um(x2 - x), (x, y))
                    self.edge[(s, r)] = edge
                    self.link(self.node[("m1", s, r)], self.node[("m1", s + 1, r)], edge)
                if r + 1 < len(ROWS):
                    y2 = ROWS[r + 1]
                    edge = self.add("m1v", [("Metal1", (x - half1, y, x + half1, y2))], um(y2 - y), (x, y))
                    self.link(self.node[("m1", s, r)], self.node[("m1", s, r + 1)], edge)
                    if ("m2", s, r) in self.node:
                        half = size.metal2_width // 2
                        edge = self.add("m2v", [("Metal2", (x - half, y, x + half, y2))],
                                        METAL2_FACTOR * um(y2 - y), (x, y))
                        self.link(self.node[("m2", s, r)], self.node[("m2", s, r + 1)], edge)
                if ("m2", s, r) in self.node and via_limit <= x <= width - via_limit:
                    via_metal1 = centred(x, y, size.via1 + 2 * size.via1_endcap, size.via1 + 2 * size.via1_side)
                    via_metal2 = centred(x, y, size.metal2_node, size.via1 + 2 * size.via1_endcap)
                    shapes = [("Via1", centred(x, y, size.via1, size.via1)), ("Metal1", via_metal1),
                              ("Metal2", via_metal2)]
                    edge = self.add("via", shapes, VIA_COST, (x, y))
                    self.via[(s, r)] = edge
                    self.link(self.node[("m1", s, r)], self.node[("m2", s, r)], edge)

        # Two horizontal Metal1 runs of one net on neighbouring rows merge into a strip wider than M1_e_w,
        # which M1_e keeps 0.22 um from other nets over a long run. The router keeps a net off such pairs.
        self.beside = {edge: [self.edge[key] for key in ((s, r - 1), (s, r + 1)) if key in self.edge]
                       for (s, r), edge in self.edge.items()}

    def add(self, kind, shapes, base, position):
        self.shapes.append(shapes)
        self.kind.append(kind)
        self.base.append(base)
        self.owner_fixed.append(set())
        self.adjacent.append([])
        self.position.append(position)
        return len(self.shapes) - 1

    def link(self, a, b, edge):
        self.adjacent[a].append((b, edge))
        self.adjacent[b].append((a, edge))

    def slot_of(self, x):
        return self.slots.index(x)

    def row_of(self, y):
        return ROWS.index(y)


# NETS AND TERMINALS
def build_terminals(placement, front, grid):
    size = placement.size
    width = placement.width
    fixed = []  # (owner, layer, rect, space)
    nets = {}

    def terminal(net):
        return nets.setdefault(net, dict(fixed=[], gates=[], pad=None))

    # Nothing of ours runs beside a rail for more than 1 um, so M1_e does not apply there.
    fixed.append(("VSS", "Metal1", (0, -RAIL_HALF, width, RAIL_HALF), None))
    fixed.append(("VDD", "Metal1", (0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF), None))
    contacts = []
    half1 = size.metal1_width // 2
    contact_rows = {"n": NMOS_BOTTOM + size.contact_reach, "p": PMOS_TOP - size.contact_reach}
    for d in placement.diffusions:
        if not d["contact"]:
            continue
        y = contact_rows[d["side"]]
        d["contact_y"] = y
        contacts.append(centred(d["x"], y, size.contact, size.contact))
        # Take the Metal1 end caps of a diffusion contact sideways, which frees the row above it.
        low = y - size.half_contact
        high = y + size.half_contact
        reach = size.half_contact + size.metal1_endcap
        cap = (d["x"] - reach, low, d["x"] + reach, high)
        rail = RAILS[SIDE_TYPE[d["side"]]]
        if d["net"] == rail:
            if d["side"] == "n":
                rect = (d["x"] - half1, 0, d["x"] + half1, high)
            else:
                rect = (d["x"] - half1, low, d["x"] + half1, HEIGHT)
            fixed.append((rail, "Metal1", rect, None))
            fixed.append((rail, "Metal1", cap, None))
            continue
        rect = cap
        fixed.append((d["net"], "Metal1", rect, None))
        node = grid.node[("m1", grid.slot_of(d["x"]), grid.row_of(y))]
        terminal(d["net"])["fixed"].append(node)
    taps = []
    for x in placement.taps:
        shapes = tap_shapes(placement, x)
        taps.append(shapes)
        contacts.extend(shapes["contacts"])
        fixed.append(("VSS", "Metal1", shapes["vss"], None))
        fixed.append(("VDD", "Metal1", shapes["vdd"], None))

    # fixed shapes block resources of other owners
    index = {}
    for owner, layer, rect, space in fixed:
        index.setdefault(layer, SpatialIndex()).add(rect, (owner, space or size.spacing[layer]))
    for resource, shapes in enumerate(grid.shapes):
        grid.owner_fixed[resource] |= blocked_by(index, shapes, size.metal2_space)
    # gate contact options
    activ = front["activ"] + [a for shapes in taps for a in shapes["activ"]]
    fixed_poly = front["fixed_poly"]
    gate_terminals = {}
    for index_column, column in enumerate(placement.columns):
        if placement.is_tap(index_column):
            continue
        gate = placement.gates[index_column]
        length = placement.length(index_column)
        sides = [s for s in SIDES if column[s]]
        nets_of = {s: placement.devices[column[s]["device"]]["g"] for s in sides}
        if len(sides) == 2 and nets_of["n"] == nets_of["p"]:
            gate_terminals[(index_column, "np")] = (nets_of["n"], sides)
        else:
            for s in sides:
                gate_terminals[(index_column, s)] = (nets_of[s], [s])
    slot = {x: grid.slot_of(x) for x in placement.gates if x in grid.slots}
    for key, (net, sides) in gate_terminals.items():
        index_column = key[0]
        gate = placement.gates[index_column]
        length = placement.length(index_column)
        bands = {s: placement.band(index_column, s) for s in sides}
        # A split column cuts its poly half way between its actives, the NMOS pad below, the PMOS pad above.
        cut = None
        column = placement.columns[index_column]
        if len(sides) == 1 and column["n"] and column["p"]:
            cut = (placement.band(index_column, "n")[1] + placement.band(index_column, "p")[0]) // 2
        options = []
        for r, y in enumerate(ROWS):
            if "n" in bands and y < bands["n"][1] + size.pad // 2 + size.poly_to_activ:
                continue
            if "p" in bands and y > bands["p"][0] - size.pad // 2 - size.poly_to_activ:
                continue
            pad = centred(gate, y, size.pad, size.pad)
            if any(too_close(pad, a, size.poly_to_activ) for a in activ):
                continue
            poly = [pad]
            if "n" in bands:
                top = max(y + size.pad // 2, bands["n"][1] + size.endcap)
                poly.append((gate - length // 2, bands["n"][1], gate + length - length // 2, top))
                if cut is not None and top + size.poly_space // 2 > cut:
                    continue
            if "p" in bands:
                bottom = min(y - size.pad // 2, bands["p"][0] - size.endcap)
                poly.append((gate - length // 2, bottom, gate + length - length // 2, bands["p"][0]))
                if cut is not None and bottom - size.poly_space // 2 < cut:
                    continue
            own = {(index_column, s) for s in sides}
            if any(too_close(p, rect, size.poly_space) for p in poly for owner, rect in fixed_poly
                   if owner not in own):
                continue
            metal = centred(gate, y, size.contact + 2 * size.metal1_endcap, size.metal1_width)
            shapes = [("GatPoly", p) for p in poly] + [("Metal1", metal)]
            resource = grid.add("gate", shapes, 0.05 * abs(r - len(ROWS) / 2) / len(ROWS), (gate, y))
            grid.owner_fixed[resource] = blocked_by(index, shapes, size.metal2_space)
            grid.link(resource, grid.node[("m1", slot[gate], r)], None)
            options.append(resource)
        if not options:
            raise PlanError(f"{placement.name}: the gate of net {net} in column {key[0]} has no room "
                            f"for a poly contact")
        terminal(net)["gates"].append(dict(key=key, options=options))
    return nets, fixed, index, contacts, taps, gate_terminals


def blocked_by(index, shapes, widest):
    owners = set()
    for layer, rect in shapes:
        if layer not in index:
            continue
        for other, (owner, space) in index[layer].near_items(rect, widest):
            if too_close(rect, other, space):
                owners.add(owner)
    return owners


# CAPACITY
def terminal_span(info, grid):
    """Least and greatest x of a net's diffusion contacts and gates."""
    xs = [grid.position[v][0] for v in info["fixed"]] + [grid.position[g["options"][0]][0] for g in info["gates"]]
    return min(xs), max(xs)


def crowded_gate_lines(placement, nets, grid):
    """Gate lines that need more Metal1 rows than the band between the contact rows holds.

    Only Metal1 runs horizontally, so every net with terminals on both sides of a gate line and every
    poly contact on it takes a row of its own there. Where all four diffusions beside the gate carry a
    contact, no Metal1 can pass the line below or beside their caps."""
    size = placement.size
    half = size.metal1_width // 2
    pitch = size.metal1_width + size.metal1_space
    rows_of = {"n": NMOS_BOTTOM + size.contact_reach, "p": PMOS_TOP - size.contact_reach}
    contacted = {(d["side"], d["x"]) for d in placement.diffusions if d["contact"]}
    spans = {net: terminal_span(info, grid) for net, info in nets.items() if net not in RAILS.values()}
    crowded = []
    for index, column in enumerate(placement.columns):
        if placement.is_tap(index) or not (column["n"] and column["p"]):
            continue
        gate = placement.gates[index]
        reach = size.gate_to_contact(placement.length(index))
        if not all((side, gate + step * reach) in contacted for side in SIDES for step in (-1, 1)):
            continue
        beside = reach - size.half_contact - size.metal1_endcap
        rise = 0
        if beside < size.metal1_space:
            rise = math.isqrt(size.metal1_space ** 2 - beside ** 2 - 1) + 1
        low = rows_of["n"] + size.half_contact + rise + half
        high = rows_of["p"] - size.half_contact - rise - half
        room = (high - low) // pitch + 1 if high >= low else 0
        below = rows_of["n"] - size.half_contact - rise - half - (RAIL_HALF + size.metal1_space + half)
        above = (HEIGHT - RAIL_HALF - size.metal1_space - half) - (rows_of["p"] + size.half_contact + rise + half)
        room += sum(gap // pitch + 1 for gap in (below, above) if gap >= 0)
        need = {net for net, (left, right) in spans.items() if left < gate < right}
        need |= {placement.devices[column[side]["device"]]["g"] for side in SIDES} - set(RAILS.values())
        if len(need) > room:
            crowded.append((index, gate, sorted(need), room))
    return crowded


# PINS
def pad_candidates(grid, tracks):
    """Pads on the track lattice, each holding an on-track via at every placement class."""
    size = grid.size
    m2_offset, m2_pitch, m1_offset, m1_pitch = (nm(v) for v in tracks)
    step_x = math.gcd(SITE, m2_pitch)
    step_y = math.gcd(HEIGHT, m1_pitch)
    reach_x = size.via1 // 2 + size.via1_endcap
    reach_y = size.via1 // 2 + size.via1_side
    width = m2_pitch - step_x + 2 * reach_x
    height = m1_pitch - step_y + 2 * reach_y
    half = size.metal1_width // 2
    limit = EDGE_CLEARANCE
    low_y = ROWS[0] - half
    high_y = ROWS[-1] + half
    candidates = []
    # Via centres fall on the track offsets modulo the lattice step, in every placement class.
    shift_x = m2_offset % step_x
    shift_y = m1_offset % step_y
    first_x = math.ceil((limit + reach_x - shift_x) / step_x) * step_x + shift_x
    first_y = math.ceil((low_y + reach_y - shift_y) / step_y) * step_y + shift_y
    x = first_x
    while x - reach_x + width <= grid.placement.width - limit:
        y = first_y
        while y - reach_y + height <= high_y:
            rect = (x - reach_x, y - reach_y, x - reach_x + width, y - reach_y + height)
            nodes = [grid.node[("m1", s, r)] for s, sx in enumerate(grid.slots) for r, ry in enumerate(ROWS)
                     if rect[0] <= sx - half and sx + half <= rect[2] and rect[1] <= ry - half and ry + half <= rect[3]]
            if nodes:
                resources = list(nodes)
                inside = set(nodes)
                for node in nodes:
                    for neighbour, edge in grid.adjacent[node]:
                        if edge is not None and neighbour in inside and neighbour > node:
                            resources.append(edge)
                # Keep other nets' Metal2 off the pad, so that the router's via can land on it.
                pad = grid.add("pad", [("Metal1", rect), ("Metal2", rect)], 0.5, None)
                grid.position[pad] = ((rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2)
                resources.append(pad)
                candidates.append(dict(rect=rect, nodes=nodes, resources=resources, pad=pad))
            y += step_y * 2
        x += step_x * 2
    return candidates


# ROUTER
class Router:
    def __init__(self, grid, nets, size, order):
        self.grid = grid
        self.nets = nets
        self.size = size
        self.order = order
        count = len(grid.shapes)
        self.metal_conflicts = [[i] for i in range(count)]
        self.poly_conflicts = [[] for _ in range(count)]
        self.gate_owner = {}
        self.key_net = {}
        for net, info in nets.items():
            for gate in info["gates"]:
                self.key_net[gate["key"]] = net
                for option in gate["options"]:
                    self.gate_owner[option] = gate["key"]
                    self.poly_conflicts[option].append(option)
        index = {}
        for resource, shapes in enumerate(grid.shapes):
            for layer, rect in shapes:
                index.setdefault(layer, SpatialIndex()).add(rect, resource)
        for resource, shapes in enumerate(grid.shapes):
            seen = set()
            for layer, rect in shapes:
                space = size.spacing[layer]
                for other in index[layer].near(rect, space):
                    if other == resource or (other, layer == "GatPoly") in seen:
                        continue
                    seen.add((other, layer == "GatPoly"))
                    if layer == "GatPoly":
                        self.poly_conflicts[resource].append(other)
                    else:
                        self.metal_conflicts[resource].append(other)
        self.history = [0.0] * count
        self.metal_users = [{} for _ in range(count)]
        self.poly_users = [{} for _ in range(count)]
        self.routes = {}
        self.present = PRESENT_START

    # occupancy
    def occupy(self, net, resources, sign):
        for resource in resources:
            for other in self.metal_conflicts[resource]:
                users = self.metal_users[other]
                users[net] = users.get(net, 0) + sign
                if not users[net]:
                    del users[net]
            if resource in self.gate_owner:
                key = self.gate_owner[resource]
                for other in self.poly_conflicts[resource]:
                    users = self.poly_users[other]
                    users[key] = users.get(key, 0) + sign
                    if not users[key]:
                        del users[key]

    def cost(self, resource, net):
        grid = self.grid
        if grid.owner_fixed[resource] and grid.owner_fixed[resource] != {net}:
            return math.inf
        others = len(self.metal_users[resource]) - (net in self.metal_users[resource])
        if resource in self.gate_owner:
            key = self.gate_owner[resource]
            others += len(self.poly_users[resource]) - (key in self.poly_users[resource])
        return grid.base[resource] + self.history[resource] + self.present * others

    # one net
    def route_net(self, net):
        info = self.nets[net]
        grid = self.grid
        window = info["window"]
        used = set()
        chosen = {}
        pad = None
        tree = set()
        pending = [("node", v) for v in info["fixed"]] + [("gate", g["key"], g["options"]) for g in info["gates"]]
        starts = {}
        if info["pads"]:
            for number, candidate in enumerate(info["pads"]):
                total = 0.0
                for resource in candidate["resources"]:
                    total += self.cost(resource, net)
                    if total == math.inf:
                        break
                if total < math.inf:
                    for node in candidate["nodes"]:
                        if node not in starts or starts[node][0] > total:
                            starts[node] = (total, number)
            if not starts:
                raise PlanError(f"{grid.placement.name}: pin {net} finds no free place for its pad")
        elif pending[0][0] == "node":
            starts[pending.pop(0)[1]] = (0.0, None)
        else:
            first = pending.pop(0)
            for option in first[2]:
                starts[option] = (self.cost(option, net), ("gate", first[1]))
        while pending:
            targets = {}
            for number, terminal in enumerate(pending):
                if terminal[0] == "node":
                    targets[terminal[1]] = number
                else:
                    for option in terminal[2]:
                        targets[option] = number
            found = self.search(net, tree, starts, targets, window, used)
            if found is None:
                raise PlanError(f"{grid.placement.name}: net {net} cannot be routed to all its terminals")
            path, edges, origin = found
            if isinstance(origin, int):
                pad = info["pads"][origin]
                used.update(pad["resources"])
                tree.update(pad["nodes"])
            elif isinstance(origin, tuple):
                chosen[origin[1]] = path[0]
            starts = {}
            end = path[-1]
            terminal = pending.pop(targets[end])
            if terminal[0] == "gate":
                chosen[terminal[1]] = end
            used.update(path)
            used.update(e for e in edges if e is not None)
            tree.update(path)
        if pad is None and info["pads"] and (info["fixed"] or info["gates"]):
            raise PlanError(f"{grid.placement.name}: pin {net} has no terminal to join")
        return dict(used=used, gates=chosen, pad=pad)

    def search(self, net, tree, starts, targets, window, used=frozenset()):
        grid = self.grid
        adjacent = grid.adjacent
        position = grid.position
        gate_owner = self.gate_owner
        beside = grid.beside
        distance = {}
        previous = {}
        heap = []
        counter = 0
        for vertex in tree:
            distance[vertex] = 0.0
            heap.append((0.0, counter, vertex))
            counter += 1
        for vertex, (cost, origin) in starts.items():
            if vertex not in distance or distance[vertex] > cost:
                distance[vertex] = cost
                previous[vertex] = ("start", origin)
                heap.append((cost, counter, vertex))
                counter += 1
        heapq.heapify(heap)
        low, high = window
        while heap:
            cost, _, vertex = heapq.heappop(heap)
            if cost > distance.get(vertex, math.inf):
                continue
            if vertex in targets and vertex not in tree:
                path, edges = [vertex], []
                origin = None
                while vertex in previous:
                    link = previous[vertex]
                    if link[0] == "start":
                        origin = link[1]
                        break
                    vertex, edge = link
                    path.append(vertex)
                    edges.append(edge)
                path.reverse()
                edges.reverse()
                return path, edges, origin
            for neighbour, edge in adjacent[vertex]:
                if neighbour in gate_owner and neighbour not in targets:
                    continue
                if not low <= position[neighbour][0] <= high:
                    continue
                if edge in beside and any(other in used for other in beside[edge]):
                    continue
                step = self.cost(neighbour, net)
                if edge is not None:
                    step += self.cost(edge, net)
                if step == math.inf:
                    continue
                total = cost + step
                if total < distance.get(neighbour, math.inf):
                    distance[neighbour] = total
                    previous[neighbour] = (vertex, edge)
                    heapq.heappush(heap, (total, counter, neighbour))
                    counter += 1
        return None

    def push_away(self, error, size):
        """Make the room round a shape that could not be built dearer, for the nets in the way."""
        space = size.spacing[error.layer] + size.metal1_width
        for net, route in self.routes.items():
            step = 2.0 if net == error.net else 4.0
            for resource in route["used"]:
                if any(layer == error.layer and too_close(rect, place, space)
                       for layer, rect in self.grid.shapes[resource] for place in error.places):
                    self.history[resource] += step
        self.present = max(self.present, 1.0)

    def run(self):
        grid = self.grid
        for round_number in range(1, ROUNDS + 1):
            for net in self.order:
                if net in self.routes:
                    self.occupy(net, self.routes[net]["used"], -1)
                route = self.route_net(net)
                self.routes[net] = route
                self.occupy(net, route["used"], 1)
            congested = set()
            clashes = set()
            for net, route in self.routes.items():
                for resource in route["used"]:
                    others = [o for o in self.metal_users[resource] if o != net]
                    if resource in self.gate_owner:
                        key = self.gate_owner[resource]
                        others += [self.key_net[o] for o in self.poly_users[resource] if o != key]
                    if others:
                        congested.add(resource)
                        clashes.update((net, str(o)) for o in others)
            if not congested:
                return round_number
            for resource in congested:
                self.history[resource] += HISTORY_STEP
            self.present *= PRESENT_GROWTH
        names = sorted({name for pair in clashes for name in pair})
        raise RoutingError(f"{grid.placement.name}: nets {', '.join(names)} still share routing room "
                        f"after {ROUNDS} rounds")


# PLAN
def placement_distances(stick, rules=None):
    """Least drain distance per group of the unrouted placement, for cases that do not route."""
    check(stick)
    rules = rules if rules is not None else kit_rules.load(technology=stick["technology"])
    placement = Placement(stick, Dimensions(rules)).place(0)
    front_end(placement)
    return group_distances(stick["groups"], placement.diffusions)


def plan(stick, rules=None, tracks=None, room_steps=ROOM_STEPS):
    check(stick)
    rules = rules if rules is not None else kit_rules.load(technology=stick["technology"])
    tracks = tracks if tracks is not None else kit_tracks.metal_tracks(kit_tracks.load())
    size = Dimensions(rules)
    errors = []
    for steps in range(room_steps + 1):
        placement = Placement(stick, size).place(steps)
        try:
            return lay_out(placement, stick, rules, tracks, steps)
        except RoutingError as error:
            errors.append(str(error))
    raise PlanError(f"{errors[-1]} (tried {room_steps + 1} placements up to "
                    f"{um(placement.width)} um)")


class RoutingError(PlanError):
    pass


class GeometryError(RoutingError):
    """A shape that the routing left unbuildable, with the rectangles where other nets are in the way."""

    def __init__(self, message, net, layer, places):
        super().__init__(message)
        self.net = net
        self.layer = layer
        self.places = places


def lay_out(placement, stick, rules, tracks, steps):
    size = placement.size
    name = placement.name
    front = front_end(placement)
    grid = Grid(placement)
    nets, fixed, index, contacts, taps, gate_terminals = build_terminals(placement, front, grid)
    for net, info in nets.items():
        if net in RAILS.values() and info["gates"]:
            raise PlanError(f"{name}: a gate on the rail {net} is not supported")
    ports = [p for p in stick["ports"] if p not in RAILS.values()]
    for port in ports:
        if port not in nets:
            raise PlanError(f"{name}: port {port} reaches no device")
    crowded = crowded_gate_lines(placement, nets, grid)
    if crowded:
        column, x, need, room = max(crowded, key=lambda item: (len(item[2]) - item[3], -item[0]))
        raise RoutingError(f"{name}: the gate line of column {column} at {um(x)} um needs {len(need)} "
                           f"Metal1 rows, for {', '.join(need)}, and the band between the contact rows "
                           f"holds {room}")
    candidates = pad_candidates(grid, tracks)
    for candidate in candidates:
        grid.owner_fixed[candidate["pad"]] = blocked_by(index, grid.shapes[candidate["pad"]],
                                                        size.metal2_space)
    order = []
    for net, info in nets.items():
        if net in RAILS.values():
            continue
        left, right = terminal_span(info, grid)
        info["window"] = (left - SEARCH_MARGIN, right + SEARCH_MARGIN)
        info["pads"] = []
        terminal_count = len(info["fixed"]) + len(info["gates"]) + (1 if net in ports else 0)
        if terminal_count > 1:
            order.append(net)
    order.sort(key=lambda net: (-(net in ports), min(nets[net]["window"]), net))
    for port in ports:
        low, high = nets[port]["window"]
        nets[port]["pads"] = [c for c in candidates if low <= c["rect"][0] and c["rect"][2] <= high]
        if not nets[port]["pads"]:
            band = (EDGE_CLEARANCE, ROWS[0] - size.metal1_width // 2, placement.width - EDGE_CLEARANCE,
                    ROWS[-1] + size.metal1_width // 2)
            count, where = pin_access.least_access(microns([band]), [], um(placement.width), um(HEIGHT),
                                                   tracks, rules)
            if count:
                raise RoutingError(f"{name}: pin {port} finds no place for its pad near its terminals")
            raise RoutingError(f"{name}: pin {port} has no on-track access point at {where[0]} x offset "
                               f"{where[1]} y offset {where[2]}, since no pad within the cell reaches every "
                               f"placement class")
    router = Router(grid, nets, size, order)
    try:
        rounds = router.run()
    except PlanError as error:
        raise RoutingError(str(error)) from None

    for retry in range(GEOMETRY_RETRIES + 1):
        try:
            shapes = build_shapes(placement, grid, router, fixed, gate_terminals)
            break
        except GeometryError as error:
            if retry == GEOMETRY_RETRIES:
                raise
            router.push_away(error, size)
            rounds += router.run()
    metal1, metal2, via1, poly, gate_contacts = shapes

    # REPORT
    pins = {}
    for port in ports:
        others = [r for net, rects in metal2.items() if net != port for r in rects]
        try:
            count, where = pin_access.least_access(microns(metal1[port]), microns(others),
                                                   um(placement.width), um(HEIGHT), tracks, rules)
        except pin_access.AccessError as error:
            raise PlanError(f"{name}: pin {port}: {error}") from None
        if count == 0:
            raise RoutingError(f"{name}: pin {port} has no on-track access point at "
                               f"{where[0]} x offset {where[1]} y offset {where[2]}")
        route = router.routes[port]
        label = route["pad"]["rect"] if route.get("pad") else metal1[port][0]
        pins[port] = dict(access=count, where=list(where), label=[um((label[0] + label[2]) // 2),
                                                                   um((label[1] + label[3]) // 2)])
    blocked, total = metal2_blockage(metal2, placement.width, tracks, size)
    diffusions = [dict(side=d["side"], net=d["net"], contact=d["contact"], rects=microns(d["rects"]))
                  for d in placement.diffusions]
    groups = group_distances(stick["groups"], placement.diffusions)
    psd_add = [t["psd_add"] for t in taps]
    psd_cut = [t["psd_cut"] for t in taps]
    activ = front["activ"] + [a for t in taps for a in t["activ"]]

    return {
        "cell": name,
        "generator": "layout/plan.py",
        "technology": stick["technology"],
        "width": um(placement.width),
        "height": um(HEIGHT),
        "ports": stick["ports"],
        "directions": stick["directions"],
        "devices": {device: dict(record, x=um(front["pcells"][device][0]), bottom=um(front["pcells"][device][1]))
                    for device, record in stick["devices"].items()},
        "diffusions": diffusions,
        "activ": microns(activ),
        "poly": microns(poly),
        "cont": microns(contacts + gate_contacts),
        "psd_add": microns(psd_add),
        "psd_cut": microns(psd_cut),
        "metal1": {net: microns(items) for net, items in sorted(metal1.items())},
        "metal2": {net: microns(items) for net, items in sorted(metal2.items())},
        "via1": {net: microns(items) for net, items in sorted(via1.items())},
        "pins": pins,
        "report": dict(rounds=rounds, room_steps=steps, metal2_tracks_blocked=blocked, metal2_tracks=total,
                       least_access={port: pins[port]["access"] for port in ports}, groups=groups),
    }


def build_shapes(placement, grid, router, fixed, gate_terminals):
    size = placement.size
    name = placement.name
    metal1, metal2, via1, poly = {}, {}, {}, []
    for owner, layer, rect, _ in fixed:
        if layer == "Metal1":
            metal1.setdefault(owner, []).append(rect)
    chosen = {}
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
        chosen.update(route["gates"])
    for key in gate_terminals:
        if key not in chosen:
            raise PlanError(f"{name}: the gate in column {key[0]} got no poly contact")
    gate_contacts = [centred(*grid.position[chosen[key]], size.contact, size.contact) for key in gate_terminals]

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


def group_distances(groups, diffusions):
    result = {}
    for group, value in groups.items():
        members = value["members"]
        least = None
        for i in range(len(members)):
            for j in range(i + 1, len(members)):
                for drains in value["drains"]:
                    for first, second in ((i, j),):
                        for a in diffusions:
                            if a["net"] not in members[first] or a["side"] != drains[0]:
                                continue
                            for b in diffusions:
                                if b["net"] not in members[second] or b["side"] != drains[1]:
                                    continue
                                for ra in a["rects"]:
                                    for rb in b["rects"]:
                                        d = math.sqrt(distance_squared(ra, rb))
                                        if least is None or d < least[0]:
                                            least = (d, f"{a['net']}({a['side']})", f"{b['net']}({b['side']})")
        result[group] = None if least is None else dict(distance=um(round(least[0])), pair=[least[1], least[2]])
    return result


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.plan",
                                     description="Plan and route one cell from its stick JSON.")
    parser.add_argument("stick")
    parser.add_argument("--out", required=True)
    parser.add_argument("--tracks", help="make_tracks.tcl of the flow platform")
    parser.add_argument("--room-steps", type=int, default=ROOM_STEPS,
                        help=f"widening steps tried after the narrowest placement (default {ROOM_STEPS})")
    arguments = parser.parse_args(argv)
    if arguments.room_steps < 0:
        parser.error(f"--room-steps {arguments.room_steps}: a count of widening steps cannot be negative")
    out = Path(arguments.out)
    try:
        try:
            stick = json.loads(Path(arguments.stick).read_text())
        except OSError as error:
            raise PlanError(f"cannot read ({error.strerror})") from None
        except ValueError as error:
            raise PlanError(f"garbled JSON ({error})") from None
        track_table = kit_tracks.load(arguments.tracks)
        tracks = kit_tracks.metal_tracks(track_table)
        rules = kit_rules.load(technology=stick.get("technology") if isinstance(stick, dict) else None)
        result = plan(stick, rules, tracks, arguments.room_steps)
    except (PlanError, kit_rules.RuleError, kit_tracks.TrackError) as error:
        out.unlink(missing_ok=True)
        print(f"plan: {arguments.stick}: {error}", file=sys.stderr)
        return 1
    write_atomic(out, json.dumps(result, indent=1) + "\n")
    for line in summary(result):
        print(line)
    return 0


def summary(result):
    name = result["cell"]
    report = result["report"]
    lines = [f"plan: {name} {result['width']:.2f} um, {round(result['width'] / um(SITE))} sites, "
             f"routed in {report['rounds']} rounds",
             f"plan: {name} blocks {report['metal2_tracks_blocked']} of {report['metal2_tracks']} "
             f"Metal2 tracks"]
    for pin, count in report["least_access"].items():
        where = result["pins"][pin]["where"]
        lines.append(f"plan: {name} pin {pin} least {count} access points, at {where[0]} x {where[1]} y {where[2]}")
    for group, value in report["groups"].items():
        if value is None:
            lines.append(f"plan: {name} group {group} has no drain pair to measure")
        else:
            lines.append(f"plan: {name} group {group} least {value['distance']:.2f} um "
                         f"{value['pair'][0]} {value['pair'][1]} against 2.00 um")
    return lines


if __name__ == "__main__":
    sys.exit(main())
