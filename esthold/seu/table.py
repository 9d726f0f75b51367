from pathlib import Path

COMBINATIONS = ("nn", "np", "pn", "pp")
STATES = ("0", "1")
VERDICTS = {"upset": True, "held": False}
STRIKES = "## Strikes"
GROUPS = "## Groups"
FIXED_COLUMNS = ("Nets", "Stored Q", "Drains")


class PairTableError(ValueError):
    """A pair table that cannot be read, with the file and the problem."""


# READING


def cells_of(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def strike_rows(path):
    """The header and the numbered rows of the strikes section."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PairTableError(f"{path}: no such pair table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PairTableError(f"{path}: cannot read the pair table ({error})") from None
    if STRIKES not in [line.strip() for line in lines]:
        raise PairTableError(f"{path}: no '{STRIKES}' section")
    start = [line.strip() for line in lines].index(STRIKES) + 1
    table = []
    for number, line in enumerate(lines[start:], start + 1):
        if line.startswith("#"):
            break
        if line.strip().startswith("|"):
            table.append((number, line))
    if len(table) < 2:
        raise PairTableError(f"{path}: the strikes section has no table header")
    (_, header), (rule_number, rule) = table[0], table[1]
    columns = cells_of(header)
    if tuple(columns[:3]) != FIXED_COLUMNS or len(columns) < 4:
        raise PairTableError(f"{path}: the strikes table must begin with the columns "
                             f"{', '.join(FIXED_COLUMNS)} and then one column per corner, not {', '.join(columns)}")
    if any(set(cell) - set(":-") or not cell for cell in cells_of(rule)) or len(cells_of(rule)) != len(columns):
        raise PairTableError(f"{path}: line {rule_number}: the line under the strikes table header is not a rule")
    return columns[3:], table[2:]


def read_pairs(path):
    """{(first net, second net): {(stored Q, drains, corner): upset}} in the table's order."""
    corners, rows = strike_rows(path)
    if len(set(corners)) != len(corners):
        raise PairTableError(f"{path}: a corner has two columns in the strikes table")
    pairs = {}
    for number, line in rows:
        cells = cells_of(line)
        where = f"{path}: line {number}"
        if len(cells) != 3 + len(corners):
            raise PairTableError(f"{where}: {len(cells)} cells where the header has {3 + len(corners)}")
        nets, state, drains = cells[0].split(), cells[1], cells[2]
        if len(nets) != 2 or nets[0] == nets[1]:
            raise PairTableError(f"{where}: '{cells[0]}' is not two different nets")
        if state not in STATES:
            raise PairTableError(f"{where}: stored Q '{state}' is neither 0 nor 1")
        if drains not in COMBINATIONS:
            raise PairTableError(f"{where}: drains '{drains}' is none of {', '.join(COMBINATIONS)}")
        verdicts = pairs.setdefault(tuple(nets), {})
        for corner, cell in zip(corners, cells[3:]):
            if not cell:
                continue
            if cell not in VERDICTS:
                raise PairTableError(f"{where}: '{cell}' at {corner} is neither upset nor held")
            key = (state, drains, corner)
            if key in verdicts:
                raise PairTableError(f"{where}: nets {' '.join(nets)}, stored Q {state}, drains {drains} "
                                     f"at {corner} stand twice")
            verdicts[key] = VERDICTS[cell]
    if not pairs:
        raise PairTableError(f"{path}: the strikes table has no rows")
    for nets, verdicts in pairs.items():
        for state in STATES:
            for drains in COMBINATIONS:
                for corner in corners:
                    if (state, drains, corner) not in verdicts:
                        raise PairTableError(f"{path}: nets {' '.join(nets)} have no verdict for stored Q {state}, "
                                             f"drains {drains} at {corner}")
    return pairs


def groups_of(pairs):
    groups = {}
    for (first, second), verdicts in pairs.items():
        drains = sorted({drains for (_, drains, _), upset in verdicts.items() if upset})
        if drains:
            groups[f"{first}_{second}"] = {"members": [[first], [second]], "drains": drains}
    return groups


def read_groups(*paths):
    """The groups that pair tables set together, as the cell modules write them. A pair that upsets the latch
    in any table is a group, with every drain combination that upsets it in any of them."""
    groups = {}
    for path in paths:
        for name, group in groups_of(read_pairs(path)).items():
            drains = groups.setdefault(name, {"members": group["members"], "drains": []})["drains"]
            drains[:] = sorted(set(drains) | set(group["drains"]))
    return groups


# WRITING


def render(cell, command, netlist, corners, charge_fc, timing, pairs):
    """The pair table as Markdown. pairs maps (first, second) to {(stored Q, drains, corner): upset}."""
    groups = groups_of(pairs)
    corner_list = " and ".join(corners)
    lines = [
        f"Generated by `{command}` from `{netlist}` at {corner_list}. Do not edit.",
        "",
        f"# Pair table of {cell}",
        "",
        f"We strike two nets of the latch together, each with {charge_fc:g} fC, and see whether the latch loses its "
        "stored value. The pairs are every two of the storage nodes and the nets that open or feed their access.",
        "",
        f"- The latch is written while GATE is high, and GATE falls at {timing['gate_fall']:g} ns.",
        f"- D changes to the opposite of the stored value at {timing['d_change']:g} ns and stays there.",
        f"- Both nets are struck at {timing['strike']:g} ns.",
        f"- Q is judged at {timing['judge']:g} ns, 100 ps before GATE rises again. An upset is a Q on the wrong side "
        "of half the supply.",
        "- A drain of type n discharges its net to VSS and a drain of type p charges it from VDD, whatever the net "
        "holds. The first letter of a combination is the drain of the first net.",
        "",
        "## Groups",
        "",
    ]
    if groups:
        lines += [
            "Each pair that upsets the latch at some stored value and corner is a group, with every combination of "
            "drains that upsets it.",
            "",
            "| Group | Members | Drains |",
            "|---|---|---|",
        ]
        for name, group in groups.items():
            members = ", ".join(member[0] for member in group["members"])
            lines.append(f"| {name} | {members} | {', '.join(group['drains'])} |")
    else:
        lines.append("No pair upsets the latch, so the table sets no group.")
    lines += [
        "",
        STRIKES,
        "",
        "| " + " | ".join(FIXED_COLUMNS + tuple(corners)) + " |",
        "|" + "---|" * (len(FIXED_COLUMNS) + len(corners)),
    ]
    for (first, second), verdicts in pairs.items():
        for state in STATES:
            for drains in COMBINATIONS:
                words = ["upset" if verdicts[(state, drains, corner)] else "held" for corner in corners]
                lines.append(f"| {first} {second} | {state} | {drains} | " + " | ".join(words) + " |")
    return "\n".join(lines) + "\n"
