import bisect
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "esthold.limits.toml"
KIT = "ihp-sg13g2"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# INJECTION (latch paper, section 3.2)
TAU_A = 164e-12
TAU_B = 50e-12

# BENCH CLOCK (ns): 200 MHz, GATE high for the first half period
EDGE = 0.05
GATE_RISE = 0.5
GATE_FALL = 3.0
GATE_REOPEN = 5.5
D_CHANGE = GATE_FALL + 0.2
JUDGE = GATE_REOPEN - 0.1
QUIET_STRIKES = (GATE_FALL + 0.5, GATE_FALL + 1.5)
PAIR_STRIKE = GATE_FALL + 0.5
LEAD = 0.1  # start of a struck run before its strike
AFTER = 1.5  # a quiet run ends this long after its strike, or at JUDGE
QUIET_CHARGES = (10, 30, 100)  # fC
PAIR_CHARGE = 100  # fC

# DECKS
STRUCK_PER_DECK = 30
LOAD = "5f"  # on Q, about four inverter inputs
STEP = "1p"
MAX_STEP = "10p"
SETTLED = 0.10  # of the supply, from a rail
VECTORS_PER_FILE = 20


class BenchError(Exception):
    """A bench that cannot run or whose fault-free cell misbehaves; the message names the file and the problem."""


@dataclass(frozen=True)
class CellSpec:
    kind: str
    pins: tuple
    data: str
    enable: str
    output: str
    supplies: tuple
    storage: tuple = ()
    clocks: tuple = ()
    feeds: tuple = ()  # nets that feed the access devices, one a storage node


LATCH_HIGH = "latch, transparent while GATE is high"

CELLS = {
    "esthold_dicelat_1": CellSpec(
        kind=LATCH_HIGH,
        pins=("Q", "D", "GATE", "VDD", "VSS"),
        data="D",
        enable="GATE",
        output="Q",
        supplies=("VDD", "VSS"),
        storage=("x1", "x2", "x3", "x4"),
        feeds=("data_b1", "data2", "data_b3", "data4"),
    ),
}


