import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from layout import plan

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plan"
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
NAMES = ("case_flop", "case_dice", "case_two_copies")
LATCH = "esthold_dicelat_1"
FLOP_SITES = 30
GROUP_SPACING = 2.00
CASE_ROOM_STEPS = 6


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
    # The four plans run side by side, one process each. The three planning cases try the first
    # CASE_ROOM_STEPS widening steps only, since each failed step of the flip-flop cases costs up to a
    # minute in CI.
    runs = {name: subprocess.Popen([sys.executable, "-m", "layout.plan", str(folder / "stick" / f"{name}.json"),
                                    "--out", str(folder / "plan" / f"{name}.json"),
                                    *(["--room-steps", str(CASE_ROOM_STEPS)] if name in NAMES else [])],
                                   cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for name in (*NAMES, LATCH)}
    results = {}
    for name, run in runs.items():
        out, err = run.communicate(timeout=1200)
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
@pytest.mark.xfail(strict=True, reason="listed miss plan:case_flop: the router leaves the clock, reset and "
                                       "pin pad nets sharing room at every width it tries")
def test_flop_routes_within_thirty_sites(planned, capsys):
    result = planned["case_flop"]
    report(capsys, (result["out"] + result["err"]).splitlines())
    assert result["code"] == 0, result["err"]
    assert width(result)[1] <= FLOP_SITES


def test_dice_routes_with_every_group_apart(planned, capsys):
    result = planned["case_dice"]
    report(capsys, (result["out"] + result["err"]).splitlines())
    assert result["code"] == 0, result["err"]
    routed = json.loads((result["folder"] / "plan" / "case_dice.json").read_text())
    assert all(value["distance"] >= GROUP_SPACING for value in routed["report"]["groups"].values())


@pytest.mark.xfail(strict=True, reason="listed miss plan:case_two_copies: each copy fails as case_flop does")
def test_two_copies_route_between_taps(planned, capsys):
    result = planned["case_two_copies"]
    report(capsys, (result["out"] + result["err"]).splitlines())
    assert result["code"] == 0, result["err"]
    assert width(result) is not None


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
