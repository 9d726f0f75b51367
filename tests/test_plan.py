import copy
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from esthold import access
from esthold import rules as kit_rules
from esthold import tracks as kit_tracks
from layout import placement, plan, router, shapes

CASES = Path(__file__).parent / "cases" / "stick"
NORMAL = ("two_inverters", "stack2", "inverter_chain")
SITE = 0.48
# Kit's contacted pitch of two 0.13 um gates, L/2 + Cnt_f + Cnt_a/2 on each side of the contact.
CONTACTED_PITCH = 0.51
VIA_LANDING = 0.29
TAP = {"n": None, "p": None, "tap": True}


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def nanometres(rect):
    return tuple(round(v * 1000) for v in rect)


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(db.Box(*nanometres(rect)))
    return result


def too_close(a, b, space):
    a, b = nanometres(a), nanometres(b)
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy < round(space * 1000) ** 2


def close_pairs(shapes, space):
    flat = [(net, rect) for net, rects in shapes.items() for rect in rects]
    return [(a[0], b[0], a[1]) for i, a in enumerate(flat) for b in flat[i + 1:]
            if a[0] != b[0] and too_close(a[1], b[1], space)]


def pieces(rects):
    merged = region(rects)
    merged.merge()
    return list(merged.each())


@pytest.fixture(scope="module")
def rules():
    return kit_rules.load()


@pytest.fixture(scope="module")
def tracks():
    return kit_tracks.metal_tracks(kit_tracks.load())


@pytest.fixture(scope="module")
def plans():
    return {name: plan.plan(load(name)) for name in NORMAL}


# WIDTH AND PITCH
@pytest.mark.parametrize("name", NORMAL)
def test_width_is_whole_sites(plans, name):
    width = plans[name]["width"]
    assert width / SITE == pytest.approx(round(width / SITE))


def test_shared_contact_gives_contacted_pitch(plans, rules):
    result = plans["two_inverters"]
    devices = result["devices"]
    pitch = devices["MN2"]["x"] - devices["MN1"]["x"]
    # Routing room comes in steps of one contacted pitch, all at the only joint.
    assert pitch - CONTACTED_PITCH * result["report"]["room_steps"] == pytest.approx(CONTACTED_PITCH)
    unrouted = placement.Placement(load("two_inverters"), placement.Dimensions(rules)).place(0)
    assert (unrouted.gates[1] - unrouted.gates[0]) / 1000 == pytest.approx(CONTACTED_PITCH)


def test_series_node_has_no_contact_and_closes_pitch(plans):
    result = plans["stack2"]
    series = [d for d in result["diffusions"] if d["net"] in ("n1", "p1")]
    assert [d["contact"] for d in series] == [False, False]
    devices = result["devices"]
    assert devices["MN1"]["x"] - devices["MN0"]["x"] < CONTACTED_PITCH


# PIN ACCESS
@pytest.mark.parametrize("name", NORMAL)
def test_every_pin_has_access_at_all_classes(plans, rules, tracks, name):
    result = plans[name]
    assert len(access.classes(result["width"], result["height"], *tracks)) == 224
    pins = [p for p in result["ports"] if p not in ("VDD", "VSS")]
    assert sorted(result["pins"]) == sorted(pins)
    for pin in pins:
        others = [r for net, rects in result["metal2"].items() if net != pin for r in rects]
        count, where = access.least_access(result["metal1"][pin], others, result["width"], result["height"],
                                           tracks, rules)
        assert count >= 1, pin
        assert result["report"]["least_access"][pin] == count
        assert result["pins"][pin]["where"] == list(where)


# METAL
def test_chain_case_routes_on_metal2(plans):
    # The Metal2 checks below judge only this case, since the other two route on Metal1 alone.
    assert plans["inverter_chain"]["metal2"]
    assert plans["inverter_chain"]["via1"]


