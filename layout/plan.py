import math

# RULES (um)
SITE = 0.48
HEIGHT = 3.78
GRID = 0.005
CONTACT = 0.16
CONTACT_SPACE = 0.18
ACTIV_ENCLOSURE = 0.07
ACTIV_SPACE = 0.21
POLY_SPACE = 0.18
POLY_TO_ACTIV = 0.07
POLY_PAD = 0.30
CONTACT_TO_GATE = 0.115
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_MIN_LENGTH = 0.60
VIA1 = 0.19
VIA1_METAL1_SIDE = 0.01
VIA1_METAL1_END = 0.05
VIA1_METAL2_END = 0.05
METAL2_WIDTH = 0.20
METAL2_SPACE = 0.21
METAL2_MIN_LENGTH = 0.75
EDGE_MARGIN = 0.12

# ROW BANDS (um)
NMOS_TOP = 1.33
NMOS_MAX_WIDTH = 0.74
PMOS_BOTTOM = 2.06
PMOS_MAX_WIDTH = 1.12
GAP = round((NMOS_TOP + PMOS_BOTTOM) / 2, 3)
PAD_METAL1 = (GAP - 0.30, GAP + 0.30)
TRACKS = (0.80, 1.22, GAP, 2.27, 2.69, 3.11)
MIN_WIDTH = 0.30

VIA_METAL1_HALF_WIDTH = VIA1 / 2 + VIA1_METAL1_SIDE
VIA_METAL1_HALF_HEIGHT = VIA1 / 2 + VIA1_METAL1_END
# A via pad on one slot and a plain strip on the next need this much between slot centres.
SLOT_PITCH = VIA_METAL1_HALF_WIDTH + METAL1_WIDTH / 2 + METAL1_SPACE
BREAK_PITCH = 2 * (CONTACT / 2 + ACTIV_ENCLOSURE) + ACTIV_SPACE
VIA1_SPACE = 0.22
VIA_PITCH = max(VIA1 + VIA1_SPACE, 2 * VIA_METAL1_HALF_WIDTH + METAL1_SPACE)

RAILS = {"nmos": "VSS", "pmos": "VDD"}
SIDES = ("n", "p")
SIDE_TYPE = {"n": "nmos", "p": "pmos"}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
FIELDS = ("cell", "generator", "technology", "ports", "directions", "devices",
          "columns", "groups", "copies", "tracks")


class PlanError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def gate_to_contact(length):
    return snap(max(SLOT_PITCH, length / 2 + CONTACT_TO_GATE + CONTACT / 2))


def pad_width(length):
    return max(POLY_PAD, length)


