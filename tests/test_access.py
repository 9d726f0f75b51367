import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from esthold.access import AccessError, Placement, access_points, classes, least, least_access

RULES = {"V1_a": 0.19, "V1_c": 0.01, "V1_c1": 0.05, "Vn_c": 0.005, "Vn_c1": 0.05, "Mn_b": 0.21}
TRACKS = (0.0, 0.42, 0.0, 0.48)
WIDTH = 4.80
HEIGHT = 3.78
STDCELL_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# One Via1 enclosure, 0.21 x 0.29, round (0.84, 0.96), which is on track at class N 0 0.
SINGLE = (0.735, 0.815, 0.945, 1.105)
HOME = Placement("N", 0, 0)


def points(pin, others=(), width=WIDTH, tracks=TRACKS):
    return access_points(pin, list(others), width, HEIGHT, tracks, RULES)


def missed(pin):
    return [placement for placement, found in points(pin).items() if not found]


def box(x0, y0, width, height):
    return (x0, y0, round(x0 + width, 3), round(y0 + height, 3))


# PLACEMENT CLASSES
def test_real_pitches_give_seven_x_and_eight_y_classes():
    listed = classes(WIDTH, HEIGHT, *TRACKS)
    assert len(listed) == 4 * 7 * 8
    assert {p.x_class for p in listed} == set(range(7))
    assert {p.y_class for p in listed} == set(range(8))
    assert [p.orientation for p in listed[::56]] == ["N", "FS", "FN", "S"]


def test_other_pitches_and_offsets_move_the_classes():
    tracks = (0.1, 0.40, 0.2, 0.56)
    listed = classes(WIDTH, HEIGHT, *tracks)
    assert len(listed) == 4 * 5 * 4
    found = access_points([box(0.395, 0.615, 0.21, 0.29)], [], WIDTH, HEIGHT, tracks, RULES)
    assert [p for p, at in found.items() if at] == [Placement("N", 0, 0)]
    assert found[Placement("N", 0, 0)] == [(0.5, 0.76)]


# PIN SIZE LIMITS
# The tracks fall on a 60 nm lattice of cell positions over the classes, so a pin
# at the limit must stand on that lattice: x0 at 15 nm and y0 at 35 nm past it.
def test_pin_at_both_limits_has_points_at_every_class():
    for column in range(0, 71, 5):
        for row in range(0, 52, 3):
            pin = [box(0.015 + 0.06 * column, 0.035 + 0.06 * row, 0.57, 0.71)]
            assert missed(pin) == [], pin


def test_pin_at_both_limits_off_the_lattice_misses_a_class():
    assert least_access([box(0.02, 0.035, 0.57, 0.71)], [], WIDTH, HEIGHT, TRACKS, RULES) == (0, Placement("N", 5, 0))


def test_pin_just_too_narrow_misses_a_class():
    pin = [box(1.275, 1.235, 0.56, 0.71)]
    lost = missed(pin)
    assert len(lost) == 32
    assert {(p.orientation, p.x_class) for p in lost} == {("N", 6), ("FS", 6), ("FN", 5), ("S", 5)}
    assert least_access(pin, [], WIDTH, HEIGHT, TRACKS, RULES) == (0, Placement("N", 6, 0))


def test_pin_just_too_short_misses_a_class():
    pin = [box(1.275, 1.235, 0.57, 0.70)]
    assert missed(pin) == [Placement("N", 5, 6), Placement("N", 6, 6), Placement("FS", 5, 1), Placement("FS", 6, 1),
                           Placement("FN", 5, 6), Placement("FN", 6, 6), Placement("S", 5, 1), Placement("S", 6, 1)]


def test_quarter_micron_pin_fails_and_names_its_class():
    pin = [box(1.155, 0.5, 0.25, 2.5)]
    found = points(pin)
    assert all(found[Placement("N", 0, y)] for y in range(8))
    assert least_access(pin, [], WIDTH, HEIGHT, TRACKS, RULES) == (0, Placement("N", 1, 0))


