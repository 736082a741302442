import argparse
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from bihold import runname
from bihold.char import deck, study
from bihold.char.cell import ROOT, CellError, load_named
from bihold.char.constraint import number, numbers, supplies
from bihold.char.corner import CornerError, _unit, from_kit
from bihold.char.deck import DeckError
from bihold.char.runner import Job, JobError, faults, run_all
from bihold.liberty import LibertyError, read, table
from bihold.qa.readers import FLAGGED, run as run_tool, unusable_path

TIMED_PATH = ROOT / "sta" / "timed_path.tcl"
REPORT = ROOT / "reports" / "timed_path.md"
BUILD = ROOT / "build" / "timed_path"
DEFAULT_CORNER = "tt_025C_1v80"
COMMAND = "python -m bihold.qa.timedpath"

LIMIT_PCT = 10.0
EDGES = ("rise", "fall")
WINDOW_GUESSES = 4          # transient length after the clock ramp, in clock-to-Q guesses
WORKERS = 2                 # one ngspice process an edge

# Net names shared by the Verilog netlist and the deck
TOP = "timed_path"
CLOCK_NET, DATA_NET, PATH_NET, OUT_NET = "clk", "d", "q1", "q2"

HEADER_KEYS = ["nom_voltage", "nom_temperature", "slew_derate_from_library"] + [
    f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                  "slew_upper_threshold_pct") for edge in EDGES]


class GateError(Exception):
    pass


@dataclass(frozen=True)
class StaPath:
    slew: float
    edge: str
    clock_slew: float
    load: float
    arrival: float


@dataclass(frozen=True)
class Measured:
    slew: float
    edge: str
    switched: bool
    arrival: float
    final: float
    crossings: int


@dataclass(frozen=True)
class Row:
    slew: float
    edge: str
    load: float
    sta: float
    spice: float
    error_pct: float
    verdict: str


def slew_text(slew):
    return f"{slew:.6g}"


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


def default_slews(index):
    """Both ends of the clock-slew index and the middle of its first and last intervals."""
    picks = [index[0], (index[0] + index[1]) / 2, (index[-2] + index[-1]) / 2, index[-1]]
    return sorted({float(slew_text(slew)) for slew in picks})


def on_grid(slew, index):
    return any(math.isclose(slew, point, rel_tol=1e-6) for point in index)


def slew_problems(slews, index):
    """A slew plan must lie inside the index, reach both of its ends and leave the grid at least once."""
    if not slews:
        return ["no clock slew given"]
    problems = []
    for slew in slews:
        if not math.isfinite(slew) or not index[0] <= slew <= index[-1]:
            problems.append(f"clock slew {slew:g} is outside the index {index[0]:g} to {index[-1]:g}")
    if len(set(slews)) != len(slews):
        problems.append("a clock slew is given twice")
    if not any(slew <= index[1] for slew in slews):
        problems.append(f"no clock slew at the fast end (at most {index[1]:g})")
    if not any(slew >= index[-2] for slew in slews):
        problems.append(f"no clock slew at the slow end (at least {index[-2]:g})")
    if all(on_grid(slew, index) for slew in slews):
        problems.append("every clock slew is on the grid")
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


# OPENSTA

def netlist_text(cell):
    data = data_pin(cell)
    return "\n".join([
        f"module {TOP} ({CLOCK_NET}, {DATA_NET}, {OUT_NET});",
        f"  input {CLOCK_NET};",
        f"  input {DATA_NET};",
        f"  output {OUT_NET};",
        f"  wire {PATH_NET};",
        "",
        f"  {cell.name} r1 (.{cell.clock}({CLOCK_NET}), .{data}({DATA_NET}){tied(cell)}, .{cell.output}({PATH_NET}));",
        f"  {cell.name} r2 (.{cell.clock}({CLOCK_NET}), .{data}({PATH_NET}){tied(cell)}, .{cell.output}({OUT_NET}));",
        "endmodule",
        ""])


