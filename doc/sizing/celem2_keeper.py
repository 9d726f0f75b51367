import functools
import os
import re
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
WORK = REPOSITORY / "build" / "sizing"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# CORNERS
CORNERS = {
    "tt": ("mos_tt", 1.20, 25),
    "ss": ("mos_ss", 1.08, 125),
    "ff": ("mos_ff", 1.32, -40),
    "fs_hot": ("mos_fs", 1.08, 125),
    "fs_cold": ("mos_fs", 1.08, -40),
    "sf_hot": ("mos_sf", 1.08, 125),
    "sf_cold": ("mos_sf", 1.08, -40),
}

# VARIANTS
KEEPERS = {
    "none": None,
    "k013": 0.13,
    "k030": 0.30,
    "k050": 0.50,
    "k100": 1.00,
}
KEEPER_WIDTH = 0.30
INVERTERS = {
    "i30": (0.30, 0.30),
    "i42": (0.42, 0.42),
    "i42p64": (0.42, 0.64),
    "i74": (0.74, 1.12),
}
LOAD = "5f"
EDGE = 50e-12
HOLD_TIME = 5e-9
HOLD_LIMIT = 0.10
MAXIMUM_STEP = "5p"

# STIMULUS
# Both inputs start low, so the operating point sets x high. The order makes the
# hold after event 3 share x with a charged p1 and the one after event 5 with a discharged n1.
EVENTS = [
    ("b", "rise", "hold"),
    ("a", "rise", "switch"),
    ("b", "fall", "hold"),
    ("a", "fall", "switch"),
    ("a", "rise", "hold"),
    ("b", "rise", "switch"),
    ("a", "fall", "hold"),
    ("b", "fall", "switch"),
]
FIRST_EVENT = 1e-9
AFTER_HOLD = 5.5e-9
AFTER_SWITCH = 1.5e-9

STACK_AND_INVERTERS = """\
XMP1 p1 a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMP2 x b p1 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 x a n1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN2 n1 b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN3 xb x vss vss sg13_lv_nmos w={inverter_n} l=0.13u ng=1
XMP3 xb x vdd vdd sg13_lv_pmos w={inverter_p} l=0.13u ng=1
XMN5 y xb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP5 y xb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
"""
CELL = f"""\
.subckt celem2 a b y vdd vss keeper_n=0.30u keeper_p=0.30u keeper_l=0.50u inverter_n=0.42u inverter_p=0.42u
{STACK_AND_INVERTERS}XMN4 x xb vss vss sg13_lv_nmos w={{keeper_n}} l={{keeper_l}} ng=1
XMP4 x xb vdd vdd sg13_lv_pmos w={{keeper_p}} l={{keeper_l}} ng=1
.ends

.subckt celem2_nokeeper a b y vdd vss inverter_n=0.42u inverter_p=0.42u
{STACK_AND_INVERTERS}.ends
"""


def event_times():
    times = []
    time = FIRST_EVENT
    for _, _, kind in EVENTS:
        times.append(time)
        time += AFTER_HOLD if kind == "hold" else AFTER_SWITCH
    return times, time


def waveform(name, supply, times):
    level = 0.0
    points = [(0.0, level)]
    for (pin, direction, _), time in zip(EVENTS, times):
        if pin != name:
            continue
        target = supply if direction == "rise" else 0.0
        points.append((time, level))
        points.append((time + EDGE, target))
        level = target
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in points)


def instances():
    for keeper, length in KEEPERS.items():
        for inverter, (n, p) in INVERTERS.items():
            yield f"{keeper}_{inverter}", length, n, p


def node_states(supply):
    a = b = 0
    x = 1
    states = []
    for pin, direction, _ in EVENTS:
        value = 1 if direction == "rise" else 0
        if pin == "a":
            a = value
        else:
            b = value
        if a == b:
            x = 1 - a
        states.append(x)
    return states


