import math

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
# The row's pSD over the PMOS starts this far up and reaches this far past the cell edge, as in the
# kit's sg13g2_inv_1.
ROW_PSD_BOTTOM = 1760
ROW_PSD_OVERHANG = 70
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
ROOM_STEP = 255


class PlanError(ValueError):
    pass


def um(value):
    return round(value / 1000, 4)


def nm(value):
    return int(round(value * 1000))


def microns(rects):
    return [[um(v) for v in r] for r in rects]


# DESIGN RULES
class Dimensions:
    """Derived lengths in nanometres, each from the kit's rule values by name."""

    def __init__(self, rules):
        def rule(name):
            return nm(rules[name])

        self.grid = rule("grid")
        self.activ_width = rule("Act_a")
        self.poly_width = rule("Gat_a")
        self.contact_space = rule("Cnt_b")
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
        self.psd_width = rule("pSD_a")
        self.psd_to_ntap = rule("pSD_d1")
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

    def split(self, index):
        column = self.columns[index]
        return bool(column.get("n") and column.get("p")) and \
            self.devices[column["n"]["device"]]["g"] != self.devices[column["p"]["device"]]["g"]

    # Series gates close to the poly spacing only where their pads can sit one above the other.
    def staggered(self, left, right):
        a, b = self.contact_range(left), self.contact_range(right)
        apart = self.size.pad + self.size.poly_space
        return b[1] - a[0] >= apart or a[1] - b[0] >= apart

    def place(self, spread):
        """Place the gates, with `spread` steps of routing room added at the joints nearest the middle."""
        size = self.size
        count = len(self.columns)
        # Each step adds room to every stretch between tap columns, at its joints nearest its middle first,
        # so that each fenced copy widens where it is crowded.
        taps = [-1] + [index for index in range(count) if self.is_tap(index)] + [count]

        def stretch(index):
            return max(tap for tap in taps if tap < index) + 1, min(tap for tap in taps if tap >= index)

        stretches = {}
        for index in range(1, count):
            if self.is_tap(index) or self.is_tap(index - 1) or any(
                    self.joint(index - 1, side) in ("shared", "break") for side in SIDES):
                stretches.setdefault(stretch(index), []).append(index)
        room = {}
        for (low, high), joints in sorted(stretches.items()):
            joints.sort(key=lambda index: (abs(2 * index - low - high), index))
            for step in range(spread):
                joint = joints[step % len(joints)]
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
                elif self.split(index - 1) or self.split(index):
                    # A split column takes both pad heights, so its series neighbour keeps the pad pitch.
                    x = xs[-1] + size.pad + size.poly_space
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
        # A source on its rail reaches the rail's tap strip through a neck of active, as the kit draws it,
        # and needs no contact and no Metal1.
        for d in diffusions:
            if d["contact"] and d["net"] == RAILS[SIDE_TYPE[d["side"]]]:
                room_beside = min(abs(d["x"] - xs[index]) - self.length(index) // 2 - size.poly_to_activ
                                  for index in d["columns"])
                half = min(size.contact_reach, room_beside)
                half -= half % size.grid
                if 2 * half >= size.activ_width:
                    d["contact"] = False
                    d["neck"] = half
        taps = []
        for index in range(count):
            if self.is_tap(index):
                taps.append(xs[index])

        # width in sites
        # A tap column at the cell edge leaves the row's pSD a strip of pSD_a beside its cut, so that the
        # edge keeps the kit's pSD.
        reach = size.contact_reach + EDGE_MARGIN
        tap_reach = size.contact_reach + max(EDGE_MARGIN, size.psd_width - ROW_PSD_OVERHANG + size.psd_to_ntap)
        points = [d["x"] for d in diffusions] + taps
        first, last = min(points), max(points)
        low_reach = tap_reach if first in taps else reach
        high_reach = tap_reach if last in taps else reach
        content = last - first + low_reach + high_reach
        width = math.ceil(content / SITE) * SITE
        shift = (width - content) // 2
        shift -= shift % size.grid
        shift += low_reach - first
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
    # necks run into the rail tap strips, which the row template centres on y = 0 and y = HEIGHT
    for d in placement.diffusions:
        if d.get("neck"):
            low, high = (0, NMOS_BOTTOM) if d["side"] == "n" else (PMOS_TOP, HEIGHT)
            neck = (d["x"] - d["neck"], low, d["x"] + d["neck"], high)
            activ.append(neck)
            d["rects"].append(neck)
    jogs = [jog_shapes(placement, nmos, pmos, activ) for nmos, pmos in placement.stick.get("jogs", [])]
    for number, jog in enumerate(jogs):
        for other in jogs[number + 1:]:
            if any(too_close(a, b, size.poly_space) for a in jog["poly"] for b in other["poly"]):
                raise PlanError(f"{placement.name}: the poly jogs of columns {jog['key'][0]} and "
                                f"{other['key'][0]} come closer than Gat_b ({um(size.poly_space)} um)")
    for jog in jogs:
        fixed_poly.extend((jog["key"], rect) for rect in jog["poly"])
    return dict(activ=activ, pcells=pcells, fixed_poly=fixed_poly, jogs=jogs)