def cell_spec(name):
    if name not in CELLS:
        raise BenchError(f"{Path(__file__).relative_to(ROOT)}: no bench knows cell '{name}'; "
                         f"the benchable cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]


# CORNERS


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_limits(path):
    """The kit-checked corners of a limits file, by name."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the limits file ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: not TOML ({error})") from None
    kit = limits.get("kit")
    if kit != KIT:
        raise BenchError(f"{path}: kit '{kit}' is not {KIT}, the only kit whose models the benches load")
    corners = {}
    for table in limits.get("corner", []):
        try:
            corner = Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: a [[corner]] table lacks or garbles {error}") from None
        corners[corner.name] = corner
    if not corners:
        raise BenchError(f"{path}: no [[corner]] table")
    return corners


def pick_corners(path, names):
    corners = read_limits(path)
    missing = [name for name in names if name not in corners]
    if missing:
        raise BenchError(f"{path}: no corner named {', '.join(missing)}; the corners are {', '.join(corners)}")
    return [corners[name] for name in names] if names else list(corners.values())


def models_header(corner):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    return [f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]


# NETLIST


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    text: str  # the subcircuit with every kit device as a subcircuit call
    transistors: int
    nodes: list  # every node inside the cell that is no port, in netlist order
    gates: set  # nodes and ports that drive a gate


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_netlist(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the netlist ({error})") from None
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)), None)
    if start is None:
        raise BenchError(f"{path}: no .subckt {name}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise BenchError(f"{path}: .subckt {name} has no .ends")
    ports = lines[start].split()[2:]
    body, nodes, gates, transistors = [], [], set(), 0
    known = {port.lower() for port in ports}

    spelled = {port.lower(): port for port in ports}

    def add(node):
        # ngspice does not tell case apart, so two such names are one node.
        if node.lower() in spelled and spelled[node.lower()] != node:
            raise BenchError(f"{path}: nets {spelled[node.lower()]} and {node} of .subckt {name} differ only in case, "
                             "and ngspice reads them as one node")
        spelled[node.lower()] = node
        if node.lower() not in known and node != "0":
            known.add(node.lower())
            nodes.append(node)

    for number, line in enumerate(lines[start + 1:end], start + 2):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        letter = words[0][0].upper()
        if letter in "MX":
            model = next((word for word in reversed(words[1:]) if "=" not in word), None)
            if model not in MODELS or len(words) < 6:
                raise BenchError(f"{path}: line {number}: '{words[0]}' is no {' or '.join(MODELS)} "
                                 "with four terminals, the only devices the benches simulate")
            for node in words[1:5]:
                add(node)
            gates.add(words[2].lower())
            transistors += 1
            body.append(("X" + line) if letter == "M" else line)
        elif letter in "CR":
            if len(words) < 4:
                raise BenchError(f"{path}: line {number}: '{line.strip()}' is not a two-terminal element")
            add(words[1])
            add(words[2])
            body.append(line)
        else:
            raise BenchError(f"{path}: line {number}: '{words[0]}' is an element the benches do not read")
    if transistors == 0:
        raise BenchError(f"{path}: .subckt {name} has no transistor")
    subckt = "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"
    return Netlist(path, name, ports, subckt, transistors, nodes, gates)


def check_pins(netlist, spec):
    if sorted(netlist.ports) != sorted(spec.pins):
        raise BenchError(f"{netlist.path}: .subckt {netlist.name} has the pins {' '.join(netlist.ports)}, "
                         f"where the bench expects {' '.join(spec.pins)}")


def struck_nets(netlist, spec):
    """Every net of the cell except the supplies and the inputs. A piece NET__N of an extracted net is struck as NET."""
    whole = {node.lower() for node in netlist.nodes} | {port.lower() for port in netlist.ports}
    nets = [spec.output]
    for node in netlist.nodes:
        piece = re.match(r"(.+?)__\w+$", node)
        if piece and piece.group(1).lower() in whole:
            continue
        nets.append(node)
    return nets


# STIMULUS AND SOURCES


def stimulus(value):
    """(time in ns, level) of GATE and of D for stored value `value`, as steps with EDGE-long ramps."""
    gate = [(0.0, 0), (GATE_RISE, 1), (GATE_FALL, 0)]
    data = [(0.0, value), (D_CHANGE, 1 - value)]
    return gate, data


def level_at(steps, time):
    level = steps[0][1]
    for start, new in steps[1:]:
        if time >= start + EDGE:
            level = new
        elif time > start:
            level = level + (new - level) * (time - start) / EDGE
    return level


def pwl(steps, start, stop, vdd):
    """A PWL of the steps over [start, stop], with time 0 at `start`."""
    times = [start]
    for time, _ in steps[1:]:
        times += [time, time + EDGE]
    times = sorted({time for time in times if start <= time <= stop} | {start})
    return " ".join(f"{(time - start):.4f}n {level_at(steps, time) * vdd:.6g}" for time in times)


def injection(name, rail_from, rail_to, charge_fc, start_ns):
    """A B-source of the double exponential current, flowing from rail_from to rail_to from start_ns on."""
    charge = charge_fc * 1e-15
    start = start_ns * 1e-9
    elapsed = f"max(time-{start:.6e},0)"
    return (f"B{name} {rail_from} {rail_to} I={charge:.6e}/({TAU_A:.6e}-{TAU_B:.6e})"
            f"*(exp(-{elapsed}/{TAU_A:.6e})-exp(-{elapsed}/{TAU_B:.6e}))")


def strike_source(name, node, drain, charge_fc, start_ns, vdd_node="vdd", vss_node="0"):
    """Drain n discharges the node to VSS, drain p charges it from VDD."""
    if drain == "n":
        return injection(name, node, vss_node, charge_fc, start_ns)
    if drain == "p":
        return injection(name, vdd_node, node, charge_fc, start_ns)
    raise ValueError(f"drain type '{drain}' is neither n nor p")


# DECKS


@dataclass(frozen=True)
class Strike:
    net: str
    drain: str  # n or p
    charge_fc: float


@dataclass
class Instance:
    label: str
    value: int
    strikes: tuple = ()
    case: tuple = ()  # what the result is reported under


@dataclass
class Deck:
    name: str
    start: float  # ns, on the time axis of the fault-free full run
    stop: float
    strike: float
    instances: list = field(default_factory=list)

    def device_ns(self, transistors):
        return transistors * len(self.instances) * (self.stop - self.start)


def fault_free(value):
    return Instance(f"f{value}", value)


def split(instances, size):
    count = max(1, math.ceil(len(instances) / size))
    return [instances[index::count] for index in range(count)]


def full_run_deck():
    return Deck("full", 0.0, JUDGE, None, [fault_free(0), fault_free(1)])


def quiet_plan(nets):
    decks = []
    for time_index, strike in enumerate(QUIET_STRIKES):
        # Both drain types, since a net driven past a rail opens the devices it is a source of.
        struck = [(net, value, charge, drain) for net in nets for value in (0, 1) for charge in QUIET_CHARGES
                  for drain in ("n", "p")]
        stop = min(strike + AFTER, JUDGE)
        for deck_index, chunk in enumerate(split(struck, STRUCK_PER_DECK)):
            deck = Deck(f"quiet_t{time_index}_{deck_index}", strike - LEAD, stop, strike,
                        [fault_free(0), fault_free(1)])
            for net, value, charge, drain in chunk:
                deck.instances.append(Instance(f"s{len(deck.instances)}", value, (Strike(net, drain, charge),),
                                               (net, value, charge, strike, drain)))
            decks.append(deck)
    return decks


def pair_plan(nets, charge_fc=PAIR_CHARGE):
    pairs = [(first, second) for index, first in enumerate(nets) for second in nets[index + 1:]]
    struck = [(pair, value, drains) for pair in pairs for value in (0, 1) for drains in ("nn", "np", "pn", "pp")]
    decks = []
    for deck_index, chunk in enumerate(split(struck, STRUCK_PER_DECK)):
        deck = Deck(f"pairs_{deck_index}", PAIR_STRIKE - LEAD, JUDGE, PAIR_STRIKE, [fault_free(0), fault_free(1)])
        for pair, value, drains in chunk:
            strikes = tuple(Strike(net, drain, charge_fc) for net, drain in zip(pair, drains))
            deck.instances.append(Instance(f"s{len(deck.instances)}", value, strikes, (pair, value, drains)))
        decks.append(deck)
    return pairs, decks


def plan_device_ns(decks, transistors):
    return sum(deck.device_ns(transistors) for deck in decks)


class Writer:
    """Writes the decks of one cell at one corner."""

    def __init__(self, netlist, spec, corner, header, cell_file):
        self.netlist, self.spec, self.corner = netlist, spec, corner
        self.header, self.cell_file = header, cell_file

    def node(self, instance, net):
        """The deck's name for a net of an instance."""
        port = {port.lower(): port for port in self.netlist.ports}.get(net.lower())
        if port is None:
            return f"x{instance.label}.{net}"
        return self.port_node(instance, port)

    def port_node(self, instance, port):
        spec = self.spec
        if port == spec.supplies[0]:
            return "vdd"
        if port == spec.supplies[1]:
            return "0"
        if port == spec.enable:
            return "gate"
        if port == spec.data:
            return f"d{instance.value}"
        if port == spec.output:
            return f"q_{instance.label}"
        raise BenchError(f"{self.netlist.path}: pin {port} of {self.netlist.name} has no role in the bench")

    def state_nodes(self, instance):
        """The nodes whose voltage is the instance's state: every inner node and the output."""
        return [self.node(instance, node) for node in self.netlist.nodes] + [self.node(instance, self.spec.output)]

    def text(self, deck, state=None, vectors=()):
        """The deck, started from the fault-free state where one is given."""
        vdd = self.corner.vdd
        lines = [f"* {deck.name} of {self.netlist.name} at {self.corner.name}", *self.header,
                 f".include {self.cell_file}", f"VDD vdd 0 {vdd:g}"]
        gate, _ = stimulus(0)
        lines.append(f"VGATE gate 0 PWL({pwl(gate, deck.start, deck.stop, vdd)})")
        for value in (0, 1):
            _, data = stimulus(value)
            lines.append(f"VD{value} d{value} 0 PWL({pwl(data, deck.start, deck.stop, vdd)})")
        for instance in deck.instances:
            nodes = [self.port_node(instance, port) for port in self.netlist.ports]
            lines.append(f"X{instance.label} {' '.join(nodes)} {self.netlist.name}")
            lines.append(f"Cq_{instance.label} q_{instance.label} 0 {LOAD}")
            for index, strike in enumerate(instance.strikes):
                lines.append(strike_source(f"{instance.label}_{index}", self.node(instance, strike.net), strike.drain,
                                           strike.charge_fc, deck.strike - deck.start))
            if state is not None:
                for node in self.state_nodes(instance):
                    lines.append(f".ic v({node})={state.volts[instance.value][node_key(node)]:.6g}")
        lines.append(f".tran {STEP} {deck.stop - deck.start:.4f}n 0 {MAX_STEP}")
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run"]
        for index in range(0, len(vectors), VECTORS_PER_FILE):
            chosen = " ".join(f"v({vector})" for vector in vectors[index:index + VECTORS_PER_FILE])
            lines.append(f"wrdata out{index // VECTORS_PER_FILE}.txt {chosen}")
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def node_key(node):
    """A state node as the fault-free instance names it, without the instance."""
    return re.sub(r"^x[fs]\d+\.|^q_[fs]\d+$", lambda match: "" if match.group(0).startswith("x") else "q", node.lower())


# RUNNING


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid|^Undefined parameter|Unable to open|cannot open|"
                   r"^Too (few|many) parameters|no such vector", re.M)


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        return kit.read_text() + "\nset num_threads=1\n"
    except OSError as error:
        raise BenchError(f"{kit}: cannot read the kit's ngspice start-up file ({error})") from None


