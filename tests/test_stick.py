import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from esthold import files
from esthold.layers import LAYERS
from layout import placement, plan

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "stick"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PATH = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout"
DRAWN_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Metal2", "Via1", "pSD", "NWell",
                "prBoundary.boundary")


def run_stick(source, target, klayout_path=KLAYOUT_PATH):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    # the kit's PCell library writes a fixed file name in TMPDIR at start-up, so keep runs apart
    private = Path(target).parent / "tmp"
    private.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=klayout_path, TMPDIR=str(private))
    return subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "layout" / "stick.py"),
         "-rd", f"input={source}", "-rd", f"output={target}"],
        capture_output=True, text=True, env=environment, timeout=300)


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.shapes(index))


def boxes(rects):
    return {db.Box(*(round(v * 1000) for v in rect)) for rect in rects}


@pytest.fixture(scope="module")
def planned(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stick")
    result = plan.plan(json.loads((CASES / "two_inverters.json").read_text()))
    path = folder / "two_inverters.json"
    files.write_atomic(path, json.dumps(result, indent=1) + "\n")
    return path, result


@pytest.fixture(scope="module")
def drawn(planned):
    path, result = planned
    target = path.with_suffix(".gds")
    run = run_stick(path, target)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(target))
    return layout, result


# NORMAL DRAWING
def test_one_flat_cell_on_the_planned_width(drawn):
    layout, result = drawn
    assert layout.cells() == 1
    cell = layout.top_cell()
    boundary = list(region(layout, cell, "prBoundary.boundary").each())
    assert [p.bbox() for p in boundary] == [db.Box(0, 0, round(result["width"] * 1000), 3780)]


def test_pcells_leave_only_their_gates(drawn):
    layout, result = drawn
    cell = layout.top_cell()
    names = {value: name for name, value in LAYERS.items()}
    used = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not cell.shapes(index).is_empty():
            used.add(names.get((info.layer, info.datatype), str(info)))
    assert used <= set(DRAWN_LAYERS)
    width = round(result["width"] * 1000)
    activ = {p.bbox() for p in region(layout, cell, "Activ").each()}
    row = {b for b in activ if b.left <= 0 and b.right >= width}
    assert activ - row == boxes(result["activ"])
    stripes = {p.bbox() for p in region(layout, cell, "GatPoly").each()} - boxes(result["poly"])
    gates = {(round(d["x"] * 1000), round(d["l"] * 1000)) for d in result["devices"].values()}
    assert {(b.center().x, b.width()) for b in stripes} == gates
    texts = [s.text.string for i in layout.layer_indexes() for s in cell.shapes(i).each() if s.is_text()]
    assert set(texts) == set(result["ports"])


def test_every_pin_piece_has_pin_shape_and_label(drawn):
    layout, result = drawn
    cell = layout.top_cell()
    pins = region(layout, cell, "Metal1.pin")
    index = layout.find_layer(*LAYERS["Metal1.text"])
    labels = [s.text for s in cell.shapes(index).each() if s.is_text()]
    signals = [p for p in result["ports"] if p not in ("VDD", "VSS")]
    assert signals
    for net in signals:
        metal = db.Region([db.Box(*(round(v * 1000) for v in rect)) for rect in result["metal1"][net]])
        metal.merge()
        for polygon in metal.each():
            assert (db.Region(polygon) - pins).is_empty(), (net, str(polygon))
            inside = {t.string for t in labels if polygon.inside(t.trans.disp.to_p())}
            assert inside == {net}, (net, str(polygon))


def test_gates_are_straight_vertical_stripes_over_activ(drawn):
    layout, result = drawn
    cell = layout.top_cell()
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    gates.merge()
    expected = {(round(d["x"] * 1000), round(d["l"] * 1000), round(d["w"] * 1000)) for d in result["devices"].values()}
    assert all(g.is_box() for g in gates.each())
    assert {(g.bbox().center().x, g.bbox().width(), g.bbox().height()) for g in gates.each()} == expected
    assert gates.count() == len(result["devices"])


# BAD INPUT
def expect_failure(result, target, *words):
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr, result.stderr
    assert not Path(target).exists()
    assert not list(Path(target).parent.glob("*.partial*"))


def test_missing_plan_fails(tmp_path):
    source = tmp_path / "absent.json"
    result = run_stick(source, tmp_path / "out.gds")
    expect_failure(result, tmp_path / "out.gds", f"stick: {source}: no such plan JSON")


def test_garbled_plan_fails(tmp_path, planned):
    source = tmp_path / "garbled.json"
    source.write_text(planned[0].read_text()[:200])
    result = run_stick(source, tmp_path / "out.gds")
    expect_failure(result, tmp_path / "out.gds", f"stick: {source}: garbled JSON")


def test_stick_instead_of_plan_fails(tmp_path):
    source = CASES / "two_inverters.json"
    result = run_stick(source, tmp_path / "out.gds")
    expect_failure(result, tmp_path / "out.gds", f"stick: {source}: not a plan JSON written by layout/plan.py")


def test_plan_without_a_field_fails(tmp_path, planned):
    result = json.loads(planned[0].read_text())
    del result["pins"]
    source = tmp_path / "no_pins.json"
    source.write_text(json.dumps(result))
    run = run_stick(source, tmp_path / "out.gds")
    expect_failure(run, tmp_path / "out.gds", f"stick: {source}: the plan has no pins")


def test_failure_removes_the_view_of_an_earlier_run(tmp_path):
    target = tmp_path / "out.gds"
    target.write_text("stale")
    source = CASES / "two_inverters.json"
    result = run_stick(source, target)
    expect_failure(result, target, "not a plan JSON")


# The planner's pSD positions for tap columns are the kit row's.
def test_planner_row_psd_matches_the_kit():
    kit = db.Layout()
    kit.read(f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    cell = kit.cell("sg13g2_inv_1")
    psd = region(kit, cell, "pSD")
    psd.merge()
    upper = [polygon.bbox() for polygon in psd.each() if polygon.bbox().bottom > 1000]
    assert len(upper) == 1
    assert upper[0].bottom == placement.ROW_PSD_BOTTOM
    assert -upper[0].left == placement.ROW_PSD_OVERHANG
    assert upper[0].bottom - placement.NWELL_EDGE == 10