def jog_shapes(placement, nmos, pmos, activ):
    """A poly jog in the gap from the NMOS gate of one column to the PMOS gate of its neighbour.

    The bar keeps Gat_c from every active and sits half way between the places that leave one pad of the
    other two gates of the pair below and above it."""
    size = placement.size
    where = device_columns(placement.columns)
    first, second = where[nmos][0], where[pmos][0]
    net = placement.devices[nmos]["g"]
    pair = (first, second)
    half = size.poly_width // 2
    tops = [placement.band(i, "n")[1] for i in pair if placement.columns[i]["n"]]
    bottoms = [placement.band(i, "p")[0] for i in pair if placement.columns[i]["p"]]
    low = max(tops) + size.endcap + half
    high = min(bottoms) - size.endcap - half
    # The stripe end caps of the pair's other gates keep Gat_b from the bar.
    if placement.columns[second]["n"] and placement.device(second, "n")["g"] != net:
        low = max(low, placement.band(second, "n")[1] + size.endcap + size.poly_space + half)
    if placement.columns[first]["p"] and placement.device(first, "p")["g"] != net:
        high = min(high, placement.band(first, "p")[0] - size.endcap - size.poly_space - half)
    room = size.poly_to_activ + size.pad + size.poly_space + half
    want_low = max([placement.band(second, "n")[1] + room] if placement.columns[second]["n"] else [low])
    want_high = min([placement.band(first, "p")[0] - room] if placement.columns[first]["p"] else [high])
    y = max(low, min(high, (want_low + want_high) // 2))
    y -= y % size.grid
    left, right = sorted(placement.gates[i] for i in pair)
    length = min(placement.length(i) for i in pair)
    bar = (left - length // 2, y - half, right + length - length // 2, y + size.poly_width - half)
    poly = [(placement.gates[first] - length // 2, placement.band(first, "n")[1],
             placement.gates[first] + length - length // 2, bar[3]),
            bar,
            (placement.gates[second] - length // 2, bar[1],
             placement.gates[second] + length - length // 2, placement.band(second, "p")[0])]
    near = [a for a in activ if too_close(bar, a, size.endcap)]
    if low > high or near:
        raise PlanError(f"{placement.name}: the poly jog from column {first} to column {second} for {net} finds "
                        f"no height that keeps Gat_c ({um(size.endcap)} um) from the actives and Gat_b "
                        f"({um(size.poly_space)} um) from the other gates")
    return dict(key=(first, "n"), partner=(second, "p"), net=net, bar=bar, poly=poly)


def device_columns(columns):
    """Device name to its column and side."""
    return {column[side]["device"]: (index, side) for index, column in enumerate(columns) for side in SIDES
            if column.get(side)}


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
    """A ptap from the VSS strip to below the NWell and an ntap from above it to the VDD strip.

    Each reaches its rail's tap strip through its own active, as a neck does, so the column needs no
    contact and no Metal1 and leaves every Metal1 row free for wiring across it."""
    size = placement.size
    half = size.contact_reach
    ptap_top = NWELL_EDGE - size.substrate_tie_to_nwell
    # The pSD of the ptap runs up into the row's pSD far enough to join it at pSD_a, and the cut over the
    # ntap begins there, so that no pSD strip narrower than pSD_a is left.
    join = max(NWELL_EDGE + size.substrate_tie_to_nwell - size.psd_to_ntap, ROW_PSD_BOTTOM + size.psd_width)
    ntap_bottom = join + size.psd_to_ntap
    left, right = x - half - size.psd_enclosure_pwell, x + half + size.psd_enclosure_pwell
    return dict(
        activ=[(x - half, 0, x + half, ptap_top), (x - half, ntap_bottom, x + half, HEIGHT)],
        psd_add=(left, 0, right, join),
        psd_cut=[(left, join, right, HEIGHT)],
    )


# GROUP DISTANCES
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
