"""The netlist step: Hdl21 cell modules to a flat CDL and a stick JSON.

    python -m cells.netlist NAME [NAME ...] [--out build] [--technology sg13g2]
                                            [--cells DIR]

For each NAME it imports DIR/NAME.py (DIR is cells/ unless told), elaborates
its Hdl21 `module`, flattens the instance tree itself (hdl21.flatten does not
handle the kit's ExternalModule devices) and writes

    OUT/cdl/NAME.cdl    one flat .SUBCKT in the kit's CDL form
    OUT/stick/NAME.json the stick hand-over of doc/stick.md

A cell module defines:

    module   the Hdl21 module of the cell (ports in CDL order, outputs first)
    columns  list of (nmos, pmos) pairs, left to right; each slot is None, a
             CDL device name, or (device name, left net) to fix which of its
             diffusions is on the left
    groups   {group name: [[net, ...], ...]}  ({} for cells without storage)
    copies   {copy name: [device name, ...]}  ({} likewise)
    tracks   optional {net: Metal2 track index}

Flat names: a device is M plus the path of Hdl21 instance names joined by
`_` (instance `out`, device `n`: `Mout_n`); a net inside an instance is the
path joined by `_` (`stk/ns`: `stk_ns`); a top-level net keeps its name.

Each view is written to a temporary file in its folder and renamed when
complete. A cell that fails writes nothing, and any view of it left by an
earlier run is removed so no stale view survives. Every problem is reported
as `netlist: FILE: problem` and the step exits non-zero.
"""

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
MIN_L = 0.13  # microns, the shortest LV gate of the kit
NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
PININFO = {"input": "I", "output": "O", "inout": "B"}


class CellError(Exception):
    """A problem with one cell's input; the message names no file (added later)."""


def rel(path: Path) -> str:
    """`path` relative to the working folder when it is inside it."""
    path = Path(os.path.abspath(path))
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


# ---------------------------------------------------------------- loading


def load_cell(name: str, cells_dir: Path):
    """Import DIR/NAME.py and return the Python module object."""
    if not NAME_RE.match(name):
        raise CellError(f"'{name}' is not a cell name (letters, digits and _ only)")
    path = cells_dir / f"{name}.py"
    if not path.is_file():
        raise CellError(f"no such cell module: there is no {name}.py in {rel(cells_dir)}")
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    modname = f"_netlist_cell_{name}"
    spec = importlib.util.spec_from_file_location(modname, path)
    pymod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(pymod)
    except SyntaxError as e:
        raise CellError(f"syntax error at line {e.lineno}: {e.msg}") from None
    except ModuleNotFoundError as e:
        raise CellError(f"cannot import: missing module '{e.name}'") from None
    except Exception as e:  # anything the cell module raises while it is built
        raise CellError(f"cannot import: {where(e, path)}{type(e).__name__}: {one_line(e)}") from None
    return pymod


def where(exc: BaseException, path: Path) -> str:
    """'line N: ' for the deepest frame of `exc` inside `path`, else ''."""
    line = None
    for frame in traceback.extract_tb(exc.__traceback__):
        if Path(frame.filename).resolve() == path.resolve():
            line = frame.lineno
    return f"line {line}: " if line else ""


def one_line(e: BaseException) -> str:
    errors = getattr(e, "errors", None)
    if callable(errors) and hasattr(e, "title"):  # a pydantic ValidationError
        try:
            parts = []
            for err in errors():
                part = f"{e.title}.{'.'.join(str(x) for x in err['loc'])}: {err['msg']}"
                if err["type"] != "missing":
                    part += f" (given {err['input']!r})"
                parts.append(part)
            return "; ".join(parts)
        except Exception:
            pass
    return " ".join(str(e).split())


def get_attrs(pymod):
    """The cell module's declarations, checked for presence and shape."""
    import hdl21 as h

    missing = [a for a in ("module", "columns", "groups", "copies") if not hasattr(pymod, a)]
    if missing:
        raise CellError("declares no " + ", no ".join(f"`{a}`" for a in missing))
    module = pymod.module
    if not isinstance(module, h.Module):
        raise CellError(f"`module` is a {type(module).__name__}, not an Hdl21 module")
    columns = pymod.columns
    if not isinstance(columns, (list, tuple)) or not columns:
        raise CellError("`columns` must be a non-empty list of (nmos, pmos) pairs")
    groups = pymod.groups
    copies = pymod.copies
    tracks = getattr(pymod, "tracks", {})
    for attr, value in (("groups", groups), ("copies", copies), ("tracks", tracks)):
        if not isinstance(value, dict):
            raise CellError(f"`{attr}` must be a dict, not a {type(value).__name__}")
    return module, columns, groups, copies, tracks