# The plan writes a vertical wire as segments of one row pitch, each wider than tall, so we judge
# the merged pieces of each net.
@pytest.mark.parametrize("name", NORMAL)
def test_metal2_runs_vertically(plans, name):
    for net, rects in plans[name]["metal2"].items():
        for piece in pieces(rects):
            box = piece.bbox()
            assert piece.is_box(), (net, str(piece))
            assert box.height() >= box.width() or box.width() <= round(VIA_LANDING * 1000), (net, str(box))


@pytest.mark.parametrize("name", NORMAL)
def test_nets_keep_metal_spacing(plans, rules, name):
    result = plans[name]
    assert close_pairs(result["metal1"], rules["M1_b"]) == []
    assert close_pairs(result["metal2"], rules["Mn_b"]) == []


def test_spacing_check_sees_a_close_pair(rules):
    # b one grid step inside M1_b of a, c just at it
    shapes = {"a": [[0, 0, 0.16, 0.16]], "b": [[0.335, 0, 0.5, 0.16]], "c": [[0, 0.34, 0.16, 0.5]]}
    assert close_pairs(shapes, rules["M1_b"]) == [("a", "b", [0, 0, 0.16, 0.16])]


# WIDE METAL1
# One net's runs on rows 0.17 um apart merge into a 0.33 um strip, wider than M1_e_w. Another net runs
# beside it, at 0.18 um, less than M1_e, in pieces of 0.255 um as the router draws them.
def doubled(length, gap=0.01, space=0.18):
    top = 1.47 + 0.16 + gap
    strip = {"a": [[5.0, 1.47, 5.0 + length, 1.63], [5.0, top, 5.0 + length, top + 0.16]]}
    below = 1.47 - space
    strip["b"] = [[4.5 + 0.255 * k, below - 0.16, 4.755 + 0.255 * k, below] for k in range(12)]
    return strip


def wide(strips):
    return shapes.wide_runs({net: [nanometres(rect) for rect in rects] for net, rects in strips.items()},
                            placement.Dimensions(kit_rules.load()))


def test_wide_strip_over_a_long_run_is_found():
    assert [net for net, _ in wide(doubled(1.005))] == ["a"]


def test_wide_strip_of_one_micron_passes():
    assert wide(doubled(1.0)) == []


def test_strip_just_past_m1e_width_is_found():
    assert wide(doubled(1.2, gap=-0.02)) == []
    assert [net for net, _ in wide(doubled(1.2, gap=-0.015))] == ["a"]


def test_strip_of_two_runs_at_the_metal1_spacing_is_not_wide():
    # 0.18 um apart the runs stay apart, so no strip is wider than M1_e_w
    assert wide(doubled(1.2, gap=0.18)) == []


def test_wide_strip_at_m1e_from_others_passes():
    assert wide(doubled(1.2, space=0.22)) == []
    assert [net for net, _ in wide(doubled(1.2, space=0.215))] == ["a"]


def test_wide_strip_is_found_upright_too():
    shapes = {net: [[r[1], r[0], r[3], r[2]] for r in rects] for net, rects in doubled(1.2).items()}
    assert [net for net, _ in wide(shapes)] == ["a"]


def test_rails_alone_are_not_found(plans):
    assert wide(plans["two_inverters"]["metal1"]) == []


# DIFFUSIONS AND GATES
@pytest.mark.parametrize("name", NORMAL)
def test_diffusions_and_channels_tile_the_activ(plans, name):
    result = plans[name]
    stick = load(name)
    terminals = {(side, column[side][key]) for column in stick["columns"] for side in ("n", "p")
                 for key in ("left", "right")}
    assert {(d["side"], d["net"]) for d in result["diffusions"]} == terminals
    for side, device_type in (("n", "nmos"), ("p", "pmos")):
        activ = region([a for a in result["activ"] if (a[1] < placement.NWELL_EDGE / 1000) == (side == "n")])
        activ.merge()
        channels = [(d["x"] - d["l"] / 2, d["bottom"], d["x"] + d["l"] / 2, d["bottom"] + d["w"])
                    for d in result["devices"].values() if d["type"] == device_type]
        diffusions = [r for d in result["diffusions"] if d["side"] == side for r in d["rects"]]
        parts = diffusions + channels
        assert sum(region([r]).area() for r in parts) == activ.area()
        assert (region(parts).merged() ^ activ).is_empty()


