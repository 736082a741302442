import argparse
import math
import os
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bihold import runname
from bihold.char import deck, prelayout, prior, spice, study
from bihold.char.cell import ROOT, CellError, expand, load_named
from bihold.char.constraint import number, numbers, supplies
from bihold.char.corner import CornerError, _unit, from_kit
from bihold.char.deck import DeckError
from bihold.char.runner import Job, JobError, faults, run_all
from bihold.liberty import LibertyError, read, table
from bihold.liberty.verbs import subset, write_atomic
from bihold.qa.readers import FLAGGED, run as run_tool, unusable_path

TIMED_PATH = ROOT / "sta" / "timed_path.tcl"
REPORT = ROOT / "reports" / "timed_path.md"
BUILD = ROOT / "build" / "timed_path"
KIT_NETLIST = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRAINING = ROOT / "cells" / "prelayout.toml"
DEFAULT_CORNER = "tt_025C_1v80"
COMMAND = "python -m bihold.qa.timedpath"

LIMIT_PCT = 10.0
EDGES = ("rise", "fall")
FIGURES = ("arrival", "period")
FAST_SLEW_S = 0.1e-9        # the fast clock slew; the slow one is the last point of the index
LONG_PERIOD_S = 10e-9
WINDOW_GUESSES = 4          # transient length after the capture ramp, in clock-to-Q guesses
TIGHT_FRACTION = 0.5        # the short end of the period search, as a fraction of the arrival
RESOLUTION_PS = 1.0
STEP_LIMIT = 40             # transients a clock slew, the long period included
MERGE_PS = 0.5
WORKERS = 2                 # one ngspice process an edge

# Net names shared by the Verilog netlist and the deck
TOP = "timed_path"
CLOCK_NET, DATA_NET, LAUNCH_NET, INVERTER_NET, BUFFER_NET, OUT_NET = "clk", "d", "q1", "n2", "n3", "q2"


@dataclass(frozen=True)
class Gate:
    instance: str
    name: str
    input: str
    output: str
    net: str


GATES = (Gate("u1", "sky130_fd_sc_hd__inv_1", "A", "Y", INVERTER_NET),
         Gate("u2", "sky130_fd_sc_hd__buf_1", "A", "X", BUFFER_NET))
STAGES = ("launch", "inverter", "buffer")
STAGE_NAMES = {"launch": "r1 CLK to Q", "inverter": "u1 inv_1 A to Y", "buffer": "u2 buf_1 A to X"}
BOUNDS = {"arrival": "arrival plus setup", "pulse": "pulse width"}
FAILINGS = {"push": "push-out", "fail": "failed capture"}
REASONS = {
    "capture": "r2 did not capture cleanly at the long period",
    "path": "a node of the path did not switch once to its new level at the long period",
    "tight": "the short end of the period search still captures within the push-out",
    "steps": f"the period search did not close to {RESOLUTION_PS:g} ps in {STEP_LIMIT} transients",
}

HEADER_KEYS = ["nom_voltage", "nom_temperature", "slew_derate_from_library"] + [
    f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                  "slew_upper_threshold_pct") for edge in EDGES]


class GateError(Exception):
    pass


@dataclass(frozen=True)
class StaPath:
    slew: float
    edge: str
    arrival: float
    stages: tuple           # launch, inverter, buffer
    setup: float
    high: float
    low: float

    @property
    def bounds(self):
        return {"arrival": self.arrival + self.setup, "pulse": 2 * max(self.high, self.low)}

    @property
    def bound(self):
        return sta_period(self.arrival, self.setup, self.high, self.low)[1]

    @property
    def period(self):
        return sta_period(self.arrival, self.setup, self.high, self.low)[0]


@dataclass(frozen=True)
class Measured:
    slew: float
    edge: str
    arrival: float = None
    stages: tuple = None
    capture: float = None   # r2's clock-to-Q at the long period
    period: float = None
    width: float = None
    failing: str = None
    steps: int = 0
    problem: str = None


@dataclass(frozen=True)
class Row:
    slew: float
    edge: str
    figure: str
    sta: float
    spice: float
    error_pct: float
    verdict: str
    reason: str = ""
    path: StaPath = None
    measured: Measured = None

    @property
    def error(self):
        return None if self.spice is None else self.sta - self.spice


def slew_text(slew):
    return f"{slew:.6g}"


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def sta_period(arrival, setup, high, low):
    """OpenSTA's shortest period at 50% duty and the bound that sets it: arrival plus setup, or twice the larger
    pulse-width requirement."""
    path = arrival + setup
    pulse = 2 * max(high, low)
    return (path, "arrival") if path >= pulse else (pulse, "pulse")


# LIBRARY

def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise GateError(f"no Liberty file {path}")
    try:
        return read(path)
    except LibertyError as error:
        raise GateError(f"{path}: {error}") from None


def header_problems(top, corner):
    """Differences between the library header and the corner that ngspice runs at."""
    problems = []
    expected = {"nom_voltage": corner.vdd, "nom_temperature": corner.temperature,
                "slew_derate_from_library": corner.derate, **corner.thresholds}
    for key in HEADER_KEYS:
        value = top.get(key)
        if not isinstance(value, float):
            problems.append(f"the library header has no {key}")
        elif not math.isclose(value, expected[key], rel_tol=1e-9, abs_tol=1e-12):
            problems.append(f"the library's {key} is {value:g}, the corner's {expected[key]:g}")
    try:
        time_unit = _unit(top.get("time_unit"), "time_unit")
    except CornerError as error:
        problems.append(str(error))
    else:
        if not math.isclose(time_unit, corner.time_unit, rel_tol=1e-9):
            problems.append(f"the library's time unit is {time_unit:g} s, the corner's {corner.time_unit:g} s")
    return problems