def deck(corner, maximum_step=MAXIMUM_STEP):
    library, supply, temperature = CORNERS[corner]
    times, stop = event_times()
    half = supply / 2
    lines = [
        f"esthold_celem2_1 keeper sizing {corner}",
        f".lib cornerMOSlv.lib {library}",
        ".include sg13g2_stdcell.spice",
        "",
        CELL,
        f".temp {temperature}",
        f"VDD vdd 0 {supply}",
        f"VA a 0 PWL({waveform('a', supply, times)})",
        f"VB b 0 PWL({waveform('b', supply, times)})",
        "",
    ]
    for name, length, n, p in instances():
        sizes = f"inverter_n={n}u inverter_p={p}u"
        if length is None:
            lines.append(f"X{name} a b y_{name} vdd 0 celem2_nokeeper {sizes}")
        else:
            lines.append(
                f"X{name} a b y_{name} vdd 0 celem2 keeper_n={KEEPER_WIDTH}u "
                f"keeper_p={KEEPER_WIDTH}u keeper_l={length}u {sizes}"
            )
        lines.append(f"C{name} y_{name} 0 {LOAD}")
    lines += [
        "Xnand y_nand a b vdd 0 sg13g2_nand2_1",
        f"Cnand y_nand 0 {LOAD}",
        "Xnor y_nor a b vdd 0 sg13g2_nor2_1",
        f"Cnor y_nor 0 {LOAD}",
        "",
    ]

    states = node_states(supply)
    for index, ((pin, direction, kind), time) in enumerate(zip(EVENTS, times), 1):
        start = time - 10e-12
        for name, _, _, _ in instances():
            x = f"v(x{name}.x)"
            y = f"v(y_{name})"
            if kind == "switch":
                edge = "FALL" if states[index - 1] == 0 else "RISE"
                trigger = "RISE" if direction == "rise" else "FALL"
                lines.append(
                    f".meas tran delay{index}_{name} TRIG v({pin}) VAL={half} TD={start:.4g} "
                    f"{trigger}=1 TARG {y} VAL={half} TD={start:.4g} {edge}=1"
                )
                lines.append(
                    f".meas tran xdelay{index}_{name} TRIG v({pin}) VAL={half} TD={start:.4g} "
                    f"{trigger}=1 TARG {x} VAL={half} TD={start:.4g} {edge}=1"
                )
                lines.append(f".meas tran settle{index}_{name} FIND {y} AT={time + AFTER_SWITCH - 50e-12:.4g}")
            else:
                end = time + HOLD_TIME
                for node in ("p1", "n1"):
                    lines.append(f".meas tran {node}_{index}_{name} FIND v(x{name}.{node}) AT={time:.4g}")
                for label, node in (("x", x), ("y", y)):
                    lines.append(f".meas tran {label}hold{index}_{name} FIND {node} AT={end:.4g}")
                    for extreme in ("MIN", "MAX"):
                        lines.append(
                            f".meas tran {label}{extreme.lower()}{index}_{name} {extreme} {node} "
                            f"FROM={time:.4g} TO={end:.4g}"
                        )
        if kind == "switch":
            reference = "nand" if states[index - 1] == 0 else "nor"
            edge = "FALL" if states[index - 1] == 0 else "RISE"
            trigger = "RISE" if direction == "rise" else "FALL"
            lines.append(
                f".meas tran delay{index}_{reference} TRIG v({pin}) VAL={half} TD={start:.4g} "
                f"{trigger}=1 TARG v(y_{reference}) VAL={half} TD={start:.4g} {edge}=1"
            )
    lines += [
        "",
        f".tran 0.5p {stop:.4g} 0 {maximum_step}",
        ".end",
        "",
    ]
    return "\n".join(lines)


def spiceinit():
    text = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    return text + "\nset num_threads=1\n"


def run(corners, suffix="", maximum_step=MAXIMUM_STEP):
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2")
    processes = []
    for corner in corners:
        path = WORK / f"celem2_keeper_{corner}{suffix}.cir"
        path.write_text(deck(corner, maximum_step))
        log = WORK / f"celem2_keeper_{corner}{suffix}.log"
        # Two ngspice runs at a time at most, since the machine is shared.
        if len(processes) == 2:
            processes.pop(0).wait()
        processes.append(
            subprocess.Popen(
                ["ngspice", "-b", path.name, "-o", log.name],
                cwd=WORK,
                env=environment,
                stdout=subprocess.DEVNULL,
            )
        )
    status = 0
    for process in processes:
        status |= process.wait()
    return status


