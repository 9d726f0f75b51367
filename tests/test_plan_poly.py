import copy
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from esthold import files
from esthold import rules as kit_rules
from esthold.decks import geometry
from esthold.decks.run import Context
from layout import placement, plan, router, shapes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "stick"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
GAT_C = 0.18
GAT_D = 0.07


def transistor(kind, drain, gate, source):
    bulk = "VSS" if kind == "nmos" else "VDD"
    return dict(type=kind, model=f"sg13_lv_{kind}", w=0.42, l=0.13, d=drain, g=gate, s=source, b=bulk)


def side(device, left, right):
    return {"device": device, "left": left, "right": right}


def pass_pair(jogs=()):
    """Two split columns of a master latch: N1 on ck and P1 on ckb pass D to m, N2 on ckb and P2 on ck hold it."""
    devices = {"N1": transistor("nmos", "m", "ck", "D"), "P1": transistor("pmos", "m", "ckb", "D"),
               "N2": transistor("nmos", "h", "ckb", "m"), "P2": transistor("pmos", "h", "ck", "m")}
    columns = [{"n": side("N1", "D", "m"), "p": side("P1", "D", "m")},
               {"n": side("N2", "m", "h"), "p": side("P2", "m", "h")}]
    ports = ["h", "D", "ck", "ckb", "VDD", "VSS"]
    return dict(cell="pass_pair", generator="tests", technology="sg13g2", ports=ports,
                directions={port: "inout" if port in ("VDD", "VSS") else "input" for port in ports},
                devices=devices, columns=columns, groups={}, copies={}, tracks={},
                jogs=[list(jog) for jog in jogs], order=[])


@pytest.fixture(scope="module")
def size():
    return placement.Dimensions(kit_rules.load())


@pytest.fixture(scope="module")
def jogged():
    return plan.plan(pass_pair([("N1", "P2")]))


def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return round((dx * dx + dy * dy) ** 0.5, 4)


def bars(result):
    """Poly wider than tall that reaches from one gate to the next."""
    gates = sorted(record["x"] for record in result["devices"].values())
    return [r for r in result["poly"] if r[2] - r[0] > r[3] - r[1] and r[0] <= gates[0] and r[2] >= gates[-1]]


# JOGS
def test_jog_draws_one_bar_between_the_gates(jogged):
    assert len(bars(jogged)) == 1


def test_jog_bar_keeps_gat_c_from_every_activ(jogged):
    bar = bars(jogged)[0]
    assert min(distance(bar, activ) for activ in jogged["activ"]) >= GAT_C


def test_jog_joins_two_gates_into_one_terminal(jogged):
    unjogged = plan.plan(pass_pair())
    gate_contacts = [c for c in jogged["cont"] if 1.0 < c[1] < 2.8]
    assert len(gate_contacts) < len([c for c in unjogged["cont"] if 1.0 < c[1] < 2.8])


def test_other_clock_crosses_the_bar_in_metal1(jogged):
    bar = bars(jogged)[0]
    assert any(m[0] < bar[2] and bar[0] < m[2] and m[1] < bar[3] and bar[1] < m[3] for m in jogged["metal1"]["ckb"])


def test_drawn_jog_passes_eh_gate(jogged, tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    source = tmp_path / "pass_pair.json"
    files.write_atomic(source, json.dumps(jogged) + "\n")
    target = tmp_path / "pass_pair.gds"
    private = tmp_path / "tmp"
    private.mkdir()
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "stick.py"), "-rd", f"input={source}",
                          "-rd", f"output={target}"], capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout",
                                  TMPDIR=str(private)))
    assert run.returncode == 0, run.stderr
    cdl = tmp_path / "pass_pair.cdl"
    cdl.write_text(".SUBCKT pass_pair h D ck ckb VDD VSS\n"
                   "MN1 m ck D VSS sg13_lv_nmos w=0.42u l=0.13u\nMP1 m ckb D VDD sg13_lv_pmos w=0.42u l=0.13u\n"
                   "MN2 h ckb m VSS sg13_lv_nmos w=0.42u l=0.13u\nMP2 h ck m VDD sg13_lv_pmos w=0.42u l=0.13u\n"
                   ".ENDS\n")
    result = geometry.check(Context("pass_pair", target, cdl, out=tmp_path / "out"), "EH.GATE")
    assert [finding.line() for finding in result.findings] == []


def test_jog_between_two_nets_stops_the_step():
    stick = pass_pair([("N1", "P2")])
    stick["devices"]["P2"]["g"] = "ck2"
    with pytest.raises(plan.PlanError, match="pass_pair: a poly jog from column 0 to column 1 joins the gate nets "
                                             "ck and ck2, and a jog joins gates of one net"):
        plan.check(stick)


