import json
from pathlib import Path

import klayout.db as db

from esthold.decks.findings import DeckError

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
DRAINS = ("nn", "np", "pn", "pp")
SUPPLIES = ("VDD", "VSS")


def kit_name(name):
    if name != KIT:
        raise DeckError(f"kit {name}: not a kit the decks know; only {KIT}")
    return name


# LAYOUT
def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"{path}: cannot read as GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise DeckError(f"{path}: no cell {cell_name}")
    return layout, cell


# SCHEMATIC
def read_schematic(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such CDL")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise DeckError(f"{path}: cannot read as CDL ({str(error).splitlines()[0]})") from None
    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        raise DeckError(f"{path}: no .SUBCKT {cell_name}")
    if next(circuit.each_device(), None) is None:
        raise DeckError(f"{path}: .SUBCKT {cell_name} holds no device")
    return netlist, circuit


# STICK JSON
def read_stick(path, cell_name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"{path}: cannot read the stick JSON ({error.strerror})") from None
    try:
        stick = json.loads(text)
    except ValueError as error:
        raise DeckError(f"{path}: garbled JSON ({error})") from None
    if not isinstance(stick, dict):
        raise DeckError(f"{path}: not a stick JSON object")
    for key, kind in (("cell", str), ("ports", list), ("devices", dict), ("groups", dict), ("copies", dict)):
        if not isinstance(stick.get(key), kind):
            raise DeckError(f"{path}: no {key} of type {kind.__name__}")
    if stick["cell"] != cell_name:
        raise DeckError(f"{path}: the stick JSON is of cell {stick['cell']}, not {cell_name}")
    if stick.get("technology") != TECHNOLOGY:
        raise DeckError(f"{path}: technology {stick.get('technology')!r} is not {TECHNOLOGY}")
    return stick


def check_groups(stick, circuit, path):
    for group, value in stick["groups"].items():
        if not isinstance(value, dict) or set(value) != {"members", "drains"}:
            raise DeckError(f"{path}: group {group} needs exactly members and drains")
        members, drains = value["members"], value["drains"]
        if not isinstance(members, list) or not members:
            raise DeckError(f"{path}: group {group} is empty")
        if len(members) < 2:
            raise DeckError(f"{path}: group {group} has one member, and a group pairs members")
        for member in members:
            if not isinstance(member, list) or not member:
                raise DeckError(f"{path}: group {group} has an empty member")
            for net in member:
                # KLayout's SPICE reader upper-cases names and finds nets without regard to case.
                if not isinstance(net, str) or circuit.net_by_name(net) is None:
                    raise DeckError(f"{path}: group {group} names {net!r}, which is no net of "
                                    f".SUBCKT {circuit.name} in the CDL")
        if not isinstance(drains, list) or not drains:
            raise DeckError(f"{path}: group {group} pairs no drain-type combination")
        for combination in drains:
            if combination not in DRAINS:
                raise DeckError(f"{path}: group {group} drain combination {combination!r} "
                                f"is not one of {', '.join(DRAINS)}")


def check_copies(stick, path):
    for copy, names in stick["copies"].items():
        if not isinstance(names, list) or not names:
            raise DeckError(f"{path}: copy {copy} lists no device")
        for name in names:
            if name not in stick["devices"]:
                raise DeckError(f"{path}: copy {copy} names {name!r}, which is no device of the stick JSON")
