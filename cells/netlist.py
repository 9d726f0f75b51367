import argparse
import importlib.util
import json
import os
import re
import sys
import tempfile
import traceback
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
PLAN = ROOT / "layout" / "plan.py"

TECHNOLOGIES = ("sg13g2",)
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}
MINIMUM_LENGTH = 0.13  # microns
NAME_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
PININFO = {"input": "I", "output": "O", "inout": "B"}
TAP = "tap"
COMBINATIONS = ("nn", "np", "pn", "pp")
DRAIN_WORDS = {"like": ("nn", "pp"), "cross": ("np", "pn"), "any": COMBINATIONS}
GROUP_KEYS = ("members", "drains")


class CellError(Exception):
    """A problem with one cell, without the file name that main adds."""


def relative(path: Path) -> str:
    path = Path(os.path.abspath(path))
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


# LOADING


def load_cell(name: str, cells_dir: Path):
    if not NAME_PATTERN.match(name):
        raise CellError(f"'{name}' is not a cell name (letters, digits and _ only)")
    path = cells_dir / f"{name}.py"
    if not path.is_file():
        raise CellError(f"no such cell module: there is no {name}.py in {relative(cells_dir)}")
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    module_name = f"_netlist_cell_{name}"
    spec = importlib.util.spec_from_file_location(module_name, path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SyntaxError as error:
        raise CellError(f"syntax error at line {error.lineno}: {error.msg}") from None
    except ModuleNotFoundError as error:
        raise CellError(f"cannot import: missing module '{error.name}'") from None
    except Exception as error:
        raise CellError(
            f"cannot import: {where(error, path)}{type(error).__name__}: {one_line(error)}"
        ) from None
    return module


def where(exception: BaseException, path: Path) -> str:
    """The last line of `path` in the traceback, as 'line N: '."""
    line = None
    for frame in traceback.extract_tb(exception.__traceback__):
        if Path(frame.filename).resolve() == path.resolve():
            line = frame.lineno
    return f"line {line}: " if line else ""


def one_line(error: BaseException) -> str:
    errors = getattr(error, "errors", None)
    # pydantic ValidationError
    if callable(errors) and hasattr(error, "title"):
        try:
            parts = []
            for entry in errors():
                location = ".".join(str(key) for key in entry["loc"])
                part = f"{error.title}.{location}: {entry['msg']}"
                if entry["type"] != "missing":
                    part += f" (given {entry['input']!r})"
                parts.append(part)
            return "; ".join(parts)
        except Exception:
            pass
    return " ".join(str(error).split())


def get_declarations(cell):
    import hdl21 as h

    missing = [name for name in ("module", "columns", "groups", "copies") if not hasattr(cell, name)]
    if missing:
        raise CellError("declares no " + ", no ".join(f"`{name}`" for name in missing))
    module = cell.module
    if not isinstance(module, h.Module):
        raise CellError(f"`module` is a {type(module).__name__}, not an Hdl21 module")
    columns = cell.columns
    if not isinstance(columns, (list, tuple)) or not columns:
        raise CellError('`columns` must be a non-empty list of (nmos, pmos) pairs and "tap" columns')
    groups = cell.groups
    copies = cell.copies
    tracks = getattr(cell, "tracks", {})
    for name, value in (("groups", groups), ("copies", copies), ("tracks", tracks)):
        if not isinstance(value, dict):
            raise CellError(f"`{name}` must be a dict, not a {type(value).__name__}")
    jogs = getattr(cell, "jogs", [])
    order = getattr(cell, "order", [])
    for name, value in (("jogs", jogs), ("order", order)):
        if isinstance(value, str) or not isinstance(value, (list, tuple)):
            raise CellError(f"`{name}` must be a list, not a {type(value).__name__}")
    return module, columns, groups, copies, tracks, jogs, order


# FLATTENING


def microns(value, what: str, device: str) -> float:
    from hdl21.literal import Literal
    from hdl21.prefix import Prefix, Prefixed

    if value is None:
        raise CellError(f"device {device}: {what} without a value")
    if isinstance(value, Literal):
        if not value.text.strip():
            raise CellError(f"device {device}: {what} without a value")
        raise CellError(f"device {device}: {what} is the expression '{value.text}', not a number")
    if isinstance(value, Prefixed):
        if value.prefix != Prefix.UNIT:
            raise CellError(
                f"device {device}: {what} {value} carries a unit prefix; IhpMosParams takes"
                " plain microns (w=0.74, not 0.74*µ)"
            )
        number = value.number
    elif isinstance(value, (int, float, Decimal)) and not isinstance(value, bool):
        number = value
    else:
        raise CellError(f"device {device}: {what} {value!r} is not a number")
    number = float(number)
    if not number > 0:
        raise CellError(f"device {device}: {what} {number} is not positive")
    return number


# Check device terminals before Hdl21 elaborates, since its message names the instance but not the device.
def check_terminals(module, prefix=()):
    import hdl21 as h

    for instance_name, instance in module.instances.items():
        path = list(prefix) + [instance_name]
        if isinstance(instance.of, h.ExternalModuleCall):
            for terminal in ("d", "g", "s", "b"):
                if instance.conns.get(terminal) is None:
                    raise CellError(f"device M{'_'.join(path)}: terminal {terminal} is not connected")
        elif isinstance(instance.of, h.Module):
            check_terminals(instance.of, path)


# Walk the instance tree here, since hdl21.flatten does not handle the kit's ExternalModule devices.
def flatten(module):
    import hdl21 as h

    check_terminals(module)
    try:
        h.elaborate(module)
    except Exception as error:
        raise CellError(
            f"Hdl21 cannot elaborate `module`: {type(error).__name__}: {one_line(error)}"
        ) from None

    ports, directions = [], {}
    for port_name, port in module.ports.items():
        if port.width != 1:
            raise CellError(f"port {port_name} is {port.width} bits wide; ports must be single nets")
        direction = DIRECTIONS.get(port.direction.name)
        if direction is None:
            raise CellError(f"port {port_name} has no direction (use h.Input, h.Output or h.Inout)")
        ports.append(port_name)
        directions[port_name] = direction
    for rail in ("VDD", "VSS"):
        if rail not in directions:
            raise CellError(f"has no port {rail}")
        if directions[rail] != "inout":
            raise CellError(f"port {rail} must be an h.Inout, not {directions[rail]}")

    devices = {}  # CDL name to record
    nets = {}  # flat name to source path, to find clashes

    def net_name(signal, module, net_map, path):
        if not isinstance(signal, h.Signal):
            raise CellError(
                f"instance {'/'.join(path)}: connection {signal!r} is not a single signal;"
                " the netlist step takes plain signals only"
            )
        if signal.width != 1:
            raise CellError(f"instance {'/'.join(path)}: signal {signal.name} is {signal.width} bits wide")
        if signal.name not in net_map:
            raise CellError(f"instance {'/'.join(path)}: signal {signal.name} is not in {module.name}")
        return net_map[signal.name]

    def walk(module, prefix, net_map):
        for attribute in ("instarrays", "instbundles"):
            if getattr(module, attribute, None):
                names = ", ".join(getattr(module, attribute))
                raise CellError(
                    f"module {module.name}: instance arrays or bundles ({names}) are not supported"
                )
        for instance_name, instance in module.instances.items():
            path = prefix + [instance_name]
            of = instance.of
            connections = {}
            for port, signal in instance.conns.items():
                connections[port] = net_name(signal, module, net_map, path)
            if isinstance(of, h.ExternalModuleCall):
                add_device(of, path, connections)
            elif isinstance(of, h.Module):
                inner = {}
                for port_name in of.ports:
                    if port_name not in connections:
                        raise CellError(f"instance {'/'.join(path)}: port {port_name} is not connected")
                    inner[port_name] = connections[port_name]
                for signal_name in of.signals:
                    flat = "_".join(path + [signal_name])
                    claim(flat, path + [signal_name])
                    inner[signal_name] = flat
                walk(of, path, inner)
            elif isinstance(of, h.PrimitiveCall):
                raise CellError(
                    f"instance {'/'.join(path)} is the generic Hdl21 primitive {of.prim.name};"
                    " use LV_NMOS / LV_PMOS from ihp_hdl21.primitives"
                )
            else:
                raise CellError(
                    f"instance {'/'.join(path)} is a {type(of).__name__}, not a kit device or module"
                )

    def claim(flat, path):
        if flat in nets and nets[flat] != path:
            raise CellError(
                f"net name {flat} is made twice, by {'/'.join(nets[flat])} and {'/'.join(path)}"
            )
        nets[flat] = path

    def add_device(call, path, connections):
        device = "M" + "_".join(path)
        model = call.module.name
        if model not in MODELS:
            raise CellError(f"device {device} is a {model}; only {', '.join(MODELS)} are known")
        if device in devices:
            raise CellError(f"device name {device} is made twice")
        for terminal in ("d", "g", "s", "b"):
            if terminal not in connections:
                raise CellError(f"device {device}: terminal {terminal} is not connected")
        params = call.params
        width = microns(getattr(params, "w", None), "width", device)
        length = microns(getattr(params, "l", None), "length", device)
        if length < MINIMUM_LENGTH - 1e-9:
            raise CellError(f"device {device}: length {length} is below the kit's {MINIMUM_LENGTH} um")
        for extra in ("ng", "m"):
            value = getattr(params, extra, 1)
            number = value.number if hasattr(value, "number") else value
            if number is None or float(number) != 1:
                raise CellError(
                    f"device {device}: {extra}={value}; one finger and no multiplier"
                    " (a repeated device is a repeated instance)"
                )
        kind = MODELS[model]
        if connections["b"] != RAILS[kind]:
            raise CellError(
                f"device {device}: {kind.upper()} bulk is on {connections['b']}, not {RAILS[kind]}"
            )
        devices[device] = {
            "type": kind,
            "model": model,
            "w": width,
            "l": length,
            "d": connections["d"],
            "g": connections["g"],
            "s": connections["s"],
            "b": connections["b"],
        }

    top = {}
    for port_name in module.ports:
        claim(port_name, [port_name])
        top[port_name] = port_name
    for signal_name in module.signals:
        claim(signal_name, [signal_name])
        top[signal_name] = signal_name
    walk(module, [], top)
    if not devices:
        raise CellError("`module` holds no devices")
    return ports, directions, devices


# COLUMNS


def parse_slot(slot, side, index, devices, used):
    """Read a slot of None, NAME or (NAME, left net)."""
    if slot is None:
        return None
    left = None
    if isinstance(slot, (list, tuple)):
        if len(slot) != 2 or not isinstance(slot[0], str) or not isinstance(slot[1], str):
            raise CellError(f"column {index} {side}: {slot!r} is not a device name or (device, left net)")
        name, left = slot
    elif isinstance(slot, str):
        name = slot
    else:
        raise CellError(f"column {index} {side}: {slot!r} is not a device name")
    if name not in devices:
        raise CellError(
            f"column {index} {side}: unknown device {name} (devices: {', '.join(sorted(devices))})"
        )
    want = "nmos" if side == "n" else "pmos"
    if devices[name]["type"] != want:
        raise CellError(
            f"column {index} {side}: device {name} is a {devices[name]['type']}, not an {want}"
        )
    if name in used:
        raise CellError(f"device {name} is used twice in the columns (columns {used[name]} and {index})")
    used[name] = index
    if left is not None and left not in (devices[name]["d"], devices[name]["s"]):
        raise CellError(
            f"column {index} {side}: left net {left} is neither d ({devices[name]['d']})"
            f" nor s ({devices[name]['s']}) of {name}"
        )
    return name, left


def orient(slots, devices):
    """Turn each device of one side so that the most neighbours share a diffusion."""
    options = []
    for slot in slots:
        if slot is None:
            options.append(None)
            continue
        name, fixed = slot
        drain, source = devices[name]["d"], devices[name]["s"]
        choices = [(drain, source), (source, drain)]
        if fixed is not None:
            choices = [choice for choice in choices if choice[0] == fixed][:1]
        elif drain == source:
            choices = choices[:1]
        options.append(choices)

    # best[i][k] is (shared diffusions, path) for slot i in orientation k
    best = []
    for i, choices in enumerate(options):
        if choices is None:
            best.append(None)
            continue
        previous = best[i - 1] if i > 0 else None
        row = []
        for k, (left, _) in enumerate(choices):
            if previous is None:
                row.append((0, [k]))
                continue
            candidates = []
            for j, (score, path) in enumerate(previous):
                shared = options[i - 1][j][1] == left
                # Break ties toward d on the left.
                candidates.append((score + shared, [-step for step in path], path))
            score, _, path = max(candidates)
            row.append((score + 0, path + [k]))
        best.append(row)

    # Walk back from the end of each run
    result = [None] * len(slots)
    i = len(options) - 1
    while i >= 0:
        if options[i] is None:
            i -= 1
            continue
        score, _, path = max((score, [-step for step in path], path) for score, path in best[i])
        start = i - len(path) + 1
        for j, k in enumerate(path):
            name = slots[start + j][0]
            left, right = options[start + j][k]
            result[start + j] = {"device": name, "left": left, "right": right}
        i = start - 1
    return result


# A column's NMOS and PMOS may have different gate nets, since the stick step cuts the poly in the gap.
def build_columns(columns, devices):
    used = {}
    parsed = []
    for index, column in enumerate(columns):
        if column == TAP:
            parsed.append(None)
            continue
        if not isinstance(column, (list, tuple)) or len(column) != 2:
            raise CellError(f'column {index}: {column!r} is not an (nmos, pmos) pair or "{TAP}"')
        nmos = parse_slot(column[0], "n", index, devices, used)
        pmos = parse_slot(column[1], "p", index, devices, used)
        if nmos is None and pmos is None:
            raise CellError(f"column {index} holds no device")
        parsed.append((nmos, pmos))
    missing = [device for device in devices if device not in used]
    if missing:
        raise CellError(
            f"device{'s' if len(missing) > 1 else ''} {', '.join(missing)} missing from the columns"
        )
    # A tap column is an empty slot on both sides, so no diffusion is shared across it.
    nmos_sides = orient([column and column[0] for column in parsed], devices)
    pmos_sides = orient([column and column[1] for column in parsed], devices)
    result = []
    for column, nmos, pmos in zip(parsed, nmos_sides, pmos_sides):
        if column is None:
            result.append({"n": None, "p": None, "tap": True})
        else:
            result.append({"n": nmos, "p": pmos})
    return result


# GROUPS AND COPIES


def check_group(name, group, nets):
    if not isinstance(group, dict) or set(group) != set(GROUP_KEYS):
        raise CellError(
            f"group {name}: must be a dict with exactly the keys members and drains, not {group!r}"
        )
    members = group["members"]
    if isinstance(members, str) or not isinstance(members, (list, tuple)):
        raise CellError(f"group {name}: members must be a list of lists of nets, not {members!r}")
    if len(members) < 2:
        count = f"{len(members)} member{'' if len(members) == 1 else 's'}"
        raise CellError(f"group {name}: has {count}, needs at least 2")
    owner = {}
    out_members = []
    for index, member in enumerate(members):
        if isinstance(member, str) or not isinstance(member, (list, tuple)):
            raise CellError(f"group {name}: member {index} {member!r} is not a list of nets")
        if not member:
            raise CellError(f"group {name}: member {index} is empty")
        for net in member:
            if not isinstance(net, str) or net not in nets:
                raise CellError(f"group {name}: member {index} names {net!r}, which is no net of the devices")
            if net in owner and owner[net] == index:
                raise CellError(f"group {name}: net {net} is twice in member {index}")
            if net in owner:
                raise CellError(f"group {name}: net {net} is in member {owner[net]} and in member {index}")
            owner[net] = index
        out_members.append(list(member))
    drains = group["drains"]
    if isinstance(drains, str):
        if drains not in DRAIN_WORDS:
            raise CellError(
                f"group {name}: drains '{drains}' is unknown; give {', '.join(DRAIN_WORDS)}"
                f" or a list of {', '.join(COMBINATIONS)}"
            )
        combinations = list(DRAIN_WORDS[drains])
    elif isinstance(drains, (list, tuple)):
        if not drains:
            raise CellError(f"group {name}: drains is an empty list, so the group pairs nothing")
        combinations = []
        for combination in drains:
            if combination not in COMBINATIONS:
                raise CellError(
                    f"group {name}: drain combination {combination!r} is unknown;"
                    f" give {', '.join(COMBINATIONS)}"
                )
            if combination in combinations:
                raise CellError(f"group {name}: drain combination {combination} is given twice")
            combinations.append(combination)
    else:
        raise CellError(f"group {name}: drains {drains!r} is neither a word nor a list of combinations")
    return {"members": out_members, "drains": sorted(combinations)}


def check_extras(groups, copies, tracks, devices):
    nets = set()
    for record in devices.values():
        nets.update((record["d"], record["g"], record["s"], record["b"]))
    out_groups = {name: check_group(name, group, nets) for name, group in groups.items()}
    out_copies = {}
    for copy_name, names in copies.items():
        if isinstance(names, str) or not isinstance(names, (list, tuple)):
            raise CellError(f"copy {copy_name}: must be a list of device names")
        for device in names:
            if device not in devices:
                raise CellError(f"copy {copy_name}: unknown device {device}")
        out_copies[copy_name] = list(names)
    out_tracks = {}
    for net, index in tracks.items():
        if net not in nets:
            raise CellError(f"tracks: unknown net {net}")
        if isinstance(index, bool) or not isinstance(index, int) or index < 0:
            raise CellError(f"tracks: net {net} has track {index!r}, not an index >= 0")
        out_tracks[net] = index
    return out_groups, out_copies, out_tracks


# The planner's check, run by check_plan, judges the devices and nets that jogs and order name.
def check_routing(jogs, order):
    out_jogs = []
    for jog in jogs:
        if isinstance(jog, str) or not isinstance(jog, (list, tuple)) or len(jog) != 2:
            raise CellError(f"jog {jog!r}: must be a pair (NMOS device, PMOS device)")
        out_jogs.append(list(jog))
    return out_jogs, list(order)


# WRITING


# Append u to every size, since the kit's models read a bare number as metres.
def format_microns(value: float) -> str:
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text + "u"


def cdl_text(name, source, ports, directions, devices):
    pins = [port for port in ports if directions[port] == "input"]
    pins += [port for port in ports if directions[port] == "output"]
    pins += [port for port in ports if directions[port] == "inout"]
    lines = [
        f"* Generated by cells/netlist.py from {source}; do not edit",
        f".SUBCKT {name} {' '.join(ports)}",
        "*.PININFO " + " ".join(f"{pin}:{PININFO[directions[pin]]}" for pin in pins),
    ]
    for device, record in devices.items():
        lines.append(
            f"{device} {record['d']} {record['g']} {record['s']} {record['b']} {record['model']}"
            f" w={format_microns(record['w'])} l={format_microns(record['l'])} ng=1"
        )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


# Run only the planner's structural check, since routing is a plan step of its own.
def check_plan(stick):
    if not PLAN.is_file():
        raise CellError(f"cannot check the columns: the planner {relative(PLAN)} does not exist")
    spec = importlib.util.spec_from_file_location("_netlist_layout_plan", PLAN)
    planner = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(planner)
    except Exception as error:
        raise CellError(
            f"cannot load the planner {relative(PLAN)}: {type(error).__name__}: {one_line(error)}"
        ) from None
    check = getattr(planner, "check", None)
    if not callable(check):
        raise CellError(f"cannot check the columns: the planner {relative(PLAN)} has no check()")
    try:
        check(stick)
    except getattr(planner, "PlanError", ValueError) as error:
        raise CellError(f"the stick plan cannot be met: {one_line(error)}") from None


def outputs(name, out):
    return out / "cdl" / f"{name}.cdl", out / "stick" / f"{name}.json"


def write_atomic(pairs):
    temporaries = []
    try:
        for path, text in pairs:
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
            temporaries.append((temporary, path))
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
                stream.flush()
                os.fsync(stream.fileno())
        for temporary, path in temporaries:
            os.replace(temporary, path)
    except BaseException:
        for temporary, _ in temporaries:
            if os.path.exists(temporary):
                os.unlink(temporary)
        raise


def netlist_cell(name, cells_dir, out, technology):
    """Build the views of one cell in memory."""
    if technology not in TECHNOLOGIES:
        raise CellError(
            f"technology '{technology}' is not known; the netlist step knows only {', '.join(TECHNOLOGIES)}"
        )
    cell = load_cell(name, cells_dir)
    module, columns, groups, copies, tracks, jogs, order = get_declarations(cell)
    ports, directions, devices = flatten(module)
    stick_columns = build_columns(columns, devices)
    groups, copies, tracks = check_extras(groups, copies, tracks, devices)
    jogs, order = check_routing(jogs, order)
    stick = {
        "cell": name,
        "generator": "cells/netlist.py",
        "technology": technology,
        "ports": ports,
        "directions": directions,
        "devices": devices,
        "columns": stick_columns,
        "groups": groups,
        "copies": copies,
        "tracks": tracks,
        "jogs": jogs,
        "order": order,
    }
    check_plan(stick)
    source = relative(cells_dir / f"{name}.py") if cells_dir != CELLS else f"cells/{name}.py"
    cdl_path, json_path = outputs(name, out)
    return [
        (cdl_path, cdl_text(name, source, ports, directions, devices)),
        (json_path, json.dumps(stick, indent=2) + "\n"),
    ]


# COMMAND LINE


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cells.netlist",
        description="The netlist step: Hdl21 cell modules to a flat CDL and a stick JSON.",
    )
    parser.add_argument("names", nargs="+", metavar="NAME", help="cell module cells/NAME.py")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    parser.add_argument("--technology", default="sg13g2", help="KLayout technology (default: sg13g2)")
    parser.add_argument("--cells", default=None, help="folder of the cell modules (default: cells/)")
    arguments = parser.parse_args(argv)
    cells_dir = Path(arguments.cells).resolve() if arguments.cells else CELLS
    out = Path(arguments.out)

    failed = 0
    for name in arguments.names:
        label = relative(cells_dir / f"{name}.py") if NAME_PATTERN.match(name) else name
        try:
            views = netlist_cell(name, cells_dir, out, arguments.technology)
            write_atomic(views)
        except Exception as error:
            failed += 1
            if isinstance(error, CellError):
                print(f"netlist: {label}: {error}", file=sys.stderr)
            else:
                # Print the traceback, since this is a fault of the step and not of the cell.
                traceback.print_exc()
                print(
                    f"netlist: {label}: internal error {type(error).__name__}: {one_line(error)}",
                    file=sys.stderr,
                )
            # Remove the views of an earlier run, so that no stale view survives.
            if NAME_PATTERN.match(name):
                for stale in outputs(name, out):
                    if stale.exists():
                        stale.unlink()
                        print(f"netlist: {label}: removed the stale {relative(stale)}", file=sys.stderr)
            continue
        for path, _ in views:
            print(f"netlist: {label}: wrote {relative(path)}")
    if failed:
        print(f"netlist: {failed} of {len(arguments.names)} cells failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