def test_jog_within_one_column_stops_the_step():
    with pytest.raises(plan.PlanError, match="pass_pair: a poly jog from column 0 to column 0 joins columns that are "
                                             "not neighbours"):
        plan.check(pass_pair([("N1", "P1")]))


@pytest.mark.parametrize("jog, problem", [
    (("P2", "N1"), "jog P2 N1 needs an NMOS then a PMOS, and P2 is the pmos of column 1"),
    (("N1", "P9"), "jog N1 P9 names P9, which is in no column"),
])
def test_garbled_jog_stops_the_step(jog, problem):
    with pytest.raises(plan.PlanError, match=f"pass_pair: {problem}"):
        plan.check(pass_pair([jog]))


def test_gate_in_two_jogs_stops_the_step():
    with pytest.raises(plan.PlanError, match="pass_pair: the gate of N1 is in two jogs"):
        plan.check(pass_pair([("N1", "P2"), ("N1", "P2")]))


def lone_pair():
    """An NMOS-only column on ck beside a PMOS-only column on ck, so that only Gat_c bounds their jog."""
    stick = pass_pair([("N1", "P2")])
    stick["columns"] = [{"n": side("N1", "D", "m"), "p": None}, {"n": None, "p": side("P2", "m", "h")}]
    stick["devices"] = {name: stick["devices"][name] for name in ("N1", "P2")}
    return stick


def grown(monkeypatch, top, bottom):
    band = placement.Placement.band
    monkeypatch.setattr(placement.Placement, "band",
                        lambda self, index, side: (band(self, index, side)[0], top) if side == "n"
                        else (bottom, band(self, index, side)[1]))


JOG_ROOM = (r"finds no height that keeps Gat_c \(0.18 um\) from the actives and Gat_b \(0.18 um\) from the "
            r"other gates")


def test_jog_one_grid_step_short_of_gat_c_stops_the_step(size, monkeypatch):
    # The bar is one poly width, so a gap of 2 Gat_c plus Gat_a holds it exactly.
    top = 1500
    grown(monkeypatch, top, top + 2 * size.endcap + size.poly_width - size.grid)
    placed = placement.Placement(lone_pair(), size).place(0)
    with pytest.raises(plan.PlanError, match=r"pass_pair: the poly jog from column 0 to column 1 for ck " + JOG_ROOM):
        placement.front_end(placed)


def test_jog_bar_just_at_gat_c_passes(size, monkeypatch):
    top = 1500
    bottom = top + 2 * size.endcap + size.poly_width
    grown(monkeypatch, top, bottom)
    placed = placement.Placement(lone_pair(), size).place(0)
    bar = placement.front_end(placed)["jogs"][0]["bar"]
    assert (bar[1] - top, bottom - bar[3]) == (size.endcap, size.endcap)


def test_jog_keeps_gat_b_from_the_other_gates_of_the_pair(size, monkeypatch):
    # Room for Gat_c alone is too little where the pair's other gates end their stripes beside the bar.
    top = 1500
    grown(monkeypatch, top, top + 2 * size.endcap + size.poly_width)
    placed = placement.Placement(pass_pair([("N1", "P2")]), size).place(0)
    with pytest.raises(plan.PlanError, match=JOG_ROOM):
        placement.front_end(placed)


def test_jog_bar_keeps_gat_b_from_other_stripes(jogged):
    bar = bars(jogged)[0]
    others = [(record["x"] - record["l"] / 2, record["bottom"] - GAT_C, record["x"] + record["l"] / 2,
               record["bottom"] + record["w"] + GAT_C) for name, record in jogged["devices"].items()
              if name in ("N2", "P1")]
    assert min(distance(bar, stripe) for stripe in others) >= 0.18


