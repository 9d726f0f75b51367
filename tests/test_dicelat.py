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


def simulate(work, cdl_path, corner):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if not cdl_path.exists():
        pytest.fail(f"{cdl_path.relative_to(ROOT)} is missing; run make netlists")
    work.mkdir(parents=True, exist_ok=True)
    (work / "latch.cir").write_text(deck(cdl_path.read_text(), corner))
    spiceinit = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (work / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "latch.cir", "-o", "latch.log"], cwd=work, env=environment,
                         capture_output=True, text=True)
    log = (work / "latch.log").read_text() if (work / "latch.log").exists() else ""
    assert run.returncode == 0, f"ngspice failed in {work}: {run.stderr[-2000:]}{log[-2000:]}"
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
