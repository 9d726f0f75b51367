import math
from typing import NamedTuple

ORIENTATIONS = ("N", "FS", "FN", "S")
MIRRORED_X = {"FN", "S"}
MIRRORED_Y = {"FS", "S"}
RULES = ("V1_a", "V1_c", "V1_c1", "Vn_c", "Vn_c1", "Mn_b")
SITE = 0.48


class AccessError(ValueError):
    pass


# The cell sits at x = x_class * site and y = y_class * height in the die.
class Placement(NamedTuple):
    orientation: str
    x_class: int
    y_class: int


# INPUTS

def nanometres(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AccessError(f"{name}: {value!r} is not a number")
    scaled = round(value * 1000)
    if abs(value * 1000 - scaled) > 1e-6:
        raise AccessError(f"{name}: {value} um is off the 1 nm grid")
    return scaled


def positive(value, name):
    scaled = nanometres(value, name)
    if scaled <= 0:
        raise AccessError(f"{name}: {value} um is not positive")
    return scaled


def rectangles(rects, name):
    if isinstance(rects, (str, bytes)) or not hasattr(rects, "__iter__"):
        raise AccessError(f"{name}: {rects!r} is not a list of rectangles")
    boxes = []
    for number, rect in enumerate(rects, start=1):
        label = f"{name} rectangle {number}"
        if isinstance(rect, (str, bytes)) or not hasattr(rect, "__len__") or len(rect) != 4:
            raise AccessError(f"{label}: {rect!r} is not (x0, y0, x1, y1)")
        box = tuple(nanometres(value, label) for value in rect)
        if box[2] <= box[0] or box[3] <= box[1]:
            raise AccessError(f"{label}: {tuple(rect)} has x1 <= x0 or y1 <= y0")
        boxes.append(box)
    return boxes


def rule_values(rules):
    values = {}
    for name in RULES:
        try:
            value = rules[name]
        except KeyError:
            raise AccessError(f"rules: no {name}") from None
        values[name] = nanometres(value, f"rule {name}")
        if values[name] < 0 or (name == "V1_a" and values[name] == 0):
            raise AccessError(f"rule {name}: {value} um cannot be a via size, enclosure or space")
    return values


class Frame(NamedTuple):
    width: int
    height: int
    site: int
    m2_x_offset: int
    m2_x_pitch: int
    m1_y_offset: int
    m1_y_pitch: int


def frame(width, height, tracks4, site):
    if isinstance(tracks4, (str, bytes)) or not hasattr(tracks4, "__len__") or len(tracks4) != 4:
        raise AccessError(f"tracks: {tracks4!r} is not (m2_x_offset, m2_x_pitch, m1_y_offset, m1_y_pitch)")
    m2_x_offset, m2_x_pitch, m1_y_offset, m1_y_pitch = tracks4
    result = Frame(
        width=positive(width, "cell width"),
        height=positive(height, "cell height"),
        site=positive(site, "site width"),
        m2_x_offset=nanometres(m2_x_offset, "Metal2 x offset"),
        m2_x_pitch=positive(m2_x_pitch, "Metal2 x pitch"),
        m1_y_offset=nanometres(m1_y_offset, "Metal1 y offset"),
        m1_y_pitch=positive(m1_y_pitch, "Metal1 y pitch"),
    )
    if result.width % result.site:
        raise AccessError(f"cell width: {width} um is not a whole number of {site} um sites")
    return result


# PLACEMENT CLASSES

def class_list(frame):
    x_classes = math.lcm(frame.site, frame.m2_x_pitch) // frame.site
    y_classes = math.lcm(frame.height, frame.m1_y_pitch) // frame.height
    return [Placement(orientation, x_class, y_class)
            for orientation in ORIENTATIONS
            for x_class in range(x_classes)
            for y_class in range(y_classes)]


def classes(width, height, m2_x_offset, m2_x_pitch, m1_y_offset, m1_y_pitch, site=SITE):
    return class_list(frame(width, height, (m2_x_offset, m2_x_pitch, m1_y_offset, m1_y_pitch), site))


# Residue of the tracks in cell coordinates, modulo the pitch.
def track_residues(frame, placement):
    x0 = placement.x_class * frame.site
    y0 = placement.y_class * frame.height
    if placement.orientation in MIRRORED_X:
        x = (x0 + frame.width - frame.m2_x_offset) % frame.m2_x_pitch
    else:
        x = (frame.m2_x_offset - x0) % frame.m2_x_pitch
    if placement.orientation in MIRRORED_Y:
        y = (y0 + frame.height - frame.m1_y_offset) % frame.m1_y_pitch
    else:
        y = (frame.m1_y_offset - y0) % frame.m1_y_pitch
    return x, y


def on_track(low, high, residue, pitch):
    return range(low + (residue - low) % pitch, high + 1, pitch)


# GEOMETRY

# An odd via size sits half a nanometre low so that its corners stay on the grid.
def around(x, y, size, grow_x, grow_y):
    low_x = x - size // 2
    low_y = y - size // 2
    return (low_x - grow_x, low_y - grow_y, low_x + size + grow_x, low_y + size + grow_y)


def covered(box, rects):
    x0, y0, x1, y1 = box
    pieces = [(max(r[0], x0), max(r[1], y0), min(r[2], x1), min(r[3], y1)) for r in rects]
    pieces = [p for p in pieces if p[0] < p[2] and p[1] < p[3]]
    xs = sorted({x0, x1, *(p[0] for p in pieces), *(p[2] for p in pieces)})
    ys = sorted({y0, y1, *(p[1] for p in pieces), *(p[3] for p in pieces)})
    return all(any(p[0] <= left and right <= p[2] and p[1] <= bottom and top <= p[3] for p in pieces)
               for left, right in zip(xs, xs[1:])
               for bottom, top in zip(ys, ys[1:]))


# Spacing is Euclidean, as in the kit's space checks.
def clear(box, others, space):
    for other in others:
        dx = max(other[0] - box[2], box[0] - other[2], 0)
        dy = max(other[1] - box[3], box[1] - other[3], 0)
        if dx * dx + dy * dy < space * space:
            return False
    return True


# ACCESS POINTS

def access_points(pin_rects, other_metal2, width, height, tracks4, rules, site=SITE):
    pin = rectangles(pin_rects, "pin")
    if not pin:
        raise AccessError("pin: no Metal1 rectangles")
    others = rectangles(other_metal2, "other Metal2")
    cell = frame(width, height, tracks4, site)
    rule = rule_values(rules)
    via = rule["V1_a"]
    enclosures = [(rule["V1_c1"], rule["V1_c"]), (rule["V1_c"], rule["V1_c1"])]
    landings = [(rule["Vn_c"], rule["Vn_c1"]), (rule["Vn_c1"], rule["Vn_c"])]
    low_x = min(r[0] for r in pin)
    low_y = min(r[1] for r in pin)
    high_x = max(r[2] for r in pin)
    high_y = max(r[3] for r in pin)
    judged = {}

    def good(x, y):
        if (x, y) not in judged:
            judged[x, y] = (any(covered(around(x, y, via, *grow), pin) for grow in enclosures)
                            and any(clear(around(x, y, via, *grow), others, rule["Mn_b"]) for grow in landings))
        return judged[x, y]

    points = {}
    for placement in class_list(cell):
        residue_x, residue_y = track_residues(cell, placement)
        points[placement] = [(x / 1000, y / 1000)
                             for x in on_track(low_x, high_x, residue_x, cell.m2_x_pitch)
                             for y in on_track(low_y, high_y, residue_y, cell.m1_y_pitch)
                             if good(x, y)]
    return points


def least(counts):
    if not counts:
        raise AccessError("no placement classes to pick the least from")
    for placement in counts:
        if placement[0] not in ORIENTATIONS:
            raise AccessError(f"placement {placement}: orientation is not one of {', '.join(ORIENTATIONS)}")
    order = sorted(counts, key=lambda p: (ORIENTATIONS.index(p[0]), p[1], p[2]))
    fewest = min(order, key=lambda placement: counts[placement])
    return counts[fewest], fewest


def least_access(pin_rects, other_metal2, width, height, tracks4, rules, site=SITE):
    points = access_points(pin_rects, other_metal2, width, height, tracks4, rules, site)
    return least({placement: len(found) for placement, found in points.items()})