# ---------------------------------------------------------------- flattening


def microns(value, what: str, dev: str) -> float:
    """A device parameter as a number of microns, or a CellError."""
    from hdl21.literal import Literal
    from hdl21.prefix import Prefix, Prefixed

    if value is None:
        raise CellError(f"device {dev}: {what} without a value")
    if isinstance(value, Literal):
        if not value.text.strip():
            raise CellError(f"device {dev}: {what} without a value")
        raise CellError(f"device {dev}: {what} is the expression '{value.text}', not a number")
    if isinstance(value, Prefixed):
        if value.prefix != Prefix.UNIT:
            raise CellError(
                f"device {dev}: {what} {value} carries a unit prefix; IhpMosParams takes"
                " plain microns (w=0.74, not 0.74*µ)"
            )
        number = value.number
    elif isinstance(value, (int, float, Decimal)) and not isinstance(value, bool):
        number = value
    else:
        raise CellError(f"device {dev}: {what} {value!r} is not a number")
    number = float(number)
    if not number > 0:
        raise CellError(f"device {dev}: {what} {number} is not positive")
    return number


def flatten(module):
    """Walk the elaborated instance tree: (ports, directions, devices, nets)."""
    import hdl21 as h

    try:
        h.elaborate(module)
    except Exception as e:
        raise CellError(f"Hdl21 cannot elaborate `module`: {type(e).__name__}: {one_line(e)}") from None

    ports, directions = [], {}
    for pname, port in module.ports.items():
        if port.width != 1:
            raise CellError(f"port {pname} is {port.width} bits wide; ports must be single nets")
        direction = DIRECTIONS.get(port.direction.name)
        if direction is None:
            raise CellError(f"port {pname} has no direction (use h.Input, h.Output or h.Inout)")
        ports.append(pname)
        directions[pname] = direction
    for rail in ("VDD", "VSS"):
        if rail not in directions:
            raise CellError(f"has no port {rail}")
        if directions[rail] != "inout":
            raise CellError(f"port {rail} must be an h.Inout, not {directions[rail]}")

    devices = {}  # CDL name -> record
    nets = {}  # flat net name -> path it came from, to find clashes

    def net_name(sig, mod, netmap, path):
        if not isinstance(sig, h.Signal):
            raise CellError(
                f"instance {'/'.join(path)}: connection {sig!r} is not a single signal;"
                " the netlist step takes plain signals only"
            )
        if sig.width != 1:
            raise CellError(f"instance {'/'.join(path)}: signal {sig.name} is {sig.width} bits wide")
        if sig.name not in netmap:
            raise CellError(f"instance {'/'.join(path)}: signal {sig.name} is not in {mod.name}")
        return netmap[sig.name]

    def walk(mod, prefix, netmap):
        for attr in ("instarrays", "instbundles"):
            if getattr(mod, attr, None):
                names = ", ".join(getattr(mod, attr))
                raise CellError(f"module {mod.name}: instance arrays or bundles ({names}) are not supported")
        for iname, inst in mod.instances.items():
            path = prefix + [iname]
            of = inst.of
            conns = {}
            for port, sig in inst.conns.items():
                conns[port] = net_name(sig, mod, netmap, path)
            if isinstance(of, h.ExternalModuleCall):
                add_device(of, path, conns)
            elif isinstance(of, h.Module):
                inner = {}
                for pname in of.ports:
                    if pname not in conns:
                        raise CellError(f"instance {'/'.join(path)}: port {pname} is not connected")
                    inner[pname] = conns[pname]
                for sname in of.signals:
                    flat = "_".join(path + [sname])
                    claim(flat, path + [sname])
                    inner[sname] = flat
                walk(of, path, inner)
            elif isinstance(of, h.PrimitiveCall):
                raise CellError(
                    f"instance {'/'.join(path)} is the generic Hdl21 primitive {of.prim.name};"
                    " use LV_NMOS / LV_PMOS from ihp_hdl21.primitives"
                )
            else:
                raise CellError(f"instance {'/'.join(path)} is a {type(of).__name__}, not a kit device or module")

    def claim(flat, path):
        if flat in nets and nets[flat] != path:
            raise CellError(f"net name {flat} is made twice, by {'/'.join(nets[flat])} and {'/'.join(path)}")
        nets[flat] = path

    def add_device(call, path, conns):
        dev = "M" + "_".join(path)
        model = call.module.name
        if model not in MODELS:
            raise CellError(f"device {dev} is a {model}; only {', '.join(MODELS)} are known")
        if dev in devices:
            raise CellError(f"device name {dev} is made twice")
        for t in ("d", "g", "s", "b"):
            if t not in conns:
                raise CellError(f"device {dev}: terminal {t} is not connected")
        params = call.params
        w = microns(getattr(params, "w", None), "width", dev)
        l = microns(getattr(params, "l", None), "length", dev)
        if l < MIN_L - 1e-9:
            raise CellError(f"device {dev}: length {l} is below the kit's {MIN_L} um")
        for extra in ("ng", "m"):
            value = getattr(params, extra, 1)
            number = value.number if hasattr(value, "number") else value
            if number is None or float(number) != 1:
                raise CellError(
                    f"device {dev}: {extra}={value}; one finger and no multiplier"
                    " (a repeated device is a repeated instance)"
                )
        kind = MODELS[model]
        if conns["b"] != RAILS[kind]:
            raise CellError(f"device {dev}: {kind.upper()} bulk is on {conns['b']}, not {RAILS[kind]}")
        devices[dev] = {
            "type": kind,
            "model": model,
            "w": w,
            "l": l,
            "d": conns["d"],
            "g": conns["g"],
            "s": conns["s"],
            "b": conns["b"],
        }

    top = {}
    for pname in module.ports:
        claim(pname, [pname])
        top[pname] = pname
    for sname in module.signals:
        claim(sname, [sname])
        top[sname] = sname
    walk(module, [], top)
    if not devices:
        raise CellError("`module` holds no devices")
    return ports, directions, devices


