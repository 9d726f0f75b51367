import importlib.util
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from esthold import cli
from esthold.access import Placement
from esthold.decks import pins
from esthold.decks.findings import DeckError
from esthold.decks.run import Context

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("draw_cells", ROOT / "tests/cases/decks/pins/draw_cells.py")
draw_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw_cells)

CELL = draw_cells.CELL
LIMIT = draw_cells.LIMIT
WIDE = draw_cells.WIDE
QUARTER = draw_cells.QUARTER
APART = (2.115, 1.235, 2.685, 1.945)
BUILT = ("esthold_celem2_1", "esthold_maj3_1", "esthold_dicelat_1")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
ALL_CLASSES = 224


def context(tmp_path, **drawing):
    gds = draw_cells.draw(tmp_path / f"{CELL}.gds", **drawing)
    return Context(CELL, gds, draw_cells.CDL)


def lines(tmp_path, **drawing):
    return [finding.line() for finding in pins.check(context(tmp_path, **drawing), "EH.PIN").findings]


def finding(pin, measured):
    return f"EH.PIN  {CELL}  pin {pin}  {measured}"


def missed(count, orientation, x_class, y_class):
    return f"0 access points at {count} of {ALL_CLASSES} classes, first {orientation} x {x_class} y {y_class}, < 1"


def check_command(tmp_path, gds, *options):
    return cli.main(["check", "--gds", str(gds), "--cdl", str(draw_cells.CDL), "--no-stick", "--rules", "EH.PIN",
                     "--out", str(tmp_path / "out"), *options, CELL])


# PIN SIZE LIMITS
def test_pins_at_the_limit_pass_every_class(tmp_path):
    assert lines(tmp_path) == []


@pytest.mark.parametrize("pin, measured", [
    ((1.275, 1.235, 1.840, 1.945), missed(32, "N", 6, 0)),
    ((1.275, 1.235, 1.845, 1.940), missed(8, "N", 5, 6)),
], ids=["narrower", "shorter"])
def test_pin_one_step_under_the_limit_fails(tmp_path, pin, measured):
    assert lines(tmp_path, pins={"A": [pin], "Y": [WIDE]}) == [finding("A", measured)]


def test_quarter_micron_pin_fails_and_names_its_offset(tmp_path, capsys):
    drawing = dict(pins={"A": [QUARTER], "Y": [WIDE]})
    result = pins.check(context(tmp_path, **drawing), "EH.PIN")
    assert [item.line() for item in result.findings] == [finding("A", missed(192, "N", 1, 0))]
    assert result.findings[0].markers == (db.DPolygon(db.DBox(*QUARTER)),)
    gds = draw_cells.draw(tmp_path / f"{CELL}.gds", **drawing)
    assert check_command(tmp_path, gds) == 1
    assert finding("A", missed(192, "N", 1, 0)) in capsys.readouterr().out
    assert finding("A", missed(192, "N", 1, 0)) in (tmp_path / "out" / CELL / "findings.txt").read_text()


# PIN SHAPES
@pytest.mark.parametrize("order", [[QUARTER, APART], [APART, QUARTER]], ids=["narrow_first", "wide_first"])
def test_pin_of_two_labelled_pieces_passes_on_its_wide_piece(tmp_path, order):
    assert lines(tmp_path, pins={"A": order, "Y": [WIDE]}) == []


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_unlabelled_pin_shape_does_not_count(tmp_path, order):
    boxes = {"A": [QUARTER], "B": [APART]}
    drawing = {name: boxes[name] for name in order} | {"Y": [WIDE]}
    assert lines(tmp_path, pins=drawing, without_label=("B",)) == [finding("A", missed(192, "N", 1, 0))]


def test_label_without_pin_shape_is_a_finding(tmp_path):
    result = pins.check(context(tmp_path, without_pin=("A",)), "EH.PIN")
    assert [item.line() for item in result.findings] == [
        finding("A", "no Metal1.pin under the label at (1.56, 1.59), so no pin shape")]
    assert result.findings[0].markers == (db.DBox(1.51, 1.54, 1.61, 1.64),)


def test_port_without_label_is_a_finding(tmp_path):
    assert lines(tmp_path, without_label=("Y",)) == [finding("Y", "no Metal1.text label, so no pin shape")]


def test_pin_shape_without_metal_is_a_finding(tmp_path):
    assert lines(tmp_path, without_metal=("A",)) == [
        finding("A", "no Metal1 under the Metal1.pin, so no pin shape")]


