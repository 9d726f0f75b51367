import heapq
import math

from layout.placement import (EDGE_CLEARANCE, HEIGHT, NMOS_BOTTOM, PMOS_TOP, RAIL_HALF, RAILS, ROWS, SIDE_TYPE,
                              SIDES, SITE, PlanError, SpatialIndex, centred, nm, tap_shapes, too_close, um)

# ROUTING
ROUNDS = 60
PRESENT_START = 0.2
PRESENT_GROWTH = 1.4
HISTORY_STEP = 1.0
VIA_COST = 1.5
METAL2_FACTOR = 3.0
STRIPE_COST = 0.5
POLY_FACTOR = 2.0


class RoutingError(PlanError):
    pass


class GeometryError(RoutingError):
    """A shape that the routing left unbuildable, with the rectangles where other nets are in the way."""

    def __init__(self, message, net, layer, places):
        super().__init__(message)
        self.net = net
        self.layer = layer
        self.places = places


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
        self.conflicts = None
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
    taps = [tap_shapes(placement, x) for x in placement.taps]

    # fixed shapes block resources of other owners
    index = {}
    for owner, layer, rect, space in fixed:
        index.setdefault(layer, SpatialIndex()).add(rect, (owner, space or size.spacing[layer]))
    for resource, shapes in enumerate(grid.shapes):
        grid.owner_fixed[resource] |= blocked_by(index, shapes, size.metal2_space)
    # gate contact options
    activ = front["activ"] + [a for shapes in taps for a in shapes["activ"]]
    fixed_poly = front["fixed_poly"]

    def terminal_key(index_column, side):
        column = placement.columns[index_column]
        whole = column["n"] and column["p"] and not placement.split(index_column)
        return (index_column, "np") if whole else (index_column, side)

    jog_of = {terminal_key(*jog["key"]): jog for jog in front["jogs"]}
    joined = {terminal_key(*jog["partner"]) for jog in front["jogs"]}
    gate_terminals = {}
    for index_column, column in enumerate(placement.columns):
        if placement.is_tap(index_column):
            continue
        sides = [s for s in SIDES if column[s]]
        nets_of = {s: placement.devices[column[s]["device"]]["g"] for s in sides}
        if len(sides) == 2 and nets_of["n"] == nets_of["p"]:
            gate_terminals[(index_column, "np")] = (nets_of["n"], sides)
        else:
            for s in sides:
                gate_terminals[(index_column, s)] = (nets_of[s], [s])
    for key in joined:
        del gate_terminals[key]
    slot = {x: grid.slot_of(x) for x in placement.gates if x in grid.slots}
    for key, (net, sides) in gate_terminals.items():
        stripes = [(key[0], sides)]
        own = {(key[0], s) for s in sides}
        jog = jog_of.get(key)
        if jog:
            partner = terminal_key(*jog["partner"])
            partner_sides = ["n", "p"] if partner[1] == "np" else ["p"]
            stripes.append((partner[0], partner_sides))
            own |= {(partner[0], s) for s in partner_sides}
        options = []
        for index_column, stripe_sides in stripes:
            options += gate_options(placement, grid, index, activ, fixed_poly, slot, index_column, stripe_sides,
                                    own, jog)
        if not options:
            raise PlanError(f"{placement.name}: the gate of net {net} in column {key[0]} has no room "
                            f"for a poly contact")
        link_stripe(grid, options)
        terminal(net)["gates"].append(dict(key=key, options=options))
    return nets, fixed, index, contacts, taps, gate_terminals