# ---------------------------------------------------------------- columns


def parse_slot(slot, side, c, devices, used):
    """A column slot: None, NAME or (NAME, left net). Returns (name, left) or None."""
    if slot is None:
        return None
    left = None
    if isinstance(slot, (list, tuple)):
        if len(slot) != 2 or not isinstance(slot[0], str) or not isinstance(slot[1], str):
            raise CellError(f"column {c} {side}: {slot!r} is not a device name or (device, left net)")
        name, left = slot
    elif isinstance(slot, str):
        name = slot
    else:
        raise CellError(f"column {c} {side}: {slot!r} is not a device name")
    if name not in devices:
        raise CellError(f"column {c} {side}: unknown device {name} (devices: {', '.join(sorted(devices))})")
    want = "nmos" if side == "n" else "pmos"
    if devices[name]["type"] != want:
        raise CellError(f"column {c} {side}: device {name} is a {devices[name]['type']}, not an {want}")
    if name in used:
        raise CellError(f"device {name} is used twice in the columns (columns {used[name]} and {c})")
    used[name] = c
    if left is not None and left not in (devices[name]["d"], devices[name]["s"]):
        raise CellError(
            f"column {c} {side}: left net {left} is neither d ({devices[name]['d']})"
            f" nor s ({devices[name]['s']}) of {name}"
        )
    return name, left


