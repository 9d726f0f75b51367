import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from esthold import cli
from esthold.decks import ring
from esthold.decks import run as decks
from esthold.decks.findings import DeckError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "decks" / "ring"
sys.path.insert(0, str(CASES))
import draw  # noqa: E402

DBU = 0.001
GAP = 600
REACH = 1600
NWELL = db.Region(draw.box(-1, draw.NWELL_EDGE, 20, draw.NWELL_TOP))


def region(*rectangles):
    shapes = db.Region()
    for rectangle in rectangles:
        shapes.insert(draw.box(*rectangle))
    return shapes


def taps(places):
    return region(*(rectangle for _, rectangle in places))


def guard_ring(copies, places):
    return ring.ring_findings({copy: {name: region(rectangle) for name, rectangle in members.items()}
                               for copy, members in copies.items()}, taps(places), GAP, DBU)


def reach(copies, well_taps=(), substrate_taps=()):
    return ring.reach_findings(
        {copy: {name: (name[1], region(rectangle)) for name, rectangle in members.items()}
         for copy, members in copies.items()},
        {"n": region(*well_taps), "p": region(*substrate_taps)}, NWELL, REACH, DBU, "case.gds")


def lines(findings):
    return [(subject, measured) for subject, measured, _ in findings]


# GUARD RING ON REGIONS
COPY_A = {"a": {"Mna": (1.0, 0.55, 1.75, 1.05), "Mpa": (1.0, 2.53, 1.75, 3.23)}}


def test_ring_across_the_well_edge_with_the_kit_gap_passes():
    assert guard_ring(COPY_A, draw.row(3.3, (0.0, 3.0))) == []


@pytest.mark.parametrize("cut, expected", [
    (0.60, []),
    (0.61, [("copy a", "ring open, gap 0.61 um > 0.60 um")]),
])
def test_gap_in_the_rail_tap(cut, expected):
    places = draw.row(3.3, (0.0, 3.0))
    cut_out = taps(places) - region((1.2, -1, 1.2 + cut, 1))
    findings = ring.ring_findings({"a": {name: region(box) for name, box in COPY_A["a"].items()}},
                                  cut_out, GAP, DBU)
    assert lines(findings) == expected


@pytest.mark.parametrize("gap, expected", [(0.60, []), (0.61, [("copy a", "ring open, gap 0.61 um > 0.60 um")])])
def test_gap_at_the_well_edge(gap, expected):
    assert lines(guard_ring(COPY_A, draw.row(3.3, (0.0, 3.0), gap))) == expected


def test_pmos_diffusion_at_the_kit_distance_from_the_rail_tap_passes():
    top = draw.HEIGHT - draw.STRIP - 0.235
    assert guard_ring({"a": {"Mpa": (1.0, top - 0.7, 1.75, top)}}, draw.row(3.3, (0.0, 3.0))) == []


def test_ring_without_one_tap_column_fails():
    assert lines(guard_ring(COPY_A, draw.row(3.3, (3.0,)))) == [("copy a", "no closed ring of taps around it")]


@pytest.mark.parametrize("left, right", [(0.62, 0.70), (0.70, 0.62)])
def test_open_ring_reports_its_widest_gap(left, right):
    places = draw.row(3.3, (0.0,), left)[:4] + draw.row(3.3, (3.0,), right)[2:]
    assert lines(guard_ring(COPY_A, places)) == [("copy a", "ring open, gap 0.70 um > 0.60 um")]


def test_device_of_another_copy_inside_the_ring_fails():
    copies = {"a": COPY_A["a"], "b": {"Mnb": (3.6, 0.55, 4.35, 1.15), "Mpb": (2.0, 2.83, 2.75, 3.23)}}
    findings = guard_ring(copies, draw.row(6.0, (0.0, 3.0, 5.7)))
    assert lines(findings) == [("copy a copy b", "Mpb of b inside the ring of a"),
                               ("copy b Mnb / Mpb", "split across 2 rings")]
    assert findings[0][2] == [db.DPolygon(draw.box(2.0, 2.83, 2.75, 3.23).to_dtype(DBU))]