# METAL2 OF OTHER NETS
# A Metal2 strip right of pin A, on a Metal1 piece of its own or on the pin's net. At 2.04 um it lies
# 0.20 um from the landing of the via at x 1.74, the only on-track via of offset 6.
def strip(left, own):
    metal1 = (1.7, 1.9, left + 0.2, 2.9) if own else (left, 2.6, left + 0.2, 2.9)
    return dict(metal1=[metal1], via1=[(left + 0.005, 2.655, left + 0.195, 2.845)],
                metal2=[(left, 0.3, left + 0.2, 3.4)])


@pytest.mark.parametrize("left, own, expected", [
    (2.04, False, [finding("A", missed(32, "N", 6, 0))]),
    (2.05, False, []),
    (2.04, True, []),
], ids=["other_net_0.20", "other_net_0.21", "own_net_0.20"])
def test_metal2_beside_the_pin(tmp_path, left, own, expected):
    assert lines(tmp_path, **strip(left, own)) == expected


# BAD INPUTS
@pytest.mark.parametrize("drawing, problem", [
    (dict(width=4.70), "cell width: 4.7 um is not a whole number of 0.48 um sites"),
    (dict(boundary=False), "has no prBoundary (189/4)"),
], ids=["width_off_sites", "no_boundary"])
def test_cell_frame_that_cannot_be_judged_is_an_error(tmp_path, capsys, drawing, problem):
    with pytest.raises(DeckError, match=problem.replace("(", r"\(").replace(")", r"\)")):
        pins.check(context(tmp_path, **drawing), "EH.PIN")
    gds = draw_cells.draw(tmp_path / f"{CELL}.gds", **drawing)
    assert check_command(tmp_path, gds) == 2
    error = capsys.readouterr().err
    assert str(gds) in error and problem in error


@pytest.mark.parametrize("text, problem", [
    (None, "cannot read the routing tracks"),
    ("make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n", "no tracks for Metal1"),
    ("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n", "no tracks for Metal2"),
    ("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48\n", "not a make_tracks line"),
], ids=["missing", "no_metal1", "no_metal2", "garbled"])
def test_bad_track_file_is_an_error(tmp_path, capsys, text, problem):
    tracks = tmp_path / "make_tracks.tcl"
    if text is not None:
        tracks.write_text(text)
    gds = draw_cells.draw(tmp_path / f"{CELL}.gds")
    assert check_command(tmp_path, gds, "--tracks", str(tracks)) == 2
    error = capsys.readouterr().err
    assert str(tracks) in error and problem in error


# With one Metal2 track every site, at 1.28 um in N and FS, and at 1.12 and 1.60 um in FN and S.
def test_other_track_file_gives_other_classes(tmp_path, capsys):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n"
                      "make_tracks Metal2 -x_offset 0.32 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    gds = draw_cells.draw(tmp_path / f"{CELL}.gds", pins={"A": [QUARTER], "Y": [WIDE]})
    assert check_command(tmp_path, gds, "--tracks", str(tracks)) == 1
    assert "pin A  0 access points at 16 of 32 classes, first FN x 0 y 0, < 1" in capsys.readouterr().out


# BUILT CELLS
@pytest.mark.parametrize("cell", BUILT)
def test_built_cell_passes_and_agrees_with_the_planner(cell):
    files = [ROOT / "build" / folder / f"{cell}.{suffix}" for folder, suffix in (("gds", "gds"), ("cdl", "cdl"),
                                                                                  ("plan", "json"))]
    for path in files:
        assert path.is_file(), f"{path}: missing; run make first"
    built = Context(cell, files[0], files[1])
    assert pins.check(built, "EH.PIN").findings == []
    least = {pin: count for pin, (count, _) in pins.least_access(built).items()}
    assert least == json.loads(files[2].read_text())["report"]["least_access"]


# KIT INVERTER
def test_kit_inverter_classes_with_access():
    kit = Context("sg13g2_inv_1", KIT / "gds/sg13g2_stdcell.gds", KIT / "cdl/sg13g2_stdcell.cdl")
    reached = {pin.name: sum(1 for found in pin.points.values() if found) for pin in pins.pins(kit)}
    print(f"sg13g2_inv_1: classes with an access point {reached} of {ALL_CLASSES}")
    assert reached == {"Y": 32, "A": 12}
    assert pins.least_access(kit) == {"Y": (0, Placement("N", 0, 0)), "A": (0, Placement("N", 0, 0))}