def orient(slots, devices):
    """Choose left/right for one side so that neighbours share diffusions.

    `slots` is the side's list of (name, fixed left) or None. A dynamic
    programme over the two orientations of each device maximises the number
    of shared diffusions; a fixed left net is honoured; ties keep d on the
    left. Returns a list of {device, left, right} or None.
    """
    options = []
    for slot in slots:
        if slot is None:
            options.append(None)
            continue
        name, fixed = slot
        d, s = devices[name]["d"], devices[name]["s"]
        opts = [(d, s), (s, d)]
        if fixed is not None:
            opts = [o for o in opts if o[0] == fixed][:1]
        elif d == s:
            opts = opts[:1]
        options.append(opts)

    # best[i][k] = (shares, choice path) for slot i in orientation k
    best = []
    for i, opts in enumerate(options):
        if opts is None:
            best.append(None)
            continue
        prev = best[i - 1] if i > 0 else None
        row = []
        for k, (lft, _) in enumerate(opts):
            if prev is None:
                row.append((0, [k]))
                continue
            cands = []
            for j, (score, path) in enumerate(prev):
                shared = options[i - 1][j][1] == lft
                # higher score first, then prefer earlier (d-left) choices
                cands.append((score + shared, [-x for x in path], path))
            score, _, path = max(cands)
            row.append((score + 0, path + [k]))
        best.append(row)

    # walk back from the end of each unbroken run
    result = [None] * len(slots)
    i = len(options) - 1
    while i >= 0:
        if options[i] is None:
            i -= 1
            continue
        score, _, path = max((sc, [-x for x in p], p) for sc, p in best[i])
        start = i - len(path) + 1
        for j, k in enumerate(path):
            name = slots[start + j][0]
            lft, rgt = options[start + j][k]
            result[start + j] = {"device": name, "left": lft, "right": rgt}
        i = start - 1
    return result


def build_columns(columns, devices):
    used = {}
    parsed = []
    for c, col in enumerate(columns):
        if not isinstance(col, (list, tuple)) or len(col) != 2:
            raise CellError(f"column {c}: {col!r} is not an (nmos, pmos) pair")
        n = parse_slot(col[0], "n", c, devices, used)
        p = parse_slot(col[1], "p", c, devices, used)
        if n is None and p is None:
            raise CellError(f"column {c} holds no device")
        if n and p and devices[n[0]]["g"] != devices[p[0]]["g"]:
            raise CellError(
                f"column {c}: {n[0]} has gate {devices[n[0]]['g']} and {p[0]} has gate"
                f" {devices[p[0]]['g']}; a column is one poly stripe with one gate net"
            )
        parsed.append((n, p))
    missing = [d for d in devices if d not in used]
    if missing:
        raise CellError(f"device{'s' if len(missing) > 1 else ''} {', '.join(missing)} missing from the columns")
    ns = orient([n for n, _ in parsed], devices)
    ps = orient([p for _, p in parsed], devices)
    return [{"n": n, "p": p} for n, p in zip(ns, ps)]


def check_extras(groups, copies, tracks, devices):
    nets = set()
    for rec in devices.values():
        nets.update((rec["d"], rec["g"], rec["s"], rec["b"]))
    out_groups = {}
    for gname, members in groups.items():
        if not isinstance(members, (list, tuple)):
            raise CellError(f"group {gname}: members must be a list of lists of nets")
        out_groups[gname] = []
        for member in members:
            if isinstance(member, str) or not isinstance(member, (list, tuple)):
                raise CellError(f"group {gname}: member {member!r} is not a list of nets")
            for net in member:
                if net not in nets:
                    raise CellError(f"group {gname}: unknown net {net}")
            out_groups[gname].append(list(member))
    out_copies = {}
    for cname, devs in copies.items():
        if isinstance(devs, str) or not isinstance(devs, (list, tuple)):
            raise CellError(f"copy {cname}: must be a list of device names")
        for dev in devs:
            if dev not in devices:
                raise CellError(f"copy {cname}: unknown device {dev}")
        out_copies[cname] = list(devs)
    out_tracks = {}
    for net, index in tracks.items():
        if net not in nets:
            raise CellError(f"tracks: unknown net {net}")
        if isinstance(index, bool) or not isinstance(index, int) or index < 0:
            raise CellError(f"tracks: net {net} has track {index!r}, not an index >= 0")
        out_tracks[net] = index
    return out_groups, out_copies, out_tracks


# ---------------------------------------------------------------- writing