def clock_to_q(top, cell):
    """The rising_edge timing group of the cell's output, related to its clock."""
    found = [group for group in top.groups("cell") if group.name == cell.name]
    if len(found) != 1:
        raise GateError(f"{top.name}: {len(found)} cells named {cell.name}" if found else f"{top.name}: no cell {cell.name}")
    pins = [group for group in found[0].groups("pin") if group.name == cell.output]
    if len(pins) != 1:
        raise GateError(f"{cell.name}: {len(pins)} pins named {cell.output}")
    timings = [group for group in pins[0].groups("timing")
               if group.get("related_pin") == cell.clock and group.get("timing_type") == "rising_edge"]
    if len(timings) != 1:
        raise GateError(f"{cell.name}: {len(timings)} rising_edge timing groups on {cell.output} related to {cell.clock}")
    return timings[0]


def clock_slews(top, cell):
    """The input_net_transition points of the cell's cell_rise and cell_fall tables, in library time units."""
    timing = clock_to_q(top, cell)
    points = set()
    for kind in ("cell_rise", "cell_fall"):
        groups = timing.groups(kind)
        if len(groups) != 1:
            raise GateError(f"{cell.name}: {len(groups)} {kind} tables on {cell.output}")
        try:
            axes = table(top, groups[0]).axes
        except LibertyError as error:
            raise GateError(f"{cell.name} {kind}: {error}") from None
        if "input_net_transition" not in axes:
            raise GateError(f"{cell.name} {kind}: no input_net_transition axis")
        points |= {float(value) for value in axes["input_net_transition"]}
    index = sorted(points)
    if len(index) < 2:
        raise GateError(f"{cell.name}: the clock-slew index has {len(index)} point(s)")
    return index


def default_slews(index, time_unit):
    """The fast clock slew and the last point of the clock-slew index, in library time units."""
    return sorted({float(slew_text(FAST_SLEW_S / time_unit)), float(slew_text(index[-1]))})


def slew_problems(slews, index, time_unit):
    """A slew plan must lie inside the index, hold its last point and a slew no slower than the fast one."""
    if not slews:
        return ["no clock slew given"]
    problems = []
    for slew in slews:
        if not math.isfinite(slew) or not index[0] <= slew <= index[-1]:
            problems.append(f"clock slew {slew:g} is outside the index {index[0]:g} to {index[-1]:g}")
    if len(set(slews)) != len(slews):
        problems.append("a clock slew is given twice")
    fast = FAST_SLEW_S / time_unit
    if not any(slew <= fast * (1 + 1e-9) for slew in slews):
        problems.append(f"no clock slew at the fast end (at most {fast:g})")
    if not any(math.isclose(slew, index[-1], rel_tol=1e-6) for slew in slews):
        problems.append(f"no clock slew at the last point of the index ({index[-1]:g})")
    return problems


def data_pin(cell):
    """The pin the path enters, the one the clock-to-Q bench drives. Every other input but the clock must be
    held by the description, and is tied to its level in both tools."""
    try:
        pin = cell.data_pin
    except CellError as error:
        raise GateError(str(error)) from None
    others = [other for other in cell.inputs if other not in (cell.clock, pin) and other not in cell.held]
    if others:
        raise GateError(f"{cell.name}: inputs {', '.join(others)} have no place on the timed path and no held level")
    return pin


def tied(cell):
    return "".join(f", .{pin}(1'b{level})" for pin, level in sorted(cell.held.items()))


def pins_of(cell):
    """(clock, data, output) of the flop, from its description."""
    try:
        return cell.clock, data_pin(cell), cell.output
    except CellError as error:
        raise GateError(str(error)) from None


# OPENSTA

def netlist_text(cell):
    clock, data, output = pins_of(cell)
    inverter, buffer = GATES
    return "\n".join([
        f"module {TOP} ({CLOCK_NET}, {DATA_NET}, {OUT_NET});",
        f"  input {CLOCK_NET};",
        f"  input {DATA_NET};",
        f"  output {OUT_NET};",
        f"  wire {LAUNCH_NET}, {INVERTER_NET}, {BUFFER_NET};",
        "",
        f"  {cell.name} r1 (.{clock}({CLOCK_NET}), .{data}({DATA_NET}){tied(cell)}, .{output}({LAUNCH_NET}));",
        f"  {inverter.name} {inverter.instance} (.{inverter.input}({LAUNCH_NET}), .{inverter.output}({INVERTER_NET}));",
        f"  {buffer.name} {buffer.instance} (.{buffer.input}({INVERTER_NET}), .{buffer.output}({BUFFER_NET}));",
        f"  {cell.name} r2 (.{clock}({CLOCK_NET}), .{data}({BUFFER_NET}){tied(cell)}, .{output}({OUT_NET}));",
        "endmodule",
        ""])