@functools.lru_cache
def measurements(corner, suffix=""):
    text = (WORK / f"celem2_keeper_{corner}{suffix}.log").read_text()
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


# REPORT
def figures(corner, name):
    _, supply, _ = CORNERS[corner]
    values = measurements(corner)
    states = node_states(supply)
    result = {"rise": [], "fall": [], "switched": True, "x_toward": 0.0, "x_held": 0.0, "y_held": 0.0}
    for index, (pin, direction, kind) in enumerate(EVENTS, 1):
        target = supply * states[index - 1]
        if kind == "switch":
            delay = values.get(f"delay{index}_{name}")
            settle = values.get(f"settle{index}_{name}")
            if delay is None or settle is None or abs(settle - target) > HOLD_LIMIT * supply:
                result["switched"] = False
                continue
            result["rise" if states[index - 1] else "fall"].append(delay)
            continue
        # Coupling pushes x beyond its own rail, which is harmless. Only a move toward the other rail counts.
        if states[index - 1]:
            toward = target - values.get(f"xmin{index}_{name}", 0.0)
        else:
            toward = values.get(f"xmax{index}_{name}", supply) - target
        result["x_toward"] = max(result["x_toward"], toward / supply)
        for node in ("x", "y"):
            value = values.get(f"{node}hold{index}_{name}")
            held = 1.0 if value is None else abs(value - target) / supply
            result[f"{node}_held"] = max(result[f"{node}_held"], held)
    return result


def picoseconds(values):
    return f"{max(values) * 1e12:.0f}" if values else "no switch"


def report(corners):
    print("| corner | keeper L | inverter N/P | Y rise | Y fall | worst | added | x toward other rail | x at 5 ns | Y at 5 ns |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        _, supply, temperature = CORNERS[corner]
        for name, length, n, p in instances():
            result = figures(corner, name)
            base = figures(corner, "none_" + name.split("_")[1])
            worst = max(result["rise"] + result["fall"]) if result["switched"] else None
            base_worst = max(base["rise"] + base["fall"])
            added = "" if worst is None or length is None else f"+{(worst - base_worst) * 1e12:.0f}"
            row = [
                f"{corner} {supply} V {temperature} C",
                "none" if length is None else f"{length:.2f}",
                f"{n:.2f}/{p:.2f}",
                picoseconds(result["rise"]),
                picoseconds(result["fall"]),
                "no switch" if worst is None else f"{worst * 1e12:.0f}",
                added,
                f"{result['x_toward'] * 100:.1f}%",
                f"{result['x_held'] * 100:.1f}%",
                f"{result['y_held'] * 100:.1f}%",
            ]
            print("| " + " | ".join(row) + " |")
    print()
    print("| corner | nand2_1 Y fall | nor2_1 Y rise |")
    print("|---|---|---|")
    for corner in corners:
        _, supply, temperature = CORNERS[corner]
        values = measurements(corner)
        nand = [v for k, v in values.items() if k.startswith("delay") and k.endswith("_nand")]
        nor = [v for k, v in values.items() if k.startswith("delay") and k.endswith("_nor")]
        print(f"| {corner} {supply} V {temperature} C | {picoseconds(nand)} | {picoseconds(nor)} |")


def step_check():
    if not (WORK / "celem2_keeper_tt.log").exists():
        run(["tt"])
    status = run(["tt"], "_step", "1p")
    coarse = measurements("tt")
    fine = measurements("tt", "_step")
    differences = [abs(coarse[key] - fine[key]) for key in coarse if key.startswith("delay")]
    print(f"delays compared: {len(differences)}, largest difference: {max(differences) * 1e12:.2f} ps")
    return status


if __name__ == "__main__":
    if sys.argv[1:] == ["step"]:
        sys.exit(step_check())
    corners = sys.argv[1:] or list(CORNERS)
    status = run(corners)
    report(corners)
    sys.exit(status)