def test_gate_area_of_input_sums_its_devices(plans):
    result = plans["two_inverters"]
    driven = [d for d in result["devices"].values() if d["g"] == "A"]
    # 0.74 * 0.13 + 1.12 * 0.13 = 0.0962 + 0.1456
    assert sum(d["w"] * d["l"] for d in driven) == pytest.approx(0.2418)
    activ = region(result["activ"])
    activ.merge()
    # stripes run past the actives, so that the Activ alone sets the gate width
    stripes = region([(d["x"] - d["l"] / 2, d["bottom"] - 1, d["x"] + d["l"] / 2, d["bottom"] + d["w"] + 1)
                      for d in driven])
    assert (activ & stripes).area() / 1e6 == pytest.approx(0.2418)


# SPLIT-GATE COLUMN
# The pass PMOS is narrower than the inverter's, since two poly pads with Gat_b between them and Gat_d
# to either active need 0.92 um, more than the 0.82 um left between a 0.74 um NMOS and a 1.12 um PMOS.
def test_split_gate_column_gets_two_poly_contacts(rules):
    result = plan.plan(load("transmission_gate"))
    nmos, pmos = result["devices"]["MN2"], result["devices"]["MP2"]
    x = nmos["x"]
    assert (nmos["g"], pmos["g"], pmos["x"]) == ("S", "SB", x)
    stripes = [(x - d["l"] / 2, d["bottom"] - rules["Gat_c"], x + d["l"] / 2, d["bottom"] + d["w"] + rules["Gat_c"])
               for d in (nmos, pmos)]
    column = pieces([p for p in result["poly"] if p[0] <= x <= p[2]] + stripes)
    assert len(column) == 2
    contacts = [c for c in result["cont"] if c[0] <= x <= c[2] and nmos["bottom"] + nmos["w"] < c[1] < pmos["bottom"]]
    assert len(contacts) == 2
    for piece in column:
        assert sum(1 for c in contacts if (region([c]) - db.Region(piece)).is_empty()) == 1
    low, high = sorted(column, key=lambda p: p.bbox().bottom)
    assert (high.bbox().bottom - low.bbox().top) / 1000 >= rules["Gat_b"]


# TAP COLUMN
def tap_activ(result):
    """Activ of the tap columns: the pieces that reach a rail and are no rail source's neck."""
    necks = [r for d in result["diffusions"] for r in d["rects"]]
    return [a for a in result["activ"] if (a[1] <= 0 or a[3] >= result["height"]) and a not in necks]


def tap_contacts(result):
    activ = tap_activ(result)
    return {tuple(a): [c for c in result["cont"] if a[0] <= c[0] and c[2] <= a[2] and a[1] <= c[1] and c[3] <= a[3]]
            for a in activ}


# A tap column reaches its rails' tap strips through its own active, so it holds no contact.
def test_tap_column_adds_activ_and_width(plans):
    stick = load("two_inverters")
    stick["columns"].append(copy.deepcopy(TAP))
    result = plan.plan(stick)
    taps = tap_contacts(result)
    assert len(taps) == 2
    assert len({(a[0], a[2]) for a in taps}) == 1
    assert not any(taps.values())
    assert result["width"] > plans["two_inverters"]["width"]
    sites = round(result["width"] / SITE)
    assert f"{result['width']:.2f} um, {sites} sites" in plan.summary(result)[0]


def test_tap_column_between_two_inverters_plans():
    stick = load("two_inverters")
    stick["columns"].insert(1, copy.deepcopy(TAP))
    taps = tap_contacts(plan.plan(stick))
    assert len(taps) == 2


def test_tap_column_carries_no_metal1(plans):
    stick = load("two_inverters")
    stick["columns"].insert(1, copy.deepcopy(TAP))
    result = plan.plan(stick)
    column = tap_activ(result)[0]
    rails = [m for net in ("VSS", "VDD") for m in result["metal1"][net]
             if m[0] < column[2] and column[0] < m[2] and 0.3 < m[3] < 3.5]
    assert rails == []


