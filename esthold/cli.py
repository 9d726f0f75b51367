import argparse
import sys
from pathlib import Path

from esthold import lef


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
    arguments = parser.parse_args(argv)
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