def fmt_um(value: float) -> str:
    """0.74 -> '0.74u' (microns, with the unit the models need)."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text + "u"


def cdl_text(name, source, ports, directions, devices):
    pins = [p for p in ports if directions[p] == "input"]
    pins += [p for p in ports if directions[p] == "output"]
    pins += [p for p in ports if directions[p] == "inout"]
    lines = [
        f"* Generated by cells/netlist.py from {source}; do not edit",
        f".SUBCKT {name} {' '.join(ports)}",
        "*.PININFO " + " ".join(f"{p}:{PININFO[directions[p]]}" for p in pins),
    ]
    for dev, r in devices.items():
        lines.append(
            f"{dev} {r['d']} {r['g']} {r['s']} {r['b']} {r['model']}"
            f" w={fmt_um(r['w'])} l={fmt_um(r['l'])} ng=1"
        )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def check_plan(stick):
    """The single call site of the planner (layout/plan.py, the lead's)."""
    if not PLAN.is_file():
        print(f"netlist: note: {rel(PLAN)} does not exist yet; columns not planned", file=sys.stderr)
        return
    spec = importlib.util.spec_from_file_location("_netlist_layout_plan", PLAN)
    plan_mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(plan_mod)
    except Exception as e:
        raise CellError(f"cannot load the planner {rel(PLAN)}: {type(e).__name__}: {one_line(e)}") from None
    try:
        plan_mod.plan(stick)
    except ValueError as e:
        raise CellError(f"the stick plan cannot be met: {one_line(e)}") from None


def outputs(name, out):
    return out / "cdl" / f"{name}.cdl", out / "stick" / f"{name}.json"


def write_atomic(pairs):
    """Write every (path, text) to a temporary file beside it, then rename all."""
    temps = []
    try:
        for path, text in pairs:
            path.parent.mkdir(parents=True, exist_ok=True)
            fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
            temps.append((tmp, path))
            with os.fdopen(fd, "w") as f:
                f.write(text)
                f.flush()
                os.fsync(f.fileno())
        for tmp, path in temps:
            os.replace(tmp, path)
    except BaseException:
        for tmp, _ in temps:
            if os.path.exists(tmp):
                os.unlink(tmp)
        raise


def netlist_cell(name, cells_dir, out, technology):
    """Build the views of one cell in memory; return [(path, text), ...]."""
    if technology not in TECHNOLOGIES:
        raise CellError(f"technology '{technology}' is not known; the netlist step knows only {', '.join(TECHNOLOGIES)}")
    pymod = load_cell(name, cells_dir)
    module, columns, groups, copies, tracks = get_attrs(pymod)
    ports, directions, devices = flatten(module)
    cols = build_columns(columns, devices)
    groups, copies, tracks = check_extras(groups, copies, tracks, devices)
    stick = {
        "cell": name,
        "generator": "cells/netlist.py",
        "technology": technology,
        "ports": ports,
        "directions": directions,
        "devices": devices,
        "columns": cols,
        "groups": groups,
        "copies": copies,
        "tracks": tracks,
    }
    check_plan(stick)
    source = rel(cells_dir / f"{name}.py") if cells_dir != CELLS else f"cells/{name}.py"
    cdl_path, json_path = outputs(name, out)
    return [
        (cdl_path, cdl_text(name, source, ports, directions, devices)),
        (json_path, json.dumps(stick, indent=2) + "\n"),
    ]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m cells.netlist", description=__doc__.split("\n\n")[0])
    ap.add_argument("names", nargs="+", metavar="NAME", help="cell module cells/NAME.py")
    ap.add_argument("--out", default="build", help="build folder (default: build)")
    ap.add_argument("--technology", default="sg13g2", help="KLayout technology (default: sg13g2)")
    ap.add_argument("--cells", default=None, help="folder of the cell modules (default: cells/)")
    args = ap.parse_args(argv)
    cells_dir = Path(args.cells).resolve() if args.cells else CELLS
    out = Path(args.out)

    failed = 0
    for name in args.names:
        label = rel(cells_dir / f"{name}.py") if NAME_RE.match(name) else name
        try:
            views = netlist_cell(name, cells_dir, out, args.technology)
            write_atomic(views)
        except Exception as e:
            failed += 1
            if isinstance(e, CellError):
                print(f"netlist: {label}: {e}", file=sys.stderr)
            else:  # a fault of this step, not of the cell; still no view survives
                traceback.print_exc()
                print(f"netlist: {label}: internal error {type(e).__name__}: {one_line(e)}", file=sys.stderr)
            if NAME_RE.match(name):
                for stale in outputs(name, out):
                    if stale.exists():
                        stale.unlink()
                        print(f"netlist: {label}: removed the stale {rel(stale)}", file=sys.stderr)
            continue
        for path, _ in views:
            print(f"netlist: {label}: wrote {rel(path)}")
    if failed:
        print(f"netlist: {failed} of {len(args.names)} cells failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