# EH.GR closes the tap region by half of its 0.60 um allowed gap, so the two halves of a tap column
# must meet within 0.60 um at the NWell edge.
def test_tap_column_halves_meet_within_the_ring_gap():
    stick = load("two_inverters")
    stick["columns"].insert(1, copy.deepcopy(TAP))
    result = plan.plan(stick)
    halves = tap_activ(result)
    assert len(halves) == 2
    low, high = sorted(halves, key=lambda a: a[1])
    assert high[1] - low[3] <= 0.60


# GROUP DISTANCES
def diffusion(side, net, x):
    return dict(side=side, net=net, rects=[(x, 550, x + 340, 1290)])


@pytest.mark.parametrize("order", ["closer first", "closer last"])
def test_group_distance_takes_the_least_pair(order):
    found = [diffusion("n", "b", 1340), diffusion("n", "b", 3340)]
    if order == "closer last":
        found.reverse()
    groups = {"g": {"members": [["a"], ["b"]], "drains": ["nn"]}}
    # 1340 - 340 against 3340 - 340
    result = placement.group_distances(groups, [diffusion("n", "a", 0)] + found)
    assert result == {"g": {"distance": 1.0, "pair": ["a(n)", "b(n)"]}}


def test_group_distance_skips_drain_pairs_it_does_not_name():
    found = [diffusion("n", "a", 0), diffusion("p", "b", 1340)]
    named = {"g": {"members": [["a"], ["b"]], "drains": ["np"]}}
    assert placement.group_distances(named, found)["g"]["pair"] == ["a(n)", "b(p)"]
    unnamed = {"g": {"members": [["a"], ["b"]], "drains": ["pn"]}}
    assert placement.group_distances(unnamed, found) == {"g": None}


# STRUCTURE
@pytest.mark.parametrize("field", plan.FIELDS)
def test_missing_field_fails(field):
    stick = load("two_inverters")
    del stick[field]
    with pytest.raises(plan.PlanError, match=f"stick field '{field}' is missing"):
        plan.check(stick)


def test_unknown_device_fails():
    stick = load("two_inverters")
    stick["columns"][0]["n"]["device"] = "Mnone"
    with pytest.raises(plan.PlanError, match="column 0 names unknown device 'Mnone'"):
        plan.check(stick)


def test_device_on_the_wrong_side_fails():
    stick = load("two_inverters")
    columns = stick["columns"]
    columns[0]["n"], columns[0]["p"] = columns[0]["p"], columns[0]["n"]
    with pytest.raises(plan.PlanError, match="'MP1' is pmos, not nmos, in column 0 n"):
        plan.check(stick)


def test_device_placed_twice_fails():
    stick = load("two_inverters")
    stick["columns"].append(copy.deepcopy(stick["columns"][0]))
    with pytest.raises(plan.PlanError, match="'MN1' is placed 2 times"):
        plan.check(stick)


@pytest.mark.parametrize("side, width, ok", [
    ("n", 0.74, True), ("n", 0.745, False), ("n", 0.30, True), ("n", 0.295, False),
    ("p", 1.12, True), ("p", 1.125, False), ("p", 0.30, True), ("p", 0.295, False),
])
def test_width_limits(side, width, ok):
    stick = load("two_inverters")
    stick["devices"][stick["columns"][0][side]["device"]]["w"] = width
    if ok:
        plan.check(stick)
    else:
        with pytest.raises(plan.PlanError, match=f"width {width} is outside"):
            plan.check(stick)


def test_sides_that_are_not_the_device_terminals_fail():
    stick = load("two_inverters")
    stick["columns"][0]["n"]["left"] = "nowhere"
    with pytest.raises(plan.PlanError, match="are not the drain and source of 'MN1'"):
        plan.check(stick)


