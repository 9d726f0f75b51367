import re
from pathlib import Path

CELL_LIST = Path(__file__).resolve().parent.parent / "cells" / "cells.txt"
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")


def cells(path=CELL_LIST):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RuntimeError(f"{path}: cannot read the cell list ({error.strerror})") from None
    if not lines:
        raise RuntimeError(f"{path}: the cell list is empty")
    for number, name in enumerate(lines, start=1):
        if not CELL_NAME.fullmatch(name):
            raise RuntimeError(f"{path}:{number}: '{name}' is not a cell name of letters, digits and underscores")
        if name in lines[:number - 1]:
            raise RuntimeError(f"{path}:{number}: cell {name} is listed twice")
    return lines
