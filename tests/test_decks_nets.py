import importlib.util
import json
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from esthold import cli
from esthold.decks import spacing
from esthold.decks.findings import DeckError
from esthold.decks.run import Context, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/decks/nets"
BUILD = ROOT / "build"
CELLS = ("esthold_dicelat_1", "esthold_celem2_1", "esthold_maj3_1")

spec = importlib.util.spec_from_file_location("decks_nets_draw", CASES / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def check(tmp_path, case, rules=("EH.GS", "EH.NET")):
    gds, cdl, stick = draw.build(tmp_path, case)
    context = Context(case["cell"], gds, cdl, stick, out=tmp_path / "out")
    return context, {result.rule: result for result in run(context, list(rules))}


def lines(result):
    return sorted(finding.line() for finding in result.findings)


def command(tmp_path, cell, gds, cdl, stick):
    return cli.main(["check", cell, "--gds", str(gds), "--cdl", str(cdl), "--stick", str(stick),
                     "--rules", "EH.GS,EH.NET", "--out", str(tmp_path / "out")])


def built(kind, cell, suffix):
    path = BUILD / kind / f"{cell}{suffix}"
    assert path.is_file(), f"{path} is missing: build the cells before the unit tests"
    return path


def built_context(cell):
    return Context(cell, built("gds", cell, ".gds"), built("cdl", cell, ".cdl"), built("stick", cell, ".json"))


# EH.GS LIMIT
def test_spacing_just_below_the_limit_is_a_finding(tmp_path):
    context, results = check(tmp_path, draw.spaced(1.99))
    assert lines(results["EH.GS"]) == ["EH.GS  case_spaced  x1(n) x3(n)  1.99 um < 2.00 um"]
    marker = results["EH.GS"].findings[0].markers[0]
    assert isinstance(marker, db.DEdgePair)
    assert marker.distance() == pytest.approx(1.99)


def test_spacing_at_the_limit_passes(tmp_path):
    context, results = check(tmp_path, draw.spaced(2.00))
    assert results["EH.GS"].findings == []
    assert results["EH.GS"].not_applicable == ""


def test_diagonal_distance_is_euclidean(tmp_path):
    # 1.20 and 1.60 um apart in x and y is 2.00 um, and 1.20 and 1.59 um is 1.992 um.
    _, results = check(tmp_path, draw.diagonal(1.20, 1.60))
    assert results["EH.GS"].findings == []
    _, results = check(tmp_path, draw.diagonal(1.20, 1.59))
    assert lines(results["EH.GS"]) == ["EH.GS  case_diagonal  x1(n) x3(n)  1.992 um < 2.00 um"]


@pytest.mark.parametrize("closer_first", [True, False])
def test_least_distance_over_every_diffusion(tmp_path, closer_first):
    context, results = check(tmp_path, draw.least(closer_first))
    assert lines(results["EH.GS"]) == ["EH.GS  case_least  x1(n) x3(n)  1.20 um < 2.00 um"]
    distance, subject = spacing.least(context)["x1_x3"]
    assert (round(distance, 6), subject) == (1.2, "x1(n) x3(n)")


# EH.GS DRAIN COMBINATIONS
def test_directed_pair_is_flagged(tmp_path):
    _, results = check(tmp_path, draw.directed(True))
    assert lines(results["EH.GS"]) == ["EH.GS  case_directed  x1(p) x2(n)  1.50 um < 2.00 um"]


def test_reverse_direction_is_not_flagged(tmp_path):
    # Design review finding 12: the group pairs x1(p) with x2(n), and here x1(n) lies by x2(p).
    context, results = check(tmp_path, draw.directed(False))
    assert results["EH.GS"].findings == []
    distance, subject = spacing.least(context)["x1_x2"]
    assert subject == "x1(p) x2(n)" and distance > 2.00


def test_combination_the_group_does_not_name_is_not_flagged(tmp_path):
    context, results = check(tmp_path, draw.unnamed())
    assert results["EH.GS"].findings == []
    assert spacing.least(context)["x1_x3"][1] == "x1(p) x3(p)"


def test_group_with_no_drain_pair_to_measure(tmp_path):
    case = draw.spaced(1.99)
    case["groups"] = {"x1_x3": draw.group([["x1"], ["x3"]], ["pp"])}
    _, results = check(tmp_path, case)
    assert lines(results["EH.GS"]) == ["EH.GS  case_spaced  x1_x3  no drain pair of pp to measure"]


def test_whole_copies_flag_complement_nodes_but_not_one_copy(tmp_path):
    # Design review finding 1: a group of whole copies pairs every node of one copy with every node of the other.
    _, results = check(tmp_path, draw.copies())
    assert lines(results["EH.GS"]) == ["EH.GS  case_copies  a_m(n) b_s(n)  1.50 um < 2.00 um",
                                       "EH.GS  case_copies  a_sb(n) b_sb(n)  0.51 um < 2.00 um"]
    assert results["EH.NET"].findings == []


def test_report_and_markers(tmp_path):
    gds, cdl, stick = draw.build(tmp_path, draw.spaced(1.99))
    assert command(tmp_path, "case_spaced", gds, cdl, stick) == 1
    report = tmp_path / "out" / "case_spaced"
    assert "EH.GS  case_spaced  x1(n) x3(n)  1.99 um < 2.00 um" in (report / "findings.txt").read_text()
    assert "edge-pair" in (report / "case_spaced.lyrdb").read_text()


# EH.NET
def test_metal1_short_merges_two_members(tmp_path):
    context, results = check(tmp_path, draw.merged(True))
    assert lines(results["EH.NET"]) == ["EH.NET  case_merged  x1 x3  one layout net, members 1 and 2 of group x1_x3"]
    assert lines(results["EH.GS"]) == ["EH.GS  case_merged  x1(n) x3(n)  0.00 um < 2.00 um"]
    nets = context.nets()
    assert nets.layout_net("x1") is None and nets.layout_net("x3") is None
    assert nets.layout_net("x1", shared=True).cluster_id == nets.layout_net("x3", shared=True).cluster_id


def test_distinct_members_pass(tmp_path):
    context, results = check(tmp_path, draw.merged(False))
    assert results["EH.NET"].findings == [] and results["EH.GS"].findings == []
    nets = context.nets()
    assert nets.layout_net("x1").cluster_id != nets.layout_net("x3").cluster_id


def test_member_without_layout_net(tmp_path):
    context, results = check(tmp_path, draw.missing())
    assert lines(results["EH.NET"]) == ["EH.NET  case_merged  x5  no layout net"]
    assert lines(results["EH.GS"]) == ["EH.GS  case_merged  x5  no layout net, so no distance"]


def test_open_net_cannot_be_judged(tmp_path, capsys):
    gds, cdl, stick = draw.build(tmp_path, draw.opened())
    assert command(tmp_path, "case_opened", gds, cdl, stick) == 2
    assert f"{gds}: net X1 of the CDL lies on the layout nets" in capsys.readouterr().err


def test_no_groups_is_not_applicable(tmp_path):
    _, results = check(tmp_path, draw.ungrouped())
    for rule in ("EH.GS", "EH.NET"):
        assert results[rule].findings == []
        assert results[rule].not_applicable == "the cell declares no groups"


def test_case_counts(tmp_path):
    # Two transistors give three nets each and the p-well.
    context, _ = check(tmp_path, draw.spaced(1.99))
    assert context.nets().counts() == (2, 7)


# BAD INPUT
@pytest.mark.parametrize("groups, message", [
    ({"x1_x5": {"members": [["x1"], ["x5"]], "drains": ["nn"]}}, "names 'x5', which is no net"),
    ({"empty": {"members": [], "drains": ["nn"]}}, "group empty is empty"),
    ({"x1_x3": {"members": [["x1"], ["x3"]], "drains": ["nx"]}}, "drain combination 'nx' is not one of"),
])
def test_bad_group(tmp_path, capsys, groups, message):
    case = draw.spaced(1.99)
    gds, cdl, stick = draw.build(tmp_path, case)
    draw.write_stick(stick, case["cell"], groups)
    assert command(tmp_path, case["cell"], gds, cdl, stick) == 2
    error = capsys.readouterr().err
    assert str(stick) in error and message in error


@pytest.mark.parametrize("which, replacement, message", [
    ("stick", None, "cannot read the stick JSON"),
    ("stick", CASES / "garbled.json", "garbled JSON"),
    ("cdl", None, "no such CDL"),
    ("cdl", CASES / "garbled.cdl", "cannot read as CDL"),
])
def test_missing_or_garbled_file(tmp_path, capsys, which, replacement, message):
    case = draw.spaced(1.99)
    files = dict(zip(("gds", "cdl", "stick"), draw.build(tmp_path, case)))
    files[which] = replacement or tmp_path / f"absent.{which}"
    assert command(tmp_path, case["cell"], files["gds"], files["cdl"], files["stick"]) == 2
    error = capsys.readouterr().err
    assert str(files[which]) in error and message in error


def test_cell_not_in_gds(tmp_path, capsys):
    gds, cdl, stick = draw.build(tmp_path, draw.spaced(1.99))
    assert command(tmp_path, "case_absent", gds, cdl, stick) == 2
    assert f"{gds}: no cell case_absent" in capsys.readouterr().err


# BUILT CELLS
def test_built_cells_pass(tmp_path, capsys):
    for cell in CELLS:
        for kind, suffix in (("gds", ".gds"), ("cdl", ".cdl"), ("stick", ".json")):
            built(kind, cell, suffix)
    code = cli.main(["check", "--rules", "EH.GS,EH.NET", "--build", str(BUILD), "--out", str(tmp_path), *CELLS])
    out = capsys.readouterr().out
    assert code == 0, out
    for cell in ("esthold_celem2_1", "esthold_maj3_1"):
        for rule in ("EH.GS", "EH.NET"):
            assert f"summary {cell}: {rule} not applicable (the cell declares no groups)" in out
    for rule in ("EH.GS", "EH.NET"):
        assert f"summary esthold_dicelat_1: {rule} 0 findings" in out


def test_least_distance_agrees_with_the_planner():
    cell = "esthold_dicelat_1"
    planned = json.loads(built("plan", cell, ".json").read_text())["report"]["groups"]
    measured = spacing.least(built_context(cell))
    assert planned and set(measured) == set(planned)
    for group, (distance, _) in measured.items():
        # The planner rounds to the nanometre.
        assert distance == pytest.approx(planned[group]["distance"], abs=0.0006), group


def signoff_counts(path):
    text = path.read_text()
    header = re.search(r"^\.subckt\s+\S+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert header, f"{path}: no .subckt line"
    nets = set(header.group(1).split())
    devices = 0
    for line in text.splitlines():
        if line[:1] in ("X", "M"):
            devices += 1
            nets.update(line.split()[1:5])
    return devices, len(nets)


def test_counts_agree_with_signoff_extraction():
    paths = {cell: BUILD / "extracted" / f"{cell}.spice" for cell in CELLS}
    if not all(path.is_file() for path in paths.values()):
        subprocess.run(["signoff", "extract", "signoff/esthold.toml"], cwd=ROOT, check=True)
    for cell, path in paths.items():
        assert built_context(cell).nets().counts() == signoff_counts(path), cell


# EXTRACTION API
def test_device_and_taps_of_the_latch():
    nets = built_context("esthold_dicelat_1").nets()
    kind, region = nets.device("Mcore_na1")
    assert kind == "n"
    assert not (region & nets.layers["ngate"]).is_empty()
    assert not (region & nets.drains("x1")["n"]).is_empty()
    assert nets.device("Mcore_ps1")[0] == "p"
    taps = nets.taps()
    assert not taps["n"].is_empty() and not taps["p"].is_empty()
    with pytest.raises(DeckError, match="no device Mnone"):
        nets.device("Mnone")