# BAD INPUT
def fails(capsys, tmp_path, stick, *options):
    out = tmp_path / "out" / "plan.json"
    out.parent.mkdir()
    out.write_text("stale\n")
    assert plan.main([str(stick), "--out", str(out), *options]) == 1
    captured = capsys.readouterr()
    assert not out.exists()
    assert captured.out == ""
    assert captured.err.startswith(f"plan: {stick}: ")
    return captured.err


def written(tmp_path, stick):
    path = tmp_path / f"{stick['cell']}.json"
    path.write_text(json.dumps(stick))
    return path


@pytest.mark.parametrize("gate", ["empty", "missing"])
def test_split_gate_device_without_gate_net_fails(capsys, tmp_path, gate):
    stick = load("transmission_gate")
    if gate == "empty":
        stick["devices"]["MP2"]["g"] = ""
    else:
        del stick["devices"]["MP2"]["g"]
    message = fails(capsys, tmp_path, written(tmp_path, stick))
    assert "transmission_gate: column 1 p device 'MP2' has no gate net" in message


def test_net_that_cannot_be_routed_names_the_nets(capsys, tmp_path, monkeypatch):
    # two_inverters needs several rounds of negotiation at its least width, so one round leaves nets clashing.
    monkeypatch.setattr(plan, "ROOM_STEPS", 0)
    monkeypatch.setattr(router, "ROUNDS", 1)
    message = fails(capsys, tmp_path, CASES / "two_inverters.json")
    found = re.search(rf"nets ([\w, ]+) still share routing room after {router.ROUNDS} rounds", message)
    assert found, message
    assert {"A", "Y1"} <= set(found.group(1).split(", "))


def track_file(tmp_path, metal1_offset=0.0, metal1_pitch=0.48):
    path = tmp_path / "make_tracks.tcl"
    path.write_text(f"make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset {metal1_offset} "
                    f"-y_pitch {metal1_pitch}\n"
                    "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n")
    return path


def test_pads_follow_a_track_offset(capsys, tmp_path, monkeypatch):
    # A Metal1 offset of 30 nm moves the tracks half a lattice step, and the pads must move with them.
    monkeypatch.setattr(plan, "ROOM_STEPS", 0)
    tracks = track_file(tmp_path, metal1_offset=0.03)
    out = tmp_path / "stack2.plan.json"
    assert plan.main([str(CASES / "stack2.json"), "--out", str(out), "--tracks", str(tracks)]) == 0
    result = json.loads(out.read_text())
    for pin, count in result["report"]["least_access"].items():
        assert count >= 1, pin


def test_pin_off_the_via_lattice_names_pin_and_class(capsys, tmp_path, monkeypatch):
    # Shift every pad 30 nm off the lattice, as a planner fault would, so that the access count must catch it.
    original = router.pad_candidates

    def shifted(grid, tracks):
        m2_offset, m2_pitch, m1_offset, m1_pitch = tracks
        return original(grid, (m2_offset, m2_pitch, m1_offset + 0.03, m1_pitch))

    monkeypatch.setattr(plan, "pad_candidates", shifted)
    monkeypatch.setattr(plan, "ROOM_STEPS", 0)
    message = fails(capsys, tmp_path, CASES / "stack2.json")
    assert re.search(r"stack2: pin [ABY] has no on-track access point at (N|FS|FN|S) x offset \d y offset \d",
                     message), message


def test_pitch_no_pad_can_cover_names_pin_and_class(capsys, tmp_path):
    tracks = track_file(tmp_path, metal1_pitch=4.8)
    message = fails(capsys, tmp_path, CASES / "two_inverters.json", "--tracks", str(tracks))
    assert re.search(r"pin [AY] has no on-track access point at (N|FS|FN|S) x offset \d y offset \d", message), \
        message


def kit_without(tmp_path, name):
    source = json.loads(kit_rules.rules_path().read_text())
    del source["drc_rules"][name]
    path = tmp_path / "kit" / kit_rules.RULE_DECKS / "sg13g2_tech_default.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(source))
    return path


