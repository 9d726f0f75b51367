import argparse
import os
import sys
from pathlib import Path

from esthold.seu import bench as seu
from esthold.seu import table
from esthold.files import write_atomic

PAIR_TABLE = "doc/seu/{cell}_pairs.md"
OTHER_CHARGE_TABLE = "doc/seu/{cell}_{charge:g}fc_pairs.md"


def relative(path):
    path = Path(os.path.abspath(path))
    try:
        return str(path.relative_to(seu.ROOT))
    except ValueError:
        return str(path)


def signoff_corner():
    try:
        return seu.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                          float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise seu.BenchError(f"signoff set SIGNOFF_CORNER but not {error.args[0]}") from None
    except ValueError as error:
        raise seu.BenchError(f"signoff gave a corner that is not numbers ({error})") from None


def signoff_header():
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        raise seu.BenchError(f"{header}: signoff's header file (SIGNOFF_HEADER) is missing")
    return [f".include {header.resolve()}"]


def setups(arguments, spec, default_netlist):
    """(corner, header, netlist path, work folder) for each corner to run."""
    limits = Path(arguments.limits)
    if os.environ.get("SIGNOFF_CORNER") and not arguments.corner:
        seu.read_limits(limits)
        corner = signoff_corner()
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST") or default_netlist
        work = Path(arguments.work or Path(os.environ.get("SIGNOFF_DIR", ".")) / "seu")
        return [(corner, signoff_header(), netlist, work)]
    netlist = arguments.netlist or default_netlist
    work = Path(arguments.work or seu.ROOT / "build" / "seu" / arguments.cell / arguments.bench)
    return [(corner, seu.models_header(corner), netlist, work / corner.name)
            for corner in seu.pick_corners(limits, arguments.corner)]


def benches(arguments, default_netlist):
    spec = seu.cell_spec(arguments.like or arguments.cell)
    if spec.kind != seu.LATCH_HIGH:
        raise seu.BenchError(f"{Path(seu.__file__).relative_to(seu.ROOT)}: cell {arguments.cell} is a {spec.kind}, "
                             "and the benches strike latches only")
    made = []
    for corner, header, netlist_path, work in setups(arguments, spec, default_netlist):
        netlist = seu.read_netlist(netlist_path, arguments.cell)
        seu.check_pins(netlist, spec)
        made.append(seu.Bench(netlist, spec, corner, header, work))
    return made


def run_quiet(arguments):
    default = seu.ROOT / "build" / "extracted" / f"{arguments.cell}.spice"
    misses, device_ns = [], 0
    for bench in benches(arguments, default):
        found, spent = seu.quiet(bench)
        misses += found
        device_ns += spent
    for miss in misses:
        print(miss.line())
    print(f"quiet_errors = {len(misses)}")
    print(f"device_ns = {round(device_ns)}")


def run_pairs(arguments):
    default = seu.ROOT / "build" / "cdl" / f"{arguments.cell}.cdl"
    verdicts, corners, device_ns, netlist_path = {}, [], 0, None
    for bench in benches(arguments, default):
        nets = seu.pair_nets(bench.spec, bench.netlist, arguments.nets)
        found, spent = seu.pairs(bench, nets, arguments.charge)
        for pair, outcomes in found.items():
            for (state, drains), upset in outcomes.items():
                verdicts.setdefault(pair, {})[(state, drains, bench.corner.name)] = upset
        corners.append(bench.corner.name)
        device_ns += spent
        netlist_path = bench.netlist.path
    command = f"python3 -m esthold.seu {arguments.cell} pairs"
    if arguments.nets:
        command += " --nets " + " ".join(arguments.nets)
    if arguments.charge != seu.PAIR_CHARGE:
        command += f" --charge {arguments.charge:g}"
    timing = {"gate_fall": seu.GATE_FALL, "d_change": seu.D_CHANGE, "strike": seu.PAIR_STRIKE, "judge": seu.JUDGE}
    text = table.render(arguments.cell, command, relative(netlist_path), corners, arguments.charge, timing, verdicts)
    default = PAIR_TABLE if arguments.charge == seu.PAIR_CHARGE else OTHER_CHARGE_TABLE
    out = Path(arguments.out or seu.ROOT / default.format(cell=arguments.cell, charge=arguments.charge))
    write_atomic(out, text)
    groups = table.groups_of(verdicts)
    print(f"wrote {relative(out)}: {len(verdicts)} pairs, {len(groups)} of them upset the latch")
    print(f"device_ns = {round(device_ns)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m esthold.seu")
    parser.add_argument("cell")
    parser.add_argument("bench", choices=("quiet", "pairs"))
    parser.add_argument("--netlist", help="the cell's netlist; inside signoff run, $SIGNOFF_NETLIST")
    parser.add_argument("--corner", action="append", default=[],
                        help="a corner of the limits file, repeated for more; default every corner")
    parser.add_argument("--limits", default=str(seu.LIMITS), help="the limits file with the kit and the corners")
    parser.add_argument("--like", help="a cell of the bench table whose pins and kind the netlist's cell shares")
    parser.add_argument("--work", help="the folder for decks and logs")
    parser.add_argument("--out", help="the pair table to write")
    parser.add_argument("--nets", nargs="+", help="strike pairs of these nets only")
    parser.add_argument("--charge", type=float, default=seu.PAIR_CHARGE,
                        help=f"charge of each strike of the pair table in fC (default {seu.PAIR_CHARGE})")
    arguments = parser.parse_args(argv)
    if arguments.nets and arguments.bench != "pairs":
        parser.error("--nets chooses the nets of the pair table only")
    if arguments.charge != seu.PAIR_CHARGE and arguments.bench != "pairs":
        parser.error("--charge sets the charge of the pair table only")
    if not arguments.charge > 0:
        parser.error(f"--charge {arguments.charge:g}: the charge of a strike must be above 0 fC")
    try:
        if arguments.bench == "quiet":
            run_quiet(arguments)
        else:
            run_pairs(arguments)
    except (seu.BenchError, table.PairTableError) as error:
        print(f"esthold.seu {arguments.cell} {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