# STACKED PADS
def test_stacked_contacts_two_rows_apart_share_one_pad(size):
    pads, contacts = shapes.stack_pads("cell", (3, "n"), [(1000, 1550), (1000, 1210)], size)
    assert len(contacts) == 2
    assert pads == [(1000 - size.pad // 2, 1210, 1000 + size.pad - size.pad // 2, 1550)]


def test_contacts_four_rows_apart_keep_their_own_pads(size):
    pads, contacts = shapes.stack_pads("cell", (3, "n"), [(1000, 1210), (1000, 1890)], size)
    assert (pads, len(contacts)) == ([], 2)


def test_stacked_contacts_closer_than_cnt_b_stop_the_step(size):
    with pytest.raises(plan.PlanError, match=r"cell: the stacked poly contacts of the gate in column 3 at 1.38 and "
                                             r"1.55 um sit closer than Cnt_b \(0.18 um\)"):
        shapes.stack_pads("cell", (3, "n"), [(1000, 1550), (1000, 1380)], size)


def test_stacked_contacts_just_at_cnt_b_pass(size):
    low = 1210
    high = low + size.contact + size.contact_space
    assert len(shapes.stack_pads("cell", (3, "n"), [(1000, low), (1000, high)], size)[1]) == 2


# STRIPE
class StripeGrid:
    def __init__(self, size, positions):
        self.size = size
        self.position = list(positions)
        self.links = []

    def add(self, kind, found_shapes, base, position):
        self.position.append(position)
        return len(self.position) - 1

    def link(self, a, b, edge):
        self.links.append((a, b))


def test_stripe_links_skip_contacts_closer_than_cnt_b(size):
    rows = [1210, 1380, 1550]
    grid = StripeGrid(size, [(1000, y) for y in rows])
    router.link_stripe(grid, [0, 1, 2])
    assert grid.links == [(0, 2)]


def test_stripe_links_join_both_stripes_of_a_jog(size):
    grid = StripeGrid(size, [(1000, 1210), (1480, 1210)])
    router.link_stripe(grid, [0, 1])
    assert grid.links == [(0, 1)]


# NECKS
@pytest.fixture(scope="module")
def inverters():
    return plan.plan(json.loads((CASES / "two_inverters.json").read_text()))


def test_rail_sources_reach_the_tap_strip_by_a_neck(inverters):
    rails = [d for d in inverters["diffusions"] if d["net"] in ("VSS", "VDD")]
    assert rails and all(not d["contact"] for d in rails)
    for d in rails:
        low, high = (0.0, 0.55) if d["side"] == "n" else (3.23, 3.78)
        assert any(r[1] == low and r[3] == high for r in d["rects"]), d


def test_necks_carry_no_contact_and_no_metal1(inverters):
    necks = [r for d in inverters["diffusions"] if d["net"] in ("VSS", "VDD") for r in d["rects"]]
    inside = [c for c in inverters["cont"] for n in necks if n[0] <= c[0] and c[2] <= n[2] and 0.2 < c[1] < 3.5
              and n[1] <= c[1] and c[3] <= n[3]]
    assert inside == []
    stubs = [m for net in ("VSS", "VDD") for m in inverters["metal1"][net] if 0.3 < m[3] < 3.4 or 0.3 < m[1] < 3.4]
    assert stubs == []


def test_necks_keep_gat_d_from_the_gates(inverters):
    necks = [r for d in inverters["diffusions"] if d["net"] in ("VSS", "VDD") for r in d["rects"]
             if r[1] == 0.0 or r[3] == 3.78]
    gates = [(record["x"] - record["l"] / 2, record["bottom"] - GAT_C, record["x"] + record["l"] / 2,
              record["bottom"] + record["w"] + GAT_C) for record in inverters["devices"].values()]
    assert min(distance(neck, gate) for neck in necks for gate in gates) >= GAT_D


# SERIES PITCH
def split_and_series():
    """A split column in series with the next column on both sides."""
    devices = {"N1": transistor("nmos", "s1", "a", "y"), "P1": transistor("pmos", "t1", "b", "y"),
               "N2": transistor("nmos", "VSS", "c", "s1"), "P2": transistor("pmos", "VDD", "c", "t1")}
    columns = [{"n": side("N1", "y", "s1"), "p": side("P1", "y", "t1")},
               {"n": side("N2", "s1", "VSS"), "p": side("P2", "t1", "VDD")}]
    ports = ["y", "a", "b", "c", "VDD", "VSS"]
    return dict(cell="split_series", generator="tests", technology="sg13g2", ports=ports,
                directions={port: "input" for port in ports}, devices=devices, columns=columns, groups={},
                copies={}, tracks={}, jogs=[], order=[])


def test_series_neighbour_of_a_split_column_keeps_the_pad_pitch(size):
    placed = placement.Placement(split_and_series(), size).place(0)
    assert placed.gates[1] - placed.gates[0] == size.pad + size.poly_space


def test_series_neighbours_without_split_column_stagger(size):
    stick = split_and_series()
    stick["devices"]["P1"]["g"] = "a"
    placed = placement.Placement(stick, size).place(0)
    assert placed.gates[1] - placed.gates[0] < size.pad + size.poly_space


# NET ORDER
def test_second_order_puts_named_nets_first_then_most_terminals(monkeypatch):
    orders = []
    run = router.Router.run

    def first_fails(self):
        orders.append(list(self.order))
        if self.order[0] != "h":
            raise router.RoutingError("pass_pair: nets ck, ckb still share routing room after 60 rounds")
        return run(self)

    monkeypatch.setattr(router.Router, "run", first_fails)
    stick = pass_pair()
    stick["order"] = ["h"]
    result = plan.plan(stick)
    assert result["report"]["net_order"] == "second"
    second = orders[-1]
    assert second[0] == "h"
    counts = {"D": 3, "ck": 3, "ckb": 3, "m": 2}
    assert [net for net in second[1:] if net in counts] == sorted(
        (net for net in second[1:] if net in counts), key=lambda net: -counts[net])


def test_both_orders_failing_names_both(monkeypatch):
    def fails(self):
        raise router.RoutingError(f"pass_pair: nets {self.order[0]} still share routing room after 60 rounds")

    monkeypatch.setattr(router.Router, "run", fails)
    stick = pass_pair()
    stick["order"] = ["h"]
    with pytest.raises(plan.PlanError, match="pass_pair: nets D still share routing room after 60 rounds; in the "
                                             "second net order, pass_pair: nets h still share"):
        plan.plan(stick, room_steps=0)


def test_second_order_naming_an_unknown_net_stops_the_step():
    stick = pass_pair()
    stick["order"] = ["ck", "nonet"]
    with pytest.raises(plan.PlanError, match="pass_pair: the second net order names nonet, which is no net of the "
                                             "cell's devices"):
        plan.check(stick)


def test_second_order_naming_a_net_twice_stops_the_step():
    stick = copy.deepcopy(pass_pair())
    stick["order"] = ["ck", "ck"]
    with pytest.raises(plan.PlanError, match="pass_pair: the second net order names a net twice"):
        plan.check(stick)


# SAME-NET METAL1
def test_same_net_pieces_closer_than_m1_b_are_joined(size):
    joined = shapes.fill_notches("cell", "a", {"a": [(0, 0, 160, 160), (260, 0, 420, 160)]}, size.metal1_space,
                                 "Metal1")
    assert (160, 0, 260, 160) in joined


def test_same_net_pieces_at_m1_b_stay_apart(size):
    pieces = [(0, 0, 160, 160), (160 + size.metal1_space, 0, 320 + size.metal1_space, 160)]
    assert shapes.fill_notches("cell", "a", {"a": list(pieces)}, size.metal1_space, "Metal1") == pieces


def test_notch_with_another_net_in_the_way_is_a_geometry_error(size):
    found = {"a": [(0, 0, 160, 160), (260, 0, 420, 160)], "b": [(170, -400, 250, 560)]}
    with pytest.raises(router.GeometryError, match="cell: Metal1 of net a leaves a notch"):
        shapes.fill_notches("cell", "a", found, size.metal1_space, "Metal1")


@pytest.mark.parametrize("name", ["two_inverters", "stack2", "inverter_chain"])
def test_plans_leave_no_same_net_notch(name, size):
    result = plan.plan(json.loads((CASES / f"{name}.json").read_text()))
    for net, rects in result["metal1"].items():
        merged = db.Region()
        for rect in rects:
            merged.insert(db.Box(*(round(v * 1000) for v in rect)))
        merged.merge()
        assert merged.space_check(size.metal1_space).count() == 0, net
        assert merged.notch_check(size.metal1_space).count() == 0, net


def test_column_of_one_gate_in_two_jogs_stops_the_step():
    devices = {"N1": transistor("nmos", "y", "a", "VSS"), "P1": transistor("pmos", "y", "a", "VDD"),
               "N2": transistor("nmos", "z", "a", "VSS"), "P2": transistor("pmos", "z", "a", "VDD"),
               "N3": transistor("nmos", "w", "a", "VSS"), "P3": transistor("pmos", "w", "a", "VDD")}
    columns = [{"n": side(f"N{k}", "VSS", net), "p": side(f"P{k}", "VDD", net)} for k, net in ((1, "y"), (2, "z"),
                                                                                             (3, "w"))]
    stick = dict(pass_pair(), cell="fan", devices=devices, columns=columns, jogs=[["N1", "P2"], ["N2", "P3"]])
    with pytest.raises(plan.PlanError, match="fan: column 1 has one gate net and is in two jogs"):
        plan.check(stick)


def test_jogs_closer_than_gat_b_stop_the_step():
    # Column 1 takes both jogs, one bar from each side, at the same height.
    devices = {"N1": transistor("nmos", "m", "ck", "D"), "P1": transistor("pmos", "m", "ckb", "D"),
               "N2": transistor("nmos", "h", "ckb", "m"), "P2": transistor("pmos", "h", "ck", "m"),
               "N3": transistor("nmos", "g", "ck", "h"), "P3": transistor("pmos", "g", "ckb", "h")}
    columns = [{"n": side("N1", "D", "m"), "p": side("P1", "D", "m")},
               {"n": side("N2", "m", "h"), "p": side("P2", "m", "h")},
               {"n": side("N3", "h", "g"), "p": side("P3", "h", "g")}]
    stick = dict(pass_pair(), devices=devices, columns=columns, jogs=[["N1", "P2"], ["N2", "P3"]])
    plan.check(stick)
    placed = placement.Placement(stick, placement.Dimensions(kit_rules.load())).place(0)
    with pytest.raises(plan.PlanError, match=r"pass_pair: the poly jogs of columns 0 and 1 come closer than Gat_b"):
        placement.front_end(placed)