def test_missing_rule_fails(tmp_path):
    path = kit_without(tmp_path, "Cnt_a")
    with pytest.raises(kit_rules.RuleError, match=f"{re.escape(str(path))}: no rule named Cnt_a"):
        plan.plan(load("two_inverters"), rules=kit_rules.Rules(path))


def test_missing_rule_fails_on_the_command_line(capsys, tmp_path, monkeypatch):
    path = kit_without(tmp_path, "Cnt_a")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    message = fails(capsys, tmp_path, CASES / "two_inverters.json")
    assert f"{path}: no rule named Cnt_a" in message


def test_garbled_track_file_fails(capsys, tmp_path):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text("make_tracks Metal1 -x_offset zero\n")
    message = fails(capsys, tmp_path, CASES / "two_inverters.json", "--tracks", str(tracks))
    assert f"{tracks}:1: not a make_tracks line" in message


def test_missing_track_file_fails(capsys, tmp_path):
    tracks = tmp_path / "absent.tcl"
    message = fails(capsys, tmp_path, CASES / "two_inverters.json", "--tracks", str(tracks))
    assert f"{tracks}: cannot read the routing tracks" in message


def test_unknown_technology_fails(capsys, tmp_path):
    stick = load("two_inverters")
    stick["technology"] = "nokit"
    message = fails(capsys, tmp_path, written(tmp_path, stick))
    assert "technology 'nokit' is not known" in message


def test_missing_stick_fails(capsys, tmp_path):
    message = fails(capsys, tmp_path, tmp_path / "absent.json")
    assert "cannot read (No such file or directory)" in message


def test_garbled_stick_fails(capsys, tmp_path):
    stick = tmp_path / "garbled.json"
    stick.write_text((CASES / "two_inverters.json").read_text()[:200])
    message = fails(capsys, tmp_path, stick)
    assert "garbled JSON" in message


def test_negative_room_steps_fail(capsys, tmp_path):
    with pytest.raises(SystemExit):
        plan.main([str(CASES / "stack2.json"), "--out", str(tmp_path / "plan.json"), "--room-steps", "-1"])
    assert "--room-steps -1: a count of widening steps cannot be negative" in capsys.readouterr().err


# COMMAND LINE
def test_command_line_writes_plan_and_summary(capsys, tmp_path, plans):
    out = tmp_path / "plan.json"
    assert plan.main([str(CASES / "stack2.json"), "--out", str(out)]) == 0
    assert json.loads(out.read_text()) == json.loads(json.dumps(plans["stack2"]))
    lines = capsys.readouterr().out.splitlines()
    assert lines == plan.summary(plans["stack2"])
    assert not list(tmp_path.glob(".*.tmp"))


# A tap column at the cell edge keeps the row's pSD at the edge, a strip of pSD_a from the row's pSD edge
# 0.07 um outside the cell to the cut over the ntap.
def test_tap_columns_at_both_edges_keep_the_row_psd(rules):
    stick = load("two_inverters")
    stick["columns"] = [copy.deepcopy(TAP), *stick["columns"], copy.deepcopy(TAP)]
    result = plan.plan(stick)
    cuts = sorted(result["psd_cut"])
    overhang = placement.ROW_PSD_OVERHANG / 1000
    assert round(cuts[0][0] + overhang, 4) >= rules["pSD_a"]
    assert round(result["width"] + overhang - cuts[-1][2], 4) >= rules["pSD_a"]


def test_tap_column_psd_joins_the_row_psd_at_psd_a(rules):
    stick = load("two_inverters")
    stick["columns"].insert(1, copy.deepcopy(TAP))
    result = plan.plan(stick)
    (add,), (cut,) = result["psd_add"], result["psd_cut"]
    assert add[3] == cut[1]
    assert round(add[3] - placement.ROW_PSD_BOTTOM / 1000, 4) >= rules["pSD_a"]
    ntap = max(tap_activ(result), key=lambda a: a[1])
    assert round(ntap[1] - cut[1], 4) >= rules["pSD_d1"]
