import math
import os
from pathlib import Path

FIELDS = ("x_offset", "x_pitch", "y_offset", "y_pitch")


class TrackError(ValueError):
    pass


class Tracks(dict):
    def __init__(self, path):
        super().__init__()
        self.path = path


def tracks_path(flow_home=None):
    home = flow_home or os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    return Path(home) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"


def parse(words):
    if len(words) != 2 + 2 * len(FIELDS) or words[0] != "make_tracks":
        return None
    values = {}
    for option, text in zip(words[2::2], words[3::2]):
        name = option.removeprefix("-")
        if option == name or name not in FIELDS or name in values:
            return None
        try:
            values[name] = float(text)
        except ValueError:
            return None
        if not math.isfinite(values[name]):
            return None
    return words[1], values


def load(path=None):
    path = Path(path) if path else tracks_path()
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrackError(f"{path}: cannot read the routing tracks ({error.strerror})") from None
    tracks = Tracks(path)
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parsed = parse(words)
        if parsed is None:
            raise TrackError(f"{path}:{number}: not a make_tracks line: {line.strip()}")
        layer, values = parsed
        if layer in tracks:
            raise TrackError(f"{path}:{number}: tracks of {layer} are given twice")
        for name in ("x_pitch", "y_pitch"):
            if values[name] <= 0:
                raise TrackError(f"{path}:{number}: {layer} {name} {values[name]:g} is not positive")
        tracks[layer] = values
    return tracks


# The flow routes Metal2 vertically and Metal1 horizontally.
def metal_tracks(tracks):
    path = getattr(tracks, "path", "routing tracks")
    for layer in ("Metal1", "Metal2"):
        if layer not in tracks:
            raise TrackError(f"{path}: no tracks for {layer}")
    metal2, metal1 = tracks["Metal2"], tracks["Metal1"]
    return metal2["x_offset"], metal2["x_pitch"], metal1["y_offset"], metal1["y_pitch"]
