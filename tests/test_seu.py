import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from esthold.seu import bench as seu
from esthold.seu import table
from esthold.seu.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "seu"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELL = "esthold_dicelat_1"
CELL_CDL = ROOT / "build" / "cdl" / f"{CELL}.cdl"
TT = "typ_1p20V_25C"
SS = "slow_1p08V_125C"
SUPPLY = 1.2

# Per-figure budget of the plan, both corners
QUIET_BUDGET = 17_000
PAIRS_BUDGET = 7_000

# The lines that make signoff void a command's figures
SIGNOFF_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|Timestep too small", re.M)


def ngspice(folder, text):
    """Runs a deck by hand and returns its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(text)
    spiceinit = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    run = subprocess.run(["ngspice", "-b", "deck.cir", "-o", "deck.log"], cwd=folder, env=environment,
                         capture_output=True, text=True)
    log = (folder / "deck.log").read_text() if (folder / "deck.log").exists() else ""
    assert run.returncode == 0, f"ngspice failed in {folder}: {run.stderr[-2000:]}{log[-2000:]}"
    return log


def measured(log, name, folder):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    assert found, f"{folder / 'deck.log'}: no value for {name}"
    return float(found.group(1))


def run_command(arguments, work, environment=None):
    done = subprocess.run([sys.executable, "-m", "esthold.seu", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment or dict(os.environ))
    (work / "command.log").write_text(done.stdout + done.stderr)
    return done


def figures(stdout):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", stdout, re.M)}


# INJECTION SOURCE


@pytest.fixture(scope="module")
def pulses(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulse")
    lines = [
        "* one pulse into a 0 V source, and each sense into a net held at half the supply",
        "VDD vdd 0 1.2",
        "VSENSE sink 0 0",
        seu.injection("sink", "sink", "0", 100, 0.1),
        "Rlow low mid 100k",
        "Rhigh high mid 100k",
        "VMID mid 0 0.6",
        "Clow low 0 1p",
        "Chigh high 0 1p",
        seu.strike_source("low", "low", "n", 100, 0.1),
        seu.strike_source("high", "high", "p", 100, 0.1),
        ".tran 1p 3.1n 0 10p",
        ".meas tran charge INTEG i(vsense) FROM=0 TO=3.1n",
        ".meas tran low_v FIND v(low) AT=0.4n",
        ".meas tran high_v FIND v(high) AT=0.4n",
        ".meas tran before_v FIND v(low) AT=0.09n",
        ".end",
    ]
    log = ngspice(folder, "\n".join(lines) + "\n")
    return {name: measured(log, name, folder) for name in ("charge", "low_v", "high_v", "before_v")}


def test_pulse_carries_its_charge(pulses):
    # The source draws the pulse out of the 0 V source's positive node, so its current there is negative.
    assert abs(abs(pulses["charge"]) - 100e-15) < 0.01 * 100e-15, pulses["charge"]


def test_n_sense_lowers_and_p_sense_raises(pulses):
    assert pulses["low_v"] < 0.6 - 0.03, pulses
    assert pulses["high_v"] > 0.6 + 0.03, pulses


def test_no_current_before_the_strike(pulses):
    assert abs(pulses["before_v"] - 0.6) < 1e-3, pulses


def test_unknown_drain_type():
    with pytest.raises(ValueError, match="neither n nor p"):
        seu.strike_source("x", "net", "q", 100, 0.1)


# PAIR TABLE FILE


def all_verdicts(pairs, corners, upsets=()):
    """Every verdict of the pairs, held except the (pair, state, drains, corner) in upsets."""
    return {pair: {(state, drains, corner): (pair, state, drains, corner) in upsets
                   for state in table.STATES for drains in table.COMBINATIONS for corner in corners}
            for pair in pairs}


def table_text(upsets=(), corners=(TT, SS)):
    timing = {"gate_fall": 3.0, "d_change": 3.2, "strike": 3.5, "judge": 5.4}
    pairs = [("x1", "x2"), ("x1", "x3"), ("x2", "gp1")]
    return table.render(CELL, f"python3 -m esthold.seu {CELL} pairs", "build/cdl/x.cdl", list(corners), 100,
                        timing, all_verdicts(pairs, corners, upsets))


UPSETS = {(("x1", "x2"), "0", "pn", SS), (("x1", "x2"), "1", "np", TT), (("x2", "gp1"), "1", "nn", TT),
          (("x1", "x2"), "1", "pn", TT)}


def test_groups_read_from_table(tmp_path):
    path = tmp_path / "pairs.md"
    path.write_text(table_text(UPSETS))
    assert table.read_groups(path) == {
        "x1_x2": {"members": [["x1"], ["x2"]], "drains": ["np", "pn"]},
        "x2_gp1": {"members": [["x2"], ["gp1"]], "drains": ["nn"]},
    }


def test_groups_join_two_tables(tmp_path):
    # x1-x2 upsets with pn in one table and np in the other, x1-x3 in the second only
    first, second = tmp_path / "first.md", tmp_path / "second.md"
    first.write_text(table_text({(("x1", "x2"), "1", "pn", TT)}))
    second.write_text(table_text({(("x1", "x2"), "1", "np", SS), (("x1", "x3"), "0", "nn", TT)}))
    joined = {"x1_x2": {"members": [["x1"], ["x2"]], "drains": ["np", "pn"]},
              "x1_x3": {"members": [["x1"], ["x3"]], "drains": ["nn"]}}
    assert table.read_groups(first, second) == joined
    assert table.read_groups(second, first) == joined


def test_groups_of_a_missing_second_table_fail(tmp_path):
    first = tmp_path / "first.md"
    first.write_text(table_text(UPSETS))
    with pytest.raises(table.PairTableError, match="no such pair table"):
        table.read_groups(first, tmp_path / "absent.md")


def test_table_reads_back_what_was_written(tmp_path):
    path = tmp_path / "pairs.md"
    path.write_text(table_text(UPSETS))
    pairs = [("x1", "x2"), ("x1", "x3"), ("x2", "gp1")]
    assert table.read_pairs(path) == all_verdicts(pairs, (TT, SS), UPSETS)


def test_table_first_line_names_generator_and_has_no_date():
    first = table_text().splitlines()[0]
    assert first.startswith(f"Generated by `python3 -m esthold.seu {CELL} pairs` from `build/cdl/x.cdl`")
    assert "Do not edit" in first
    assert not re.search(r"\d{4}-\d{2}-\d{2}", table_text())


def test_table_with_no_upset_has_no_group(tmp_path):
    path = tmp_path / "pairs.md"
    path.write_text(table_text())
    assert table.read_groups(path) == {}


def broken(tmp_path, text, problem):
    path = tmp_path / "pairs.md"
    path.write_text(text)
    with pytest.raises(table.PairTableError, match=problem) as caught:
        table.read_groups(path)
    assert str(path) in str(caught.value)
    assert isinstance(caught.value, ValueError)


def test_table_missing_file(tmp_path):
    with pytest.raises(table.PairTableError, match="no such pair table") as caught:
        table.read_groups(tmp_path / "absent.md")
    assert "absent.md" in str(caught.value)


def test_table_missing_state(tmp_path):
    text = "\n".join(line for line in table_text().splitlines() if not line.startswith("| x1 x3 | 1 |"))
    broken(tmp_path, text, "nets x1 x3 have no verdict for stored Q 1, drains nn")


def test_table_missing_combination(tmp_path):
    text = "\n".join(line for line in table_text().splitlines() if not line.startswith("| x2 gp1 | 0 | pp |"))
    broken(tmp_path, text, "nets x2 gp1 have no verdict for stored Q 0, drains pp")


def test_table_missing_corner(tmp_path):
    text = table_text().replace("| x1 x2 | 1 | np | held | held |", "| x1 x2 | 1 | np | held |  |")
    broken(tmp_path, text, f"nets x1 x2 have no verdict for stored Q 1, drains np at {SS}")


def test_table_garbled_row(tmp_path):
    text = table_text().replace("| x1 x2 | 1 | np | held | held |", "| x1 x2 | 1 | np | held | maybe |")
    broken(tmp_path, text, f"'maybe' at {SS} is neither upset nor held")


def test_table_row_short_of_cells(tmp_path):
    text = table_text().replace("| x1 x2 | 1 | np | held | held |", "| x1 x2 | 1 | np | held |")
    broken(tmp_path, text, "4 cells where the header has 5")


def test_table_unknown_combination(tmp_path):
    text = table_text().replace("| x1 x2 | 1 | np | held | held |", "| x1 x2 | 1 | nx | held | held |")
    broken(tmp_path, text, "drains 'nx'")


def test_table_row_twice(tmp_path):
    row = "| x1 x2 | 1 | np | held | held |"
    broken(tmp_path, table_text().replace(row, row + "\n" + row), "stand twice")


def test_table_without_rows(tmp_path):
    text = "\n".join(line for line in table_text().splitlines()
                     if not re.match(r"\| (x1|x2) ", line))
    broken(tmp_path, text, "the strikes table has no rows")


def test_table_without_strikes_section(tmp_path):
    broken(tmp_path, table_text().replace(table.STRIKES, "## Other"), "no '## Strikes' section")


def test_table_module_uses_only_the_standard_library():
    source = (ROOT / "esthold" / "seu" / "table.py").read_text()
    imported = set(re.findall(r"^(?:import|from) (\w+)", source, re.M))
    assert imported <= {"os", "tempfile", "pathlib"}, imported
    assert (ROOT / "esthold" / "seu" / "__init__.py").read_text().strip() == ""


# BAD INPUT


def fails(capsys, arguments, *words):
    assert main(arguments) == 1
    message = capsys.readouterr().err
    for word in words:
        assert word in message, message
    return message


def test_cell_not_in_the_bench_table(capsys, tmp_path):
    fails(capsys, ["esthold_nosuch_1", "quiet", "--netlist", str(CASES / "latch_plain.cdl"), "--corner", TT,
                   "--work", str(tmp_path)], "esthold/seu/bench.py", "no bench knows cell 'esthold_nosuch_1'")


def test_unreadable_netlist(capsys, tmp_path):
    missing = tmp_path / "absent.spice"
    fails(capsys, [CELL, "quiet", "--netlist", str(missing), "--corner", TT, "--work", str(tmp_path)],
          str(missing), "cannot read the netlist")


def test_netlist_without_the_cell(capsys, tmp_path):
    fails(capsys, [CELL, "quiet", "--netlist", str(CASES / "latch_plain.cdl"), "--corner", TT,
                   "--work", str(tmp_path)], "latch_plain.cdl", f"no .subckt {CELL}")


def test_corner_not_named_by_signoff(capsys, tmp_path):
    fails(capsys, [CELL, "quiet", "--netlist", str(CASES / "latch_plain.cdl"), "--corner", "fast_1p32V_m40C",
                   "--work", str(tmp_path)], "esthold.limits.toml", "no corner named fast_1p32V_m40C")


def test_kit_nokit(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "esthold.limits.toml").read_text()
                      .replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    fails(capsys, [CELL, "pairs", "--limits", str(limits), "--netlist", str(CASES / "latch_plain.cdl"),
                   "--work", str(tmp_path), "--out", str(tmp_path / "pairs.md")], str(limits), "kit 'nokit'")
    assert not (tmp_path / "pairs.md").exists()


def test_nets_that_differ_only_in_case(capsys, tmp_path):
    netlist = tmp_path / "cased.cdl"
    netlist.write_text((CASES / "dice_half_clock.cdl").read_text().replace("dbuf", "d"))
    fails(capsys, ["dice_half_clock", "quiet", "--like", CELL, "--netlist", str(netlist), "--corner", TT,
                   "--work", str(tmp_path)], str(netlist), "nets D and d", "one node")


def test_pins_other_than_the_cell_table(capsys, tmp_path):
    netlist = tmp_path / "pins.cdl"
    netlist.write_text((CASES / "latch_plain.cdl").read_text().replace("Q D GATE VDD VSS", "Q D EN VDD VSS")
                       .replace(" GATE ", " EN "))
    fails(capsys, ["latch_plain", "quiet", "--like", CELL, "--netlist", str(netlist), "--corner", TT,
                   "--work", str(tmp_path)], str(netlist), "where the bench expects Q D GATE VDD VSS")


def test_element_the_bench_does_not_read(capsys, tmp_path):
    netlist = tmp_path / "diode.cdl"
    netlist.write_text((CASES / "latch_plain.cdl").read_text().replace(".ENDS", "D1 VSS m dantenna\n.ENDS"))
    fails(capsys, ["latch_plain", "quiet", "--like", CELL, "--netlist", str(netlist), "--corner", TT,
                   "--work", str(tmp_path)], str(netlist), "'D1' is an element the benches do not read")


def test_simulation_failure_stops(tmp_path):
    deck = "* a deck that calls a subcircuit nobody defines\nX1 a 0 nosuch\n.tran 1p 1n\n.end\n"
    with pytest.raises(seu.BenchError, match="ngspice failed") as caught:
        seu.run_deck(tmp_path / "bad", deck, ["a"], 1.0, seu.spiceinit())
    assert "deck.log" in str(caught.value)


def test_run_that_stops_short_fails(tmp_path):
    deck = ("* a run shorter than asked\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 1n\n.control\nset wr_singlescale\n"
            "set wr_vecnames\nrun\nwrdata out0.txt v(a)\n.endc\n.end\n")
    with pytest.raises(seu.BenchError, match="the run ended at 1.0000 ns, not at 2.0000 ns"):
        seu.run_deck(tmp_path / "short", deck, ["a"], 2.0, seu.spiceinit())


# JUDGING AND SETTLING


def test_wrong_output_either_side_of_half_the_supply():
    assert seu.wrong(0.59, 1, SUPPLY) and not seu.wrong(0.61, 1, SUPPLY)
    assert seu.wrong(0.61, 0, SUPPLY) and not seu.wrong(0.59, 0, SUPPLY)


def test_struck_nets_leave_out_supplies_inputs_and_pieces(tmp_path):
    netlist = tmp_path / "pieces.spice"
    netlist.write_text(".subckt latch_plain Q D GATE VDD VSS\n"
                       "X0 m GATE mb VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "X1 Q mb VDD VDD sg13_lv_pmos w=0.42u l=0.13u\n"
                       "R0 m m__1 10\nC0 m__1 VSS 1f\nC1 VDD__2 VDD 1f\n.ends\n")
    read = seu.read_netlist(netlist, "latch_plain")
    assert seu.struck_nets(read, seu.CELLS[CELL]) == ["Q", "m", "mb"]
    assert read.transistors == 2


def settle_bench(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(".subckt latch_plain Q D GATE VDD VSS\n"
                       "X0 a GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "X1 Q a s VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n")
    corner = seu.Corner(TT, "tt", SUPPLY, 25)
    return seu.Bench(seu.read_netlist(netlist, "latch_plain"), seu.CELLS[CELL], corner, [], tmp_path / "work")


def settle_waves(gate_net, series_net):
    """Fault-free waves in which every net rests except the two given, which hold their level from 3.45 ns on."""
    times = [3.0, 3.2, 3.4, 3.45, 3.6, 4.5]
    values = {}
    for value in (0, 1):
        for net in ("xf{}.a", "xf{}.s", "q_f{}"):
            values[net.format(value)] = [0.0] * len(times)
        values[f"xf{value}.a"] = [SUPPLY * 0.5] * 3 + [gate_net] * 3
        values[f"xf{value}.s"] = [0.0] * 3 + [series_net] * 3
    return times, values


def test_settle_just_inside_a_rail(tmp_path):
    bench = settle_bench(tmp_path)
    times, values = settle_waves(0.119, 0.0)
    assert bench.last_settled(seu.full_run_deck(), times, values, 4.5)[0] == 3.4


def test_settle_just_past_the_band_edge(tmp_path):
    bench = settle_bench(tmp_path)
    times, values = settle_waves(0.121, 0.0)
    late, node, _ = bench.last_settled(seu.full_run_deck(), times, values, 4.5)
    assert late == 4.5 and node.endswith(".a")


def test_series_node_may_rest_between_the_rails(tmp_path):
    bench = settle_bench(tmp_path)
    times, values = settle_waves(0.0, 0.75)
    assert bench.last_settled(seu.full_run_deck(), times, values, 4.5)[0] == 3.4


def test_series_node_moving_late_is_unsettled(tmp_path):
    bench = settle_bench(tmp_path)
    times, values = settle_waves(0.0, 0.75)
    for value in (0, 1):
        values[f"xf{value}.s"][-2] = 0.75 - 0.121
    assert bench.last_settled(seu.full_run_deck(), times, values, 4.5)[0] == 3.6


def test_latest_net_wins_in_either_order(tmp_path):
    bench = settle_bench(tmp_path)
    times, values = settle_waves(0.0, 0.0)
    values["xf0.a"][4] = 0.6
    values["xf1.s"][3] = 0.6
    assert bench.last_settled(seu.full_run_deck(), times, values, 4.5)[:2] == (3.6, "xf0.a")
    times, values = settle_waves(0.0, 0.0)
    values["xf0.a"][3] = 0.6
    values["xf1.s"][4] = 0.6
    assert bench.last_settled(seu.full_run_deck(), times, values, 4.5)[:2] == (3.6, "xf1.s")


# QUIET BENCH ON THE CASES, AT tt


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    """The plain latch, run as signoff runs a command bench."""
    work = tmp_path_factory.mktemp("plain")
    header = work / "header.spice"
    header.write_text(f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    environment = dict(os.environ, SIGNOFF_CORNER=TT, SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25",
                       SIGNOFF_SEED="", SIGNOFF_DIR=str(work), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / "latch_plain.cdl"))
    done = run_command(["latch_plain", "quiet", "--like", CELL], work, environment)
    assert done.returncode == 0, done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def half_clock(tmp_path_factory):
    work = tmp_path_factory.mktemp("half")
    done = run_command(["dice_half_clock", "quiet", "--like", CELL, "--netlist", str(CASES / "dice_half_clock.cdl"),
                        "--corner", TT, "--work", str(work)], work)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_plain_latch_has_quiet_errors(plain):
    assert figures(plain)["quiet_errors"] > 0


def test_plain_latch_misses_name_net_charge_time_and_corner(plain):
    misses = [line for line in plain.splitlines() if line.startswith("miss:")]
    assert len(misses) == figures(plain)["quiet_errors"]
    pattern = rf"miss: net \w+ drain [np] value [01] charge (10|30|100) fC time (0.5|1.5) ns corner {TT}"
    assert all(re.fullmatch(pattern, line) for line in misses), misses


def test_plain_latch_output_reads_clean_in_signoff(plain):
    assert not SIGNOFF_ERROR.search(plain)
    assert set(figures(plain)) == {"quiet_errors", "device_ns"}


def test_plain_latch_device_ns_as_planned(plain):
    netlist = seu.read_netlist(CASES / "latch_plain.cdl", "latch_plain")
    planned = seu.quiet_device_ns(netlist, seu.CELLS[CELL], [TT])
    assert figures(plain)["device_ns"] == round(planned)


def test_half_clock_dice_upsets_through_a_half_clock_net(half_clock):
    assert figures(half_clock)["quiet_errors"] > 0
    assert re.search(r"^miss: net (gn_a|gp_a|gn_b|gp_b) ", half_clock, re.M), half_clock


def test_unsettled_latch_stops_the_bench(tmp_path):
    done = run_command(["latch_slow_data", "quiet", "--like", CELL, "--netlist", str(CASES / "latch_slow_data.cdl"),
                        "--corner", TT, "--work", str(tmp_path)], tmp_path)
    assert done.returncode != 0
    assert "net db of the fault-free latch" in done.stderr and "has not settled by the strike at 3.5 ns" in done.stderr
    assert "quiet_errors" not in done.stdout


# CROSS-CHECK


def hand_deck(sense):
    """The plain latch written, then m struck 0.5 ns after GATE falls. Sense n discharges m, p charges it."""
    cdl = (CASES / "latch_plain.cdl").read_text()
    devices = re.search(r"^\.SUBCKT latch_plain .*?$(.*?)^\.ENDS", cdl, re.S | re.M).group(1)
    devices = "\n".join("X" + line for line in devices.splitlines() if line.startswith("M"))
    pulse = "1e-13/(164e-12-50e-12)*(exp(-max(time-3.5e-9,0)/164e-12)-exp(-max(time-3.5e-9,0)/50e-12))"
    source = f"Bstrike m VSS I={pulse}" if sense == "n" else f"Bstrike VDD m I={pulse}"
    return f"""* plain latch holding 1, m struck with 100 fC at 3.5 ns, sense {sense}
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
VVDD VDD 0 1.2
VVSS VSS 0 0
VGATE GATE 0 PWL(0 0 0.5n 0 0.55n 1.2 3n 1.2 3.05n 0)
VD D 0 PWL(0 1.2 3.2n 1.2 3.25n 0)
CQ Q 0 5f
{devices}
{source}
.tran 1p 5.4n 0 10p
.meas tran m_before FIND v(m) AT=3.45n
.meas tran q_end FIND v(Q) AT=5.4n
.end
"""


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    results = {}
    for sense in ("n", "p"):
        folder = tmp_path_factory.mktemp(f"hand_{sense}")
        log = ngspice(folder, hand_deck(sense))
        results[sense] = {name: measured(log, name, folder) for name in ("m_before", "q_end")}
    return results


def test_hand_deck_holds_one_before_the_strike(hand):
    assert hand["n"]["m_before"] > 0.9 * SUPPLY


@pytest.mark.parametrize("sense", ("n", "p"))
def test_cross_check_with_the_bench(plain, hand, sense):
    bench_upset = f"miss: net m drain {sense} value 1 charge 100 fC time 0.5 ns corner {TT}" in plain.splitlines()
    hand_upset = hand[sense]["q_end"] < SUPPLY / 2
    assert bench_upset == hand_upset


def test_hand_deck_upsets_with_the_sense_that_pulls_away(hand):
    assert hand["n"]["q_end"] < SUPPLY / 2, "the hand deck must upset the latch at this point, or the check shows nothing"


def test_reversed_sense_does_not_upset(hand):
    assert hand["p"]["q_end"] > SUPPLY / 2


# PAIR TABLE COMMAND


@pytest.fixture(scope="module")
def half_pairs(tmp_path_factory):
    work = tmp_path_factory.mktemp("pairs")
    out = work / "pairs.md"
    done = run_command(["dice_half_clock", "pairs", "--like", CELL, "--netlist", str(CASES / "dice_half_clock.cdl"),
                        "--corner", TT, "--nets", "x1", "x2", "gp_a", "gn_a", "--work", str(work), "--out", str(out)],
                       work)
    assert done.returncode == 0, done.stderr
    return done.stdout, out


def test_pair_command_writes_a_table_that_reads_back(half_pairs):
    _, out = half_pairs
    pairs = table.read_pairs(out)
    assert list(pairs) == [("x1", "x2"), ("x1", "gp_a"), ("x1", "gn_a"), ("x2", "gp_a"), ("x2", "gn_a"),
                           ("gp_a", "gn_a")]
    assert all(len(verdicts) == 8 for verdicts in pairs.values())
    first = out.read_text().splitlines()[0]
    assert "python3 -m esthold.seu dice_half_clock pairs --nets x1 x2 gp_a gn_a" in first
    assert "tests/cases/seu/dice_half_clock.cdl" in first and TT in first


def test_pair_command_finds_the_neighbour_pair(half_pairs):
    # PMOS drain of x1 with NMOS drain of x2 flips both against the loop (design review finding 12).
    _, out = half_pairs
    assert "pn" in table.read_groups(out)["x1_x2"]["drains"]


def test_pair_command_device_ns_as_planned(half_pairs):
    stdout, _ = half_pairs
    netlist = seu.read_netlist(CASES / "dice_half_clock.cdl", "dice_half_clock")
    planned = seu.pairs_device_ns(netlist, seu.CELLS[CELL], [TT], ["x1", "x2", "gp_a", "gn_a"])
    assert figures(stdout)["device_ns"] == round(planned)


@pytest.mark.parametrize("charge", ["0", "-100"])
def test_pair_charge_must_be_above_zero(capsys, tmp_path, charge):
    with pytest.raises(SystemExit):
        main([CELL, "pairs", "--charge", charge, "--corner", TT, "--work", str(tmp_path)])
    assert "the charge of a strike must be above 0 fC" in capsys.readouterr().err


def test_charge_is_for_the_pair_table_only(capsys, tmp_path):
    with pytest.raises(SystemExit):
        main([CELL, "quiet", "--charge", "1000", "--corner", TT, "--work", str(tmp_path)])
    assert "--charge sets the charge of the pair table only" in capsys.readouterr().err


def test_pair_nets_must_be_nets_of_the_cell(capsys, tmp_path):
    fails(capsys, ["dice_half_clock", "pairs", "--like", CELL, "--netlist", str(CASES / "dice_half_clock.cdl"),
                   "--corner", TT, "--work", str(tmp_path), "--out", str(tmp_path / "pairs.md")],
          "dice_half_clock.cdl", "has no net data_b1")


# BUDGET


@pytest.fixture(scope="module")
def cell_netlist():
    if not CELL_CDL.exists():
        pytest.fail(f"{CELL_CDL.relative_to(ROOT)} is missing; make build/stick/{CELL}.json builds it")
    return seu.read_netlist(CELL_CDL, CELL)


def test_quiet_bench_within_its_budget(cell_netlist):
    corners = seu.pick_corners(seu.LIMITS, [])
    spent = seu.quiet_device_ns(cell_netlist, seu.CELLS[CELL], corners)
    assert spent <= QUIET_BUDGET, f"quiet bench of {CELL}: {spent:.0f} device-ns over {QUIET_BUDGET}"


@pytest.mark.xfail(strict=True, reason="listed miss seu:pairs_budget: the pair tables strike 28 pairs of storage "
                   "and data nets at 100 fC and at 1 pC, where the plan counted 14 pairs at one charge, and come to "
                   "about 43,200 device-ns at both corners")
def test_pair_table_within_its_budget(cell_netlist):
    corners = seu.pick_corners(seu.LIMITS, [])
    spent = sum(seu.pairs_device_ns(cell_netlist, seu.CELLS[CELL], corners, charge_fc=charge)
                for charge in (seu.PAIR_CHARGE, 1000))
    assert spent <= PAIRS_BUDGET, f"pair tables of {CELL}: {spent:.0f} device-ns over {PAIRS_BUDGET}"


def test_budget_counts_every_deck():
    nets = [f"n{index}" for index in range(11)]
    decks = seu.quiet_plan(nets)
    assert sum(len(deck.instances) - 2 for deck in decks) == 11 * 2 * 3 * 2 * 2
    assert all(len(deck.instances) - 2 <= seu.STRUCK_PER_DECK for deck in decks)
    spans = {round(deck.stop - deck.start, 6) for deck in decks}
    assert spans == {1.6, 1.0}
    assert math.isclose(seu.plan_device_ns(decks, 30), sum(30 * len(deck.instances) * (deck.stop - deck.start)
                                                            for deck in decks))