def run_sta(top, library, cell, corner, slews, folder):
    """(exit status, output lines) of sta/timed_path.tcl on a subset of the library that holds the flop alone,
    with the kit's Liberty for the gates. A tool that cannot run raises GateError."""
    sta = shutil.which("sta")
    if sta is None:
        raise GateError("sta is not on PATH")
    if not TIMED_PATH.is_file():
        raise GateError(f"missing file {TIMED_PATH}")
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    ours = folder / f"{cell.name}.lib"
    try:
        write_atomic(subset(top, [cell.name]), ours, comment=f"{cell.name} alone, from {shown(library)}")
    except LibertyError as error:
        raise GateError(f"{library}: {error}") from None
    netlist = folder / f"{TOP}.v"
    netlist.write_text(netlist_text(cell))
    kit = Path(corner.kit_library).absolute()
    for path in (ours, kit, netlist):
        problem = unusable_path(path)
        if problem:
            raise GateError(problem)

    clock, data, output = pins_of(cell)
    environment = dict(os.environ, BIHOLD_LIBERTY=str(ours), BIHOLD_KIT_LIBERTY=str(kit), BIHOLD_NETLIST=str(netlist),
                       BIHOLD_PERIOD=slew_text(LONG_PERIOD_S / corner.time_unit), BIHOLD_LAUNCH=f"r1/{output}",
                       BIHOLD_ENDPOINT=f"r2/{data}", BIHOLD_SLEWS=" ".join(slew_text(slew) for slew in slews))
    status, lines, failures = run_tool([sta, "-no_init", "-no_splash", "-exit", str(TIMED_PATH)], environment)
    (folder / "sta.log").write_text("\n".join(lines + failures) + "\n")
    if failures:
        raise GateError("; ".join(failures))
    return status, lines


STA_MARK = re.compile(r"bihold timed_path: slew (\S+) (rise|fall|pulse width)$")
STA_END = "bihold timed_path: end"
NUMBER = r"(-?[0-9]+\.[0-9]+)"
ARROWS = {"rise": "^", "fall": "v"}
RESOLUTION = 1.5e-6         # the reports print 6 digits


def _lines_for(lines, name, where):
    named = [line for line in lines if f" {name} (" in line]
    if len(named) != 1:
        raise GateError(f"{where}: {len(named)} lines for {name}")
    return named[0].rstrip()


def _single(lines, pattern, what, where, count=1):
    """The first line that names what, which must match the pattern, when count lines name it."""
    found = [pattern.fullmatch(line.rstrip()) for line in lines if what in line]
    if len(found) != count or found[0] is None:
        raise GateError(f"{where}: no line for {what}" if not found else f"{where}: garbled line for {what}")
    return found[0]


