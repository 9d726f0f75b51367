import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from esthold import access as pin_access  # noqa: E402
from esthold import rules as kit_rules  # noqa: E402
from esthold import tracks as kit_tracks  # noqa: E402
from esthold.files import write_atomic  # noqa: E402
from layout.placement import (DRAINS, EDGE_CLEARANCE, HEIGHT, MIN_WIDTH, MODELS, NMOS_MAX_WIDTH,  # noqa: E402
                              PMOS_MAX_WIDTH, RAILS, ROWS, SIDE_TYPE, SIDES, SITE, Dimensions, PlanError,
                              Placement, device_columns, front_end, group_distances, microns, nm, um)
from layout.router import (GeometryError, Grid, Router, RoutingError,  # noqa: E402
                           blocked_by, build_terminals, crowded_gate_lines, pad_candidates, terminal_span)
from layout.shapes import build_shapes, metal2_blockage  # noqa: E402

FIELDS = ("cell", "generator", "technology", "ports", "directions", "devices",
          "columns", "groups", "copies", "tracks", "jogs", "order")

ROOM_STEPS = 14
GEOMETRY_RETRIES = 8
SEARCH_MARGIN = 2000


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
    check_jogs(name, stick)
    nets = {record[key] for record in devices.values() for key in ("d", "g", "s")}
    if not isinstance(stick["order"], list):
        raise PlanError(f"{name}: the second net order is not a list of nets")
    for net in stick["order"]:
        if net not in nets:
            raise PlanError(f"{name}: the second net order names {net}, which is no net of the cell's devices")
    if len(set(stick["order"])) != len(stick["order"]):
        raise PlanError(f"{name}: the second net order names a net twice")


def check_jogs(name, stick):
    where = device_columns(stick["columns"])
    if not isinstance(stick["jogs"], list):
        raise PlanError(f"{name}: jogs is not a list")
    joined = set()
    whole = set()
    for jog in stick["jogs"]:
        if not (isinstance(jog, list) and len(jog) == 2 and all(isinstance(device, str) for device in jog)):
            raise PlanError(f"{name}: jog {jog!r} is not a pair of an NMOS and a PMOS device name")
        nmos, pmos = jog
        for device, side in ((nmos, "n"), (pmos, "p")):
            if device not in where:
                raise PlanError(f"{name}: jog {nmos} {pmos} names {device}, which is in no column")
            if where[device][1] != side:
                raise PlanError(f"{name}: jog {nmos} {pmos} needs an NMOS then a PMOS, and {device} is "
                                f"the {SIDE_TYPE[where[device][1]]} of column {where[device][0]}")
        first, second = where[nmos][0], where[pmos][0]
        if abs(first - second) != 1:
            raise PlanError(f"{name}: a poly jog from column {first} to column {second} joins columns that are "
                            f"not neighbours, and a jog runs only in the gap between neighbours")
        nets = stick["devices"][nmos]["g"], stick["devices"][pmos]["g"]
        if nets[0] != nets[1]:
            raise PlanError(f"{name}: a poly jog from column {first} to column {second} joins the gate nets "
                            f"{nets[0]} and {nets[1]}, and a jog joins gates of one net")
        for device in jog:
            if device in joined:
                raise PlanError(f"{name}: the gate of {device} is in two jogs")
            joined.add(device)
        for index in (first, second):
            column = stick["columns"][index]
            if column["n"] and column["p"] and index in whole:
                raise PlanError(f"{name}: column {index} has one gate net and is in two jogs")
            if column["n"] and column["p"] and stick["devices"][column["n"]["device"]]["g"] == \
                    stick["devices"][column["p"]["device"]]["g"]:
                whole.add(index)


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
    # The outcome at one width depends on the net order, so a second order is tried before more room.
    count = {net: len(nets[net]["fixed"]) + len(nets[net]["gates"]) + (net in ports) for net in order}
    first = [net for net in stick["order"] if net in count]
    second = first + sorted((net for net in order if net not in first),
                            key=lambda net: (-count[net], min(nets[net]["window"]), net))
    errors = []
    for number, net_order in enumerate([order, second] if second != order else [order]):
        router = Router(grid, nets, size, net_order)
        try:
            rounds, shapes = route_and_build(router, placement, grid, fixed, gate_terminals, size)
            break
        except RoutingError as error:
            errors.append(str(error))
    else:
        raise RoutingError("; in the second net order, ".join(errors))
    metal1, metal2, via1, poly, gate_contacts = shapes
    poly = [rect for jog in front["jogs"] for rect in jog["poly"]] + poly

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
    psd_cut = [cut for t in taps for cut in t["psd_cut"]]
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
        "report": dict(rounds=rounds, room_steps=steps, net_order=("first", "second")[number],
                       metal2_tracks_blocked=blocked, metal2_tracks=total,
                       least_access={port: pins[port]["access"] for port in ports}, groups=groups),
    }


def route_and_build(router, placement, grid, fixed, gate_terminals, size):
    try:
        rounds = router.run()
    except PlanError as error:
        raise RoutingError(str(error)) from None
    for retry in range(GEOMETRY_RETRIES + 1):
        try:
            return rounds, build_shapes(placement, grid, router, fixed, gate_terminals)
        except GeometryError as error:
            if retry == GEOMETRY_RETRIES:
                raise
            router.push_away(error, size)
            rounds += router.run()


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