def run_sta(library, cell, slews, folder):
    """(exit status, output lines) of sta/timed_path.tcl. A tool that cannot run raises GateError."""
    sta = shutil.which("sta")
    if sta is None:
        raise GateError("sta is not on PATH")
    if not TIMED_PATH.is_file():
        raise GateError(f"missing file {TIMED_PATH}")
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    netlist.write_text(netlist_text(cell))
    library = Path(library).absolute()
    for path in (library, netlist):
        problem = unusable_path(path)
        if problem:
            raise GateError(problem)

    environment = dict(os.environ, BIHOLD_LIBERTY=str(library), BIHOLD_NETLIST=str(netlist),
                       BIHOLD_DATA_PIN=data_pin(cell), BIHOLD_SLEWS=" ".join(slew_text(slew) for slew in slews))
    status, lines, failures = run_tool([sta, "-no_init", "-no_splash", "-exit", str(TIMED_PATH)], environment)
    (folder / "sta.log").write_text("\n".join(lines + failures) + "\n")
    if failures:
        raise GateError("; ".join(failures))
    return status, lines


STA_MARK = re.compile(r"bihold timed_path: slew (\S+) (rise|fall)$")
STA_END = "bihold timed_path: end"
NUMBER = r"(-?[0-9]+\.[0-9]+)"
ARRIVAL_LINE = re.compile(rf"\s*{NUMBER}\s+data arrival time")
ARROWS = {"rise": "^", "fall": "v"}
RESOLUTION = 1.5e-6         # report_checks prints 6 digits