def ngspice_environment():
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    # Our own start-up file in the run folder must be the one ngspice reads.
    environment.pop("SPICE_USERINIT_DIR", None)
    return environment


def run_deck(folder, text, vectors, length_ns, init):
    """Runs one deck in its own folder and returns (times in ns, {vector: volts})."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("out*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.cir").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.cir", "-o", "deck.log"], cwd=folder,
                              env=ngspice_environment(), capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{folder / 'deck.cir'}: cannot start ngspice ({error})") from None
    log_path = folder / "deck.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    found = ERROR.search(log) or ERROR.search(done.stderr)
    if found or done.returncode != 0:
        line = found.group(0).strip() if found else f"exit code {done.returncode}"
        context = next((text_line.strip() for text_line in (log + done.stderr).splitlines()
                        if found and found.group(0).strip() in text_line), line)
        raise BenchError(f"{log_path}: ngspice failed: {context}")
    times, values = None, {}
    for index in range(0, len(vectors), VECTORS_PER_FILE):
        path = folder / f"out{index // VECTORS_PER_FILE}.txt"
        file_times, file_values = read_wrdata(path, vectors[index:index + VECTORS_PER_FILE])
        times = times or file_times
        values |= file_values
    if not times or abs(times[-1] - length_ns) > 1e-6:
        raise BenchError(f"{log_path}: the run ended at {times[-1] if times else 0:.4f} ns, not at {length_ns:.4f} ns")
    return times, values


def read_wrdata(path, vectors):
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise BenchError(f"{path}: ngspice wrote no data") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    names = lines[0].split()
    wanted = ["time"] + [f"v({vector})".lower() for vector in vectors]
    if [name.lower() for name in names] != wanted:
        raise BenchError(f"{path}: columns {' '.join(names)} where the deck asked for {' '.join(wanted)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}: line {number} is not numbers") from None
        if len(numbers) != len(names):
            raise BenchError(f"{path}: line {number} has {len(numbers)} numbers, not {len(names)}")
        for column, number_value in zip(columns, numbers):
            column.append(number_value)
    times = [time * 1e9 for time in columns[0]]
    return times, {vector.lower(): column for vector, column in zip(vectors, columns[1:])}


def volts_at(times, volts, time):
    index = bisect.bisect_left(times, time)
    if index == 0:
        return volts[0]
    if index >= len(times):
        return volts[-1]
    before, after = times[index - 1], times[index]
    share = (time - before) / (after - before) if after > before else 1.0
    return volts[index - 1] + (volts[index] - volts[index - 1]) * share


def pool_size():
    """The processors this process may use, as nproc counts them."""
    if hasattr(os, "sched_getaffinity"):
        return max(1, len(os.sched_getaffinity(0)))
    return max(1, os.cpu_count() or 1)


# FAULT-FREE RUN


@dataclass
class State:
    """The fault-free cell before a strike, for each stored value."""

    volts: dict  # node as node_key names it: volts at the start of the struck run


@dataclass
class Bench:
    """One cell at one corner, with its work folder."""

    netlist: Netlist
    spec: CellSpec
    corner: Corner
    header: list
    work: Path

    def __post_init__(self):
        self.work.mkdir(parents=True, exist_ok=True)
        self.cell_file = (self.work / f"{self.netlist.name}.spice").resolve()
        self.cell_file.write_text(self.netlist.text)
        self.writer = Writer(self.netlist, self.spec, self.corner, self.header, self.cell_file)
        self.init = spiceinit()

    def settle(self, strikes):
        """Runs the fault-free cell through write and hold and returns the states at each strike time."""
        deck = full_run_deck()
        vectors = [node for instance in deck.instances for node in self.writer.state_nodes(instance)]
        folder = self.work / deck.name
        times, values = run_deck(folder, self.writer.text(deck, vectors=vectors), vectors,
                                 deck.stop - deck.start, self.init)
        vdd = self.corner.vdd
        where = folder / "deck.log"
        for instance in deck.instances:
            q = volts_at(times, values[f"q_{instance.label}"], JUDGE)
            if wrong(q, instance.value, vdd):
                raise BenchError(f"{where}: the fault-free latch does not hold {instance.value}: "
                                 f"Q is {q:.3f} V at {JUDGE:g} ns")
        late = self.last_settled(deck, times, values, max(strikes))
        if late[0] >= min(strikes):
            time, node, value = late
            raise BenchError(f"{where}: net {node_key(node)} of the fault-free latch holding {value} has not "
                             f"settled by the strike at {min(strikes):g} ns: it still moves at {time:.3f} ns "
                             f"(GATE falls at {GATE_FALL:g} ns, D changes at {D_CHANGE:g} ns)")
        states = {}
        for strike in strikes:
            state = State({0: {}, 1: {}})
            for instance in deck.instances:
                for node in self.writer.state_nodes(instance):
                    key = node_key(node)
                    state.volts[instance.value][key] = volts_at(times, values[node.lower()], strike - LEAD)
            states[strike] = state
        return states

    def last_settled(self, deck, times, values, last_strike):
        """(time, node, stored value) of the net that settles last after GATE falls.

        A net that drives a gate settles within SETTLED of a rail. A series node that drives no gate may rest a
        threshold from a rail while its stack is off, so it settles when it stays within SETTLED of its level at
        the last strike.
        """
        vdd = self.corner.vdd
        worst = (-math.inf, None, None)
        window = [index for index, time in enumerate(times) if GATE_FALL <= time <= last_strike]
        for instance in deck.instances:
            for node in self.writer.state_nodes(instance):
                volts = values[node.lower()]
                key = node_key(node)
                drives_gate = key in self.netlist.gates or key == "q"
                final = volts_at(times, volts, last_strike)
                for index in reversed(window):
                    volt = volts[index]
                    if drives_gate:
                        moving = SETTLED * vdd < volt < (1 - SETTLED) * vdd
                    else:
                        moving = abs(volt - final) > SETTLED * vdd
                    if moving:
                        if times[index] > worst[0]:
                            worst = (times[index], node, instance.value)
                        break
        return worst

    def run(self, decks, states, vectors_of):
        """Runs the struck decks in parallel and returns {instance case: Q volts at the deck's end}."""
        jobs = []
        for deck in decks:
            vectors = vectors_of(deck)
            text = self.writer.text(deck, states[deck.strike], vectors)
            jobs.append((deck, vectors, text))
        with ThreadPoolExecutor(max_workers=pool_size()) as pool:
            futures = [pool.submit(run_deck, self.work / deck.name, text, vectors, deck.stop - deck.start, self.init)
                       for deck, vectors, text in jobs]
            outcomes = [future.result() for future in futures]
        results = {}
        vdd = self.corner.vdd
        for (deck, _, _), (times, values) in zip(jobs, outcomes):
            for instance in deck.instances:
                q = values[f"q_{instance.label}"][-1]
                if not instance.strikes and wrong(q, instance.value, vdd):
                    raise BenchError(f"{self.work / deck.name / 'deck.log'}: the fault-free latch holding "
                                     f"{instance.value} ends with Q at {q:.3f} V")
                if instance.strikes:
                    results[instance.case] = q
        return results


def q_vectors(deck):
    return [f"q_{instance.label}" for instance in deck.instances]


# QUIET BENCH


@dataclass(frozen=True)
class Miss:
    net: str
    value: int
    charge_fc: float
    time_ns: float  # after GATE falls
    corner: str
    drain: str

    def line(self):
        return (f"miss: net {self.net} drain {self.drain} value {self.value} charge {self.charge_fc:g} fC "
                f"time {self.time_ns:g} ns corner {self.corner}")


def wrong(q, value, vdd):
    """Whether Q, in volts, is on the other side of half the supply from the stored value."""
    return (q > vdd / 2) != bool(value)


def quiet(bench):
    """(misses, device-ns) of the quiet bench of one cell at one corner."""
    nets = struck_nets(bench.netlist, bench.spec)
    decks = quiet_plan(nets)
    states = bench.settle(QUIET_STRIKES)
    results = bench.run(decks, states, q_vectors)
    vdd = bench.corner.vdd
    misses = []
    for (net, value, charge, strike, drain), q in sorted(results.items(), key=lambda item: (
            item[0][3], nets.index(item[0][0]), item[0][1], item[0][2], item[0][4])):
        if wrong(q, value, vdd):
            misses.append(Miss(net, value, charge, round(strike - GATE_FALL, 6), bench.corner.name, drain))
    transistors = bench.netlist.transistors
    device_ns = plan_device_ns([full_run_deck(), *decks], transistors)
    return misses, device_ns


def quiet_device_ns(netlist, spec, corners):
    """The device-ns that the quiet bench simulates over the corners."""
    decks = [full_run_deck(), *quiet_plan(struck_nets(netlist, spec))]
    return len(corners) * plan_device_ns(decks, netlist.transistors)


# PAIR TABLE


def pair_nets(spec, netlist, chosen=None):
    nets = list(chosen) if chosen else list(spec.storage + spec.clocks + spec.feeds)
    inner = {node.lower() for node in netlist.nodes}
    missing = [net for net in nets if net.lower() not in inner]
    if missing:
        raise BenchError(f"{netlist.path}: .subckt {netlist.name} has no net {', '.join(missing)}")
    return nets


def pairs(bench, nets, charge_fc=PAIR_CHARGE):
    """{(first, second): {(stored Q, drains): upset}} and device-ns of the pair table at one corner."""
    pair_list, decks = pair_plan(nets, charge_fc)
    states = bench.settle((PAIR_STRIKE,))
    results = bench.run(decks, states, q_vectors)
    vdd = bench.corner.vdd
    verdicts = {pair: {} for pair in pair_list}
    for (pair, value, drains), q in results.items():
        verdicts[pair][(str(value), drains)] = wrong(q, value, vdd)
    return verdicts, plan_device_ns([full_run_deck(), *decks], bench.netlist.transistors)


def pairs_device_ns(netlist, spec, corners, chosen=None, charge_fc=PAIR_CHARGE):
    _, decks = pair_plan(pair_nets(spec, netlist, chosen), charge_fc)
    return len(corners) * plan_device_ns([full_run_deck(), *decks], netlist.transistors)