def test_two_copies_in_one_ring_name_each_other():
    copies = {"a": COPY_A["a"], "b": {"Mnb": (4.0, 0.55, 4.75, 1.15), "Mpb": (4.0, 2.43, 4.75, 3.23)}}
    assert lines(guard_ring(copies, draw.row(6.0, (0.0, 5.7)))) == [
        ("copy a copy b", "Mnb Mpb of b inside the ring of a"),
        ("copy b copy a", "Mna Mpa of a inside the ring of b")]


def test_device_outside_the_ring_fails():
    copies = {"a": dict(COPY_A["a"], Mpa=(3.5, 2.53, 4.25, 3.23))}
    assert lines(guard_ring(copies, draw.row(3.3, (0.0, 3.0)))) == [("copy a Mpa", "outside the ring of the copy")]


def test_copy_split_across_two_rings_fails():
    copies = {"a": dict(COPY_A["a"], Mpa=(3.5, 2.53, 4.25, 3.23))}
    assert lines(guard_ring(copies, draw.row(6.0, (0.0, 3.0, 5.7)))) == [("copy a Mna / Mpa", "split across 2 rings")]


# TAP REACH ON REGIONS
COLUMN = (0.0, 0.15, 0.30, 1.51)


@pytest.mark.parametrize("right, expected", [
    (1.90, []),
    (1.91, [("copy a nmos Mna (1.91, 0.55)", "1.61 um > 1.60 um")]),
])
def test_reach_along_an_axis(right, expected):
    assert lines(reach({"a": {"Mna": (0.5, 0.55, right, 1.05)}}, substrate_taps=[COLUMN])) == expected


@pytest.mark.parametrize("top, expected", [
    (1.58, []),
    (1.59, [("copy a nmos Mna (1.26, 1.59)", "1.608 um > 1.60 um")]),
])
def test_reach_to_a_corner(top, expected):
    # 0.96 and 1.28 um from the tap corner make 1.60 um.
    assert lines(reach({"a": {"Mna": (0.5, 0.2, 1.26, top)}}, substrate_taps=[(0.0, 0.0, 0.30, 0.30)])) == expected


@pytest.mark.parametrize("far, expected", [
    (3.20, []),
    (3.22, [("copy a nmos Mna (1.61, 0.55)", "1.61 um > 1.60 um")]),
])
def test_reach_between_two_taps(far, expected):
    # The farthest point lies inside the diffusion, half way between the taps.
    places = [(-1.0, 0.15, 0.0, 1.51), (far, 0.15, far + 1.0, 1.51)]
    assert lines(reach({"a": {"Mna": (0.7, 0.55, 2.9, 1.05)}}, substrate_taps=places)) == expected


@pytest.mark.parametrize("first, second", [("Mna", "Mnb"), ("Mnb", "Mna")])
def test_reach_finds_the_greater_of_two_diffusions(first, second):
    diffusions = {first: (0.5, 0.55, 1.92, 1.05), second: (0.5, 0.55, 1.95, 0.60)}
    findings = reach({"a": diffusions}, substrate_taps=[COLUMN])
    assert lines(findings) == [(f"copy a nmos {second} (1.95, 0.55)", "1.65 um > 1.60 um")]
    assert findings[0][2] == [db.DEdge(1.95, 0.55, 0.30, 0.55)]


def test_pmos_and_nmos_are_judged_apart():
    diffusions = {"Mna": (0.5, 0.55, 1.95, 1.05), "Mpa": (0.5, 2.53, 1.25, 3.23)}
    findings = reach({"a": diffusions}, well_taps=[(0.0, 1.99, 0.30, 3.63)], substrate_taps=[COLUMN])
    assert lines(findings) == [("copy a nmos Mna (1.95, 0.55)", "1.65 um > 1.60 um")]


