import os
import subprocess
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from esthold import library, rules, tracks
from esthold.layers import LAYERS

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
TRACK_LINE = "make_tracks {} -x_offset 0.0 -x_pitch {} -y_offset 0.0 -y_pitch {}\n"


def write_rules(tmp_path, text):
    path = rules.rules_path(tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def write_tracks(tmp_path, text):
    path = tmp_path / "make_tracks.tcl"
    path.write_text(text)
    return path


# RULES
@pytest.mark.parametrize("name, value", [
    ("Cnt_a", 0.16), ("M1_b", 0.18), ("V1_c1", 0.05), ("Mn_b", 0.21), ("Gat_b", 0.18),
])
def test_rule_read_by_name(name, value):
    assert rules.load()[name] == pytest.approx(value)


def test_rules_path_follows_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert rules.rules_path() == tmp_path / rules.RULE_DECKS / "sg13g2_tech_default.json"


def test_absent_rule_names_file_and_rule():
    table = rules.load()
    with pytest.raises(rules.RuleError) as error:
        table["Cnt_nokit"]
    assert str(rules.rules_path()) in str(error.value)
    assert "Cnt_nokit" in str(error.value)


def test_rule_without_number(tmp_path):
    path = write_rules(tmp_path, '{"drc_rules": {"LBE_h": "No value"}}')
    with pytest.raises(rules.RuleError, match="LBE_h") as error:
        rules.load(tmp_path)["LBE_h"]
    assert str(path) in str(error.value)


def test_unknown_technology():
    with pytest.raises(rules.RuleError, match="technology 'nokit' is not known; only sg13g2"):
        rules.load(technology="nokit")


def test_missing_rules_file(tmp_path):
    with pytest.raises(rules.RuleError) as error:
        rules.load(tmp_path)
    assert str(rules.rules_path(tmp_path)) in str(error.value)


def test_garbled_rules_file(tmp_path):
    path = write_rules(tmp_path, '{"drc_rules": {"Cnt_a": 0.16,')
    with pytest.raises(rules.RuleError, match="not JSON") as error:
        rules.load(tmp_path)
    assert str(path) in str(error.value)


def test_rules_file_without_table(tmp_path):
    path = write_rules(tmp_path, '{"rules": {"Cnt_a": 0.16}}')
    with pytest.raises(rules.RuleError, match="no drc_rules table") as error:
        rules.load(tmp_path)
    assert str(path) in str(error.value)


# TRACKS
def test_kit_tracks():
    x_offset, x_pitch, y_offset, y_pitch = tracks.metal_tracks(tracks.load())
    assert (x_offset, x_pitch, y_offset, y_pitch) == pytest.approx((0.0, 0.42, 0.0, 0.48))


def test_tracks_path_follows_flow_home(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert tracks.tracks_path() == tmp_path / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"


def test_tracks_with_comments_and_blank_lines(tmp_path):
    path = write_tracks(tmp_path, "# routing tracks\n\n" + TRACK_LINE.format("Metal1", 0.48, 0.48)
                        + "  # Metal2\n" + TRACK_LINE.format("Metal2", 0.42, 0.42))
    assert tracks.metal_tracks(tracks.load(path)) == pytest.approx((0.0, 0.42, 0.0, 0.48))


def test_missing_track_file(tmp_path):
    path = tmp_path / "make_tracks.tcl"
    with pytest.raises(tracks.TrackError) as error:
        tracks.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("garbled", [
    "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0\n",
    "make_tracks Metal2 -x_offset 0.0 -x_pitch 0,42 -y_offset 0.0 -y_pitch 0.42\n",
    "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -x_pitch 0.42 -y_pitch 0.42\n",
    "make_tracks Metal2 -x_offset 0.0 -x_pitch nan -y_offset 0.0 -y_pitch 0.42\n",
    "make_track Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42\n",
    "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42 -z 1\n",
])
def test_garbled_track_line(tmp_path, garbled):
    path = write_tracks(tmp_path, TRACK_LINE.format("Metal1", 0.48, 0.48) + garbled)
    with pytest.raises(tracks.TrackError) as error:
        tracks.load(path)
    assert f"{path}:2:" in str(error.value)
    assert garbled.strip() in str(error.value)


@pytest.mark.parametrize("x_pitch, y_pitch", [(0, 0.42), (0.42, 0), (-0.42, 0.42)])
def test_pitch_not_positive(tmp_path, x_pitch, y_pitch):
    path = write_tracks(tmp_path, TRACK_LINE.format("Metal2", x_pitch, y_pitch))
    with pytest.raises(tracks.TrackError, match="is not positive") as error:
        tracks.load(path)
    assert f"{path}:1:" in str(error.value)


def test_smallest_positive_pitch(tmp_path):
    path = write_tracks(tmp_path, TRACK_LINE.format("Metal2", 0.001, 0.001))
    assert tracks.load(path)["Metal2"]["x_pitch"] == pytest.approx(0.001)


def test_layer_given_twice(tmp_path):
    path = write_tracks(tmp_path, TRACK_LINE.format("Metal2", 0.42, 0.42) * 2)
    with pytest.raises(tracks.TrackError, match="given twice") as error:
        tracks.load(path)
    assert f"{path}:2:" in str(error.value)


@pytest.mark.parametrize("present, absent", [("Metal1", "Metal2"), ("Metal2", "Metal1")])
def test_metal_layer_absent(tmp_path, present, absent):
    path = write_tracks(tmp_path, TRACK_LINE.format(present, 0.42, 0.42))
    with pytest.raises(tracks.TrackError, match=f"no tracks for {absent}") as error:
        tracks.metal_tracks(tracks.load(path))
    assert str(path) in str(error.value)


# LAYERS
def kit_layers():
    numbers = {}
    for entry in ElementTree.parse(LAYER_PROPERTIES).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name] = (int(layer), int(datatype))
    return numbers


@pytest.mark.parametrize("name", sorted(LAYERS))
def test_layer_agrees_with_kit(name):
    kit_name = name if "." in name else f"{name}.drawing"
    assert kit_layers().get(kit_name) == LAYERS[name], f"{LAYER_PROPERTIES}: {kit_name}"


# CELL LIST
def test_cell_list_matches_signoff():
    config = tomllib.loads((ROOT / "signoff" / "esthold.toml").read_text())
    assert library.cells() == config["library"]["cells"] == ["esthold_celem2_1", "esthold_maj3_1", "esthold_dicelat_1"]


def test_cell_list_matches_makefile():
    result = subprocess.run(
        ["make", "--no-print-directory", "-s", "-f", "Makefile", "-E", "print: ; @echo $(CELLS)", "print"],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    assert result.stdout.split() == library.cells()


@pytest.mark.parametrize("text, problem", [
    (None, "cannot read"),
    ("", "empty"),
    ("esthold_celem2_1\nesthold-maj3_1\n", ":2: 'esthold-maj3_1' is not a cell name"),
    ("esthold_celem2_1\n\nesthold_maj3_1\n", ":2: '' is not a cell name"),
    ("esthold_celem2_1 # voter\n", ":1: 'esthold_celem2_1 # voter' is not a cell name"),
    ("esthold_maj3_1\nesthold_maj3_1\n", ":2: cell esthold_maj3_1 is listed twice"),
])
def test_bad_cell_list(tmp_path, text, problem):
    path = tmp_path / "cells.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError, match=problem) as error:
        library.cells(path)
    assert str(path) in str(error.value)


def test_makefile_without_cell_list(tmp_path):
    (tmp_path / "Makefile").write_text((ROOT / "Makefile").read_text())
    result = subprocess.run(
        ["make", "--no-print-directory", "-s", "-f", "Makefile", "-E", "print: ; @echo $(CELLS)", "print"],
        cwd=tmp_path, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "cells/cells.txt: missing or empty" in result.stderr