# METAL2 SPACING
def test_single_enclosure_has_one_point():
    assert points([SINGLE])[HOME] == [(0.84, 0.96)]


@pytest.mark.parametrize("other, kept", [
    ((1.14, 0.5, 1.5, 1.5), False),
    ((1.15, 0.5, 1.5, 1.5), True),
    ((0.5, 1.26, 1.2, 1.6), False),
    ((0.5, 1.27, 1.2, 1.6), True),
    ((1.08, 1.24, 1.5, 1.6), False),
    ((1.10, 1.26, 1.5, 1.6), True),
], ids=["right_0.20", "right_0.21", "above_0.20", "above_0.21", "corner_0.195", "corner_0.222"])
def test_other_net_metal2_beside_the_landing(other, kept):
    assert points([SINGLE], [other])[HOME] == ([(0.84, 0.96)] if kept else [])


# LEAST
@pytest.mark.parametrize("counts, expected", [
    ({Placement("N", 0, 1): 2, Placement("FS", 3, 0): 1}, (1, Placement("FS", 3, 0))),
    ({Placement("FS", 3, 0): 1, Placement("N", 0, 1): 2}, (1, Placement("FS", 3, 0))),
    ({Placement("N", 0, 1): 1, Placement("FS", 3, 0): 2}, (1, Placement("N", 0, 1))),
    ({Placement("FS", 3, 0): 2, Placement("N", 0, 1): 1}, (1, Placement("N", 0, 1))),
    ({Placement("S", 0, 0): 1, Placement("N", 6, 7): 1}, (1, Placement("N", 6, 7))),
], ids=["second_least", "second_least_swapped", "first_least", "first_least_swapped", "tie_takes_first"])
def test_least_picks_the_least_in_either_order(counts, expected):
    assert least(counts) == expected


def test_rectangle_order_does_not_change_the_least():
    narrow = box(1.155, 0.5, 0.25, 2.5)
    wide = box(1.275, 1.235, 0.57, 0.71)
    first = least_access([narrow, wide], [], WIDTH, HEIGHT, TRACKS, RULES)
    assert first == least_access([wide, narrow], [], WIDTH, HEIGHT, TRACKS, RULES)
    assert first[0] >= 1


# UNION OF RECTANGLES
def test_l_shaped_pin_holds_an_enclosure_neither_part_holds():
    lower = (0.735, 0.815, 0.945, 0.96)
    upper = (0.735, 0.96, 1.2, 1.105)
    assert points([lower])[HOME] == []
    assert points([upper])[HOME] == []
    assert points([lower, upper])[HOME] == [(0.84, 0.96)]
    assert points([upper, lower])[HOME] == [(0.84, 0.96)]