def test_copy_without_a_tap_of_its_own_well_fails():
    diffusions = {"Mna": (0.5, 0.55, 1.25, 1.05), "Mpa": (0.5, 2.53, 1.25, 3.23)}
    findings = reach({"a": diffusions}, well_taps=[(0.0, 1.99, 0.30, 3.63)])
    assert lines(findings) == [("copy a nmos", "no substrate tap of its own well")]
    findings = reach({"a": diffusions}, substrate_taps=[COLUMN])
    assert lines(findings) == [("copy a pmos", "no well tap of its own well")]


def test_well_tap_in_another_well_does_not_count():
    diffusions = {"Mpa": (0.5, 2.53, 1.25, 3.23)}
    findings = ring.reach_findings({"a": {"Mpa": ("p", region(diffusions["Mpa"]))}},
                                   {"n": region((0.0, 1.99, 0.30, 3.63)), "p": db.Region()},
                                   region((0.4, 1.75, 2.0, 4.17), (-1.0, 1.75, 0.35, 4.17)), REACH, DBU, "case.gds")
    assert lines(findings) == [("copy a pmos", "no well tap of its own well")]


def test_reach_that_the_splitting_cannot_decide_is_no_pass():
    # Split no finer than a dbu, the tie at 1.5 dbu half way between the taps lies between two grid points.
    substrate_taps = db.Region(db.Box(-5, 0, 0, 1)) + db.Region(db.Box(3, 0, 8, 1))
    findings = ring.reach_findings({"a": {"Mna": ("n", db.Region(db.Box(0, 0, 3, 1)))}},
                                   {"n": db.Region(), "p": substrate_taps}, NWELL, 1.5, DBU, "case.gds", scale=1)
    assert [measured.split(",")[0] for _, measured, _ in findings] == ["undecided"]


def test_slanted_diffusion_is_an_error():
    corners = [db.Point(500, 550), db.Point(1500, 550), db.Point(1200, 1050), db.Point(500, 1050)]
    slanted = db.Region(db.Polygon(corners))
    with pytest.raises(DeckError, match="case.gds: a diffusion or tap .* is not rectilinear"):
        ring.reach_findings({"a": {"Mna": ("n", slanted)}}, {"n": db.Region(), "p": region(COLUMN)}, NWELL, REACH,
                            DBU, "case.gds")


# DRAWN CELLS
def context(tmp_path, places, row_places, width=6.0, stick=draw.STICK):
    path = draw.draw(tmp_path / "case.gds", places, row_places, width)
    return decks.Context(draw.CELL, path, draw.CDL, stick, out=tmp_path / "out")


def both_copies(x_a=1.0, x_b=4.0):
    return [draw.lower("Mna", x_a), draw.upper("Mpa", x_a), draw.lower("Mnb", x_b), draw.upper("Mpb", x_b)]


def result_lines(results):
    return [(finding.rule, finding.cell, finding.subject, finding.measured)
            for result in results for finding in result.findings]


def test_drawn_rings_pass(tmp_path):
    results = decks.run(context(tmp_path, both_copies(), draw.row(6.0, (0.0, 3.0, 5.7))), ["EH.GR", "EH.TAP"])
    assert [(result.rule, result.findings, result.not_applicable) for result in results] == [
        ("EH.GR", [], ""), ("EH.TAP", [], "")]


def test_drawn_ring_without_its_middle_column(tmp_path):
    results = decks.run(context(tmp_path, both_copies(), draw.row(6.0, (0.0, 5.7))), ["EH.GR"])
    assert result_lines(results) == [
        ("EH.GR", "esthold_ring_case", "copy a copy b", "Mnb Mpb of b inside the ring of a"),
        ("EH.GR", "esthold_ring_case", "copy b copy a", "Mna Mpa of a inside the ring of b")]


def test_drawn_ring_without_its_first_column(tmp_path):
    results = decks.run(context(tmp_path, both_copies(), draw.row(6.0, (3.0, 5.7))), ["EH.GR"])
    assert result_lines(results) == [("EH.GR", "esthold_ring_case", "copy a", "no closed ring of taps around it")]


