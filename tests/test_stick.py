import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import plan

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "stick"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PATH = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout"
PCELL_ONLY_LAYERS = [(5, 2), (63, 0), (51, 0), (40, 0)]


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


def shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return list(cell.shapes(index).each())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stick")
    result = run_stick(CASES / "two_inverters.json", folder / "two_inverters.gds")
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(folder / "two_inverters.gds"))
    return layout


# NORMAL DRAWING
def test_one_flat_cell_on_the_planned_width(drawn):
    assert drawn.cells() == 1
    cell = drawn.top_cell()
    boundary = shapes(drawn, cell, 189, 4)
    assert len(boundary) == 1
    stick = json.loads((CASES / "two_inverters.json").read_text())
    assert boundary[0].dbox.width() == pytest.approx(plan.plan(stick)["width"])
    assert boundary[0].dbox.height() == pytest.approx(plan.HEIGHT)


def test_pcells_leave_no_pin_text_or_marker(drawn):
    cell = drawn.top_cell()
    for layer, datatype in PCELL_ONLY_LAYERS:
        found = shapes(drawn, cell, layer, datatype)
        assert not found, f"layer {layer}/{datatype} kept {len(found)} PCell shapes"
    # only the cell's own pins remain
    assert len(shapes(drawn, cell, 8, 2)) == 4


def test_every_port_has_one_label_on_its_pin(drawn):
    cell = drawn.top_cell()
    labels = {s.text.string: s.text.trans.disp for s in shapes(drawn, cell, 8, 25)}
    assert sorted(labels) == ["A", "VDD", "VSS", "Y"]
    pins = [s.polygon for s in shapes(drawn, cell, 8, 2)]
    for name, point in labels.items():
        assert sum(1 for p in pins if p.inside(point)) == 1, name


def test_two_gates_crossed_by_straight_poly(drawn):
    cell = drawn.top_cell()
    gates = db.Region(cell.begin_shapes_rec(drawn.find_layer(5, 0))) & \
        db.Region(cell.begin_shapes_rec(drawn.find_layer(1, 0)))
    gates.merge()
    assert gates.count() == 4
    assert all(g.is_box() and g.bbox().width() == 130 for g in gates.each())


# BAD INPUT
def expect_failure(result, target, *words):
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr, result.stderr
    assert not Path(target).exists()
    assert not list(Path(target).parent.glob("*.partial*"))


def test_missing_json_fails(tmp_path):
    source = tmp_path / "absent.json"
    result = run_stick(source, tmp_path / "out.gds")
    expect_failure(result, tmp_path / "out.gds", str(source), "no such stick JSON")


def test_garbled_json_fails(tmp_path):
    source = tmp_path / "garbled.json"
    source.write_text(CASES.joinpath("two_inverters.json").read_text()[:200])
    result = run_stick(source, tmp_path / "out.gds")
    expect_failure(result, tmp_path / "out.gds", str(source), "garbled JSON")


def test_wrong_technology_fails(tmp_path):
    stick = json.loads((CASES / "two_inverters.json").read_text())
    stick["technology"] = "nokit"
    source = tmp_path / "nokit.json"
    source.write_text(json.dumps(stick))
    result = run_stick(source, tmp_path / "out.gds")
    expect_failure(result, tmp_path / "out.gds", str(source), "technology 'nokit' is not sg13g2")


def test_unknown_device_fails(tmp_path):
    stick = json.loads((CASES / "two_inverters.json").read_text())
    stick["columns"][0]["n"]["device"] = "Mnone"
    source = tmp_path / "unknown.json"
    source.write_text(json.dumps(stick))
    result = run_stick(source, tmp_path / "out.gds")
    expect_failure(result, tmp_path / "out.gds", str(source), "unknown device 'Mnone'")


def test_kit_technology_not_found_fails(tmp_path):
    result = run_stick(CASES / "two_inverters.json", tmp_path / "out.gds", klayout_path=str(tmp_path))
    expect_failure(result, tmp_path / "out.gds", "no technology sg13g2")


def test_missing_field_fails(tmp_path):
    stick = json.loads((CASES / "two_inverters.json").read_text())
    del stick["columns"]
    source = tmp_path / "no_columns.json"
    source.write_text(json.dumps(stick))
    result = run_stick(source, tmp_path / "out.gds")
    expect_failure(result, tmp_path / "out.gds", str(source), "stick field 'columns' is missing")
