import re

import pytest

from esthold import rules as kit_rules
from layout import placement, plan, router

# Rows of Metal1 between the contact rows of 0.30 um devices at the contacted pitch, (M1_a + M1_b) apart.
BAND_ROWS = 6


def inverter(devices, name, gate, out):
    devices[f"N{name}"] = dict(type="nmos", model="sg13_lv_nmos", w=0.3, l=0.13, d=out, g=gate, s="VSS", b="VSS")
    devices[f"P{name}"] = dict(type="pmos", model="sg13_lv_pmos", w=0.3, l=0.13, d=out, g=gate, s="VDD", b="VDD")
    return {"n": {"device": f"N{name}", "left": "VSS", "right": out},
            "p": {"device": f"P{name}", "left": "VDD", "right": out}}


def pass_gate(devices, name, gate, left, right):
    devices[f"N{name}"] = dict(type="nmos", model="sg13_lv_nmos", w=0.3, l=0.13, d=right, g=gate, s=left, b="VSS")
    devices[f"P{name}"] = dict(type="pmos", model="sg13_lv_pmos", w=0.3, l=0.13, d=right, g=gate, s=left, b="VDD")
    return {"n": {"device": f"N{name}", "left": left, "right": right},
            "p": {"device": f"P{name}", "left": left, "right": right}}


def fan(count):
    """Inverters on gates g1..gN, a pass gate on gate m between nets of its own, and the g1..gN inverters again.

    The pass gate's four diffusions carry contacts, since a rail source reaches its tap strip by a neck."""
    devices = {}
    columns = [inverter(devices, f"A{k}", f"g{k}", f"o{k}") for k in range(1, count + 1)]
    columns.append(pass_gate(devices, "M", "m", "w", "y"))
    columns += [inverter(devices, f"B{k}", f"g{k}", f"z{k}") for k in range(1, count + 1)]
    return dict(cell="fan", generator="tests", technology="sg13g2", ports=["VDD", "VSS"],
                directions={"VDD": "inout", "VSS": "inout"}, devices=devices, columns=columns,
                groups={}, copies={}, tracks={}, jogs=[], order=[])


def crowded(stick):
    size = placement.Dimensions(kit_rules.load())
    placed = placement.Placement(stick, size).place(0)
    front = placement.front_end(placed)
    grid = router.Grid(placed)
    nets = router.build_terminals(placed, front, grid)[0]
    return router.crowded_gate_lines(placed, nets, grid)


def test_gate_line_at_the_band_rows_passes():
    assert crowded(fan(BAND_ROWS - 1)) == []


def test_gate_line_one_row_past_the_band_is_named():
    lines = crowded(fan(BAND_ROWS))
    assert [(index, need, room) for index, _, need, room in lines] == [
        (BAND_ROWS, sorted([f"g{k}" for k in range(1, BAND_ROWS + 1)] + ["m"]), BAND_ROWS)]


def test_crowded_line_stops_the_placement_before_routing(monkeypatch):
    monkeypatch.setattr(plan, "ROOM_STEPS", 0)
    with pytest.raises(plan.PlanError) as error:
        plan.plan(fan(BAND_ROWS))
    assert re.search(rf"fan: the gate line of column {BAND_ROWS} at [0-9.]+ um needs {BAND_ROWS + 1} Metal1 rows, "
                     rf"for g1, .*, m, and the band between the contact rows holds {BAND_ROWS}", str(error.value))


@pytest.mark.parametrize("order", [1, -1])
def test_most_crowded_line_is_named(monkeypatch, order):
    lines = [(1, 1000, ["a", "b", "c"], 2), (3, 3000, ["a", "b", "c", "d", "e"], 2)][::order]
    monkeypatch.setattr(plan, "ROOM_STEPS", 0)
    monkeypatch.setattr(plan, "crowded_gate_lines", lambda placement, nets, grid: lines)
    with pytest.raises(plan.PlanError) as error:
        plan.plan(fan(1))
    assert "column 3 at 3.0 um needs 5 Metal1 rows" in str(error.value)