def sta_path(lines, slew, edge, cell_name, pins, period):
    """(arrival, stage delays, setup) of one report_checks path. pins are the flop's (clock, data, output)."""
    clock_pin, data, output = pins
    where = f"OpenSTA slew {slew_text(slew)} Q {edge}"
    for expected in ("Startpoint: r1 (rising edge-triggered flip-flop clocked by clk)",
                     "Endpoint: r2 (rising edge-triggered flip-flop clocked by clk)", "Path Type: max"):
        if [line.strip() for line in lines].count(expected) != 1:
            raise GateError(f"{where}: no line {expected!r}")

    inverter, buffer = GATES
    far = opposite(edge)
    points = [(f"r1/{clock_pin}", cell_name, "rise", False), (f"r1/{output}", cell_name, edge, True),
              (f"{inverter.instance}/{inverter.input}", inverter.name, edge, False),
              (f"{inverter.instance}/{inverter.output}", inverter.name, far, True),
              (f"{buffer.instance}/{buffer.input}", buffer.name, far, False),
              (f"{buffer.instance}/{buffer.output}", buffer.name, far, True),
              (f"r2/{data}", cell_name, far, False)]
    times, slews = {}, {}
    for name, cell, direction, driven in points:
        line = _lines_for(lines, name, where)
        count = 4 if driven else 3
        pattern = re.compile(rf"\s*{NUMBER}" + rf"\s+{NUMBER}" * (count - 1) + rf"\s+([\^v]) {re.escape(name)} "
                             rf"\({re.escape(cell)}\)")
        match = pattern.fullmatch(line)
        if not match:
            raise GateError(f"{where}: garbled line: {line.strip()}")
        if match[count + 1] != ARROWS[direction]:
            raise GateError(f"{where}: {name} is not a {direction} on this path")
        values = [float(match[at]) for at in range(1, count + 1)]
        times[name], slews[name] = values[-1], values[-3]

    clock_name, launch, _, inverted, _, buffered, endpoint = (point[0] for point in points)
    if abs(slews[clock_name] - slew) > RESOLUTION:
        raise GateError(f"{where}: the clock reaches r1 with slew {slews[clock_name]:g}")
    if abs(times[clock_name]) > RESOLUTION:
        raise GateError(f"{where}: the clock reaches r1 at {times[clock_name]:g}, not at 0")
    arrival = float(_single(lines, re.compile(rf"\s*{NUMBER}\s+data arrival time"), "data arrival time", where, 2)[1])
    if abs(times[endpoint] - arrival) > RESOLUTION:
        raise GateError(f"{where}: r2/{data} at {times[endpoint]:g} but the data arrival time is {arrival:g}")
    stages = tuple(round(value, 9) for value in (times[launch], times[inverted] - times[launch],
                                                 times[buffered] - times[inverted]))
    if abs(sum(stages) - arrival) > 4 * RESOLUTION:
        raise GateError(f"{where}: the stages add up to {sum(stages):g}, the arrival is {arrival:g}")
    if not arrival > 0 or not all(stage > 0 for stage in stages):
        raise GateError(f"{where}: arrival {arrival:g} and stage delays {stages} must be positive")

    capture = _single(lines, re.compile(rf"\s*{NUMBER} \^ r2/{re.escape(clock_pin)} \({re.escape(cell_name)}\)"),
                      f" r2/{clock_pin} (", where)
    if abs(float(capture[1]) - period) > RESOLUTION:
        raise GateError(f"{where}: the capture edge is at {capture[1]}, not at {period:g}")
    setup_line = _single(lines, re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+library setup time"), "library setup time", where)
    setup = -float(setup_line[1])
    if abs(float(setup_line[2]) - (period - setup)) > 2 * RESOLUTION:
        raise GateError(f"{where}: the library setup time line does not count from the capture edge")
    return arrival, stages, setup


PULSE_PIN = re.compile(r"Pin: (\S+)$")
PULSE_CHECK = "Check: sequential_clock_pulse_width"
PULSE_REQUIRED = re.compile(rf"\s*{NUMBER}\s+required pulse width \((high|low)\)")


def pulse_widths(lines, slew, cell_name, clock_pin):
    """{high, low} requirement on r2's clock pin from report_check_types -min_pulse_width -verbose."""
    where = f"OpenSTA slew {slew_text(slew)} pulse width"
    blocks, current = [], None
    for line in lines:
        mark = PULSE_PIN.fullmatch(line.strip())
        if mark:
            current = [mark[1]]
            blocks.append(current)
        elif current is not None:
            current.append(line)
        elif line.strip():
            raise GateError(f"{where}: stray line: {line.strip()}")
    found = {}
    for pin, *body in blocks:
        if pin != f"r2/{clock_pin}":
            continue
        if [line.strip() for line in body].count(PULSE_CHECK) != 1:
            raise GateError(f"{where}: {pin} has no line {PULSE_CHECK!r}")
        required = [PULSE_REQUIRED.fullmatch(line.rstrip()) for line in body if "required pulse width" in line]
        if len(required) != 1 or required[0] is None:
            raise GateError(f"{where}: {pin} has no single required pulse width line")
        level, value = required[0][2], float(required[0][1])
        if level in found:
            raise GateError(f"{where}: two {level} pulse-width checks on {pin}")
        if not value > 0:
            raise GateError(f"{where}: the {level} pulse-width requirement on {pin} is {value:g}")
        found[level] = value
    for level in ("high", "low"):
        if level not in found:
            raise GateError(f"{where}: OpenSTA reports no {level} pulse-width check on r2/{clock_pin}, so {cell_name} "
                            f"has no min_pulse_width on {clock_pin} in the library")
    return found


def sta_paths(status, lines, slews, cell_name, pins, period):
    """{(slew, edge): StaPath} from the output of sta/timed_path.tcl. Any flagged, stray or garbled line fails."""
    problems = [f"sta: {line.strip()}" for line in lines if FLAGGED.search(line)]
    blocks, current, ended = {}, None, False
    for line in lines:
        mark = STA_MARK.fullmatch(line.strip())
        if mark:
            key = (mark[1], mark[2])
            if key in blocks or ended:
                problems.append(f"sta: a report for slew {key[0]} {key[1]} out of place")
            blocks[key] = current = []
        elif line.strip() == STA_END:
            ended, current = True, None
        elif current is not None:
            current.append(line)
        elif line.strip() and not FLAGGED.search(line):
            problems.append(f"sta: stray line: {line.strip()}")
    if status != 0:
        problems.append(f"sta exited with status {status}")
    if not ended:
        problems.append(f"sta stopped before the end line of {TIMED_PATH.name}")
    wanted = {(slew_text(slew), kind) for slew in slews for kind in EDGES + ("pulse width",)}
    for key in sorted(wanted - set(blocks)):
        problems.append(f"sta reported no {key[1]} section for slew {key[0]}")
    for key in sorted(set(blocks) - wanted):
        problems.append(f"sta reported a {key[1]} section for slew {key[0]}, which was not asked for")
    if problems:
        raise GateError("; ".join(problems))

    paths = {}
    for slew in slews:
        widths = pulse_widths(blocks[(slew_text(slew), "pulse width")], slew, cell_name, pins[0])
        for edge in EDGES:
            arrival, stages, setup = sta_path(blocks[(slew_text(slew), edge)], slew, edge, cell_name, pins, period)
            paths[(slew, edge)] = StaPath(slew, edge, arrival, stages, setup, widths["high"], widths["low"])
    return paths


# NGSPICE

def gate_netlists(folder):
    """The kit gates' plain subcircuits through the pre-layout estimate, written into the run folder."""
    try:
        source = expand(KIT_NETLIST, "kit netlist")
        estimate = prelayout.load()
        texts = [prelayout.estimated_text(spice.read(source, gate.name), estimate, source=KIT_NETLIST)[0]
                 for gate in GATES]
    except (CellError, prelayout.PrelayoutError, spice.SpiceError) as error:
        raise GateError(str(error)) from None
    path = Path(folder).absolute() / "gates.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(texts))
    return path


def training_note(path=TRAINING):
    """The kit gates that the estimate was fitted on, as cells/prelayout.toml lists them."""
    try:
        training = set(tomllib.loads(Path(path).read_text()).get("training", []))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GateError(f"{path}: {error}") from None
    return [gate.name for gate in GATES if gate.name in training]


def flop_instance(cell, name, clock, data, output):
    """An instance line; supply and held pins keep the node names that constraint.supplies gives their sources."""
    pin_clock, pin_data, pin_output = pins_of(cell)
    nets = {pin_clock: clock, pin_data: data, pin_output: output}
    return f"{name} {' '.join(nets.get(pin, pin.lower()) for pin in cell.ports)} {cell.name}"


def gate_instance(cell, gate, ports, into, out):
    """A kit gate on the flop's supply nodes, matched by role."""
    nodes = []
    for port in ports:
        if port == gate.input:
            nodes.append(into)
        elif port == gate.output:
            nodes.append(out)
        elif port in prelayout.KIT_SUPPLIES:
            try:
                nodes.append(cell.role(prelayout.KIT_SUPPLIES[port]).lower())
            except CellError as error:
                raise GateError(f"{gate.name} {port}: {error}") from None
        else:
            raise GateError(f"{gate.name}: port {port} has no place on the timed path")
    return f"x{gate.instance} {' '.join(nodes)} {gate.name}"


def initial(cell, stored, vdd):
    """Both latches of r1 store the old level of its Q, and those of r2 the level its D has before the launch,
    its inverse."""
    values = []
    for name, level in (("xr1", stored), ("xr2", 1 - stored)):
        for node, sense in cell.storage.items():
            value = level if sense == "IQ" else 1 - level
            values.append(f"v({name}.{node})={value * vdd:.6g}")
    return ".ic " + " ".join(values)


def job(cell, corner, edge, slews, folder, settings, gates):
    """One ngspice session for one Q edge of r1: every clock slew, the long period and the period search."""
    q_new = 1 if edge == "rise" else 0
    q_old = 1 - q_new
    far = opposite(edge)
    vdd = corner.vdd
    clock_ramps = [corner.ramp(slew, "rise") * 1e12 for slew in slews]
    long_ps = LONG_PERIOD_S * 1e12
    window = WINDOW_GUESSES * cell.clock_to_q_guess_ps
    for ramp in clock_ramps:
        if long_ps / 2 < ramp + window:
            raise GateError(f"the long period {long_ps:g} ps leaves no settled half period after a {ramp:g} ps ramp")
    try:
        ports = {gate.name: spice.read(gates, gate.name).ports for gate in GATES}
    except spice.SpiceError as error:
        raise GateError(str(error)) from None
    inverter, buffer = GATES
    _, data, _ = pins_of(cell)
    try:
        start = prior.of(cell, q_old, {**cell.held, data: q_new}, settings.lead_ps)
    except prior.PriorError as error:
        raise GateError(str(error)) from None
    fields = {
        "title": f"* {cell.name} timed path through {inverter.name} and {buffer.name}, r1 Q {edge}, {corner.name}",
        "models": corner.models, "section": corner.process, "netlist": cell.simulated_netlist(corner.name),
        "gates": gates, "options": settings.options, "temp": f"{corner.temperature:g}", "supplies": supplies(cell, vdd),
        "data_node": DATA_NET, "data_pwl": deck.pwl_text([(time * 1e-12, volts) for time, volts in start.pin_points(data, vdd)], "data"),
        "clock_node": CLOCK_NET, "clock_pwl": deck.pwl_text([(0, 0), (1e-9, 0)], "clock"),
        "launch": flop_instance(cell, "xr1", CLOCK_NET, DATA_NET, LAUNCH_NET),
        "inverter": gate_instance(cell, inverter, ports[inverter.name], LAUNCH_NET, INVERTER_NET),
        "buffer": gate_instance(cell, buffer, ports[buffer.name], INVERTER_NET, BUFFER_NET),
        "capture": flop_instance(cell, "xr2", CLOCK_NET, BUFFER_NET, OUT_NET),
        "initial": initial(cell, q_old, vdd),
        "slew_count": len(slews), "clock_ramps": numbers(clock_ramps), "vdd": f"{vdd:.6g}",
        "clock_threshold": f"{corner.threshold('input', 'rise'):.6g}",
        "launch_threshold": f"{corner.threshold('output', edge):.6g}",
        "inverter_threshold": f"{corner.threshold('output', far):.6g}",
        "buffer_threshold": f"{corner.threshold('output', far):.6g}",
        "capture_threshold": f"{corner.threshold('output', far):.6g}",
        "launch_new": f"{q_new * vdd:.6g}", "inverter_new": f"{q_old * vdd:.6g}",
        "capture_old": f"{q_new * vdd:.6g}", "capture_new": f"{q_old * vdd:.6g}",
        "pushout": f"{cell.pushout:.6g}", "settled": f"{settings.settled:.6g}", "window": deck.ps(window),
        "clock_fall": deck.ps(start.fall_ps), "low_phase": deck.ps(start.low_ps), "long_period": deck.ps(long_ps), "tight_fraction": f"{TIGHT_FRACTION:g}",
        "resolution": deck.ps(RESOLUTION_PS), "step_limit": STEP_LIMIT, "merge": deck.ps(MERGE_PS),
        "tstep": deck.ps(settings.step_ps), "tmax": deck.ps(settings.max_step_ps),
        "launch_node": LAUNCH_NET, "inverter_node": INVERTER_NET, "buffer_node": BUFFER_NET, "capture_node": OUT_NET,
        "launch_edge": edge, "path_edge": far, "capture_edge": far,
    }
    text = deck.render(deck.template("timed_path.sp"), fields)
    meta = {"cell": cell.name, "corner": corner.name, "edge": edge, "slews": list(slews)}
    return Job(name=f"{cell.name}.timed_path_{edge}", folder=Path(folder), deck=text, meta=meta)


STEP_LINE = re.compile(r"STEP p=(\d+) phase=(\d) period=(\S+) status=(pass|push|fail) tcq=(\S+) cross=(\S+) qend=(\S+)$")
LONG_LINE = re.compile(r"LONG p=(\d+) status=([01]) period=(\S+) arrival=(\S+) launch=(\S+) inverter=(\S+) buffer=(\S+) "
                       r"capture=(\S+)$")
PERIOD_LINE = re.compile(r"PERIOD p=(\d+) status=1 period=(\S+) width=(\S+) failing=(push|fail) tcq=(\S+) nominal=(\S+) "
                         r"steps=(\S+)$")
OPEN_LINE = re.compile(r"PERIOD p=(\d+) status=0 reason=(\w+) steps=(\S+)$")
SPICE_DONE = re.compile(r"DONE slews=(\S+)$")
OURS = ("STEP ", "LONG ", "PERIOD ", "DONE ", "ABORT ")


def _number(text, what, line):
    return number(text, f"ngspice: {what}", line, GateError)


def spice_results(log, code, slews, edge, time_unit):
    """[Measured] a clock slew, in order, from one session's log. Any ngspice fault, stray or garbled line fails."""
    where = f"ngspice Q {edge}"
    problems = faults(log, code, OURS)
    if problems:
        raise GateError(f"{where}: " + "; ".join(problems[:5]))
    scale = 1e-12 / time_unit
    longs, periods, steps, done = {}, {}, {}, None
    for line in log.splitlines():
        if not line.startswith(OURS):
            continue
        line = line.strip()
        if done is not None:
            raise GateError(f"{where}: a line after DONE: {line}")
        if line.startswith("STEP "):
            match = STEP_LINE.fullmatch(line)
            if not match:
                raise GateError(f"{where}: garbled line: {line}")
            at = int(match[1])
            if at != len(periods) or at >= len(slews):
                raise GateError(f"{where}: a step of slew {at} out of order")
            _number(match[3], "period", line)
            steps[at] = steps.get(at, 0) + 1
        elif line.startswith("LONG "):
            match = LONG_LINE.fullmatch(line)
            if not match:
                raise GateError(f"{where}: garbled line: {line}")
            at = int(match[1])
            if at != len(longs) or at >= len(slews) or len(periods) != at:
                raise GateError(f"{where}: slew {at} out of order")
            values = [_number(text, name, line) for text, name in
                      zip(match.groups()[3:], ("arrival", "launch", "inverter", "buffer", "capture"))]
            if match[2] == "1":
                if not all(value > 0 for value in (values[0], values[4])):
                    raise GateError(f"{where}: arrival and clock-to-Q must be positive in: {line}")
                longs[at] = [value * scale for value in values]
            else:
                longs[at] = None
        elif line.startswith("PERIOD "):
            match = PERIOD_LINE.fullmatch(line) or OPEN_LINE.fullmatch(line)
            if not match:
                raise GateError(f"{where}: garbled line: {line}")
            at = int(match[1])
            if at != len(periods) or at not in longs:
                raise GateError(f"{where}: slew {at} out of order")
            if match.re is OPEN_LINE:
                if match[2] not in REASONS:
                    raise GateError(f"{where}: unknown reason {match[2]} in: {line}")
                if (longs[at] is None) != (match[2] in ("capture", "path")):
                    raise GateError(f"{where}: the period line does not follow its long-period line: {line}")
                periods[at] = (None, match[2], int(_number(match[3], "steps", line)))
            else:
                if longs[at] is None:
                    raise GateError(f"{where}: a period after a failed long period: {line}")
                period, width = _number(match[2], "period", line), _number(match[3], "width", line)
                if not period > 0 or not 0 <= width <= RESOLUTION_PS * (1 + 1e-6):
                    raise GateError(f"{where}: period {match[2]} ps to within {match[3]} ps in: {line}")
                periods[at] = ((period * scale, width * scale, match[4]), None, int(_number(match[7], "steps", line)))
        elif line.startswith("DONE "):
            match = SPICE_DONE.fullmatch(line)
            if not match:
                raise GateError(f"{where}: garbled line: {line}")
            done = int(_number(match[1], "slews", line))
    if done != len(slews) or len(longs) != len(slews) or len(periods) != len(slews):
        raise GateError(f"{where}: {len(periods)} of {len(slews)} slews reported, DONE says {done}")

    results = []
    for at, slew in enumerate(slews):
        found, reason, count = periods[at]
        if steps.get(at, 0) != count or count > STEP_LIMIT:
            raise GateError(f"{where}: slew {at} logs {steps.get(at, 0)} steps, its period line says {count}")
        problem = REASONS[reason] if reason else None
        if longs[at] is None:
            results.append(Measured(slew, edge, steps=count, problem=problem))
            continue
        arrival, launch, inverter, buffer, capture = longs[at]
        period, width, failing = found if found else (None, None, None)
        results.append(Measured(slew, edge, arrival, (launch, inverter, buffer), capture, period, width, failing, count,
                                problem))
    return results


# JUDGEMENT

def error_pct(sta, spice):
    """OpenSTA against ngspice, in percent of ngspice's magnitude: negative when OpenSTA is too fast."""
    if not (math.isfinite(sta) and math.isfinite(spice)) or not sta > 0 or not spice > 0:
        raise GateError(f"figures {sta!r} (OpenSTA) and {spice!r} (ngspice) must be positive")
    return 100.0 * (sta - spice) / abs(spice)


def judge(path, measured, limit=LIMIT_PCT):
    """Two rows, the arrival and the shortest period. A figure ngspice could not measure fails with its reason."""
    if (path.slew, path.edge) != (measured.slew, measured.edge):
        raise GateError(f"OpenSTA slew {path.slew:g} {path.edge} set against ngspice {measured.slew:g} {measured.edge}")
    rows = []
    for figure, sta, spice_value in (("arrival", path.arrival, measured.arrival),
                                     ("period", path.period, measured.period)):
        if spice_value is None:
            rows.append(Row(path.slew, path.edge, figure, sta, None, None, "not measured",
                            measured.problem or "no figure", path, measured))
            continue
        error = error_pct(sta, spice_value)
        rows.append(Row(path.slew, path.edge, figure, sta, spice_value, error, "pass" if abs(error) <= limit else "fail",
                        "", path, measured))
    return rows


def worst(rows):
    """The figure furthest from ngspice; a figure that could not be measured is worse than any error."""
    if not rows:
        raise GateError("no rows to judge")
    missing = [row for row in rows if row.error_pct is None]
    return missing[0] if missing else max(rows, key=lambda row: abs(row.error_pct))


def passed(rows):
    return bool(rows) and all(row.verdict == "pass" for row in rows)


# THE GATE

def check(library_path, cell_name, corner, slews=None, folder=None, workers=WORKERS):
    """Rows of the timed-path gate: two figures a clock slew and Q edge. Anything OpenSTA cannot report, and a
    library without min_pulse_width on the flop's clock, raises GateError."""
    try:
        cell = load_named(cell_name)
    except CellError as error:
        raise GateError(str(error)) from None
    top = read_library(library_path)
    problems = header_problems(top, corner)
    if problems:
        raise GateError(f"{library_path}: " + "; ".join(problems))
    index = clock_slews(top, cell)
    slews = [float(slew_text(slew)) for slew in slews] if slews else default_slews(index, corner.time_unit)
    problems = slew_problems(slews, index, corner.time_unit)
    if problems:
        raise GateError("; ".join(problems))
    folder = Path(folder) if folder else BUILD / corner.name / cell.name

    status, lines = run_sta(top, library_path, cell, corner, slews, folder / "sta")
    paths = sta_paths(status, lines, slews, cell.name, pins_of(cell), LONG_PERIOD_S / corner.time_unit)

    try:
        settings, _ = study.load_grid()
        gates = gate_netlists(folder)
        jobs = [job(cell, corner, edge, slews, folder / edge, settings, gates) for edge in EDGES]
        finished = run_all(jobs, max(1, min(workers, WORKERS)))
    except (study.StudyError, DeckError, JobError, CellError, OSError) as error:
        raise GateError(str(error)) from None
    rows = []
    for edge, one in zip(EDGES, finished):
        for measured in spice_results(one.log, one.code, slews, edge, corner.time_unit):
            rows += judge(paths[(measured.slew, edge)], measured)
    return sorted(rows, key=lambda row: (row.slew, EDGES.index(row.edge), FIGURES.index(row.figure)))


# REPORT

def shown(path):
    path = Path(path)
    try:
        return str(path.absolute().relative_to(ROOT))
    except ValueError:
        return path.name


def unit_names(corner):
    time = {1e-9: "ns", 1e-12: "ps"}.get(corner.time_unit, f"{corner.time_unit:g} s")
    capacitance = {1e-12: "pF", 1e-15: "fF"}.get(corner.capacitance_unit, f"{corner.capacitance_unit:g} F")
    return time, capacitance


def _value(value, digits=5):
    return "none" if value is None else f"{value:.{digits}f}"


def _difference(sta, spice_value, scale):
    if spice_value is None:
        return "none"
    return f"{100.0 * (sta - spice_value) / abs(spice_value):+.1f}% ({(sta - spice_value) * scale:+.1f} ps)"


def report_text(run, library, cell_name, corner, rows=None, problem=None, units=("ns", "pF"), trained=None):
    time = units[0]
    scale = {"ns": 1e3, "ps": 1.0}.get(time, float("nan"))
    inverter, buffer = GATES
    training = None
    if trained is None:
        try:
            trained = training_note()
        except GateError as error:
            training = f"The training list of the pre-layout estimate could not be read ({error})."
    try:
        limit = f"{100 * load_named(cell_name).pushout:g}% of the nominal"
    except CellError:
        limit = "the push-out limit of the cell's description"
    lines = ["# Timed-path accuracy", "", f"Made by {run}.", "",
             f"Two {cell_name} flops are placed with {inverter.name} and {buffer.name} between them: r1/Q drives u1/A, "
             "u1/Y drives u2/A and u2/X drives r2/D. Both flops are clocked from the port clk, r1/D is driven from the "
             "port d and r2/Q goes to a port. The clock has a 50% duty cycle in both tools. OpenSTA reads a subset of "
             "the library that holds the flop alone, with the kit's Liberty for the gates, and reports the arrival at "
             "r2/D, the delay of each stage, r2's library setup time and r2's min_pulse_width requirements from its own "
             "pulse-width report. Its shortest period is the larger of the arrival plus the setup time and twice the "
             "larger pulse-width requirement.", "",
             "ngspice simulates the same circuit with every plain netlist through the pre-layout estimate, the kit gates "
             "included. Both flops start as the benches do, from an operating point with the clock high and both "
             "latches of each set, r1/D moving to its new level while the clock is high; the clock then falls and, "
             "after its low phase, is a sum of straight ramps of the clock slew, so a half period shorter than the ramp "
             "gives a partial swing. The arrival and the stage delays are measured at the library's thresholds at a "
             f"long period of {LONG_PERIOD_S * 1e9:g} ns, where r2's clock-to-Q is the nominal one. The shortest period "
             f"is the one at which r2's clock-to-Q from the capture edge pushes out past {limit}, "
             "or at which r2 no longer captures at that edge, found by bracket and bisection, with regula falsi while "
             f"the short end still captures, to {RESOLUTION_PS:g} ps. Each figure must be within {LIMIT_PCT:g}% of "
             "ngspice."]
    if training is None and trained:
        training = (f"Note that {' and '.join(trained)} {'are' if len(trained) > 1 else 'is'} in the training list of "
                    "the pre-layout estimate (cells/prelayout.toml), so their estimated netlists are not independent "
                    "of the fit.")
    elif training is None:
        training = "Neither kit gate is in the training list of the pre-layout estimate (cells/prelayout.toml)."
    lines += ["", training]
    lines += ["", f"Library {shown(library)}, corner {corner}."]
    if problem is not None:
        lines += ["", "The gate fails because it could not be measured:", "", f"    {problem}"]
        return "\n".join(lines) + "\n"

    lines += ["", "## Figures", "",
              f"| Clock slew ({time}) | r1 Q edge | Figure | OpenSTA ({time}) | ngspice ({time}) | Error (%) | "
              "Error (ps) | Verdict |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        error = f"{row.error_pct:+.2f}" if row.error_pct is not None else "none"
        difference = f"{row.error * scale:+.1f}" if row.error is not None else "none"
        verdict = row.verdict if not row.reason else f"{row.verdict}: {row.reason}"
        lines.append(f"| {slew_text(row.slew)} | {row.edge} | {row.figure} | {row.sta:.5f} | {_value(row.spice)} | "
                     f"{error} | {difference} | {verdict} |")

    pairs = []
    for row in rows:
        if (row.slew, row.edge) not in [(one.slew, one.edge) for one in pairs]:
            pairs.append(row)
    lines += ["", "## Stages", "",
              "Each stage's delay in both tools, and the difference of OpenSTA from ngspice.", "",
              f"| Clock slew ({time}) | r1 Q edge | Stage | OpenSTA ({time}) | ngspice ({time}) | Difference |",
              "|---|---|---|---|---|---|"]
    for row in pairs:
        measured = row.measured.stages if row.measured.stages else (None,) * len(STAGES)
        for name, sta, spice_value in zip(STAGES, row.path.stages, measured):
            lines.append(f"| {slew_text(row.slew)} | {row.edge} | {STAGE_NAMES[name]} | {sta:.5f} | {_value(spice_value)} "
                         f"| {_difference(sta, spice_value, scale)} |")

    lines += ["", "## Shortest period", "",
              "OpenSTA's terms and the bound that set its period, beside ngspice's search. The pulse-width "
              "requirements are those of OpenSTA's report on r2/CLK at the clock slew. Just below says what r2 did at "
              "the short end of ngspice's final bracket, a push-out past the limit or a failed capture.", "",
              f"| Clock slew ({time}) | r1 Q edge | Arrival + setup ({time}) | Setup ({time}) | High ({time}) | "
              f"Low ({time}) | 2 x larger ({time}) | Set by | ngspice period ({time}) | Just below | r2 nominal "
              f"clock-to-Q ({time}) | Transients |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in pairs:
        path, measured = row.path, row.measured
        failing = FAILINGS.get(measured.failing, "none")
        lines.append(f"| {slew_text(row.slew)} | {row.edge} | {path.bounds['arrival']:.5f} | {path.setup:.5f} | "
                     f"{path.high:.5f} | {path.low:.5f} | {path.bounds['pulse']:.5f} | {BOUNDS[path.bound]} | "
                     f"{_value(measured.period)} | {failing} | {_value(measured.capture)} | {measured.steps} |")

    far = worst(rows)
    outcome = "passes" if passed(rows) else "fails"
    if far.error_pct is None:
        lines += ["", f"The {far.figure} at clock slew {slew_text(far.slew)} {time}, Q {far.edge}, could not be "
                  f"measured ({far.reason}), so the gate {outcome}."]
    else:
        lines += ["", f"The worst figure is the {far.figure} at {far.error_pct:+.2f}%, clock slew "
                  f"{slew_text(far.slew)} {time}, Q {far.edge}, so the gate {outcome}."]
    return "\n".join(lines) + "\n"


def write_report(text, path=REPORT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def row_line(row):
    error = f"{row.error_pct:+.2f}%" if row.error_pct is not None else "none"
    return (f"slew {slew_text(row.slew)} Q {row.edge} {row.figure}: OpenSTA {row.sta:.5f}, ngspice "
            f"{_value(row.spice)}, error {error}, {row.verdict}{': ' + row.reason if row.reason else ''}")


def summary_line(cell_name, rows):
    far = worst(rows)
    if far.error_pct is None:
        return f"timed path {cell_name}: {far.figure} at clock slew {far.slew:g}, Q {far.edge} not measured: {far.reason}"
    return (f"timed path {cell_name}: worst {far.figure} {far.error_pct:+.2f}% at clock slew {far.slew:g}, "
            f"Q {far.edge}")


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("library", metavar="LIBRARY")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--corner", default=DEFAULT_CORNER, help="kit corner (default: %(default)s)")
    parser.add_argument("--slews", nargs="+", type=float, help="clock slews in library time units "
                        "(default: 0.1 ns and the last point of the index)")
    parser.add_argument("--folder", help="run folder (default: build/timed_path/CORNER/CELL)")
    parser.add_argument("--report", default=str(REPORT), help="report file (default: reports/timed_path.md)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes, at most 2 (default: 2)")
    arguments = parser.parse_args(argv)
    run = runname.name(" ".join([COMMAND] + argv))

    try:
        corner = from_kit(arguments.corner)
        rows = check(arguments.library, arguments.cell, corner, arguments.slews, arguments.folder, arguments.workers)
    except (GateError, CornerError, LibertyError) as error:
        print(f"timed path: {error}")
        write_report(report_text(run, arguments.library, arguments.cell, arguments.corner, problem=str(error)),
                     arguments.report)
        return 1

    for row in rows:
        print(row_line(row))
    write_report(report_text(run, arguments.library, arguments.cell, corner.name, rows, units=unit_names(corner)),
                 arguments.report)
    return 0 if passed(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
