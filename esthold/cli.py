import argparse
import sys
from pathlib import Path

from esthold import lef
from esthold import library
from esthold.decks import inputs as deck_inputs
from esthold.decks import run as decks
from esthold.decks.findings import DeckError


def run_lef(arguments):
    antennas = None
    if arguments.plan and not arguments.stick:
        raise lef.LefError("--plan needs --stick, whose devices give the gate areas")
    if arguments.stick:
        stick = lef.read_stick(arguments.stick)
        directions = lef.stick_directions(stick, arguments.stick)
        source = arguments.stick
        if arguments.plan:
            antennas = lef.antenna_lines(stick, arguments.stick, arguments.plan, arguments.cell)
    elif arguments.directions:
        directions = lef.parse_directions(arguments.directions)
        source = "--directions"
    else:
        directions = {}
        source = "--directions"
    lef.write(arguments.gds, arguments.cell, directions, arguments.out, source, antennas)


def check_targets(arguments):
    if arguments.all:
        if arguments.cells:
            raise DeckError("give cell names or --all, not both")
        try:
            names = library.cells()
        except RuntimeError as error:
            raise DeckError(str(error)) from None
    else:
        names = arguments.cells
    if not names:
        raise DeckError("no cell to check: give cell names or --all")
    given = [option for option in ("gds", "cdl", "stick") if getattr(arguments, option)]
    if given and len(names) != 1:
        raise DeckError(f"--{given[0]} names the file of one cell, and {len(names)} cells are asked for")
    build = Path(arguments.build)
    for name in names:
        yield dict(cell=name,
                   gds=arguments.gds or build / "gds" / f"{name}.gds",
                   cdl=arguments.cdl or build / "cdl" / f"{name}.cdl",
                   stick=None if arguments.no_stick else arguments.stick or build / "stick" / f"{name}.json",
                   kit=arguments.kit, tracks=arguments.tracks, out=Path(arguments.out) / name)


def run_check(arguments):
    rules = [name for name in (arguments.rules or "").split(",") if name]
    decks.pick(rules)
    cells = findings = not_applicable = 0
    for target in check_targets(arguments):
        # Remove the old report first, so that a failed run cannot pass it on as current.
        (target["out"] / "findings.txt").unlink(missing_ok=True)
        context = decks.Context(**target)
        results = decks.run(context, rules)
        for line in decks.write_report(context, results):
            print(line)
        cells += 1
        findings += sum(len(result.findings) for result in results)
        not_applicable += sum(1 for result in results if result.not_applicable)
    print(f"esthold check: {cells} cell{'' if cells == 1 else 's'}, {findings} finding{'' if findings == 1 else 's'}, "
          f"{not_applicable} rule{'' if not_applicable == 1 else 's'} not applicable")
    return 1 if findings else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="esthold")
    commands = parser.add_subparsers(dest="command", required=True)
    abstract = commands.add_parser("lef", help="write the LEF abstract of one cell of a GDS")
    abstract.add_argument("gds")
    abstract.add_argument("--cell", required=True)
    abstract.add_argument("--out", required=True)
    given = abstract.add_mutually_exclusive_group()
    given.add_argument("--directions", help="signal pin directions, as A=input,Y=output")
    given.add_argument("--stick", help="stick JSON whose directions field gives the signal pin directions")
    abstract.add_argument("--plan", help="plan JSON whose diffusions give ANTENNADIFFAREA of the outputs, "
                          "with --stick, whose devices give ANTENNAGATEAREA of the inputs. "
                          "Without --plan the LEF has no antenna areas")
    check = commands.add_parser("check", help="run the Esthold decks on cells of the library or on one GDS")
    check.add_argument("cells", nargs="*", help="cell names; their files are taken from --build")
    check.add_argument("--all", action="store_true", help="every cell of cells/cells.txt")
    check.add_argument("--gds", help="GDS of the one cell named")
    check.add_argument("--cdl", help="CDL of the one cell named")
    check.add_argument("--stick", help="stick JSON of the one cell named")
    check.add_argument("--no-stick", action="store_true",
                       help="no stick JSON, for a kit cell: only EH.GATE, EH.ROW and EH.PIN can run")
    check.add_argument("--rules", help=f"comma-separated rules, of {', '.join(decks.RULE_NAMES)} (default: all)")
    check.add_argument("--build", default="build", help="folder with gds/, cdl/ and stick/ (default build)")
    check.add_argument("--out", default="build/esthold", help="report folder, one folder per cell inside")
    check.add_argument("--tracks", help="make_tracks.tcl of the flow platform (default: $FLOW_HOME's ihp-sg13g2)")
    check.add_argument("--kit", default=deck_inputs.KIT, help=f"the kit (default {deck_inputs.KIT})")
    arguments = parser.parse_args(argv)
    if arguments.command == "check":
        try:
            return run_check(arguments)
        except DeckError as error:
            print(f"esthold check: {error}", file=sys.stderr)
            return 2
    try:
        run_lef(arguments)
    except lef.LefError as error:
        # Remove the old view too, so that a failed run cannot pass it on as current.
        Path(arguments.out).unlink(missing_ok=True)
        print(f"esthold {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
