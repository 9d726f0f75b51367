import importlib
import os
import tempfile
from pathlib import Path

import klayout.db as db

from esthold import rules as kit_rules
from esthold import tracks as kit_tracks
from esthold.files import write_atomic
from esthold.decks import inputs
from esthold.decks.findings import DeckError, Result, write_markers
from esthold.layers import LAYERS

# Rule name, module under esthold/decks, and whether it reads the stick JSON.
RULES = (
    ("EH.GS", "spacing", True),
    ("EH.GR", "ring", True),
    ("EH.TAP", "ring", True),
    ("EH.GATE", "geometry", False),
    ("EH.ROW", "geometry", False),
    ("EH.PIN", "pins", False),
    ("EH.NET", "distinct", True),
)
RULE_NAMES = tuple(rule for rule, _, _ in RULES)
KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


class Context:
    """One cell's layout, schematic, stick JSON and the kit's values, read once for every rule."""

    def __init__(self, cell, gds, cdl, stick=None, kit=inputs.KIT, tracks=None, out=None):
        inputs.kit_name(kit)
        self.cell = cell
        self.gds_path = Path(gds)
        self.cdl_path = Path(cdl)
        self.stick_path = Path(stick) if stick else None
        self.out = Path(out) if out else None
        self.layout, self.top = inputs.read_layout(gds, cell)
        self.dbu = self.layout.dbu
        self.netlist, self.circuit = inputs.read_schematic(cdl, cell)
        self.stick = None
        if stick:
            self.stick = inputs.read_stick(stick, cell)
            inputs.check_groups(self.stick, self.circuit, self.stick_path)
            inputs.check_copies(self.stick, self.stick_path)
        try:
            self.rules = kit_rules.load(pdk_root())
            self.rules["Gat_c"]
            self.tracks = kit_tracks.load(tracks)
            kit_tracks.metal_tracks(self.tracks)
        except (kit_rules.RuleError, kit_tracks.TrackError) as error:
            raise DeckError(str(error)) from None
        self.kit_gds = pdk_root() / KIT_GDS
        if not self.kit_gds.is_file():
            raise DeckError(f"{self.kit_gds}: the kit's standard-cell GDS is missing")
        self._nets = None

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def nets(self):
        if self._nets is None:
            extract = importlib.import_module("esthold.decks.extract")
            self._nets = extract.extract(self)
        return self._nets

    def work(self):
        """A folder of this cell's own for the files that a deck writes on its way."""
        if self.out is None:
            self.out = Path(tempfile.mkdtemp(prefix=f"esthold-{self.cell}-"))
        self.out.mkdir(parents=True, exist_ok=True)
        return self.out


def pick(names):
    if not names:
        return list(RULES)
    unknown = [name for name in names if name not in RULE_NAMES]
    if unknown:
        raise DeckError(f"rule {', '.join(unknown)}: not one of {', '.join(RULE_NAMES)}")
    return [rule for rule in RULES if rule[0] in names]


def run(context, names=()):
    results = []
    for rule, module, needs_stick in pick(names):
        if needs_stick and context.stick is None:
            raise DeckError(f"{rule} needs the stick JSON of {context.cell}, and none was given")
        check = importlib.import_module(f"esthold.decks.{module}").check
        result = check(context, rule)
        if not isinstance(result, Result) or result.rule != rule:
            raise DeckError(f"{rule}: the deck returned no result of its own")
        results.append(result)
    return results


def write_report(context, results):
    folder = context.work()
    lines = [finding.line() for result in results for finding in result.findings]
    lines += [f"summary {context.cell}: {result.summary()}" for result in results]
    write_atomic(folder / "findings.txt", "\n".join(lines) + "\n")
    write_markers(folder / f"{context.cell}.lyrdb", context.cell, context.gds_path, results)
    return lines
