import importlib.util
import os
import re
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from esthold.decks import geometry
from esthold.decks.findings import DeckError, Finding
from esthold.decks.run import Context

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("draw_geometry", ROOT / "tests/cases/decks/geometry/draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_GDS = STDCELL / "gds/sg13g2_stdcell.gds"
KIT_CDL = STDCELL / "cdl/sg13g2_stdcell.cdl"
GATE_CELL = "esthold_gate_cases"
ROW_CELL = "esthold_row"


def context(folder, cell, cells):
    gds = draw.write(folder / f"{cell}.gds", cells)
    cdl = draw.write_cdl(folder / f"{cell}.cdl", cell)
    return Context(cell, gds, cdl, out=folder / "out")


def kit_context(folder, cell):
    return Context(cell, KIT_GDS, KIT_CDL, out=folder / cell)


# GATE CASES
# Every gate case stands in its own column of one cell, so that the deck runs once for all of them.
PASSING = ["straight", "pad", "jog_018", "run_018", "free_vertical"]
FAILING = {
    "bent": [("gate", "bent (8 corners), straight only")],
    "l_gate": [("gate", "bent (6 corners), straight only")],
    "horizontal_gate": [("gate", "horizontal, vertical only")],
    "not_crossing": [("gate", "poly and active do not cross, straight only")],
    "bar": [("poly jog", "0.11 um < 0.18 um"), ("poly jog", "0.11 um < 0.18 um")],
    "one_sided_pad": [("poly jog", "0.11 um < 0.18 um")],
    "jog_017": [("poly jog", "0.17 um < 0.18 um")],
    "run_017": [("horizontal poly", "0.17 um < 0.18 um")],
    "nearer_above": [("horizontal poly", "0.10 um < 0.18 um")],
    "nearer_below": [("horizontal poly", "0.10 um < 0.18 um")],
    "fingers": [("poly jog", "0.11 um < 0.18 um")],
    "free_horizontal": [("horizontal poly", "0.10 um < 0.18 um")],
}


@pytest.fixture(scope="module")
def gate_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate")
    draw.draw_gate_cases(folder / f"{GATE_CELL}.gds", GATE_CELL)
    draw.write_cdl(folder / f"{GATE_CELL}.cdl", GATE_CELL)
    checked = Context(GATE_CELL, folder / f"{GATE_CELL}.gds", folder / f"{GATE_CELL}.cdl", out=folder / "out")
    return geometry.check(checked, "EH.GATE")


def in_case(result, name):
    left = draw.column(name) * 0.001
    right = left + draw.PITCH * 0.001
    return [finding for finding in result.findings if left <= finding.markers[0].bbox().left < right]


def kinds(findings):
    return [(finding.subject.split(" at ")[0], finding.measured) for finding in findings]


@pytest.mark.parametrize("name", PASSING)
def test_gate_case_passes(gate_result, name):
    assert in_case(gate_result, name) == []


@pytest.mark.parametrize("name", FAILING)
def test_gate_case_fails(gate_result, name):
    assert kinds(in_case(gate_result, name)) == FAILING[name]


def test_gate_findings_name_place_and_measure(gate_result):
    found = in_case(gate_result, "jog_017")[0]
    assert found.rule == "EH.GATE" and found.cell == GATE_CELL
    assert found.subject == "poly jog at (110.615, 0.77)"
    assert isinstance(found.markers[0], db.DPolygon) and isinstance(found.markers[1], db.DEdgePair)
    assert found.markers[1].distance() == pytest.approx(0.17)


def test_gate_finding_takes_the_nearer_active_in_both_orders(gate_result):
    assert in_case(gate_result, "nearer_above")[0].subject.endswith(", 1.20)")
    assert in_case(gate_result, "nearer_below")[0].subject.endswith(", 0.70)")


def test_gate_findings_all_belong_to_a_case(gate_result):
    assert len(gate_result.findings) == sum(len(expected) for expected in FAILING.values())
    assert gate_result.not_applicable == ""


def test_gate_limit_is_the_kit_value_read_by_name(tmp_path):
    draw.draw_gate_cases(tmp_path / f"{GATE_CELL}.gds", GATE_CELL, ["jog_017", "jog_018"])
    draw.write_cdl(tmp_path / f"{GATE_CELL}.cdl", GATE_CELL)
    checked = Context(GATE_CELL, tmp_path / f"{GATE_CELL}.gds", tmp_path / f"{GATE_CELL}.cdl", out=tmp_path / "out")
    checked.rules = {"Gat_c": 0.19}
    result = geometry.check(checked, "EH.GATE")
    assert [finding.measured for finding in result.findings] == ["0.17 um < 0.19 um", "0.18 um < 0.19 um"]


def test_cell_without_gate_is_not_applicable(tmp_path):
    result = geometry.check(context(tmp_path, GATE_CELL, {GATE_CELL: [draw.ACTIVE]}), "EH.GATE")
    assert result.findings == []
    assert result.not_applicable == "the cell has no gate (GatPoly over Activ)"


def test_kit_nand2_is_flagged(tmp_path):
    result = geometry.check(kit_context(tmp_path, "sg13g2_nand2_1"), "EH.GATE")
    assert [finding.measured for finding in result.findings] == ["0.125 um < 0.18 um"] * 2


# ROW CASES
def row_result(folder, fault):
    return geometry.check(context(folder, ROW_CELL, {ROW_CELL: draw.row_case(KIT_GDS, geometry.ROW_REFERENCE, fault)}),
                          "EH.ROW")


def spans(measured):
    found, kit = re.fullmatch(r"y (.+) um, kit (.+) um", measured).groups()
    return [[float(value) for value in re.split(r" to | and ", text)] for text in (found, kit)]


def test_clean_row_passes(tmp_path):
    result = row_result(tmp_path, "clean")
    assert result.findings == [] and result.not_applicable == ""


def test_nwell_one_grid_step_off_fails_at_both_edges(tmp_path):
    result = row_result(tmp_path, "nwell_moved")
    assert [finding.subject for finding in result.findings] == ["NWell at the left edge", "NWell at the right edge"]
    for finding in result.findings:
        found, kit = spans(finding.measured)
        assert found == pytest.approx([kit[0] + 0.005, kit[1]])


def test_moved_rail_fails(tmp_path):
    result = row_result(tmp_path, "rail_moved")
    subjects = [finding.subject for finding in result.findings]
    assert subjects[:2] == ["Metal1 at the left edge", "Metal1 at the right edge"]
    assert len(subjects) == 3 and subjects[2].startswith("Metal1 rail at y ")
    found, kit = spans(result.findings[0].measured)
    assert found == pytest.approx(kit[:2] + [kit[2] + 0.005, kit[3] + 0.005])


def test_narrowed_rail_fails(tmp_path):
    result = row_result(tmp_path, "rail_narrowed")
    assert len(result.findings) == 3
    found, kit = spans(result.findings[1].measured)
    assert result.findings[1].subject == "Metal1 at the right edge"
    assert found == pytest.approx([kit[0], kit[1] - 0.01] + kit[2:])


def test_missing_psd_at_the_edge_fails(tmp_path):
    result = row_result(tmp_path, "psd_missing")
    assert [finding.subject for finding in result.findings] == ["pSD at the right edge"]
    found, kit = spans(result.findings[0].measured)
    assert len(found) == 2 and len(kit) == 4 and found == kit[:2]


@pytest.mark.parametrize("fault, subject", [("rail_broken", "Metal1 rail at y "),
                                            ("tap_broken", "Activ tap strip at y ")])
def test_break_across_the_cell_fails(tmp_path, fault, subject):
    result = row_result(tmp_path, fault)
    assert len(result.findings) == 1
    assert result.findings[0].subject.startswith(subject)
    assert result.findings[0].measured == "full height over 2.68 um < 2.88 um"
    gap = result.findings[0].markers[0]
    assert (gap.left, gap.right) == pytest.approx((1.3, 1.5))


def test_signal_metal_at_the_edge_fails(tmp_path):
    result = row_result(tmp_path, "metal_at_edge")
    assert [finding.subject for finding in result.findings] == ["Metal1 at the left edge"]
    assert " and 1.50 to 1.90 and " in result.findings[0].measured


def test_cell_without_boundary_is_an_error(tmp_path):
    with pytest.raises(DeckError, match=f"cell {ROW_CELL} has no prBoundary"):
        row_result(tmp_path, "no_boundary")


def test_kit_without_one_row_is_an_error(tmp_path, monkeypatch):
    checked = context(tmp_path, ROW_CELL, {ROW_CELL: draw.row_case(KIT_GDS, geometry.ROW_REFERENCE, "clean")})
    kit = {"row_reference": draw.row_case(KIT_GDS, geometry.ROW_REFERENCE, "clean", 1440),
           "row_other": draw.row_case(KIT_GDS, geometry.ROW_REFERENCE, "nwell_moved", 1920)}
    checked.kit_gds = draw.write(tmp_path / "kit.gds", kit)
    monkeypatch.setattr(geometry, "ROW_REFERENCE", "row_reference")
    with pytest.raises(DeckError, match="kit cell row_other has other NWell at its left edge than row_reference"):
        geometry.check(checked, "EH.ROW")


def test_reference_without_taps_is_an_error(tmp_path, monkeypatch):
    checked = context(tmp_path, ROW_CELL, {ROW_CELL: draw.row_case(KIT_GDS, geometry.ROW_REFERENCE, "clean")})
    row = [shape for shape in draw.row_case(KIT_GDS, geometry.ROW_REFERENCE, "clean", 1440) if shape[0] != "Activ"]
    checked.kit_gds = draw.write(tmp_path / "kit.gds", {"row_reference": row})
    monkeypatch.setattr(geometry, "ROW_REFERENCE", "row_reference")
    with pytest.raises(DeckError, match="row_reference has 0 Activ pieces at its left edge"):
        geometry.check(checked, "EH.ROW")


def test_missing_reference_cell_is_an_error(tmp_path, monkeypatch):
    checked = context(tmp_path, ROW_CELL, {ROW_CELL: draw.row_case(KIT_GDS, geometry.ROW_REFERENCE, "clean")})
    monkeypatch.setattr(geometry, "ROW_REFERENCE", "no_such_cell")
    with pytest.raises(DeckError, match="no cell no_such_cell to take the row from"):
        geometry.check(checked, "EH.ROW")


# KIT YARDSTICK
# The counts gate nothing in the kit, and stand here so that a change in the deck shows.
@pytest.mark.parametrize("cell, bends", [("sg13g2_inv_1", 0), ("sg13g2_mux2_1", 4), ("sg13g2_dfrbpq_1", 13)])
def test_kit_cells_keep_the_row_and_their_counted_bends(tmp_path, cell, bends):
    checked = kit_context(tmp_path, cell)
    result = geometry.check(checked, "EH.ROW")
    assert result.rule == "EH.ROW" and result.findings == [] and result.not_applicable == ""
    assert len(geometry.check(checked, "EH.GATE").findings) == bends


# DRIVER FAILURES
def test_missing_klayout_is_an_error(tmp_path, monkeypatch):
    checked = context(tmp_path, GATE_CELL, {GATE_CELL: [draw.ACTIVE, draw.STRIPE]})
    monkeypatch.setattr(geometry.shutil, "which", lambda name: None)
    with pytest.raises(DeckError, match="klayout: not found on PATH"):
        geometry.check(checked, "EH.GATE")


def test_missing_deck_is_an_error(tmp_path, monkeypatch):
    checked = context(tmp_path, GATE_CELL, {GATE_CELL: [draw.ACTIVE, draw.STRIPE]})
    monkeypatch.setattr(geometry, "DECKS", tmp_path)
    with pytest.raises(DeckError, match="gate.drc: the deck of EH.GATE is missing"):
        geometry.check(checked, "EH.GATE")


def test_deck_that_writes_no_report_is_an_error(tmp_path, monkeypatch):
    checked = context(tmp_path, GATE_CELL, {GATE_CELL: [draw.ACTIVE, draw.STRIPE]})
    (tmp_path / "gate.drc").write_text("source($gds, $cell)\n")
    monkeypatch.setattr(geometry, "DECKS", tmp_path)
    with pytest.raises(DeckError, match="the deck wrote no report"):
        geometry.check(checked, "EH.GATE")


JOG = (("subject", "poly jog at (0.1, 0.2)"), ("measured", "0.1 um < 0.18 um"))


def report(path, description="gates 1", values=JOG, category="EH.GATE"):
    database = rdb.ReportDatabase("EH.GATE")
    cell = database.create_cell(GATE_CELL)
    made = database.create_category(category)
    made.description = description
    item = database.create_item(cell.rdb_id(), made.rdb_id())
    for tag, text in values:
        value = rdb.RdbItemValue(text)
        if tag:
            value.tag_id = database.user_tag_id(tag)
        item.add_value(value)
    item.add_value(db.DBox(0, 0, 1, 1))
    database.save(str(path))
    return path


def test_report_reads_back(tmp_path):
    description, findings = geometry.read_report(report(tmp_path / "r.lyrdb"), "EH.GATE", GATE_CELL)
    assert description == "gates 1"
    marker = db.DBox(0, 0, 1, 1)
    assert findings == [Finding("EH.GATE", GATE_CELL, "poly jog at (0.1, 0.2)", "0.1 um < 0.18 um", (marker,))]


@pytest.mark.parametrize("values, problem", [
    ((("subject", "poly jog at (0.1, 0.2)"),), "lacks its subject or its measured value"),
    ((("subject", "poly jog"), ("measured", "")), "lacks its subject or its measured value"),
    ((("subject", "poly jog"), ("measured", "0.1 um"), ("", "stray text")), "no finding text or marker"),
    ((("subject", "poly jog"), ("measured", "0.1 um"), ("measured", "0.2 um")), "no finding text or marker"),
])
def test_garbled_report_item_is_an_error(tmp_path, values, problem):
    with pytest.raises(DeckError, match=problem):
        geometry.read_report(report(tmp_path / "r.lyrdb", values=values), "EH.GATE", GATE_CELL)


def test_report_of_another_rule_is_an_error(tmp_path):
    with pytest.raises(DeckError, match="categories EH.ROW, not EH.GATE alone"):
        geometry.read_report(report(tmp_path / "r.lyrdb", category="EH.ROW"), "EH.GATE", GATE_CELL)


def test_report_without_gate_count_is_an_error(tmp_path):
    with pytest.raises(DeckError, match="does not say how many gates"):
        geometry.count("checked", tmp_path / "r.lyrdb", "gates")


def test_garbled_report_file_is_an_error(tmp_path):
    (tmp_path / "r.lyrdb").write_text("<report-database><items>")
    with pytest.raises(DeckError, match="cannot read the report"):
        geometry.read_report(tmp_path / "r.lyrdb", "EH.GATE", GATE_CELL)
