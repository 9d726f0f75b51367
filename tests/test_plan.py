import copy
import json
from pathlib import Path

import pytest

from layout import plan

CASES = Path(__file__).parent / "cases" / "stick"


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


@pytest.fixture
def inverter_pair():
    return load("two_inverters")


# NORMAL PLANS
def test_shared_rail_diffusion_gives_contacted_pitch(inverter_pair):
    result = plan.plan(inverter_pair)
    pitch = result["gates"][1] - result["gates"][0]
    assert pitch == pytest.approx(2 * plan.gate_to_contact(0.13))
    # 0.73 between the outer diffusions and the gates, 0.73 of pitch, 0.27 at each edge: 2.00 um, five sites
    assert result["width"] == pytest.approx(2.40)


def test_series_node_has_no_contact_and_closes_pitch():
    stick = load("stack2")
    result = plan.plan(stick)
    series = [d for d in result["diffusions"] if d["net"] == "n1"]
    assert [d["contact"] for d in series] == [False]
    assert result["gates"][1] - result["gates"][0] == pytest.approx(0.48)


def test_series_node_that_drives_a_gate_keeps_its_contact():
    stick = load("stack2")
    stick["devices"]["MN2"] = dict(type="nmos", model="sg13_lv_nmos", w=0.74, l=0.13, d="Z", g="n1", s="VSS", b="VSS")
    stick["devices"]["MP2"] = dict(type="pmos", model="sg13_lv_pmos", w=1.12, l=0.13, d="Z", g="n1", s="VDD", b="VDD")
    stick["columns"].append({"n": {"device": "MN2", "left": "VSS", "right": "Z"},
                             "p": {"device": "MP2", "left": "VDD", "right": "Z"}})
    result = plan.plan(stick)
    series = [d for d in result["diffusions"] if d["net"] == "n1"]
    assert [d["contact"] for d in series] == [True]
    assert "n1" in result["routes"]


def test_break_keeps_activ_space(inverter_pair):
    stick = copy.deepcopy(inverter_pair)
    # second inverter turned round: VSS no longer meets VSS
    for side in ("n", "p"):
        entry = stick["columns"][1][side]
        entry["left"], entry["right"] = entry["right"], entry["left"]
    result = plan.plan(stick)
    places = sorted(d["x"] for d in result["diffusions"] if d["side"] == "n")
    gaps = [b - a for a, b in zip(places, places[1:])]
    assert min(gaps) == pytest.approx(plan.BREAK_PITCH)


def test_net_on_two_places_gets_a_track(inverter_pair):
    result = plan.plan(inverter_pair)
    # Y of the first inverter drives the gate of the second
    assert "Y1" in result["routes"]
    route = result["routes"]["Y1"]
    assert plan.TRACKS[route["track"]] == route["y"]


def test_designer_track_is_kept(inverter_pair):
    stick = copy.deepcopy(inverter_pair)
    stick["tracks"] = {"Y1": 4}
    assert plan.plan(stick)["routes"]["Y1"]["track"] == 4


def test_width_is_whole_sites(inverter_pair):
    width = plan.plan(inverter_pair)["width"]
    assert round(width / plan.SITE, 6) == int(round(width / plan.SITE))


# BAD INPUT
@pytest.mark.parametrize("field", plan.FIELDS)
def test_missing_field_fails(inverter_pair, field):
    del inverter_pair[field]
    with pytest.raises(plan.PlanError, match=field):
        plan.plan(inverter_pair)


def test_wrong_technology_fails(inverter_pair):
    inverter_pair["technology"] = "nokit"
    with pytest.raises(plan.PlanError, match="nokit"):
        plan.plan(inverter_pair)


def test_unknown_device_fails(inverter_pair):
    inverter_pair["columns"][0]["n"]["device"] = "Mnone"
    with pytest.raises(plan.PlanError, match="unknown device 'Mnone'"):
        plan.plan(inverter_pair)


def test_device_of_wrong_type_fails(inverter_pair):
    columns = inverter_pair["columns"]
    columns[0]["n"], columns[0]["p"] = columns[0]["p"], columns[0]["n"]
    with pytest.raises(plan.PlanError, match="is pmos, not nmos"):
        plan.plan(inverter_pair)


def test_device_placed_twice_fails(inverter_pair):
    inverter_pair["columns"].append(copy.deepcopy(inverter_pair["columns"][0]))
    with pytest.raises(plan.PlanError, match="placed 2 times"):
        plan.plan(inverter_pair)


def test_split_gate_column_fails(inverter_pair):
    device = inverter_pair["columns"][0]["p"]["device"]
    inverter_pair["devices"][device]["g"] = "other"
    with pytest.raises(plan.PlanError, match="a column shares one gate"):
        plan.plan(inverter_pair)


@pytest.mark.parametrize("side, width, ok", [
    ("n", 0.74, True), ("n", 0.745, False), ("n", 0.30, True), ("n", 0.295, False),
    ("p", 1.12, True), ("p", 1.125, False), ("p", 0.30, True), ("p", 0.295, False),
])
def test_width_limits(inverter_pair, side, width, ok):
    device = inverter_pair["columns"][0][side]["device"]
    inverter_pair["devices"][device]["w"] = width
    if ok:
        plan.plan(inverter_pair)
    else:
        with pytest.raises(plan.PlanError, match="outside"):
            plan.plan(inverter_pair)


def test_width_without_value_fails(inverter_pair):
    device = inverter_pair["columns"][0]["n"]["device"]
    inverter_pair["devices"][device]["w"] = ""
    with pytest.raises(plan.PlanError, match="width"):
        plan.plan(inverter_pair)


def test_sides_that_are_not_the_device_terminals_fail(inverter_pair):
    inverter_pair["columns"][0]["n"]["left"] = "nowhere"
    with pytest.raises(plan.PlanError, match="are not the drain and source"):
        plan.plan(inverter_pair)


def test_track_out_of_range_fails(inverter_pair):
    inverter_pair["tracks"] = {"Y1": len(plan.TRACKS)}
    with pytest.raises(plan.PlanError, match="asks for track"):
        plan.plan(inverter_pair)


def test_blocked_track_fails():
    stick = load("voter_core")
    # n2 sits under p2 at both of its places, so a PMOS track cannot reach it
    stick["tracks"] = {"n2": 4}
    with pytest.raises(plan.PlanError, match="net n2 finds no free Metal2 track"):
        plan.plan(stick)


def test_voter_core_routes_both_shared_nodes():
    result = plan.plan(load("voter_core"))
    assert plan.TRACKS[result["routes"]["n2"]["track"]] <= plan.GAP
    assert plan.TRACKS[result["routes"]["p2"]["track"]] >= plan.GAP