def contact_rows(low, high):
    usable = high - low - 2 * ACTIV_ENCLOSURE
    count = int(math.floor((usable + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-9))
    if count < 1:
        return []
    if count == 1:
        return [snap((low + high) / 2 - CONTACT / 2)]
    step = (usable - CONTACT) / (count - 1)
    return [snap(low + ACTIV_ENCLOSURE + i * step) for i in range(count)]


# CHECK INPUT
def check(stick):
    name = stick.get("cell", "?")
    for field in FIELDS:
        if field not in stick:
            raise PlanError(f"{name}: stick field '{field}' is missing")
    if stick["technology"] != "sg13g2":
        raise PlanError(f"{name}: technology '{stick['technology']}' is not sg13g2")
    devices = stick["devices"]
    placed = []
    for index, column in enumerate(stick["columns"]):
        if not isinstance(column, dict) or set(column) != {"n", "p"}:
            raise PlanError(f"{name}: column {index} needs exactly the keys n and p")
        if column["n"] is None and column["p"] is None:
            raise PlanError(f"{name}: column {index} is empty")
        gates = set()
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
            for key in ("type", "model", "w", "l", "d", "g", "s", "b"):
                if key not in device:
                    raise PlanError(f"{name}: device '{entry['device']}' has no '{key}'")
            if device["type"] != SIDE_TYPE[side]:
                raise PlanError(f"{name}: device '{entry['device']}' is {device['type']}, "
                                f"not {SIDE_TYPE[side]}, in column {index} {side}")
            if device["model"] != MODELS[device["type"]]:
                raise PlanError(f"{name}: device '{entry['device']}' model '{device['model']}' is not {MODELS[device['type']]}")
            if {entry["left"], entry["right"]} != {device["d"], device["s"]} or (
                    entry["left"] == entry["right"] and device["d"] != device["s"]):
                raise PlanError(f"{name}: column {index} {side} sides {entry['left']}/{entry['right']} "
                                f"are not the drain and source of '{entry['device']}'")
            if device["b"] != RAILS[device["type"]]:
                raise PlanError(f"{name}: device '{entry['device']}' bulk is '{device['b']}', not {RAILS[device['type']]}")
            width = device["w"]
            limit = NMOS_MAX_WIDTH if side == "n" else PMOS_MAX_WIDTH
            if not isinstance(width, (int, float)) or not MIN_WIDTH - 1e-9 <= width <= limit + 1e-9:
                raise PlanError(f"{name}: device '{entry['device']}' width {width} is outside {MIN_WIDTH} to {limit} um")
            if not isinstance(device["l"], (int, float)) or device["l"] < 0.13 - 1e-9:
                raise PlanError(f"{name}: device '{entry['device']}' length {device['l']} is below 0.13 um")
            gates.add(device["g"])
            placed.append(entry["device"])
        if len(gates) != 1:
            raise PlanError(f"{name}: column {index} has gates {sorted(gates)}, a column shares one gate")
    for device in devices:
        if placed.count(device) != 1:
            raise PlanError(f"{name}: device '{device}' is placed {placed.count(device)} times")


# PLAN
def plan(stick):
    check(stick)
    devices = stick["devices"]
    columns = stick["columns"]
    ports = set(stick["ports"])

    def device(column, side):
        entry = column[side]
        return None if entry is None else devices[entry["device"]]

    def length(column):
        return max(device(column, side)["l"] for side in SIDES if column[side])

    gate_nets = {devices[column[side]["device"]]["g"] for column in columns for side in SIDES if column[side]}

    # diffusion terminal count per net and side
    terminals = {}
    for column in columns:
        for side in SIDES:
            if column[side]:
                for key in ("left", "right"):
                    net = column[side][key]
                    terminals[(side, net)] = terminals.get((side, net), 0) + 1

    def joint(index, side):
        left, right = columns[index][side], columns[index + 1][side]
        if left is None or right is None:
            return "open"
        if left["right"] != right["left"]:
            return "break"
        net = left["right"]
        device_type = SIDE_TYPE[side]
        inner = (net not in ports and net != RAILS[device_type] and net not in gate_nets
                 and terminals[(side, net)] == 2 and (("n" if side == "p" else "p"), net) not in terminals)
        return "series" if inner else "shared"

    # gate positions
    gates = []
    x = 0.0
    for index, column in enumerate(columns):
        half = gate_to_contact(length(column))
        if index == 0:
            x = half
        else:
            previous = columns[index - 1]
            previous_half = gate_to_contact(length(previous))
            joints = [joint(index - 1, side) for side in SIDES]
            if "break" in joints:
                pitch = previous_half + BREAK_PITCH + half
            elif "shared" in joints or "open" in joints:
                pitch = previous_half + half
            else:
                pitch = max(pad_width(length(previous)) / 2 + pad_width(length(column)) / 2 + POLY_SPACE,
                            SLOT_PITCH)
            x = gates[-1] + snap(pitch)
        gates.append(snap(x))

    # diffusion places
    diffusions = []
    spans = {}
    for index, column in enumerate(columns):
        half = gate_to_contact(length(column))
        for side in SIDES:
            entry = column[side]
            if entry is None:
                continue
            own = device(column, side)
            band = band_of(side, own["w"])
            if index == 0 or joint(index - 1, side) in ("open", "break"):
                place = snap(gates[index] - half)
                diffusions.append(dict(side=side, net=entry["left"], x=place, band=band, contact=True))
                spans[entry["device"]] = [place, None]
            if index == len(columns) - 1 or joint(index, side) in ("open", "break"):
                place = snap(gates[index] + half)
                diffusions.append(dict(side=side, net=entry["right"], x=place, band=band, contact=True))
                spans[entry["device"]][1] = place
                continue
            neighbour = device(columns[index + 1], side)
            other = band_of(side, neighbour["w"])
            common = (max(band[0], other[0]), min(band[1], other[1]))
            if all(joint(index, s) == "series" for s in SIDES):
                place = snap((gates[index] + gates[index + 1]) / 2)
            else:
                place = snap(gates[index] + half)
            diffusions.append(dict(side=side, net=entry["right"], x=place, band=common,
                                   contact=joint(index, side) == "shared"))
            spans[entry["device"]][1] = place
            spans[columns[index + 1][side]["device"]] = [place, None]

    first = min([d["x"] for d in diffusions] + gates)
    last = max([d["x"] for d in diffusions] + gates)
    edge = CONTACT / 2 + ACTIV_ENCLOSURE + EDGE_MARGIN
    content = last - first + 2 * edge
    width = math.ceil(round(content / SITE, 6)) * SITE
    shift = snap((width - content) / 2 + edge - first)
    gates = [snap(g + shift) for g in gates]
    for d in diffusions:
        d["x"] = snap(d["x"] + shift)
    spans = {name: (snap(a + shift), snap(b + shift)) for name, (a, b) in spans.items()}

    # metal1 columns
    metal = {}

    def occupy(x, low, high, net):
        metal.setdefault(x, []).append([low, high, net])

    for d in diffusions:
        if not d["contact"]:
            continue
        low, high = d["band"]
        rail = RAILS[SIDE_TYPE[d["side"]]]
        if d["net"] == rail:
            low, high = (0.0, high) if d["side"] == "n" else (low, HEIGHT)
        elif high - low < METAL1_MIN_LENGTH:
            if d["side"] == "n":
                low = high - METAL1_MIN_LENGTH
            else:
                high = low + METAL1_MIN_LENGTH
        occupy(d["x"], snap(low), snap(high), d["net"])
    for index, column in enumerate(columns):
        net = device(column, "n" if column["n"] else "p")["g"]
        low, high = PAD_METAL1
        if net in ports:
            for side in SIDES:
                if column[side]:
                    band = band_of(side, device(column, side)["w"])
                    low, high = min(low, band[0]), max(high, band[1])
        occupy(gates[index], snap(low), snap(high), net)
    # a net on both sides of one place runs through the gap
    for x, pieces in metal.items():
        nets = [p[2] for p in pieces]
        for net in set(nets):
            mine = [p for p in pieces if p[2] == net]
            if len(mine) > 1:
                merged = [min(p[0] for p in mine), max(p[1] for p in mine), net]
                metal[x] = [p for p in pieces if p[2] != net] + [merged]
                pieces = metal[x]
    for x, pieces in metal.items():
        pieces.sort()
        for a, b in zip(pieces, pieces[1:]):
            if b[0] - a[1] < METAL1_SPACE - 1e-9:
                raise PlanError(f"{stick['cell']}: nets {a[2]} and {b[2]} meet on Metal1 at x={x}")

    # nets to route
    access = {}
    for x, pieces in metal.items():
        for low, high, net in pieces:
            access.setdefault(net, []).append(x)
    routes = {}
    order = sorted((net for net, xs in access.items()
                    if len(xs) > 1 and net not in RAILS.values()),
                   key=lambda net: (min(access[net]), net))
    used = {track: [] for track in range(len(TRACKS))}
    for net in order:
        xs = sorted(access[net])
        choices = [stick["tracks"][net]] if net in stick["tracks"] else list(range(len(TRACKS)))
        best = None
        for track in choices:
            if not 0 <= track < len(TRACKS):
                raise PlanError(f"{stick['cell']}: net {net} asks for track {track}, there are {len(TRACKS)}")
            y = TRACKS[track]
            span = (xs[0] - VIA1 / 2 - VIA1_METAL2_END, xs[-1] + VIA1 / 2 + VIA1_METAL2_END)
            if any(span[0] < other[1] + METAL2_SPACE - 1e-9 and other[0] < span[1] + METAL2_SPACE - 1e-9
                   for other in used[track]):
                continue
            cost = 0.0
            blocked = False
            for x in xs:
                low, high = reach(metal[x], net, y)
                if low is None:
                    blocked = True
                    break
                cost += high - low
            if blocked:
                continue
            if best is None or cost < best[1] - 1e-9:
                best = (track, cost)
        if best is None:
            raise PlanError(f"{stick['cell']}: net {net} finds no free Metal2 track")
        track, _ = best
        y = TRACKS[track]
        for x in xs:
            low, high = reach(metal[x], net, y)
            piece = next(p for p in metal[x] if p[2] == net)
            piece[0], piece[1] = min(piece[0], low), max(piece[1], high)
        span = (snap(xs[0] - VIA1 / 2 - VIA1_METAL2_END), snap(xs[-1] + VIA1 / 2 + VIA1_METAL2_END))
        if span[1] - span[0] < METAL2_MIN_LENGTH:
            grow = (METAL2_MIN_LENGTH - (span[1] - span[0])) / 2
            span = (snap(span[0] - grow), snap(span[1] + grow))
        used[track].append(span)
        # neighbouring places of one net share one via and a Metal1 bar
        runs = []
        for x in xs:
            if runs and x - runs[-1][-1] < VIA_PITCH - 1e-9:
                runs[-1].append(x)
            else:
                runs.append([x])
        routes[net] = dict(track=track, y=y, span=span, vias=[run[0] for run in runs],
                           bars=[(run[0], run[-1]) for run in runs if len(run) > 1])

    return dict(cell=stick["cell"], width=snap(width), gates=gates, diffusions=diffusions, spans=spans,
                metal=metal, routes=routes, columns=columns, devices=devices)


def band_of(side, width):
    if side == "n":
        return (snap(NMOS_TOP - width), NMOS_TOP)
    return (PMOS_BOTTOM, snap(PMOS_BOTTOM + width))


def reach(pieces, net, y):
    # Metal1 from the net's own piece to a via on track y, or (None, None) where another net is in the way
    mine = next(p for p in pieces if p[2] == net)
    low = min(mine[0], y - VIA_METAL1_HALF_HEIGHT)
    high = max(mine[1], y + VIA_METAL1_HALF_HEIGHT)
    for other in pieces:
        if other[2] == net:
            continue
        if low < other[1] + METAL1_SPACE - 1e-9 and other[0] < high + METAL1_SPACE - 1e-9:
            return None, None
    return snap(low), snap(high)
