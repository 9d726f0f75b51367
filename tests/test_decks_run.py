import sys
import types
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from esthold import cli
from esthold.decks import run as decks
from esthold.decks.findings import DeckError, Finding, Result, microns

ROOT = Path(__file__).resolve().parents[1]
CELL = "esthold_celem2_1"
BUILT = {kind: ROOT / "build" / kind / f"{CELL}.{suffix}"
         for kind, suffix in (("gds", "gds"), ("cdl", "cdl"), ("stick", "json"))}


def check(*arguments):
    return cli.main(["check", *map(str, arguments)])


# FAKE RULES
@pytest.fixture
def fake_rules(monkeypatch):
    """Two rules of a module of our own: one finds a box, one has nothing to judge."""
    module = types.ModuleType("esthold.decks.fake")

    def fake_check(context, rule):
        if rule == "EH.GS":
            box = db.DBox(0, 0, 1, 1)
            return Result(rule, [Finding(rule, context.cell, "a(n) b(n)", "1.99 um < 2.00 um", (box,))])
        return Result(rule, [], "the cell declares no storage copies")

    module.check = fake_check
    monkeypatch.setitem(sys.modules, "esthold.decks.fake", module)
    monkeypatch.setattr(decks, "RULES", (("EH.GS", "fake", True), ("EH.GR", "fake", True)))
    monkeypatch.setattr(decks, "RULE_NAMES", ("EH.GS", "EH.GR"))


def test_finding_line_names_rule_cell_object_and_measure():
    line = Finding("EH.GS", "esthold_dicelat_1", "x1(n) x3(n)", "1.12 um < 2.00 um").line()
    assert line == "EH.GS  esthold_dicelat_1  x1(n) x3(n)  1.12 um < 2.00 um"
    assert line.split() == ["EH.GS", "esthold_dicelat_1", "x1(n)", "x3(n)", "1.12", "um", "<", "2.00", "um"]


def test_result_summary_counts_and_reason():
    assert Result("EH.GS", []).summary() == "EH.GS 0 findings"
    assert Result("EH.GS", [None]).summary() == "EH.GS 1 finding"
    assert Result("EH.GR", [], "no copies").summary() == "EH.GR not applicable (no copies)"


def test_microns_keeps_the_third_decimal_only_where_needed():
    assert microns(2.0) == "2.00"
    assert microns(1.99) == "1.99"
    assert microns(0.235) == "0.235"


def test_findings_fail_and_are_written_with_markers(fake_rules, tmp_path, capsys):
    code = check(CELL, "--out", tmp_path)
    out = capsys.readouterr().out
    assert code == 1
    assert f"EH.GS  {CELL}  a(n) b(n)  1.99 um < 2.00 um" in out
    assert "EH.GR not applicable (the cell declares no storage copies)" in out
    assert out.splitlines()[-1] == "esthold check: 1 cell, 1 finding, 1 rule not applicable"
    text = (tmp_path / CELL / "findings.txt").read_text()
    assert f"EH.GS  {CELL}  a(n) b(n)" in text
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / CELL / f"{CELL}.lyrdb"))
    items = list(database.each_item())
    assert len(items) == 1
    values = [value.to_s() for value in items[0].each_value()]
    assert any("1.99 um < 2.00 um" in value for value in values)
    assert any("(0,0;1,1)" in value.replace(" ", "") for value in values)


def test_a_clean_run_exits_zero(monkeypatch, fake_rules, tmp_path, capsys):
    monkeypatch.setattr(decks, "RULES", (("EH.GR", "fake", True),))
    assert check(CELL, "--out", tmp_path) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "esthold check: 1 cell, 0 findings, 1 rule not applicable"


def test_a_rule_that_returns_no_result_stops_the_run(monkeypatch, fake_rules, tmp_path, capsys):
    monkeypatch.setattr(sys.modules["esthold.decks.fake"], "check", lambda context, rule: None)
    assert check(CELL, "--out", tmp_path) == 2
    assert "EH.GS: the deck returned no result of its own" in capsys.readouterr().err


def test_a_failed_run_removes_the_old_report(fake_rules, tmp_path, capsys):
    old = tmp_path / CELL / "findings.txt"
    old.parent.mkdir()
    old.write_text("old\n")
    assert check(CELL, "--out", tmp_path, "--cdl", tmp_path / "missing.cdl") == 2
    assert not old.exists()


# BAD INPUT
@pytest.mark.parametrize("arguments, problem", [
    (["--kit", "nokit"], "kit nokit: not a kit the decks know"),
    (["--rules", "EH.XX"], "rule EH.XX: not one of"),
    (["--gds", BUILT["gds"]], "--gds names the file of one cell, and 2 cells"),
    (["--all"], "give cell names or --all, not both"),
])
def test_bad_options_stop_the_run(tmp_path, capsys, arguments, problem):
    cells = [CELL, "esthold_maj3_1"] if arguments[0] == "--gds" else [CELL]
    assert check(*cells, "--out", tmp_path, *arguments) == 2
    assert problem in capsys.readouterr().err


def test_no_cell_stops_the_run(tmp_path, capsys):
    assert check("--out", tmp_path) == 2
    assert "no cell to check" in capsys.readouterr().err


def test_a_stick_rule_without_a_stick_stops_the_run(fake_rules, tmp_path, capsys):
    assert check(CELL, "--out", tmp_path, "--no-stick") == 2
    assert f"EH.GS needs the stick JSON of {CELL}, and none was given" in capsys.readouterr().err


def test_a_missing_kit_gds_stops_the_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(decks, "KIT_GDS", Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/nokit.gds"))
    assert check(CELL, "--out", tmp_path) == 2
    assert "nokit.gds: the kit's standard-cell GDS is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text, problem", [(None, "no such GDS"), ("not a stream file\n", "cannot read as GDS")])
def test_a_missing_or_garbled_gds_stops_the_run(tmp_path, capsys, text, problem):
    gds = tmp_path / "case.gds"
    if text is not None:
        gds.write_text(text)
    assert check(CELL, "--out", tmp_path, "--gds", gds) == 2
    assert f"{gds}: {problem}" in capsys.readouterr().err
