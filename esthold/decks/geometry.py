import shutil
import subprocess
from pathlib import Path

import klayout.rdb as rdb

from esthold.decks.findings import DeckError, Finding, Result
from esthold.layers import LAYERS

DECKS = Path(__file__).resolve().parent
SCRIPTS = {"EH.GATE": "gate.drc", "EH.ROW": "row.drc"}
# The stick step takes its row from this kit cell too (layout/stick.py). The deck checks that
# every kit cell shares its edges.
ROW_REFERENCE = "sg13g2_inv_1"
TIMEOUT = 120


def layer(name):
    return "{}/{}".format(*LAYERS[name])


def variables(context, rule, report):
    values = {"gds": context.gds_path, "cell": context.cell, "report": report}
    if rule == "EH.GATE":
        values.update(gat_c=context.rules["Gat_c"], gatpoly=layer("GatPoly"), activ=layer("Activ"),
                      cont=layer("Cont"))
    else:
        values.update(kit=context.kit_gds, reference=ROW_REFERENCE, metal1=layer("Metal1"),
                      activ=layer("Activ"), nwell=layer("NWell"), psd=layer("pSD"),
                      boundary=layer("prBoundary.boundary"))
    return values


# KLAYOUT RUN
def run_deck(script, values):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DeckError(f"klayout: not found on PATH, so {script.name} cannot run")
    command = [klayout, "-b", "-r", str(script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{script.name}: klayout did not finish within {TIMEOUT} s") from None
    if done.returncode != 0:
        raise DeckError(f"{script.name}: klayout exited with {done.returncode} ({error_text(done, script)})")


def error_text(done, script):
    lines = [line.strip() for line in (done.stderr + done.stdout).splitlines() if line.strip()]
    prefix = f"ERROR: In {script}: "
    for line in lines:
        if line.startswith(prefix):
            return line[len(prefix):]
    return lines[-1] if lines else "no message"


# MARKER DATABASE
def read_report(path, rule, cell):
    if not path.is_file():
        raise DeckError(f"{path}: the deck wrote no report")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise DeckError(f"{path}: cannot read the report ({str(error).splitlines()[0]})") from None
    categories = {category.name(): category for category in database.each_category()}
    if set(categories) != {rule}:
        raise DeckError(f"{path}: categories {', '.join(sorted(categories)) or 'none'}, not {rule} alone")
    findings = []
    for number, item in enumerate(database.each_item(), start=1):
        findings.append(read_item(database, item, path, number, rule, cell))
    return categories[rule].description, findings


def read_item(database, item, path, number, rule, cell):
    texts = {}
    markers = []
    for value in item.each_value():
        tag = database.tag_name(value.tag_id) if value.tag_id else ""
        if value.is_string() and tag in ("subject", "measured") and tag not in texts:
            texts[tag] = value.string()
        elif value.is_box() and not tag:
            markers.append(value.box())
        elif value.is_polygon() and not tag:
            markers.append(value.polygon())
        elif value.is_edge_pair() and not tag:
            markers.append(value.edge_pair())
        elif value.is_edge() and not tag:
            markers.append(value.edge())
        else:
            raise DeckError(f"{path}: item {number} holds a value that is no finding text or marker: {value}")
    if set(texts) != {"subject", "measured"} or not all(texts.values()):
        raise DeckError(f"{path}: item {number} lacks its subject or its measured value")
    return Finding(rule, cell, texts["subject"], texts["measured"], tuple(markers))


def count(description, path, word):
    words = description.split()
    if len(words) < 2 or words[0] != word or not words[1].rstrip(",").isdigit():
        raise DeckError(f"{path}: the report does not say how many {word} the deck judged ({description!r})")
    return int(words[1].rstrip(","))


def check(context, rule):
    if rule not in SCRIPTS:
        raise DeckError(f"{rule}: not a geometry rule; only {', '.join(SCRIPTS)}")
    script = DECKS / SCRIPTS[rule]
    if not script.is_file():
        raise DeckError(f"{script}: the deck of {rule} is missing")
    report = context.work() / f"{rule}.lyrdb"
    report.unlink(missing_ok=True)
    run_deck(script, variables(context, rule, report))
    description, findings = read_report(report, rule, context.cell)
    if rule == "EH.GATE":
        gates = count(description, report, "gates")
        if gates == 0 and not findings:
            return Result(rule, [], "the cell has no gate (GatPoly over Activ)")
    else:
        count(description, report, "edges")
    return Result(rule, findings)