def sta_path(lines, slew, edge, cell_name, pins):
    """One report_checks path: the clock slew at r1, the load on r1's output and the arrival at r2's data pin.
    pins are the cell's (clock, data, output)."""
    clock_pin, data, output = pins
    cell = re.escape(cell_name)
    names = [f"r1/{clock_pin}", f"r1/{output}", f"r2/{data}"]
    patterns = {
        names[0]: re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+\^ {re.escape(names[0])} \({cell}\)"),
        names[1]: re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([\^v]) {re.escape(names[1])} \({cell}\)"),
        names[2]: re.compile(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([\^v]) {re.escape(names[2])} \({cell}\)"),
    }
    where = f"OpenSTA slew {slew_text(slew)} {edge}"
    for expected in ("Startpoint: r1 (rising edge-triggered flip-flop clocked by clk)",
                     "Endpoint: r2 (rising edge-triggered flip-flop clocked by clk)", "Path Type: max"):
        if [line.strip() for line in lines].count(expected) != 1:
            raise GateError(f"{where}: no line {expected!r}")

    found = {}
    for name, pattern in patterns.items():
        named = [line for line in lines if f" {name} (" in line]
        if len(named) != 1:
            raise GateError(f"{where}: {len(named)} lines for {name}")
        match = pattern.fullmatch(named[0].rstrip())
        if not match:
            raise GateError(f"{where}: garbled line: {named[0].strip()}")
        found[name] = match
    arrivals = [ARRIVAL_LINE.fullmatch(line.rstrip()) for line in lines if "data arrival time" in line]
    if not arrivals or arrivals[0] is None:
        raise GateError(f"{where}: no data arrival time")

    clock, launch, capture = (found[name] for name in names)
    clock_slew, clock_time = float(clock[1]), float(clock[3])
    load, arrival = float(launch[1]), float(arrivals[0][1])
    if abs(clock_slew - slew) > RESOLUTION:
        raise GateError(f"{where}: the clock reaches r1 with slew {clock_slew:g}")
    if abs(clock_time) > RESOLUTION:
        raise GateError(f"{where}: the clock reaches r1 at {clock_time:g}, not at 0")
    if launch[5] != ARROWS[edge] or capture[4] != ARROWS[edge]:
        raise GateError(f"{where}: the path is not a Q {edge}")
    if abs(float(capture[3]) - arrival) > RESOLUTION:
        raise GateError(f"{where}: r2/{data} at {capture[3]} but the data arrival time is {arrival:g}")
    if not load > 0 or not arrival > 0:
        raise GateError(f"{where}: load {load:g} and arrival {arrival:g} must be positive")
    return StaPath(slew, edge, clock_slew, load, arrival)


def sta_paths(status, lines, slews, cell_name, pins):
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
    wanted = {(slew_text(slew), edge) for slew in slews for edge in EDGES}
    for key in sorted(wanted - set(blocks)):
        problems.append(f"sta reported no path for slew {key[0]} {key[1]}")
    for key in sorted(set(blocks) - wanted):
        problems.append(f"sta reported a path for slew {key[0]} {key[1]}, which was not asked for")
    if problems:
        raise GateError("; ".join(problems))
    return {(slew, edge): sta_path(blocks[(slew_text(slew), edge)], slew, edge, cell_name, pins)
            for slew in slews for edge in EDGES}


# NGSPICE

def instance(cell, name, nets):
    """An instance line; supply pins keep the names that constraint.supplies gives their sources."""
    nodes = [nets.get(cell.pins[pin], pin.lower()) for pin in cell.ports]
    return f"{name} {' '.join(nodes)} {cell.name}"


def initial(cell, stored, vdd):
    values = []
    for name in ("xr1", "xr2"):
        for node, sense in cell.storage.items():
            level = stored if sense == "IQ" else 1 - stored
            values.append(f"v({name}.{node})={level * vdd:.6g}")
    return ".ic " + " ".join(values)


def job(cell, corner, edge, slews, folder, settings):
    """One ngspice session for one Q edge: every clock slew, r1 and r2 both storing the old level."""
    q_new = 1 if edge == "rise" else 0
    q_old = 1 - q_new
    vdd = corner.vdd
    data_pin(cell)                  # refuses a cell with an unheld input besides clock and data
    fields = {
        "title": f"* {cell.name} timed path, Q {edge}, {corner.name}",
        "models": corner.models, "section": corner.process, "netlist": cell.simulated_netlist(corner.name), "options": settings.options,
        "temp": f"{corner.temperature:g}", "supplies": supplies(cell, vdd),
        "data_node": DATA_NET, "data_level": f"{q_new * vdd:.6g}",
        "clock_node": CLOCK_NET, "clock_pwl": deck.pwl_text([(0, 0), (1e-9, 0)], "clock"),
        "launch": instance(cell, "xr1", {"clock": CLOCK_NET, "data": DATA_NET, "output": PATH_NET}),
        "capture": instance(cell, "xr2", {"clock": CLOCK_NET, "data": PATH_NET, "output": OUT_NET}),
        "initial": initial(cell, q_old, vdd), "path_node": PATH_NET,
        "slew_count": len(slews), "clock_ramps": numbers([corner.ramp(slew, "rise") * 1e12 for slew in slews]),
        "vdd": f"{vdd:.6g}", "q_new": f"{q_new * vdd:.6g}",
        "input_threshold": f"{corner.threshold('input', 'rise'):.6g}",
        "output_threshold": f"{corner.threshold('output', edge):.6g}",
        "settled": f"{settings.settled:.6g}", "window": deck.ps(WINDOW_GUESSES * cell.clock_to_q_guess_ps),
        "lead": deck.ps(settings.lead_ps), "tstep": deck.ps(settings.step_ps), "tmax": deck.ps(settings.max_step_ps),
        "q_edge": edge,
    }
    text = deck.render(deck.template("timed_path.sp"), fields)
    meta = {"cell": cell.name, "corner": corner.name, "edge": edge, "slews": list(slews)}
    return Job(name=f"{cell.name}.timed_path_{edge}", folder=Path(folder), deck=text, meta=meta)


SPICE_LINE = re.compile(r"ARRIVAL p=(\d+) switched=(\S+) arrival=(\S+) qend=(\S+) cross=(\S+)$")
SPICE_DONE = re.compile(r"DONE slews=(\S+)$")
OURS = ("ARRIVAL ", "DONE ", "ABORT ")


def _number(text, what, line):
    return number(text, f"ngspice: {what}", line, GateError)


def spice_results(log, code, slews, edge, time_unit):
    """[Measured] a slew, in order, from one session's log. Any ngspice fault, stray or garbled line fails."""
    problems = faults(log, code, OURS)
    if problems:
        raise GateError(f"ngspice Q {edge}: " + "; ".join(problems[:5]))
    results, done = [], None
    for line in log.splitlines():
        if line.startswith("ARRIVAL "):
            match = SPICE_LINE.fullmatch(line.strip())
            if not match:
                raise GateError(f"ngspice Q {edge}: garbled line: {line}")
            at = int(match[1])
            if at != len(results) or at >= len(slews) or done is not None:
                raise GateError(f"ngspice Q {edge}: slew {at} out of order")
            switched = _number(match[2], "switched", line)
            if switched not in (0, 1):
                raise GateError(f"ngspice Q {edge}: switched is {match[2]} in: {line}")
            arrival = _number(match[3], "arrival", line) * 1e-12 / time_unit if switched else None
            if switched and not arrival > 0:
                raise GateError(f"ngspice Q {edge}: arrival {match[3]} ps in: {line}")
            results.append(Measured(slews[at], edge, bool(switched), arrival, _number(match[4], "qend", line),
                                    int(_number(match[5], "crossings", line))))
        elif line.startswith("DONE "):
            match = SPICE_DONE.fullmatch(line.strip())
            if not match or done is not None:
                raise GateError(f"ngspice Q {edge}: garbled line: {line}")
            done = int(_number(match[1], "slews", line))
    if len(results) != len(slews) or done != len(slews):
        raise GateError(f"ngspice Q {edge}: {len(results)} of {len(slews)} slews reported, DONE says {done}")
    return results


# JUDGEMENT

def error_pct(sta, spice):
    """OpenSTA's arrival against ngspice's, in percent: negative when OpenSTA is too fast."""
    if not (math.isfinite(sta) and math.isfinite(spice)) or not sta > 0 or not spice > 0:
        raise GateError(f"arrivals {sta!r} (OpenSTA) and {spice!r} (ngspice) must be positive")
    return 100.0 * (sta - spice) / spice


def judge(path, measured, limit=LIMIT_PCT):
    if (path.slew, path.edge) != (measured.slew, measured.edge):
        raise GateError(f"OpenSTA slew {path.slew:g} {path.edge} set against ngspice {measured.slew:g} {measured.edge}")
    if not measured.switched:
        return Row(path.slew, path.edge, path.load, path.arrival, None, None, "no switch")
    error = error_pct(path.arrival, measured.arrival)
    return Row(path.slew, path.edge, path.load, path.arrival, measured.arrival, error,
               "pass" if abs(error) <= limit else "fail")


def worst(rows):
    """The row furthest from ngspice; a row that did not switch is worse than any error."""
    if not rows:
        raise GateError("no rows to judge")
    missing = [row for row in rows if row.error_pct is None]
    return missing[0] if missing else max(rows, key=lambda row: abs(row.error_pct))


def passed(rows):
    return bool(rows) and all(row.verdict == "pass" for row in rows)


# THE GATE

def check(library_path, cell_name, corner, slews=None, folder=None):
    """Rows of the timed-path gate: one a clock slew and Q edge. Anything that cannot be measured raises GateError."""
    try:
        cell = load_named(cell_name)
    except CellError as error:
        raise GateError(str(error)) from None
    top = read_library(library_path)
    problems = header_problems(top, corner)
    if problems:
        raise GateError(f"{library_path}: " + "; ".join(problems))
    index = clock_slews(top, cell)
    slews = [float(slew_text(slew)) for slew in slews] if slews else default_slews(index)
    problems = slew_problems(slews, index)
    if problems:
        raise GateError("; ".join(problems))
    folder = Path(folder) if folder else BUILD / corner.name / cell.name

    status, lines = run_sta(library_path, cell, slews, folder / "sta")
    paths = sta_paths(status, lines, slews, cell.name, (cell.clock, data_pin(cell), cell.output))

    try:
        settings, _ = study.load_grid()
        jobs = [job(cell, corner, edge, slews, folder / edge, settings) for edge in EDGES]
        finished = run_all(jobs, WORKERS)
    except (study.StudyError, DeckError, JobError, OSError) as error:
        raise GateError(str(error)) from None
    rows = []
    for edge, one in zip(EDGES, finished):
        for measured in spice_results(one.log, one.code, slews, edge, corner.time_unit):
            rows.append(judge(paths[(measured.slew, edge)], measured))
    return sorted(rows, key=lambda row: (row.slew, EDGES.index(row.edge)))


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


def report_text(run, library, cell_name, corner, rows=None, problem=None, units=("ns", "pF")):
    lines = ["# Timed-path accuracy", "", f"Made by {run}.", "",
             f"Two {cell_name} flops are placed back to back, r1/Q driving r2/D, both clocked from the port clk and r1/D "
             "driven from the port d. OpenSTA reads the library and reports the arrival at r2/D with an ideal clock whose "
             "edge is at 0, the clock slew set on the port and on the clock, and r2's D pin capacitance from the library "
             "as the only load. ngspice runs the same two netlists under a straight clock ramp of the same slew, with r1 "
             "storing the opposite level so that Q switches, and measures from the clock's input threshold to r2/D's "
             "output threshold. OpenSTA must be within "
             f"{LIMIT_PCT:g}% of ngspice for each clock slew and Q edge.", "",
             f"Library {shown(library)}, corner {corner}."]
    if problem is not None:
        lines += ["", "The gate fails because it could not be measured:", "", f"    {problem}"]
        return "\n".join(lines) + "\n"
    time, capacitance = units
    lines += ["", f"| Clock slew ({time}) | Q edge | Load ({capacitance}) | OpenSTA ({time}) | ngspice ({time}) | Error (%) | Verdict |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        spice = f"{row.spice:.5f}" if row.spice is not None else "no switch"
        error = f"{row.error_pct:+.2f}" if row.error_pct is not None else "none"
        lines.append(f"| {slew_text(row.slew)} | {row.edge} | {row.load:.6f} | {row.sta:.5f} | {spice} | {error} | "
                     f"{row.verdict} |")
    far = worst(rows)
    error = f"{far.error_pct:+.2f}%" if far.error_pct is not None else "a failed switch"
    outcome = "passes" if passed(rows) else "fails"
    lines += ["", f"The worst case is {error} at clock slew {slew_text(far.slew)} {time}, Q {far.edge}, so the gate {outcome}."]
    return "\n".join(lines) + "\n"


def write_report(text, path=REPORT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("library", metavar="LIBRARY")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--corner", default=DEFAULT_CORNER, help="kit corner (default: %(default)s)")
    parser.add_argument("--slews", nargs="+", type=float, help="clock slews in library time units "
                        "(default: both ends of the index and the middle of its end intervals)")
    parser.add_argument("--folder", help="run folder (default: build/timed_path/CORNER/CELL)")
    parser.add_argument("--report", default=str(REPORT), help="report file (default: reports/timed_path.md)")
    arguments = parser.parse_args(argv)
    run = runname.name(" ".join([COMMAND] + argv))

    try:
        corner = from_kit(arguments.corner)
        rows = check(arguments.library, arguments.cell, corner, arguments.slews, arguments.folder)
    except (GateError, CornerError, LibertyError) as error:
        print(f"timed path: {error}")
        write_report(report_text(run, arguments.library, arguments.cell, arguments.corner, problem=str(error)),
                     arguments.report)
        return 1

    for row in rows:
        spice = f"{row.spice:.5f}" if row.spice is not None else "none"
        error = f"{row.error_pct:+.2f}%" if row.error_pct is not None else "none"
        print(f"slew {slew_text(row.slew)} Q {row.edge}: OpenSTA {row.sta:.5f}, ngspice {spice}, error {error}, {row.verdict}")
    write_report(report_text(run, arguments.library, arguments.cell, corner.name, rows, units=unit_names(corner)),
                 arguments.report)
    return 0 if passed(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
