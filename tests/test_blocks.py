import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SUPPLY = 1.2
EDGE = 0.05  # ns
LOAD = "5f"
STOP = 8.8  # ns
TOLERANCE = 0.10  # of the supply

# STIMULUS (ns)
# CLK rises every 2 ns from 1 ns. In each phase D settles opposite to the stored value, so a leak shows.
CLK_RISES = (1.0, 3.0, 5.0, 7.0)
CLK_FALLS = (2.0, 4.0, 6.0, 8.0)
D_EVENTS = [(1.5, 0), (2.3, 1), (2.6, 0), (3.5, 1), (4.3, 0), (4.6, 1)]
RESET_EVENTS = [(0.4, 1), (5.5, 0), (6.2, 1), (8.2, 0)]

# Q at each time, with the reason
CHECKS = [
    ("takes 1 at the rising edge", 1.4, 1),
    ("holds 1 while CLK is high", 1.9, 1),
    ("holds 1 while CLK is low", 2.9, 1),
    ("takes 0 at the rising edge", 3.4, 0),
    ("holds 0 while CLK is high", 3.9, 0),
    ("holds 0 while CLK is low", 4.9, 0),
    ("takes 1 again", 5.4, 1),
    ("reset while CLK is high", 5.9, 0),
    ("stays reset until the next edge", 6.9, 0),
    ("takes 1 after reset", 7.4, 1),
    ("reset while CLK is low", 8.6, 0),
]


def waveform(start, events):
    level = start
    points = [(0.0, level)]
    for time, value in events:
        points.append((time, level))
        points.append((time + EDGE, value))
        level = value
    return " ".join(f"{time:.3f}n {value * SUPPLY:.3g}" for time, value in points)


def clock():
    events = sorted([(time, 1) for time in CLK_RISES] + [(time, 0) for time in CLK_FALLS])
    return waveform(0, events)


def spice_subcircuit(cdl):
    """The CDL with each kit device as a subcircuit call, since the kit's models are subcircuits."""
    lines = []
    for line in cdl.splitlines():
        lines.append("X" + line if line.startswith("M") else line)
    return "\n".join(lines)


def deck(cdl):
    header = re.search(r"^\.SUBCKT (\S+) (.+)$", cdl, re.MULTILINE)
    name, ports = header.group(1), header.group(2).split()
    nets = {"D": "d", "CLK": "clk", "RESET_B": "reset_b", "Q": "q", "VDD": "vdd", "VSS": "0"}
    lines = [
        "FlopCore at tt",
        ".lib cornerMOSlv.lib mos_tt",
        spice_subcircuit(cdl),
        ".temp 25",
        f"VDD vdd 0 {SUPPLY}",
        f"VCLK clk 0 PWL({clock()})",
        f"VD d 0 PWL({waveform(1, D_EVENTS)})",
        f"VRESET reset_b 0 PWL({waveform(0, RESET_EVENTS)})",
        f"Xflop {' '.join(nets[port] for port in ports)} {name}",
        f"CQ q 0 {LOAD}",
    ]
    for index, (_, time, _) in enumerate(CHECKS):
        lines.append(f".meas tran q{index} FIND v(q) AT={time:.3f}n")
    lines += [f".tran 1p {STOP}n 0 10p", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    work = tmp_path_factory.mktemp("flop")
    if not HDL21_PYTHON.exists():
        pytest.fail(f"{HDL21_PYTHON.relative_to(ROOT)} is missing; the netlist step needs it")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    result = subprocess.run(
        [str(HDL21_PYTHON), "-m", "cells.netlist", "case_flop", "--cells", "tests/cases/plan",
         "--out", str(work)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    cdl = (work / "cdl" / "case_flop.cdl").read_text()
    (work / "flop.cir").write_text(deck(cdl))
    spiceinit = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (work / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(
        ["ngspice", "-b", "flop.cir", "-o", "flop.log"],
        cwd=work, env=environment, capture_output=True, text=True,
    )
    log = (work / "flop.log").read_text() if (work / "flop.log").exists() else ""
    assert run.returncode == 0, f"ngspice failed in {work}: {run.stderr[-2000:]}{log[-2000:]}"
    values = {}
    for match in re.finditer(r"^(q\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    missing = [f"q{index}" for index in range(len(CHECKS)) if f"q{index}" not in values]
    assert not missing, f"{work / 'flop.log'}: no value for {', '.join(missing)}"
    return values


@pytest.mark.parametrize("index", range(len(CHECKS)), ids=[check[0] for check in CHECKS])
def test_flop_core(measured, index):
    reason, time, expected = CHECKS[index]
    value = measured[f"q{index}"]
    assert abs(value - expected * SUPPLY) < TOLERANCE * SUPPLY, (
        f"Q is {value:.3f} V at {time} ns, expected {expected * SUPPLY:.2f} V ({reason})")


def test_stimulus_edges_fall_between_checks():
    # A check time must not fall on an edge of any input, or it would judge a moving input.
    edges = list(CLK_RISES) + list(CLK_FALLS) + [time for time, _ in D_EVENTS + RESET_EVENTS]
    for _, time, _ in CHECKS:
        assert all(not edge <= time <= edge + EDGE for edge in edges), time
    assert max(time for _, time, _ in CHECKS) < STOP
