import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELL = ROOT / "build" / "cdl" / "esthold_dicelat_1.cdl"
SHARED_DATA = ROOT / "tests" / "cases" / "seu" / "dice_shared_data.cdl"
TREE = ROOT / "tests" / "cases" / "seu" / "dice_tree.cdl"
CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125)}
EDGES = (0.05, 0.5)  # ns, of D
GATE_EDGE = 0.05  # ns
LOAD = "5f"
SETTLE = 1.5  # ns after an edge of D
TOLERANCE = 0.10  # of the supply

# STIMULUS (ns)
# GATE is high from 0.5 ns to 9.0 ns. D moves both ways while GATE is high, then once while it is low.
GATE_EVENTS = [(0.5, 1), (9.0, 0)]
D_EVENTS = [(2.0, 0), (4.0, 1), (6.0, 0), (7.7, 1), (9.5, 0)]
STOP = 11.6

# Q at each time, with the reason
CHECKS = [
    ("takes 1 when GATE rises", 1.9, 1),
    ("follows a falling D", 2.0 + SETTLE, 0),
    ("follows a rising D", 4.0 + SETTLE, 1),
    ("follows a falling D again", 6.0 + SETTLE, 0),
    ("follows a rising D again", 7.7 + SETTLE, 1),
    ("holds 1 while GATE is low", 9.5 + SETTLE, 1),
]


def waveform(start, events, edge, vdd):
    level = start
    points = [(0.0, level)]
    for time, value in events:
        points.append((time, level))
        points.append((time + edge, value))
        level = value
    return " ".join(f"{time:.3f}n {value * vdd:.4g}" for time, value in points)


def deck(cdl, corner):
    vdd, temp = CORNERS[corner]
    header = re.search(r"^\.SUBCKT (\S+) (.+)$", cdl, re.MULTILINE)
    name, ports = header.group(1), header.group(2).split()
    lines = [f"{name} transparency at {corner}", f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp}"]
    lines += ["X" + line if line.startswith("M") else line for line in cdl.splitlines() if not line.startswith("*")]
    lines += [f"VDD vdd 0 {vdd}", f"VGATE gate 0 PWL({waveform(0, GATE_EVENTS, GATE_EDGE, vdd)})"]
    for index, edge in enumerate(EDGES):
        nets = {"D": f"d{index}", "GATE": "gate", "Q": f"q{index}", "VDD": "vdd", "VSS": "0"}
        lines += [f"VD{index} d{index} 0 PWL({waveform(1, D_EVENTS, edge, vdd)})",
                  f"X{index} {' '.join(nets[port] for port in ports)} {name}",
                  f"CQ{index} q{index} 0 {LOAD}"]
        for check, (_, time, _) in enumerate(CHECKS):
            lines.append(f".meas tran q{index}_{check} FIND v(q{index}) AT={time:.3f}n")
    lines += [f".tran 1p {STOP}n 0 10p", ".end", ""]
    return "\n".join(lines)


def cell_text(cdl_path):
    if not cdl_path.exists():
        pytest.fail(f"{cdl_path.relative_to(ROOT)} is missing; run make netlists")
    return cdl_path.read_text()