def gate_options(placement, grid, index, activ, fixed_poly, slot, index_column, sides, own, jog):
    size = placement.size
    gate = placement.gates[index_column]
    length = placement.length(index_column)
    bands = {s: placement.band(index_column, s) for s in sides}
    column = placement.columns[index_column]
    # A split column cuts its poly half way between its actives, the NMOS pad below, the PMOS pad above.
    # The stripes of a jog end at its bar instead.
    cut = None
    if len(sides) == 1 and column["n"] and column["p"] and not jog:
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
        if jog:
            below = pad[3] + size.poly_space <= jog["bar"][1]
            above = pad[1] - size.poly_space >= jog["bar"][3]
            if not (below if sides == ["n"] else above if sides == ["p"] else below or above):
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
        if any(too_close(p, rect, size.poly_space) for p in poly for owner, rect in fixed_poly
               if owner not in own):
            continue
        metal = centred(gate, y, size.contact + 2 * size.metal1_endcap, size.metal1_width)
        shapes = [("GatPoly", p) for p in poly] + [("Metal1", metal)]
        resource = grid.add("gate", shapes, 0.05 * abs(r - len(ROWS) / 2) / len(ROWS), (gate, y))
        grid.owner_fixed[resource] = blocked_by(index, shapes, size.metal2_space)
        grid.link(resource, grid.node[("m1", slot[gate], r)], None)
        options.append(resource)
    return options


def link_stripe(grid, options):
    """Poly links between contacts of one gate, so that a net may run along its own stripe.

    Two contacts on one stripe keep Cnt_b, so they sit two rows apart or more."""
    size = grid.size
    pitch = size.contact + size.contact_space
    for number, a in enumerate(options):
        for b in options[number + 1:]:
            (xa, ya), (xb, yb) = grid.position[a], grid.position[b]
            if xa == xb and abs(ya - yb) < pitch:
                continue
            cost = STRIPE_COST + POLY_FACTOR * um(abs(ya - yb) + abs(xa - xb))
            edge = grid.add("stripe", [], cost, (xa, min(ya, yb)))
            grid.link(a, b, edge)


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
# The conflicts depend on the grid only, so the second net order reuses those of the first.
def conflicts(grid, size, gate_owner):
    if grid.conflicts is not None:
        return grid.conflicts
    count = len(grid.shapes)
    metal_conflicts = [[i] for i in range(count)]
    poly_conflicts = [[] for _ in range(count)]
    for option in gate_owner:
        poly_conflicts[option].append(option)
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
                    poly_conflicts[resource].append(other)
                else:
                    metal_conflicts[resource].append(other)
    grid.conflicts = metal_conflicts, poly_conflicts
    return grid.conflicts


class Router:
    def __init__(self, grid, nets, size, order):
        self.grid = grid
        self.nets = nets
        self.size = size
        self.order = order
        count = len(grid.shapes)
        self.gate_owner = {}
        self.key_net = {}
        for net, info in nets.items():
            for gate in info["gates"]:
                self.key_net[gate["key"]] = net
                for option in gate["options"]:
                    self.gate_owner[option] = gate["key"]
        self.metal_conflicts, self.poly_conflicts = conflicts(grid, size, self.gate_owner)
        self.stripe = {resource for resource, kind in enumerate(grid.kind) if kind == "stripe"}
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
                starts[option] = (self.cost(option, net), None)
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
            starts = {}
            pending.pop(targets[path[-1]])
            used.update(path)
            used.update(e for e in edges if e is not None)
            tree.update(path)
        if pad is None and info["pads"] and (info["fixed"] or info["gates"]):
            raise PlanError(f"{grid.placement.name}: pin {net} has no terminal to join")
        return dict(used=used, pad=pad)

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
                # A gate contact that is no target is reached only along the stripe from one in the tree.
                if neighbour in gate_owner and neighbour not in targets and not (
                        edge in self.stripe and vertex in tree and self.stackable(neighbour, used)):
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

    def stackable(self, option, used):
        key = self.gate_owner[option]
        x, y = self.grid.position[option]
        pitch = self.size.contact + self.size.contact_space
        for other in used:
            if other != option and self.gate_owner.get(other) == key:
                ox, oy = self.grid.position[other]
                if ox == x and abs(oy - y) < pitch:
                    return False
        return True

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