# BAD INPUTS
@pytest.mark.parametrize("call, problem", [
    (lambda: points([]), "no Metal1 rectangles"),
    (lambda: points(None), "not a list of rectangles"),
    (lambda: points([(1.0, 0.5, 1.0, 1.0)]), "x1 <= x0"),
    (lambda: points([(1.0, 0.5, 0.9, 1.0)]), "x1 <= x0"),
    (lambda: points([(1.0, 0.5, 1.5, 0.5)]), "y1 <= y0"),
    (lambda: points([SINGLE, (1.0, 0.5, 1.5)]), "pin rectangle 2"),
    (lambda: points([(1.0, 0.5, 1.5, "1.0")]), "is not a number"),
    (lambda: points([(1.0, 0.5, 1.5, 1.0005)]), "off the 1 nm grid"),
    (lambda: points([SINGLE], [(2.0, 0.5, 1.5, 1.0)]), "other Metal2 rectangle 1"),
    (lambda: points([SINGLE], width=4.70), "not a whole number"),
    (lambda: points([SINGLE], tracks=(0.0, 0.0, 0.0, 0.48)), "Metal2 x pitch"),
    (lambda: points([SINGLE], tracks=(0.0, -0.42, 0.0, 0.48)), "Metal2 x pitch"),
    (lambda: points([SINGLE], tracks=(0.0, 0.42, 0.0, 0.0)), "Metal1 y pitch"),
    (lambda: points([SINGLE], tracks=(0.0, 0.42, 0.0, -0.48)), "Metal1 y pitch"),
    (lambda: points([SINGLE], tracks=(0.0, 0.42, 0.0)), "is not (m2_x_offset"),
    (lambda: access_points([SINGLE], [], WIDTH, 0.0, TRACKS, RULES), "cell height"),
    (lambda: access_points([SINGLE], [], WIDTH, HEIGHT, TRACKS, {**RULES, "Mn_b": None}), "rule Mn_b"),
    (lambda: access_points([SINGLE], [], WIDTH, HEIGHT, TRACKS, {k: v for k, v in RULES.items() if k != "V1_c1"}),
     "no V1_c1"),
    (lambda: classes(4.70, HEIGHT, *TRACKS), "not a whole number"),
    (lambda: classes(WIDTH, HEIGHT, 0.0, 0.0, 0.0, 0.48), "not positive"),
    (lambda: least({}), "no placement classes"),
    (lambda: least({("E", 0, 0): 1}), "orientation"),
], ids=["empty_pin", "no_pin_list", "zero_width", "negative_width", "zero_height", "three_numbers", "text_coordinate",
        "off_grid", "bad_other_metal2", "width_off_sites", "zero_metal2_pitch", "negative_metal2_pitch",
        "zero_metal1_pitch", "negative_metal1_pitch", "three_tracks", "zero_cell_height", "rule_not_number",
        "rule_missing", "classes_width_off_sites", "classes_zero_pitch", "least_of_nothing", "least_bad_orientation"])
def test_bad_input_raises(call, problem):
    with pytest.raises(AccessError, match=re.escape(problem)):
        call()


# KIT INVERTER
def metal1_pin_rectangles(layout, cell, label):
    texts = [shape.text for shape in cell.shapes(layout.layer(8, 25)).each() if shape.is_text()]
    spots = [text.trans.disp for text in texts if text.string == label]
    assert len(spots) == 1, f"{STDCELL_GDS}: {cell.name} has {len(spots)} Metal1 labels {label}"
    pins = db.Region(cell.begin_shapes_rec(layout.layer(8, 2))).merged()
    rectangles = []
    for polygon in pins.each():
        if polygon.inside(spots[0]):
            for piece in polygon.decompose_convex(db.Polygon.PO_any):
                assert piece.is_box(), f"{STDCELL_GDS}: {cell.name} pin {label} has a piece {piece} that is no box"
                rectangles.append(tuple(value * layout.dbu for value in (piece.bbox().left, piece.bbox().bottom,
                                                                          piece.bbox().right, piece.bbox().top)))
    assert rectangles, f"{STDCELL_GDS}: {cell.name} has no Metal1.pin under label {label}"
    return rectangles


def test_kit_inverter_pin_a_has_access_at_twelve_classes():
    layout = db.Layout()
    layout.read(str(STDCELL_GDS))
    cell = layout.cell("sg13g2_inv_1")
    assert cell is not None, f"{STDCELL_GDS}: no cell sg13g2_inv_1"
    pin = metal1_pin_rectangles(layout, cell, "A")
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(10, 0)))
    assert metal2.is_empty(), f"{STDCELL_GDS}: sg13g2_inv_1 has Metal2, which this test does not pass on"
    metal2 = []
    found = access_points(pin, metal2, 1.44, HEIGHT, TRACKS, RULES)
    reached = [placement for placement, at in found.items() if at]
    print(f"sg13g2_inv_1 pin A {pin}: access at {len(reached)} of {len(found)} placement classes")
    assert len(found) == 224
    assert len(reached) == 12
    assert sorted({at for placement in reached for at in found[placement]}) == [(0.42, 1.68), (0.48, 1.68), (0.48, 1.74)]
    assert least_access(pin, metal2, 1.44, HEIGHT, TRACKS, RULES) == (0, Placement("N", 0, 0))