def ngspice(work, name, text):
    """Run one deck in batch mode with one thread and the kit's models, and give back its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.cir").write_text(text)
    spiceinit = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (work / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", f"{name}.cir", "-o", f"{name}.log"], cwd=work, env=environment,
                         capture_output=True, text=True)
    log = (work / f"{name}.log").read_text() if (work / f"{name}.log").exists() else ""
    assert run.returncode == 0, f"ngspice failed in {work}: {run.stderr[-2000:]}{log[-2000:]}"
    return log


def simulate(work, cdl_path, corner):
    log = ngspice(work, "latch", deck(cell_text(cdl_path), corner))
    values = {match.group(1): float(match.group(2))
              for match in re.finditer(r"^(q\d_\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    expected = [f"q{index}_{check}" for index in range(len(EDGES)) for check in range(len(CHECKS))]
    missing = [name for name in expected if name not in values]
    assert not missing, f"{work / 'latch.log'}: no value for {', '.join(missing)}"
    return values


def wrong_checks(values, corner):
    vdd = CORNERS[corner][0]
    return [f"{reason} with {EDGES[index] * 1000:g} ps edges: Q {values[f'q{index}_{check}']:.3f} V at {time} ns"
            for index in range(len(EDGES)) for check, (reason, time, level) in enumerate(CHECKS)
            if abs(values[f"q{index}_{check}"] - level * vdd) > TOLERANCE * vdd]


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_latch_is_transparent_and_holds(tmp_path, corner):
    values = simulate(tmp_path, CELL, corner)
    assert wrong_checks(values, corner) == []


def test_shared_data_nets_do_not_pass_a_falling_d(tmp_path):
    # Design review, third round: one data_b inverter for x2 and x4 loses against the loop.
    values = simulate(tmp_path, SHARED_DATA, "tt")
    assert any("falling D" in line for line in wrong_checks(values, "tt"))


# STRIKES WHILE GATE IS HIGH
# Design review, fourth round: a node struck just before GATE falls drags its data net through the open
# access. The latch holds D = 0 (Q = 0, x1 = 1), GATE falls at 3.0 ns, and Q is judged 2 ns later.
EDGE_FALL = 3.0  # ns
EDGE_JUDGE = 5.0  # ns
EDGE_CHARGE = 100  # fC
EDGE_BEFORE = (0.6, 0.4, 0.2)  # ns before GATE falls
EDGE_STRIKES = [("x1", "n"), ("x2", "n"), ("data_b1", "n"), ("data_b1", "p"), ("data2", "n"), ("data2", "p")]


def flat(cdl, suffix, ports):
    """The cell's devices with its ports on the deck's nets and every inner net made its own."""
    header = re.search(r"^\.SUBCKT (\S+) (.+)$", cdl, re.MULTILINE)
    names = dict(zip(header.group(2).split(), ports))
    lines = []
    for line in cdl.splitlines():
        if line.startswith("M"):
            words = line.split()
            nets = [names.get(net, f"{net}_{suffix}") for net in words[1:5]]
            lines.append(" ".join([f"X{words[0]}_{suffix}", *nets, *words[5:]]))
    return lines


def edge_deck(cdl, corner):
    vdd, temp = CORNERS[corner]
    pulse = "{q}/({a}-{b})*(exp(-max(time-{t},0)/{a})-exp(-max(time-{t},0)/{b}))"
    lines = [f"edge strikes at {corner}", f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp}",
             f"VDD vdd 0 {vdd}", f"VGATE gate 0 PWL(0 0 0.5n 0 0.55n {vdd} {EDGE_FALL}n {vdd} {EDGE_FALL + GATE_EDGE}n 0)",
             "VD d 0 0"]
    cases = [(net, drain, before) for net, drain in EDGE_STRIKES for before in EDGE_BEFORE]
    for index, (net, drain, before) in enumerate(cases):
        lines += flat(cdl, index, ["q%d" % index, "d", "gate", "vdd", "0"])
        lines.append(f"CQ{index} q{index} 0 {LOAD}")
        node = f"{net}_{index}"
        current = pulse.format(q=f"{EDGE_CHARGE}e-15", a="164e-12", b="50e-12", t=f"{EDGE_FALL - before:.3f}e-9")
        ends = f"{node} 0" if drain == "n" else f"vdd {node}"
        lines.append(f"BS{index} {ends} I={current}")
        lines.append(f".meas tran q{index} FIND v(q{index}) AT={EDGE_JUDGE}n")
    lines += [f".tran 1p {EDGE_JUDGE + 0.1}n 0 10p", ".end", ""]
    return "\n".join(lines), cases


def edge_upsets(work, cdl_path, corner):
    text, cases = edge_deck(cell_text(cdl_path), corner)
    log = ngspice(work, "edge", text)
    values = {int(match.group(1)): float(match.group(2))
              for match in re.finditer(r"^q(\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    missing = [index for index in range(len(cases)) if index not in values]
    assert not missing, f"{work / 'edge.log'}: no value for cases {missing}"
    vdd = CORNERS[corner][0]
    return [cases[index] for index, q in sorted(values.items()) if q > vdd / 2]


@pytest.mark.xfail(strict=True, reason="listed miss review:28: the data nets form a chain, so x1 or data_b1 struck "
                                       "before GATE falls writes every node after it")
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_strike_before_gate_falls_leaves_q(tmp_path, corner):
    assert edge_upsets(tmp_path, CELL, corner) == []


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_data_tree_holds_a_strike_before_gate_falls(tmp_path, corner):
    assert edge_upsets(tmp_path, TREE, corner) == []


def test_data_tree_is_transparent_and_holds(tmp_path):
    values = simulate(tmp_path, TREE, "ss")
    assert wrong_checks(values, "ss") == []


def test_checks_fall_between_edges():
    edges = [(time, GATE_EDGE) for time, _ in GATE_EVENTS] + [(time, max(EDGES)) for time, _ in D_EVENTS]
    for _, time, _ in CHECKS:
        assert all(not edge <= time <= edge + width for edge, width in edges), time
    assert max(time for _, time, _ in CHECKS) < STOP


def test_cdl_is_flat_with_units_and_no_multiplier():
    lines = CELL.read_text().splitlines()
    assert lines[1] == ".SUBCKT esthold_dicelat_1 Q D GATE VDD VSS"
    assert lines[2] == "*.PININFO D:I GATE:I Q:O VDD:B VSS:B"
    devices = [line for line in lines if line.startswith("M")]
    assert len(devices) == 22
    form = re.compile(r"^M\w+ \w+ \w+ \w+ (VSS sg13_lv_nmos|VDD sg13_lv_pmos) w=[0-9.]+u l=0\.13u ng=1$")
    assert all(form.match(line) for line in devices), [line for line in devices if not form.match(line)]


def test_no_two_nets_differ_only_in_case():
    # ngspice folds the case of node names, so such a pair would be one node in every bench.
    nets = {word for line in CELL.read_text().splitlines() if line.startswith("M") for word in line.split()[1:5]}
    assert len({net.lower() for net in nets}) == len(nets)
