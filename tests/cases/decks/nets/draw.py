import json
from typing import NamedTuple

import klayout.db as db

from esthold.layers import LAYERS

DBU = 0.001
# Each transistor is source, gate and drain in a row of 0.40, 0.13 and 0.40 um.
DIFFUSION = 0.40
GATE = 0.13
LENGTH = 2 * DIFFUSION + GATE
PAD = 0.30
CONTACT = 0.16
STRIP = 0.16
TRACK_PITCH = 0.40


class Transistor(NamedTuple):
    kind: str
    x: float
    y: float
    drain: str
    gate: str
    source: str
    side: str = "right"
    width: float = 0.42


def nmos(x, drain, gate, source, side="right", y=0.60, width=0.42):
    return Transistor("n", x, y, drain, gate, source, side, width)


def pmos(x, drain, gate, source, side="right", y=0.60, width=0.64):
    return Transistor("p", x, y, drain, gate, source, side, width)


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def square(cx, cy, size):
    return box(cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


# LAYOUT
def draw_gds(path, cell_name, transistors, shorts=(), routed=True):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(cell_name)
    layer = {name: layout.layer(*LAYERS[name]) for name in
             ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.text", "Via1", "Metal2", "pSD", "NWell")}
    pads = {}
    for transistor in transistors:
        x, y, w = transistor.x, transistor.y, transistor.width
        top = y + w
        cell.shapes(layer["Activ"]).insert(box(x, y, x + LENGTH, top))
        # Gate contact below an NMOS and above a PMOS, off the active.
        gate_x = x + DIFFUSION + GATE / 2
        if transistor.kind == "n":
            poly = box(x + DIFFUSION, y - 0.30, x + DIFFUSION + GATE, top + 0.18)
            gate_y = y - 0.30 - PAD / 2
        else:
            poly = box(x + DIFFUSION, y - 0.18, x + DIFFUSION + GATE, top + 0.30)
            gate_y = top + 0.30 + PAD / 2
            cell.shapes(layer["pSD"]).insert(box(x - 0.10, y - 0.10, x + LENGTH + 0.10, top + 0.10))
        cell.shapes(layer["GatPoly"]).insert(poly)
        cell.shapes(layer["GatPoly"]).insert(square(gate_x, gate_y, PAD))
        left, right = x + DIFFUSION / 2, x + LENGTH - DIFFUSION / 2
        drain_x, source_x = (right, left) if transistor.side == "right" else (left, right)
        middle = y + w / 2
        for terminal, net, cx, cy in (("g", transistor.gate, gate_x, gate_y), ("d", transistor.drain, drain_x, middle),
                                      ("s", transistor.source, source_x, middle)):
            cell.shapes(layer["Cont"]).insert(square(cx, cy, CONTACT))
            cell.shapes(layer["Metal1"]).insert(square(cx, cy, PAD))
            cell.shapes(layer["Metal1.text"]).insert(db.Text(net.lower(), round(cx / DBU), round(cy / DBU)))
            if terminal != "g":
                pads.setdefault(net, []).append((cx, cy))
    if routed:
        route(cell, layer, pads, transistors)
    well(cell, layer, transistors)
    for short in shorts:
        cell.shapes(layer["Metal1"]).insert(box(*short))
    layout.write(str(path))


def route(cell, layer, pads, transistors):
    """Join the diffusions of one net by Metal1 strips up to a Metal2 track of that net above every device."""
    ceiling = max(t.y + t.width for t in transistors) + 1.0
    routed = [net for net, points in pads.items() if len(points) > 1]
    for index, net in enumerate(routed):
        track = ceiling + index * TRACK_PITCH
        xs = [cx for cx, _ in pads[net]]
        for cx, cy in pads[net]:
            cell.shapes(layer["Metal1"]).insert(box(cx - STRIP / 2, cy, cx + STRIP / 2, track + 0.10))
            cell.shapes(layer["Via1"]).insert(square(cx, track, 0.19))
        cell.shapes(layer["Metal2"]).insert(box(min(xs) - 0.15, track - 0.15, max(xs) + 0.15, track + 0.15))


def well(cell, layer, transistors):
    """One NWell over every PMOS, joined by a bar above the Metal2 tracks."""
    pmos_list = [t for t in transistors if t.kind == "p"]
    if not pmos_list:
        return
    bar = max(t.y + t.width for t in transistors) + 1.0 + TRACK_PITCH * len(transistors) + 1.0
    region = db.Region()
    for t in pmos_list:
        region.insert(box(t.x - 0.31, t.y - 0.31, t.x + LENGTH + 0.31, bar + 0.5))
    left = min(t.x for t in pmos_list) - 0.31
    right = max(t.x for t in pmos_list) + LENGTH + 0.31
    region.insert(box(left, bar, right, bar + 0.5))
    region.merge()
    cell.shapes(layer["NWell"]).insert(region)


# SCHEMATIC AND STICK
def write_cdl(path, cell_name, transistors, extra=()):
    lines = []
    nets = []
    for index, t in enumerate(list(transistors) + list(extra)):
        model = "sg13_lv_nmos" if t.kind == "n" else "sg13_lv_pmos"
        bulk = "VSS" if t.kind == "n" else "VDD"
        lines.append(f"M{index + 1} {t.drain} {t.gate} {t.source} {bulk} {model} w={t.width:.2f}u l={GATE:.2f}u ng=1")
        nets += [t.drain, t.gate, t.source]
    ports = " ".join(dict.fromkeys(nets))
    text = f".SUBCKT {cell_name} {ports}\n" + "\n".join(lines) + "\n.ENDS\n"
    path.write_text(text)


def write_stick(path, cell_name, groups):
    stick = dict(cell=cell_name, technology="sg13g2", ports=[], devices={}, groups=groups, copies={})
    path.write_text(json.dumps(stick, indent=1))


def group(members, drains):
    return dict(members=[list(member) for member in members], drains=list(drains))


def build(folder, case):
    cell = case["cell"]
    gds, cdl, stick = folder / f"{cell}.gds", folder / f"{cell}.cdl", folder / f"{cell}.json"
    draw_gds(gds, cell, case["transistors"], case.get("shorts", ()), case.get("routed", True))
    write_cdl(cdl, cell, case["transistors"], case.get("extra", ()))
    write_stick(stick, cell, case.get("groups", {}))
    return gds, cdl, stick


# CASES
def facing(gap, first, second, kind_first="n", kind_second="n", x=0.0):
    """Two transistors whose drains face each other `gap` um apart."""
    make = {"n": nmos, "p": pmos}
    return [make[kind_first](x, first, f"g_{first}", f"s_{first}", "right"),
            make[kind_second](x + LENGTH + gap, second, f"g_{second}", f"s_{second}", "left")]


def spaced(gap):
    return dict(cell="case_spaced", transistors=facing(gap, "x1", "x3"),
                groups={"x1_x3": group([["x1"], ["x3"]], ["nn"])})


def diagonal(dx, dy):
    lower = nmos(0.0, "x1", "g_x1", "s_x1", "right")
    upper = nmos(LENGTH + dx, "x3", "g_x3", "s_x3", "left", y=lower.y + lower.width + dy)
    return dict(cell="case_diagonal", transistors=[lower, upper],
                groups={"x1_x3": group([["x1"], ["x3"]], ["nn"])})


def least(closer_first):
    """x1 has two drains, 1.20 um right of x3 and 1.70 um left of it."""
    near = nmos(LENGTH + 1.20, "x1", "g_near", "s_near", "left")
    far = nmos(DIFFUSION + GATE - 1.70 - LENGTH, "x1", "g_far", "s_far", "right")
    middle = nmos(0.0, "x3", "g_x3", "s_x3", "right")
    order = [near, middle, far] if closer_first else [far, middle, near]
    return dict(cell="case_least", transistors=order, groups={"x1_x3": group([["x1"], ["x3"]], ["nn"])})


def directed(flagged):
    """x1 and x2 each drain an NMOS and a PMOS; their nearest drains are 1.50 um apart."""
    near_kind, far_kind = ("p", "n") if flagged else ("n", "p")
    make = {"n": nmos, "p": pmos}
    transistors = [make[far_kind](-6.0, "x1", "g_x1f", "s_x1f", "right"),
                   make[near_kind](0.0, "x1", "g_x1n", "s_x1n", "right"),
                   make[far_kind](LENGTH + 1.50, "x2", "g_x2n", "s_x2n", "left"),
                   make[near_kind](8.0, "x2", "g_x2f", "s_x2f", "left")]
    return dict(cell="case_directed", transistors=transistors,
                groups={"x1_x2": group([["x1"], ["x2"]], ["pn"])})


def unnamed():
    """x1 and x3 drains 1.00 um apart, in a group that pairs only PMOS drains, which are far apart."""
    transistors = facing(1.00, "x1", "x3") + [pmos(-6.0, "x1", "g_x1p", "s_x1p", "right"),
                                              pmos(9.0, "x3", "g_x3p", "s_x3p", "left")]
    return dict(cell="case_unnamed", transistors=transistors,
                groups={"x1_x3": group([["x1"], ["x3"]], ["pp"])})


def copies():
    """Two copies a and b of four nodes: a_sb by b_sb 0.51 um, a_m by b_s 1.50 um, a_mb by a_s 0.51 um."""
    transistors = (facing(0.51, "a_sb", "b_sb", x=0.0) + facing(1.50, "a_m", "b_s", x=6.0)
                   + facing(0.51, "a_mb", "a_s", x=12.0)
                   + [nmos(18.0, "b_m", "g_b_m", "s_b_m"), nmos(21.0, "b_mb", "g_b_mb", "s_b_mb")])
    members = [["a_m", "a_mb", "a_s", "a_sb"], ["b_m", "b_mb", "b_s", "b_sb"]]
    return dict(cell="case_copies", transistors=transistors, groups={"copies": group(members, ["nn"])})


def merged(short):
    """x1 and x3 drains 2.50 um apart, joined by a Metal1 bridge when `short`."""
    transistors = facing(2.50, "x1", "x3")
    middle = 0.60 + 0.21
    bridge = [(LENGTH - DIFFUSION / 2, middle - 0.08, LENGTH + 2.50 + DIFFUSION / 2, middle + 0.08)]
    return dict(cell="case_merged", transistors=transistors, shorts=bridge if short else [],
                groups={"x1_x3": group([["x1"], ["x3"]], ["nn"])})


def missing():
    """The CDL has a transistor on x5 that the layout lacks."""
    case = merged(False)
    case.update(extra=[nmos(0.0, "x5", "g_x5", "s_x5")],
                groups={"x1_x5": group([["x1"], ["x5"]], ["nn"])})
    return case


def opened():
    """The two drains of x1 in `least`, left unjoined."""
    case = least(True)
    case.update(cell="case_opened", routed=False)
    return case


def ungrouped():
    return dict(cell="case_ungrouped", transistors=facing(0.51, "x1", "x3"), groups={})
