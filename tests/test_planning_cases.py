import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from esthold.decks import run as decks
from esthold.decks.run import Context
from layout import plan

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plan"
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
KLAYOUT_PATH = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"
NAMES = ("case_flop", "case_dice", "case_two_copies", "case_dice_tree")
LATCH = "esthold_dicelat_1"
# The plan's bound for the flip-flop copy, against the kit's 12.96 um for 32 transistors.
FLOP_SITES = 28
GROUP_SPACING = 2.00
# The area goal of the DICE latch with its data inverters.
DICE_TREE_AREA = 48.0
HEIGHT = 3.78
# Widening steps each case tries in CI, as many as its route took in the runs of doc/stick.md. The two
# listed misses try their narrowest placement only, since each failed step costs up to a minute.
CASE_ROOM_STEPS = {"case_flop": 6, "case_dice": 5, "case_two_copies": 0, "case_dice_tree": 0}


@pytest.fixture(scope="module")
def planned(tmp_path_factory):
    folder = tmp_path_factory.mktemp("planning")
    if not HDL21_PYTHON.exists():
        pytest.fail(f"{HDL21_PYTHON} is missing; run make venvs")
    made = subprocess.run([str(HDL21_PYTHON), "-m", "cells.netlist", *NAMES, "--cells", str(CASES),
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert made.returncode == 0, made.stderr
    made = subprocess.run([str(HDL21_PYTHON), "-m", "cells.netlist", LATCH, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert made.returncode == 0, made.stderr
    # The plans run side by side, one process each.
    runs = {name: subprocess.Popen([sys.executable, "-m", "layout.plan", str(folder / "stick" / f"{name}.json"),
                                    "--out", str(folder / "plan" / f"{name}.json"),
                                    *(["--room-steps", str(CASE_ROOM_STEPS[name])] if name in NAMES else [])],
                                   cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for name in (*NAMES, LATCH)}
    results = {}
    for name, run in runs.items():
        out, err = run.communicate(timeout=1800)
        results[name] = dict(code=run.returncode, out=out, err=err, folder=folder)
    return results


def report(capsys, lines):
    with capsys.disabled():
        print()
        for line in lines:
            print(f"    {line}")


def width(result):
    found = re.search(r" ([0-9.]+) um, ([0-9]+) sites", result["out"])
    return None if found is None else (float(found.group(1)), int(found.group(2)))


# Each routed case is drawn by the stick step and checked by every Esthold deck, so that a plan the
# stick step cannot draw, or a drawing that breaks a deck rule, fails here.
def draw(result, name):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    folder = result["folder"]
    target = folder / "gds" / f"{name}.gds"
    private = folder / "tmp" / name
    private.mkdir(parents=True, exist_ok=True)
    target.parent.mkdir(exist_ok=True)
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "stick.py"),
                          "-rd", f"input={folder / 'plan' / f'{name}.json'}", "-rd", f"output={target}"],
                         capture_output=True, text=True, timeout=600,
                         env=dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, TMPDIR=str(private)))
    assert run.returncode == 0, run.stderr
    context = Context(name, target, folder / "cdl" / f"{name}.cdl", stick=folder / "stick" / f"{name}.json",
                      out=folder / "esthold" / name)
    return [finding.line() for result in decks.run(context) for finding in result.findings]


# PLACEMENT
def test_dice_placement_keeps_every_group_apart(planned, capsys):
    stick = json.loads((planned["case_dice"]["folder"] / "stick" / "case_dice.json").read_text())
    distances = plan.placement_distances(stick)
    report(capsys, [f"case_dice placement: group {group} least {value['distance']:.2f} um "
                    f"{' '.join(value['pair'])} against {GROUP_SPACING:.2f} um"
                    for group, value in distances.items()])
    assert set(distances) == {"x13", "x24", "x12", "x23", "x34", "x41"}
    assert all(value["distance"] >= GROUP_SPACING for value in distances.values())


# ROUTING
def test_flop_routes_within_its_sites(planned, capsys):
    result = planned["case_flop"]
    report(capsys, (result["out"] + result["err"]).splitlines())
    assert result["code"] == 0, result["err"]
    assert width(result)[1] <= FLOP_SITES
    assert draw(result, "case_flop") == []


def test_dice_routes_with_every_group_apart(planned, capsys):
    result = planned["case_dice"]
    report(capsys, (result["out"] + result["err"]).splitlines())
    assert result["code"] == 0, result["err"]
    routed = json.loads((result["folder"] / "plan" / "case_dice.json").read_text())
    assert all(value["distance"] >= GROUP_SPACING for value in routed["report"]["groups"].values())
    assert draw(result, "case_dice") == []


@pytest.mark.xfail(strict=True, reason="listed miss plan:case_two_copies: no route up to 42.72 um in runs of "
                                       "issue 13, with CLK, D, RESET_B and the copies' clock nets sharing room")
def test_two_copies_route_between_taps(planned, capsys):
    result = planned["case_two_copies"]
    report(capsys, (result["out"] + result["err"]).splitlines())
    assert result["code"] == 0, result["err"]
    assert width(result) is not None
    assert draw(result, "case_two_copies") == []


@pytest.mark.xfail(strict=True, reason="listed miss plan:case_dice_tree: routes at 20.64 um (78.0 um2) at its 21st "
                                       "placement in a run of issue 13, against 48 um2, and no order of the study "
                                       "routes narrower")
def test_dice_tree_routes_within_its_area(planned, capsys):
    result = planned["case_dice_tree"]
    report(capsys, (result["out"] + result["err"]).splitlines())
    assert result["code"] == 0, result["err"]
    routed = json.loads((result["folder"] / "plan" / "case_dice_tree.json").read_text())
    assert all(value["distance"] >= GROUP_SPACING for value in routed["report"]["groups"].values())
    assert draw(result, "case_dice_tree") == []
    assert width(result)[0] * HEIGHT <= DICE_TREE_AREA


# THE DICE LATCH
@pytest.fixture(scope="module")
def latch(planned):
    result = planned[LATCH]
    stick = json.loads((result["folder"] / "stick" / f"{LATCH}.json").read_text())
    return dict(result, stick=stick, plan=result["folder"] / "plan" / f"{LATCH}.json")


def test_dicelat_placement_keeps_every_group_apart(latch, capsys):
    distances = plan.placement_distances(latch["stick"])
    least = min(distances.items(), key=lambda item: item[1]["distance"])
    report(capsys, [f"esthold_dicelat_1 placement: {len(distances)} groups, least {least[1]['distance']:.2f} um "
                    f"for {least[0]} against {GROUP_SPACING:.2f} um"])
    assert len(distances) == len(latch["stick"]["groups"]) > 0
    assert all(value["distance"] >= GROUP_SPACING for value in distances.values())


def test_dicelat_routes_with_every_group_apart(latch, capsys):
    report(capsys, (latch["out"] + latch["err"]).splitlines())
    assert latch["code"] == 0, latch["err"]
    routed = json.loads(latch["plan"].read_text())
    assert all(value["distance"] >= GROUP_SPACING for value in routed["report"]["groups"].values())
