import functools
import json
import os
from pathlib import Path

TECHNOLOGY = "sg13g2"
RULE_DECKS = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")


class RuleError(ValueError):
    pass


def rules_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(root) / RULE_DECKS / "sg13g2_tech_default.json"


@functools.lru_cache(maxsize=None)
def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the kit's rule values ({error.strerror})") from None
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
        raise RuleError(f"{path}: no drc_rules table")
    return table["drc_rules"]


class Rules:
    def __init__(self, path):
        self.path = path
        self.values = read(path)

    def __getitem__(self, name):
        if name not in self.values:
            raise RuleError(f"{self.path}: no rule named {name}")
        value = self.values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{self.path}: rule {name} is {value!r}, not a number")
        return float(value)


def load(pdk_root=None, technology=TECHNOLOGY):
    if technology != TECHNOLOGY:
        raise RuleError(f"technology '{technology}' is not known; only {TECHNOLOGY}")
    return Rules(rules_path(pdk_root))