@pytest.mark.parametrize("distance, expected", [
    (1.60, []),
    (1.61, [("EH.TAP", "esthold_ring_case", "copy a nmos Mna (1.91, 0.55)", "1.61 um > 1.60 um")]),
])
def test_drawn_reach_from_one_tap_column(tmp_path, distance, expected):
    # Without the VSS rail tap only the column at the left edge ties the substrate near Mna.
    x = draw.COLUMN + distance - 2 * draw.SOURCE_DRAIN - draw.LENGTH
    places = [draw.lower("Mna", x), draw.upper("Mpa", x), draw.lower("Mnb", 4.2), draw.upper("Mpb", 4.2)]
    row_places = draw.row(6.0, (0.0, 3.8, 5.7))[1:]
    results = decks.run(context(tmp_path, places, row_places), ["EH.TAP"])
    assert result_lines(results) == expected


def test_drawn_cell_without_substrate_taps(tmp_path):
    row_places = [place for place in draw.row(6.0, (0.0, 3.0, 5.7)) if place[0] == "n"]
    results = decks.run(context(tmp_path, both_copies(), row_places), ["EH.TAP"])
    assert result_lines(results) == [
        ("EH.TAP", "esthold_ring_case", "copy a nmos", "no substrate tap of its own well"),
        ("EH.TAP", "esthold_ring_case", "copy b nmos", "no substrate tap of its own well")]


def test_drawn_cell_without_copies_is_not_applicable(tmp_path):
    results = decks.run(context(tmp_path, both_copies(), draw.row(6.0, (0.0, 3.0, 5.7)),
                                stick=CASES / "no_copies.json"), ["EH.GR", "EH.TAP"])
    assert [(result.findings, result.not_applicable) for result in results] == [
        ([], "the cell declares no storage copies")] * 2


def test_copy_device_without_a_layout_device_is_an_error(tmp_path, capsys):
    places = both_copies()[:3]
    path = draw.draw(tmp_path / "case.gds", places, draw.row(6.0, (0.0, 3.0, 5.7)), 6.0)
    code = cli.main(["check", draw.CELL, "--rules", "EH.GR", "--gds", str(path), "--cdl", str(draw.CDL),
                     "--stick", str(draw.STICK), "--out", str(tmp_path / "out")])
    assert code == 2
    assert f"{path}: device Mpb of the CDL has no paired layout device" in capsys.readouterr().err


def test_copy_naming_an_unknown_device_is_an_error(tmp_path, capsys):
    path = draw.draw(tmp_path / "case.gds", both_copies(), draw.row(6.0, (0.0, 3.0, 5.7)), 6.0)
    stick = CASES / "bad_copy_device.json"
    code = cli.main(["check", draw.CELL, "--rules", "EH.GR,EH.TAP", "--gds", str(path), "--cdl", str(draw.CDL),
                     "--stick", str(stick), "--out", str(tmp_path / "out")])
    assert code == 2
    assert f"{stick}: copy a names 'Mnc', which is no device of the stick JSON" in capsys.readouterr().err


# BUILT CELLS
def test_built_latch_has_no_copies(tmp_path):
    cell = "esthold_dicelat_1"
    for folder, suffix in (("gds", "gds"), ("cdl", "cdl"), ("stick", "json")):
        if not (ROOT / "build" / folder / f"{cell}.{suffix}").is_file():
            pytest.fail(f"build/{folder}/{cell}.{suffix} is missing; run make")
    command = ROOT / "build" / "venv" / "bin" / "esthold"
    if not command.is_file():
        pytest.fail(f"{command.relative_to(ROOT)} is missing; run make venvs")
    run = subprocess.run([str(command), "check", "--rules", "EH.GR,EH.TAP", cell, "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    for rule in ("EH.GR", "EH.TAP"):
        assert any(f"{rule} not applicable (the cell declares no storage copies)" in line
                   for line in run.stdout.splitlines()), run.stdout
