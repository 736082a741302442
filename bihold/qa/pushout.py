import argparse
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bihold import liberty, runname
from bihold.char import deck, pulsewidth, study
from bihold.char.cell import ROOT, CellError, load_named
from bihold.char.constraint import initial, instance, prior_of, settings_load, supplies
from bihold.char.corner import UNITS, from_kit
from bihold.char.runner import Job, JobError, run_all, trouble

BUILD = ROOT / "build" / "qa" / "pushout"
REPORT = ROOT / "reports" / "pushout.md"
DEFAULT_CORNER = "tt_025C_1v80"
DEFAULT_WORKERS = 3

# JUDGEMENT
TOLERANCE = 0.02            # window half-width around cell.pushout, our own figure
PLACEMENT_PS = 0.01         # largest error of D's measured offset from the one asked for
SETTLED = 0.1               # Q within this share of the swing of its level at the start and end
# A flop that must keep its value flips rather than glitches, so its Q excursion jumps from a fraction of a
# percent to the whole swing within the search's 0.05 ps, and no offset shows the 10% window. A keep-value
# point is therefore judged at the written value and TIGHTER_PS less safe: within the window's upper edge at the
# value, and at or past its lower edge there, so the written value lies within TIGHTER_PS of where Q is lost.
TIGHTER_PS = 1.0
# A pulse width is judged the same way and for the same reason: at slow clock slews clock-to-Q stays near its
# nominal value down to the written width and the flop stops capturing just below it.
CAPTURE_WINDOW = 2          # nominal clock-to-Q times that a pulse run must simulate after the capture time

# STIMULUS
RELAXED_RAMPS = 2           # ramp lengths of each edge in the relaxed offset
RELAXED_CLOCK_TO_Q = 3      # clock-to-Q guesses in the relaxed offset
WINDOW_CLOCK_TO_Q = 4       # clock-to-Q guesses simulated after the clock ramp
TAIL_PS = 100.0             # simulated after the D ramp
PULSE_RELAXED_CLOCK_TO_Q = 2    # clock-to-Q guesses beyond the clock ramp in the wide pulse
MERGED_PS = 1e-6            # pulse corners closer than this are one corner
MIN_ROWS = 20

DATA_AXIS = "constrained_pin_transition"
CLOCK_AXIS = "related_pin_transition"
NO_CAPTURE = math.inf       # the push-out of a pulse after which Q does not switch
RUN = re.compile(r"RUN k=(\d+) file=(run\d+\.txt)$")
DONE = re.compile(r"DONE runs=(\d+)$")
OURS = ("RUN ", "DONE ")


class PushoutError(Exception):
    pass


class MeasureError(Exception):
    pass


class WaveformError(MeasureError):
    pass


class CaptureError(MeasureError):
    pass


# MEASUREMENT

@dataclass
class Wave:
    time: np.ndarray
    volts: dict

    def since(self, time):
        """The samples from time (s) on: the tested edges, without the prior state's clock fall and pin moves."""
        keep = self.time >= time
        if not np.any(keep):
            raise WaveformError(f"no sample after {time:.6g} s")
        return Wave(self.time[keep], {node: volts[keep] for node, volts in self.volts.items()})


def read_waveform(path, nodes, stop):
    """A wrdata file with one time column and v(node) columns, which must reach stop (s)."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = ["time"] + [f"v({node})" for node in nodes]
    if not lines or lines[0].split() != header:
        found = lines[0].strip() if lines else "an empty file"
        raise WaveformError(f"{path}: header {found!r}, expected {' '.join(header)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        try:
            values = [float(part) for part in parts]
        except ValueError:
            raise WaveformError(f"{path} line {number}: garbled: {line.strip()!r}") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: garbled: {line.strip()!r}")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise WaveformError(f"{path}: {len(rows)} rows, fewer than {MIN_ROWS}")
    table = np.array(rows)
    time = table[:, 0]
    if time[0] != 0 or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not start at 0 and rise")
    if time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {time[-1]:.6g} s of {stop:.6g} s")
    return Wave(time, {node: table[:, at + 1] for at, node in enumerate(nodes)})


def crossings(time, volts, level):
    """[(time, +1 rising or -1 falling)] where volts passes level, by linear interpolation between samples."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    above = volts > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = volts[i], volts[i + 1]
        found.append((float(time[i] + (level - v0) * (time[i + 1] - time[i]) / (v1 - v0)), 1 if v1 > v0 else -1))
    return found


def single_edge(time, volts, level, direction, what):
    """The time of the one crossing of a source that must switch once, in the given direction."""
    found = crossings(time, volts, level)
    if len(found) != 1 or found[0][1] != direction:
        raise WaveformError(f"{what} crosses its middle {len(found)} times, expected once {'rising' if direction > 0 else 'falling'}")
    return found[0][0]


def clock_to_q(time, clock, output, vdd, q_levels, settled=SETTLED):
    """CLK 50% to Q 50% in seconds. Q must start at its old level, cross its middle once the right way after
    the clock edge, and end at its new level."""
    edge = single_edge(time, clock, vdd / 2, 1, "CLK")
    when = switched(time, output, vdd, q_levels, settled)
    if when <= edge:
        raise CaptureError("Q switches before the clock edge")
    return when - edge


def switched(time, output, vdd, q_levels, settled=SETTLED, start=None):
    """The time (s) of Q's one 50% crossing. Q must start at its old level, still hold it at start when given,
    cross its middle once the right way, and end at its new level."""
    q_old, q_new = (level * vdd for level in q_levels)
    if abs(output[0] - q_old) > settled * vdd:
        raise CaptureError(f"Q starts at {output[0]:.3f} V, not at its old level {q_old:.3g} V")
    if start is not None:
        held = float(np.interp(start, time, output))
        if abs(held - q_old) > settled * vdd:
            raise CaptureError(f"Q is at {held:.3f} V when the capturing edge starts, not at its old level {q_old:.3g} V")
    found = crossings(time, output, vdd / 2)
    if len(found) != 1:
        raise CaptureError(f"Q crosses its middle {len(found)} times")
    when, direction = found[0]
    if direction != (1 if q_new > q_old else -1):
        raise CaptureError("Q crosses its middle the wrong way")
    if abs(output[-1] - q_new) > settled * vdd:
        raise CaptureError(f"Q ends at {output[-1]:.3f} V, not at its new level {q_new:.3g} V")
    return when


def distance(output, vdd, stored):
    """Largest distance of Q from its stored level as a share of the swing, whatever Q does (a lost level is 1)."""
    keep = stored * vdd
    return max(float(np.max(output)) - keep, keep - float(np.min(output))) / vdd


def excursion(time, output, vdd, stored, settled=SETTLED):
    """Largest distance of Q from its stored level, as a share of the swing. Q must never cross its middle and
    must end at the stored level."""
    keep = stored * vdd
    found = crossings(time, output, vdd / 2)
    if found:
        raise CaptureError(f"Q crosses its middle {len(found)} times while it must hold {keep:.3g} V")
    if abs(output[-1] - keep) > settled * vdd:
        raise CaptureError(f"Q ends at {output[-1]:.3f} V, not at its stored level {keep:.3g} V")
    return distance(output, vdd, stored)


def push_out(at_value, nominal):
    if not nominal > 0:
        raise CaptureError(f"nominal clock-to-Q {nominal!r}")
    return at_value / nominal - 1


def pulse_clock_to_q(time, output, vdd, q_levels, start, capture, settled=SETTLED):
    """Q's 50% crossing less the capture time (s). Q must start at its old level and still hold it when the
    capturing clock ramp starts, cross its middle once the right way, and end at its new level."""
    return switched(time, output, vdd, q_levels, settled, start) - capture


def pulse_error(time, volts, points):
    """Largest distance in volts of a written source from the PWL asked for."""
    times, levels = zip(*points)
    return float(np.max(np.abs(np.asarray(volts) - np.interp(time, times, levels))))


def within(measure, target, tolerance=TOLERANCE):
    return target - tolerance <= measure <= target + tolerance


def placement_error(time, clock, data, vdd, data_direction, offset):
    """D's measured 50% crossing less CLK's, less the offset asked for (all in seconds)."""
    edge = single_edge(time, clock, vdd / 2, 1, "CLK")
    return single_edge(time, data, vdd / 2, data_direction, "D") - edge - offset


# GRID POINTS

@dataclass
class Point:
    label: str
    index: tuple
    data_slew: float        # None for a pulse width
    clock_slew: float
    value: float


def inner_index(axis):
    """The index of the inner point nearest the middle of the axis range; the lower one on a tie."""
    if len(axis) < 3:
        raise PushoutError(f"an axis of {len(axis)} points has no inner point")
    middle = (axis[0] + axis[-1]) / 2
    return min(range(1, len(axis) - 1), key=lambda k: (abs(axis[k] - middle), k))


def _axes(table):
    if set(table.axes) != {DATA_AXIS, CLOCK_AXIS}:
        raise PushoutError(f"table variables {sorted(table.axes)}, expected {DATA_AXIS} and {CLOCK_AXIS}")
    return table.axes[DATA_AXIS], table.axes[CLOCK_AXIS]


def grid_points(table):
    """The four grid corners and one inner point, each with its value read by table lookup."""
    data, clock = _axes(table)
    picks = [("corner", (i, j)) for i in (0, len(data) - 1) for j in (0, len(clock) - 1)]
    picks.append(("inner", (inner_index(data), inner_index(clock))))
    points = []
    for label, (i, j) in picks:
        value = table.at(**{DATA_AXIS: float(data[i]), CLOCK_AXIS: float(clock[j])})
        points.append(Point(label, (i, j), float(data[i]), float(clock[j]), value))
    return points


def _pulse_axis(table):
    if list(table.axes) != [CLOCK_AXIS]:
        raise PushoutError(f"table variables {list(table.axes)}, expected {CLOCK_AXIS} alone")
    return table.axes[CLOCK_AXIS]


def pulse_points(table):
    """The first and last CLK slew of a min_pulse_width table and its inner one, each with its value."""
    clock = _pulse_axis(table)
    picks = [("end", 0), ("end", len(clock) - 1), ("inner", inner_index(clock))]
    return [Point(label, (j,), None, float(clock[j]), table.at(**{CLOCK_AXIS: float(clock[j])})) for label, j in picks]


def listed_pulse_points(table, pairs):
    """The points of a min_pulse_width table at the listed (None, clock slew) pairs; a slew off the index is an error."""
    clock = _pulse_axis(table)
    points = []
    for x, y in pairs:
        j = [k for k, value in enumerate(clock) if math.isclose(value, y, rel_tol=1e-9, abs_tol=1e-12)]
        if x is not None or len(j) != 1:
            raise PushoutError(f"D {x}, CLK {y:g} ns is no index point of the written pulse-width table")
        points.append(Point("grid", (j[0],), None, float(clock[j[0]]), table.at(**{CLOCK_AXIS: float(clock[j[0]])})))
    return points


def listed_points(table, pairs):
    """The grid points at the listed (data slew, clock slew) pairs; a pair off the grid is an error."""
    data, clock = _axes(table)
    points = []
    for x, y in pairs:
        i = [k for k, value in enumerate(data) if math.isclose(value, x, rel_tol=1e-9, abs_tol=1e-12)]
        j = [k for k, value in enumerate(clock) if math.isclose(value, y, rel_tol=1e-9, abs_tol=1e-12)]
        if len(i) != 1 or len(j) != 1:
            raise PushoutError(f"D {x:g} ns, CLK {y:g} ns is no grid point of the written table")
        value = table.at(**{DATA_AXIS: float(data[i[0]]), CLOCK_AXIS: float(clock[j[0]])})
        points.append(Point("grid", (i[0], j[0]), float(data[i[0]]), float(clock[j[0]]), value))
    return points


# LIBRARY AND CELL DESCRIPTIONS

@dataclass
class Planned:
    cell: object
    constraint: object
    points: list


@dataclass
class Row:
    cell: str
    table: str
    point: str = "-"
    data_slew: float = None
    clock_slew: float = None
    value: float = None
    nominal_ps: float = None
    at_value_ps: float = None
    measure: float = None
    verdict: str = "fail"
    note: str = ""
    state: str = ""         # the state that sets the entry, of a table searched in several states
    states: dict = None     # push-out or excursion of each state, None where it failed
    tighter: float = None   # keep-value tables: Q's largest distance from its level TIGHTER_PS less safe;
                            # pulse widths: push-out TIGHTER_PS narrower, NO_CAPTURE where Q does not switch
    tighter_states: dict = None     # pulse widths: each level's push-out TIGHTER_PS narrower


def table_label(constraint):
    return f"{constraint.pin} {constraint.timing_type} {constraint.table}"


def point_label(point):
    return f"{point.label} ({','.join(str(at) for at in point.index)})"


def not_one(number, what):
    return f"no {what}" if number == 0 else f"{what} appears {number} times"


def constraint_group(cell_group, cell, constraint):
    """The one written table of a constraint, related to the cell's clock."""
    pins = [group for group in cell_group.groups("pin") if group.name == constraint.pin]
    if len(pins) != 1:
        raise PushoutError(not_one(len(pins), f"pin group {constraint.pin} in {cell.name}"))
    timings = [group for group in pins[0].groups("timing")
               if group.get("timing_type") == constraint.timing_type and group.get("related_pin") == cell.clock]
    if len(timings) != 1:
        raise PushoutError(not_one(len(timings), f"{constraint.timing_type} timing group related to {cell.clock} on {constraint.pin}"))
    tables = timings[0].groups(constraint.table)
    if len(tables) != 1:
        raise PushoutError(not_one(len(tables), f"{constraint.table} group in {constraint.pin} {constraint.timing_type}"))
    return tables[0]


def plan(library, cell_names, loader=load_named, points=None):
    """(searches to simulate, failed rows) for the cells: one search a state of each written table, every state at
    the same points, the table's grid points (a min_pulse_width table's first, last and inner CLK slew). When
    points ({(cell, table): [(data slew, clock slew)]}, data slew None for a pulse width) is given, exactly the
    tables it lists are planned, at their listed points. A missing cell, description or table is a failed row, and
    so is a written setup, hold or min_pulse_width table that the description does not list."""
    planned, failed = [], []
    for name in cell_names:
        found = [group for group in library.groups("cell") if group.name == name]
        if len(found) != 1:
            failed.append(Row(name, "-", note=not_one(len(found), f"cell group {name} in the library")))
            continue
        try:
            cell = loader(name)
        except CellError as error:
            failed.append(Row(name, "-", note=str(error)))
            continue
        listed = set()
        for table_name, searches in {**cell.tables, **cell.pulse_tables}.items():
            one = searches[0]
            listed.add((one.pin, one.timing_type, one.table))
            if points is not None and (cell.name, table_name) not in points:
                continue
            try:
                table = liberty.table(library, constraint_group(found[0], cell, one))
                pulse = one.kind == "pulse"
                if points is not None:
                    chosen = (listed_pulse_points if pulse else listed_points)(table, points[(cell.name, table_name)])
                else:
                    chosen = (pulse_points if pulse else grid_points)(table)
            except (PushoutError, liberty.LibertyError) as error:
                failed.append(Row(name, table_label(one), note=str(error)))
                continue
            planned += [Planned(cell, search, chosen) for search in searches]
        for pin in found[0].groups("pin"):
            for timing in pin.groups("timing"):
                kind = str(timing.get("timing_type", ""))
                if not kind.startswith(("setup_", "hold_")) and kind != pulsewidth.TIMING_TYPE:
                    continue
                for table in ("rise_constraint", "fall_constraint"):
                    if timing.groups(table) and (pin.name, kind, table) not in listed:
                        failed.append(Row(name, f"{pin.name} {kind} {table}", note="written, but not in the cell description"))
    return planned, failed


def library_unit(text, where):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", str(text))
    if not match or match[2].lower() not in UNITS:
        raise PushoutError(f"{where} {text!r} not understood")
    return float(match[1]) * UNITS[match[2].lower()]


def check_corner(library, corner):
    """The library must be written at the corner and in its time unit, because slews and values are read in it."""
    time_unit = library_unit(library.get("time_unit"), "time_unit")
    if not math.isclose(time_unit, corner.time_unit, rel_tol=1e-9):
        raise PushoutError(f"library time unit {time_unit} s, corner {corner.name} has {corner.time_unit} s")
    for key, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temperature)):
        value = library.get(key)
        if not isinstance(value, float) or not math.isclose(value, expected, rel_tol=1e-9, abs_tol=1e-12):
            raise PushoutError(f"library {key} {value!r}, corner {corner.name} has {expected}")


# STIMULUS AND JOBS

@dataclass
class Run:
    point: Point
    kind: str          # "relaxed", "value", or "tighter" (keep-value tables)
    value_ps: float    # offset in the safe direction
    offset: float      # D middle less CLK middle (s)
    file: str
    stop: float        # s
    clock_pwl: list
    data_pwl: list
    begin: float = 0.0  # s, the earliest tested edge, after CLK's fall from the prior state


def relaxed_ps(data_ramp_ps, clock_ramp_ps, guess_ps):
    return RELAXED_RAMPS * (data_ramp_ps + clock_ramp_ps) + RELAXED_CLOCK_TO_Q * guess_ps


def edges(kind, value_ps, data_ramp_ps, clock_ramp_ps, begin_ps, guess_ps):
    """(clock start, data start, stop) in ps for D's middle value_ps before (setup) or after (hold) CLK's, the
    earlier ramp starting at begin_ps."""
    offset = -value_ps if kind == "setup" else value_ps
    clock_start, data_start = -clock_ramp_ps / 2, offset - data_ramp_ps / 2
    shift = begin_ps - min(clock_start, data_start)
    clock_start, data_start = clock_start + shift, data_start + shift
    stop = max(clock_start + clock_ramp_ps + WINDOW_CLOCK_TO_Q * guess_ps, data_start + data_ramp_ps + TAIL_PS)
    return clock_start, data_start, stop


def sources(constraint, start, vdd, value_ps, data_ramp_ps, clock_ramp_ps, guess_ps):
    """(clock PWL, data PWL, stop) in seconds and volts, checked for rising times. CLK falls from the prior state
    start, and the edges are placed after its low phase."""
    clock_start, data_start, stop = edges(constraint.kind, value_ps, data_ramp_ps, clock_ramp_ps,
                                          start.begin_ps(clock_ramp_ps), guess_ps)
    begin, end = (level * vdd for level in constraint.data_levels)
    last = stop + 1000.0
    clock = start.clock_points(clock_ramp_ps, vdd) + [(clock_start, 0.0), (clock_start + clock_ramp_ps, vdd), (last, vdd)]
    data = start.pin_points(constraint.pin, vdd) + [(data_start, begin), (data_start + data_ramp_ps, end), (last, end)]
    clock = [(time * 1e-12, volts) for time, volts in clock]
    data = [(time * 1e-12, volts) for time, volts in data]
    return deck.check_pwl(clock, "clock"), deck.check_pwl(data, "data"), stop * 1e-12


def pwl_numbers(points):
    return " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points)


def runs_of(planned, corner, settings):
    """A relaxed run and a run at the written value for each point."""
    cell, one = planned.cell, planned.constraint
    guess = cell.clock_to_q_guess_ps
    start = prior_of(cell, one, settings)
    runs = []
    for point in planned.points:
        data_ramp = corner.ramp(point.data_slew, one.edge) * 1e12
        clock_ramp = corner.ramp(point.clock_slew, "rise") * 1e12
        written = point.value * corner.time_unit * 1e12
        kinds = [("relaxed", relaxed_ps(data_ramp, clock_ramp, guess)), ("value", written)]
        if one.outcome == "keep":
            kinds.append(("tighter", written - TIGHTER_PS))
        for kind, value_ps in kinds:
            clock, data, stop = sources(one, start, corner.vdd, value_ps, data_ramp, clock_ramp, guess)
            offset = (-value_ps if one.kind == "setup" else value_ps) * 1e-12
            runs.append(Run(point, kind, value_ps, offset, f"run{len(runs)}.txt", stop, clock, data,
                            start.begin_ps(clock_ramp) * 1e-12))
    return runs


def nodes(cell, constraint):
    return [cell.clock.lower(), constraint.pin.lower(), cell.output.lower()]


def common_fields(cell, constraint, corner, settings, title):
    """Fields shared by the push-out deck and the fixed-offset deck."""
    return {
        "title": title, "models": corner.models, "section": corner.process, "netlist": cell.simulated_netlist(corner.name),
        "options": settings.options, "temp": f"{corner.temperature:g}",
        "supplies": supplies(cell, corner.vdd, constraint.side, driven=(constraint.pin,), start=prior_of(cell, constraint, settings)),
        "clock_node": cell.clock.lower(), "data_node": constraint.pin.lower(), "instance": instance(cell),
        "output_node": cell.output.lower(), "load": f"{settings_load(cell, corner):.6g}",
        "initial": initial(cell, constraint.q_levels[0], corner.vdd),
    }


def run_blocks(runs, written, settings):
    """The control-script lines of each run: its sources, one transient, and its waveform file."""
    blocks = []
    for at, run in enumerate(runs):
        blocks.append("\n".join([
            f"* {run.kind} {point_label(run.point)}",
            f"alter @vclk[pwl] = [ {pwl_numbers(run.clock_pwl)} ]",
            f"alter @vdat[pwl] = [ {pwl_numbers(run.data_pwl)} ]",
            f"tran {settings.step_ps * 1e-12:.6g} {run.stop:.12g} 0 {settings.max_step_ps * 1e-12:.6g}",
            f"wrdata {run.file} {' '.join(f'v({node})' for node in written)}",
            f'echo "RUN k={at} file={run.file}"',
            "destroy all"]))
    return "\n\n".join(blocks)


def table_job(planned, corner, settings, folder):
    """(job, runs) for one table: every run in one ngspice session, the sources altered between transients."""
    cell, one = planned.cell, planned.constraint
    runs = runs_of(planned, corner, settings)
    start = one.data_levels[0] * corner.vdd
    fields = common_fields(cell, one, corner, settings, f"* {cell.name} {one.name} push-out {corner.name}")
    fields.update({
        "clock_pwl": pwl_numbers([(0, 0), (1e-9, 0)]), "data_pwl": pwl_numbers([(0, start), (1e-9, start)]),
        "runs": run_blocks(runs, nodes(cell, one), settings), "run_count": len(runs)})
    text = deck.render(deck.template("pushout.sp"), fields)
    job = Job(name=f"{cell.name}.{one.name}.pushout", folder=Path(folder), deck=text,
              meta={"cell": cell.name, "table": one.name, "runs": len(runs)})
    return job, runs


# PULSE-WIDTH STIMULUS AND JOBS

@dataclass
class PulseRun:
    point: Point
    kind: str               # "relaxed", "value", or "narrower"
    width_ps: float         # 50% to 50% of the pulse's two ramps
    start: float            # the capturing clock ramp's start (s)
    capture: float          # its ideal 50% time (s), where clock-to-Q starts
    stop: float             # s
    file: str
    clock_pwl: list
    data_pwl: list
    clock_ramp_ps: float
    data_ramp_ps: float


def pulse_shape(begin_ps, width_ps, ramp_ps):
    """Corners (ps, share of the swing) of a full ramp up at begin_ps less a full ramp down width_ps later. A pulse
    narrower than the ramp is their sum, so it turns back before the rail."""
    def level(time):
        return min(max((time - begin_ps) / ramp_ps, 0.0), 1.0) - min(max((time - begin_ps - width_ps) / ramp_ps, 0.0), 1.0)

    corners = []
    for time in sorted((begin_ps, begin_ps + ramp_ps, begin_ps + width_ps, begin_ps + width_ps + ramp_ps)):
        if not corners or time - corners[-1] > MERGED_PS:
            corners.append(time)
    return [(time, level(time)) for time in corners]


def pulse_edges(pulse, width_ps, clock_ramp_ps, start, guess_ps):
    """(pulse begin, capturing ramp start, stop) in ps. A high pulse begins after CLK's fall from the prior state
    start and its low phase, and captures on its leading edge; a low pulse begins with that fall and captures on
    its trailing edge."""
    if not width_ps > 0:
        raise PushoutError(f"a pulse {width_ps:g} ps wide")
    begin = start.begin_ps(clock_ramp_ps) if pulse.high else start.fall_ps
    capturing = begin if pulse.high else begin + width_ps
    stop = max(capturing + clock_ramp_ps + WINDOW_CLOCK_TO_Q * guess_ps, begin + width_ps + clock_ramp_ps + TAIL_PS)
    return begin, capturing, stop


def pulse_sources(pulse, start, vdd, width_ps, clock_ramp_ps, guess_ps):
    """(clock PWL, data PWL, capturing ramp start, capture time, stop) in seconds and volts. D moves to its new level
    in the prior state start, while CLK is high."""
    begin, capturing, stop = pulse_edges(pulse, width_ps, clock_ramp_ps, start, guess_ps)
    last = stop + 1000.0
    shape = pulse_shape(begin, width_ps, clock_ramp_ps)
    if pulse.high:
        clock = start.clock_points(clock_ramp_ps, vdd) + [(time, share * vdd) for time, share in shape] + [(last, 0.0)]
    else:
        clock = [(0.0, vdd)] + [(time, (1 - share) * vdd) for time, share in shape] + [(last, vdd)]
    data = start.pin_points(pulse.data, vdd) + [(last, pulse.level * vdd)]
    clock = [(time * 1e-12, volts) for time, volts in clock]
    data = [(time * 1e-12, volts) for time, volts in data]
    return (deck.check_pwl(clock, "clock"), deck.check_pwl(data, "data"), capturing * 1e-12,
            (capturing + clock_ramp_ps / 2) * 1e-12, stop * 1e-12)


def pulse_runs(planned, corner, settings):
    """A wide pulse, a pulse of the written width and one TIGHTER_PS narrower at each point."""
    cell, pulse = planned.cell, planned.constraint
    guess = cell.clock_to_q_guess_ps
    start = prior_of(cell, pulse, settings)
    runs = []
    for point in planned.points:
        clock_ramp = corner.ramp(point.clock_slew, "rise") * 1e12
        written = point.value * corner.time_unit * 1e12
        widths = (("relaxed", clock_ramp + PULSE_RELAXED_CLOCK_TO_Q * guess), ("value", written),
                  ("narrower", written - TIGHTER_PS))
        for kind, width in widths:
            clock, data, capturing, capture, stop = pulse_sources(pulse, start, corner.vdd, width, clock_ramp, guess)
            runs.append(PulseRun(point, kind, width, capturing, capture, stop, f"run{len(runs)}.txt", clock, data,
                                 clock_ramp, start.ramp_ps))
    return runs


def pulse_nodes(cell, pulse):
    return [cell.clock.lower(), pulse.data.lower(), cell.output.lower()]


def pulse_job(planned, corner, settings, folder):
    """(job, runs) for one data level of a pulse-width table, every run in one ngspice session."""
    cell, pulse = planned.cell, planned.constraint
    runs = pulse_runs(planned, corner, settings)
    start = pulse.data_levels[0] * corner.vdd
    fields = common_fields(cell, pulse, corner, settings, f"* {cell.name} {pulse.name} push-out {corner.name}")
    fields.update({
        "data_node": pulse.data.lower(),
        "supplies": supplies(cell, corner.vdd, pulse.side, driven=(cell.clock, pulse.data)),
        "clock_pwl": pwl_numbers([(0, 0), (1e-9, 0)]), "data_pwl": pwl_numbers([(0, start), (1e-9, start)]),
        "runs": run_blocks(runs, pulse_nodes(cell, pulse), settings), "run_count": len(runs)})
    text = deck.render(deck.template("pushout_pulse.sp"), fields)
    job = Job(name=f"{cell.name}.{pulse.name}.pushout", folder=Path(folder), deck=text,
              meta={"cell": cell.name, "table": pulse.name, "runs": len(runs)})
    return job, runs


def job_of(planned, corner, settings, folder):
    if planned.constraint.kind == "pulse":
        return pulse_job(planned, corner, settings, folder)
    return table_job(planned, corner, settings, folder)


def log_files(log, count):
    """The waveform files the RUN lines name, in order. Any ngspice fault, garbled, missing or extra line fails."""
    problems = trouble(log, allowed=OURS)
    if problems:
        raise JobError("; ".join(problems[:5]))
    files, done = [], None
    for line in log.splitlines():
        if line.startswith("RUN "):
            match = RUN.match(line.strip())
            if not match or int(match[1]) != len(files) or match[2] != f"run{match[1]}.txt":
                raise JobError(f"garbled line: {line.strip()}")
            files.append(match[2])
        elif line.startswith("DONE "):
            match = DONE.match(line.strip())
            if not match or done is not None:
                raise JobError(f"garbled line: {line.strip()}")
            done = int(match[1])
    if len(files) != count or done != count:
        raise JobError(f"{len(files)} RUN lines and DONE {done} for {count} runs")
    return files


def figure(wave, cell, constraint, vdd):
    """Clock-to-Q in seconds for a switching table, the Q excursion share for a keep-value table."""
    clock_node, _, output_node = nodes(cell, constraint)
    if constraint.outcome == "switch":
        return clock_to_q(wave.time, wave.volts[clock_node], wave.volts[output_node], vdd, constraint.q_levels)
    return excursion(wave.time, wave.volts[output_node], vdd, constraint.q_levels[0])


def placed(wave, cell, constraint, vdd, offset):
    """Fails when D's measured offset misses the one asked for by more than PLACEMENT_PS."""
    clock_node, data_node, _ = nodes(cell, constraint)
    direction = 1 if constraint.edge == "rise" else -1
    error = placement_error(wave.time, wave.volts[clock_node], wave.volts[data_node], vdd, direction, offset)
    if abs(error) > PLACEMENT_PS * 1e-12:
        raise WaveformError(f"D is placed {error * 1e12:+.4f} ps off the offset asked for")


def held(wave, cell, constraint, vdd, begin):
    """Fails unless CLK is low and Q at its old level when the tested edges may begin (s), after the prior state."""
    clock_node, _, output_node = nodes(cell, constraint)
    clock = float(np.interp(begin, wave.time, wave.volts[clock_node]))
    output = float(np.interp(begin, wave.time, wave.volts[output_node]))
    if clock > SETTLED * vdd:
        raise WaveformError(f"CLK is at {clock:.3f} V when the tested edges may begin")
    if abs(output - constraint.q_levels[0] * vdd) > SETTLED * vdd:
        raise CaptureError(f"Q is at {output:.3f} V after the prior state, not at its old level")


def job_files(finished, runs, rows):
    """The waveform files a finished job wrote, one a run, or None once every row notes why there are none."""
    try:
        if finished.code != 0:
            raise JobError(f"ngspice exit status {finished.code}")
        return log_files(finished.log, len(runs))
    except JobError as error:
        for row in rows.values():
            row.note = f"{finished.job.folder}: {error}"
        return None


def measure(planned, runs, finished, corner):
    """One row a point from a finished table job."""
    cell, one = planned.cell, planned.constraint
    if one.kind == "pulse":
        return measure_pulse(planned, runs, finished, corner)
    rows = {id(point): Row(cell.name, table_label(one), point_label(point), point.data_slew, point.clock_slew, point.value)
            for point in planned.points}
    files = job_files(finished, runs, rows)
    if files is None:
        return list(rows.values())

    results = {}
    for run, file in zip(runs, files):
        try:
            wave = read_waveform(Path(finished.job.folder) / file, nodes(cell, one), run.stop)
            held(wave, cell, one, corner.vdd, run.begin)
            wave = wave.since(run.begin)
            placed(wave, cell, one, corner.vdd, run.offset)
            if run.kind == "tighter":
                results[(id(run.point), run.kind)] = distance(wave.volts[nodes(cell, one)[2]], corner.vdd, one.q_levels[0])
            else:
                results[(id(run.point), run.kind)] = figure(wave, cell, one, corner.vdd)
        except MeasureError as error:
            results[(id(run.point), run.kind)] = error

    for point in planned.points:
        row = rows[id(point)]
        nominal, at_value = results[(id(point), "relaxed")], results[(id(point), "value")]
        if isinstance(nominal, MeasureError):
            row.note = f"relaxed run: {nominal}"
            continue
        if one.outcome == "switch":
            row.nominal_ps = nominal * 1e12
        if isinstance(at_value, MeasureError):
            row.note = f"run at the value: {at_value}"
            continue
        if one.outcome == "switch":
            row.at_value_ps = at_value * 1e12
            row.measure = push_out(at_value, nominal)
            row.verdict = "pass" if within(row.measure, cell.pushout) else "fail"
            continue
        row.measure = at_value
        tighter = results[(id(point), "tighter")]
        if isinstance(tighter, MeasureError):
            row.note = f"run {TIGHTER_PS:g} ps tighter: {tighter}"
            continue
        row.tighter = tighter
        row.note = f"relaxed excursion {100 * nominal:.2f}%, {100 * tighter:.2f}% at {TIGHTER_PS:g} ps tighter"
        row.verdict = "pass" if keep_verdict(at_value, tighter, cell.pushout) else "fail"
    return list(rows.values())


def keep_verdict(at_value, tighter, target, tolerance=TOLERANCE):
    """A keep-value point: Q's excursion at the written value within the window's upper edge, and its distance
    from the stored level TIGHTER_PS less safe at or past the lower edge. A pulse width is judged the same way
    from its push-out at the written width and TIGHTER_PS narrower (NO_CAPTURE where Q does not switch)."""
    return at_value <= target + tolerance and tighter >= target - tolerance


def pulse_placed(wave, run, nodes_read, vdd):
    """Fails when CLK or D leaves the PWL asked for by more than an edge moved by PLACEMENT_PS would."""
    for node, points, ramp_ps in ((nodes_read[0], run.clock_pwl, run.clock_ramp_ps),
                                  (nodes_read[1], run.data_pwl, run.data_ramp_ps)):
        error = pulse_error(wave.time, wave.volts[node], points)
        if error > vdd * PLACEMENT_PS / ramp_ps:
            raise WaveformError(f"{node} is {1e3 * error:.4f} mV off the pulse asked for")


def measure_pulse(planned, runs, finished, corner):
    """One row a point from a finished pulse-width job: push-out at the written width and TIGHTER_PS narrower."""
    cell, pulse = planned.cell, planned.constraint
    rows = {id(point): Row(cell.name, table_label(pulse), point_label(point), None, point.clock_slew, point.value)
            for point in planned.points}
    files = job_files(finished, runs, rows)
    if files is None:
        return list(rows.values())

    read = pulse_nodes(cell, pulse)
    results = {}
    for run, file in zip(runs, files):
        try:
            wave = read_waveform(Path(finished.job.folder) / file, read, run.stop)
            pulse_placed(wave, run, read, corner.vdd)
            results[(id(run.point), run.kind)] = pulse_clock_to_q(wave.time, wave.volts[read[2]], corner.vdd,
                                                                  pulse.q_levels, run.start, run.capture)
        except MeasureError as error:
            results[(id(run.point), run.kind)] = error

    for point in planned.points:
        row = rows[id(point)]
        nominal, at_value, narrower = (results[(id(point), kind)] for kind in ("relaxed", "value", "narrower"))
        if isinstance(nominal, MeasureError):
            row.note = f"wide pulse: {nominal}"
            continue
        row.nominal_ps = nominal * 1e12

        # A late capture past the end of the run reads as none, which passes the narrower pulse.
        window = min(run.stop - run.capture for run in runs if run.point is point)
        if not 0 < CAPTURE_WINDOW * nominal <= window:
            row.note = f"the runs end {window * 1e12:.1f} ps after the capture time, under {CAPTURE_WINDOW} nominal clock-to-Q"
            continue
        if isinstance(at_value, MeasureError):
            row.note = f"pulse of the written width: {at_value}"
            continue
        row.at_value_ps = at_value * 1e12
        row.measure = push_out(at_value, nominal)
        if isinstance(narrower, WaveformError):
            row.note = f"pulse {TIGHTER_PS:g} ps narrower: {narrower}"
            continue
        if isinstance(narrower, CaptureError):
            row.tighter = NO_CAPTURE
            row.note = f"no capture {TIGHTER_PS:g} ps narrower: {narrower}"
        else:
            row.tighter = push_out(narrower, nominal)
        row.verdict = "pass" if keep_verdict(row.measure, row.tighter, cell.pushout) else "fail"
    return list(rows.values())


# SEVERAL SENSITISING STATES

def states_verdict(figures, target, tolerance=TOLERANCE):
    """(state that sets the entry, passes) from each state's push-out or excursion at the written value ({state:
    share, or None where the state failed}). The state with the largest figure is the one the written value
    belongs to, and it must be within the window; every other state must stay at or under the window's upper
    edge. A state that failed fails the entry."""
    if not figures:
        raise PushoutError("no state to judge")
    if any(value is None for value in figures.values()):
        return None, False
    state = max(figures, key=figures.get)
    passes = within(figures[state], target, tolerance) and all(value <= target + tolerance for value in figures.values())
    return state, passes


def keep_states_verdict(figures, target, tolerance=TOLERANCE):
    """(state that sets the entry, passes) of a keep-value table from {state: (excursion at the value, distance
    TIGHTER_PS less safe)}, None where a run failed. The state that loses its level soonest, the largest distance
    at the tighter run, sets the entry and must pass keep_verdict; every state must stay within the window's upper
    edge at the value."""
    if not figures:
        raise PushoutError("no state to judge")
    if any(value is None or tighter is None for value, tighter in figures.values()):
        return None, False
    state = max(figures, key=lambda name: figures[name][1])
    passes = keep_verdict(*figures[state], target, tolerance) and all(value <= target + tolerance for value, _ in figures.values())
    return state, passes


def pulse_levels_verdict(figures, target, tolerance=TOLERANCE):
    """(data level that sets the entry, passes) of a pulse-width table from {level: (push-out at the written width,
    push-out TIGHTER_PS narrower or NO_CAPTURE)}, None where a run failed. The level that fails soonest sets the
    entry: no capture TIGHTER_PS narrower, else the largest push-out there, a tie going to the larger push-out at
    the width. It must pass keep_verdict, and every level must stay within the window's upper edge at the width."""
    if not figures:
        raise PushoutError("no data level to judge")
    if any(value is None or narrower is None for value, narrower in figures.values()):
        return None, False
    level = max(figures, key=lambda name: (figures[name][1], figures[name][0]))
    passes = keep_verdict(*figures[level], target, tolerance) and all(value <= target + tolerance for value, _ in figures.values())
    return level, passes


def merge(planned, measured):
    """Rows of each written table from the rows of its states' searches (planned and measured in the same order):
    a table searched in one state keeps its rows, one searched in several gets one row a point naming the state
    that sets the entry, with every state's figure."""
    tables = {}
    for one, rows in zip(planned, measured):
        tables.setdefault((one.cell.name, one.constraint.table_name), []).append((one, rows))
    merged = []
    for (cell_name, table_name), states in tables.items():
        cell = states[0][0].cell
        expected = [one.state for one in {**cell.tables, **cell.pulse_tables}[table_name]]
        if len(expected) == 1:
            merged += states[0][1]
            continue
        found = [one.constraint.state for one, _ in states]
        if found != expected or len({len(rows) for _, rows in states}) != 1:
            merged.append(Row(cell_name, table_label(states[0][0].constraint),
                              note=f"results of states {found} with {[len(rows) for _, rows in states]} points, "
                                   f"the description lists {expected}"))
            continue
        for at, row in enumerate(states[0][1]):
            by_state = {one.constraint.state: rows[at] for one, rows in states}
            if any((other.point, other.data_slew, other.clock_slew) != (row.point, row.data_slew, row.clock_slew)
                   for other in by_state.values()):
                raise PushoutError(f"{cell_name} {table_name}: the states were measured at different points")
            figures = {state: other.measure for state, other in by_state.items()}
            if states[0][0].constraint.kind == "pulse":
                state, passes = pulse_levels_verdict({name: (other.measure, other.tighter) for name, other in by_state.items()},
                                                     cell.pushout)
            elif states[0][0].constraint.outcome == "keep":
                state, passes = keep_states_verdict({name: (other.measure, other.tighter) for name, other in by_state.items()},
                                                    cell.pushout)
            else:
                state, passes = states_verdict(figures, cell.pushout)
            chosen = by_state[state] if state else row
            notes = [f"{name}: {other.note}" for name, other in by_state.items() if other.note]
            merged.append(Row(cell_name, row.table, row.point, row.data_slew, row.clock_slew, row.value,
                              chosen.nominal_ps if state else None, chosen.at_value_ps if state else None,
                              figures[state] if state else None, "pass" if passes else "fail", "; ".join(notes),
                              state or "", figures))
            merged[-1].tighter = chosen.tighter if state else None
            if states[0][0].constraint.kind == "pulse":
                merged[-1].tighter_states = {name: other.tighter for name, other in by_state.items()}
    return merged


def check(library_path, cell_names, corner, workers=DEFAULT_WORKERS, build=BUILD, points=None):
    """One row a point of every setup, hold and min_pulse_width table of the cells in a written library, at the
    table's grid points or at the pairs points lists for it ({(cell, table): [(data slew, clock slew)]})."""
    corner = from_kit(corner) if isinstance(corner, str) else corner
    settings, _ = study.load_grid()
    library = liberty.read(library_path)
    check_corner(library, corner)
    planned, rows = plan(library, cell_names, points=points)
    jobs = [job_of(one, corner, settings, Path(build) / corner.name / one.cell.name / one.constraint.name)
            for one in planned]
    if jobs:
        finished = run_all([job for job, _ in jobs], workers)
        measured = [measure(one, runs, done, corner) for one, (_, runs), done in zip(planned, jobs, finished)]
        rows += merge(planned, measured)
    order = {name: at for at, name in enumerate(cell_names)}
    return sorted(rows, key=lambda row: order.get(row.cell, len(order)))


# REPORT

def shown(path):
    """A path as a report gives it: relative to the project, or under $PDK_ROOT."""
    text = str(path)
    try:
        return str(Path(text).resolve().relative_to(ROOT))
    except ValueError:
        pass
    kits = os.environ.get("PDK_ROOT")
    if kits and text.startswith(kits.rstrip("/") + "/"):
        return "$PDK_ROOT" + text[len(kits.rstrip("/")):]
    return text


def _number(value, format):
    return "-" if value is None else format.format(value)


def states_text(row):
    """Each state's push-out or excursion in %, for a row of a table searched in several states."""
    if not row.states:
        return "-"
    return ", ".join(f"{state} {_number(None if value is None else 100 * value, '{:.2f}')}" for state, value in row.states.items())


def is_pulse(row):
    return row.table.split()[1:2] == [pulsewidth.TIMING_TYPE]


def narrower_text(value):
    """A push-out TIGHTER_PS narrower in %, or no capture."""
    if value == NO_CAPTURE:
        return "no capture"
    return _number(None if value is None else 100 * value, "{:.2f}")


def levels_text(row):
    """Each data level's push-out at the written width and TIGHTER_PS narrower, in %."""
    if not row.states:
        return "-"
    return ", ".join(f"{level} {_number(None if value is None else 100 * value, '{:.2f}')} / "
                     f"{narrower_text(row.tighter_states.get(level))}" for level, value in row.states.items())


def write_report(rows, run, library_path, corner_name, problem=None, path=REPORT):
    passed = sum(row.verdict == "pass" for row in rows)
    lines = ["# Push-out at the written constraint values", "",
             f"Made by {run}.", "",
             f"Library {shown(library_path)} at {corner_name}. Every setup and hold table was read at its four grid corners "
             "and at the inner grid point nearest the middle of each axis range. At each point one transient placed D's "
             "50% crossing exactly at the written value from CLK's 50% crossing, and a relaxed one placed it "
             f"{RELAXED_RAMPS} ramp lengths of each edge and {RELAXED_CLOCK_TO_Q} clock-to-Q guesses away on the safe "
             "side for the nominal clock-to-Q. Every run started in the clocked prior state of the benches: the "
             "operating point solved with CLK high and both latches at Q's old level, a pin whose starting level differs "
             "moved while CLK was high, then CLK fell and stayed low for its low phase before the tested edges. Each "
             "table ran in one ngspice session with the project's simulator settings, and clock-to-Q was measured from "
             "the written waveforms by linear interpolation of the 50% crossings after that low phase began.", "",
             f"A switching table passes when its push-out is within {100 * TOLERANCE:g} points of the cell's push-out "
             f"fraction. A flop that must keep its value flips rather than glitches, so its Q excursion jumps from a "
             "fraction of a percent to the whole swing within the search's resolution and no offset shows the window. "
             f"A keep-value point therefore ran a third time, {TIGHTER_PS:g} ps less safe than the written value, and "
             "passes when the excursion at the value is at most the window's upper edge and Q's largest distance from "
             f"its level {TIGHTER_PS:g} ps tighter is at least its lower edge. A glitch, a Q that does not settle, or D "
             f"placed more than {PLACEMENT_PS:g} ps off the value fails the point.", "",
             "A table searched in several sensitising states was simulated in each state at the written value, which "
             "is the largest of the states' values. In a switching table the state with the largest push-out sets the "
             "entry and must be within the window; in a keep-value table the state with the largest distance at the "
             "tighter run sets it and must pass as above. Every other state must stay at or under the window's upper "
             "edge at the value, and a state that fails to capture or settle fails the point. The columns give the "
             "state that sets the entry and each state's figure at the value; the clock-to-Q columns are those of the "
             "state that sets it.", "",
             "Every min_pulse_width table was read at its first and last CLK slew and at the inner one nearest the "
             "middle of its range, and each data level of the table was simulated at the written width, which is the "
             "largest of the levels' values. A pulse is two full ramps of the clock's ramp whose 50% points are the "
             "width apart, and a pulse narrower than the ramp is their sum, so it turns back before the rail. D moved to "
             "the new level in the prior state, while CLK was high. A high pulse rises after CLK's fall and low phase, "
             "and a low pulse is that fall. Clock-to-Q runs from the capturing edge's ideal "
             "50% time (the leading edge of a high pulse, the trailing edge of a low one) to Q's 50% crossing, and "
             "its nominal value comes from a wide pulse of the full ramp and "
             f"{PULSE_RELAXED_CLOCK_TO_Q} clock-to-Q guesses, in the same session.", "",
             "A pulse-width point is judged like a keep-value point. At slow clock slews the flop captures with about "
             "its nominal clock-to-Q down to the written width and stops capturing just below it, so no width shows "
             f"the window. Each point therefore ran a third pulse, {TIGHTER_PS:g} ps narrower than the written width, "
             "and passes when Q captures at the written width with a push-out at most the window's upper edge and, "
             f"{TIGHTER_PS:g} ps narrower, Q is not captured or pushes out at least the window's lower edge. Of the "
             f"data levels, the one that fails soonest {TIGHTER_PS:g} ps narrower (no capture, else the larger "
             "push-out, a tie going to the larger push-out at the width) sets the entry and must pass as above. "
             "Every other level must capture within the upper edge at the written width. In the narrower pulse, Q "
             "that does not switch once to its new level counts as not captured. In the wide pulse and at the written "
             "width, Q that leaves its old level before the capturing edge, a glitch, or a Q that does not settle "
             f"fails the point, and so do CLK or D off the pulse asked for by more than an edge moved {PLACEMENT_PS:g} "
             f"ps in any run, and runs that end less than {CAPTURE_WINDOW} nominal clock-to-Q after the capture time.", ""]
    if problem:
        lines += [f"The check could not run: {problem}", ""]
    constraints, pulses = [row for row in rows if not is_pulse(row)], [row for row in rows if is_pulse(row)]
    lines += [f"{passed} of {len(rows)} points pass.", "",
              "| Cell | Table | Point | D slew (ns) | CLK slew (ns) | Value (ns) | Nominal clock-to-Q (ps) | "
              "Clock-to-Q at value (ps) | Push-out or excursion (%) | Set by | Each state (%) | Verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in constraints:
        lines.append(f"| {row.cell} | {row.table} | {row.point} | {_number(row.data_slew, '{:g}')} | "
                     f"{_number(row.clock_slew, '{:g}')} | {_number(row.value, '{:.5f}')} | {_number(row.nominal_ps, '{:.2f}')} | "
                     f"{_number(row.at_value_ps, '{:.2f}')} | {_number(None if row.measure is None else 100 * row.measure, '{:.2f}')} | "
                     f"{row.state or '-'} | {states_text(row)} | {row.verdict} |")
    if pulses:
        lines += ["", "## Pulse widths", "",
                  f"| Cell | Table | Point | CLK slew (ns) | Width (ns) | Nominal clock-to-Q (ps) | Clock-to-Q at width (ps) | "
                  f"Push-out at width (%) | Push-out {TIGHTER_PS:g} ps narrower (%) | Set by | "
                  f"Each level, at width / {TIGHTER_PS:g} ps narrower (%) | Verdict |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in pulses:
            lines.append(f"| {row.cell} | {row.table} | {row.point} | {_number(row.clock_slew, '{:g}')} | "
                         f"{_number(row.value, '{:.5f}')} | {_number(row.nominal_ps, '{:.2f}')} | "
                         f"{_number(row.at_value_ps, '{:.2f}')} | {_number(None if row.measure is None else 100 * row.measure, '{:.2f}')} | "
                         f"{narrower_text(row.tighter)} | {row.state or '-'} | {levels_text(row)} | {row.verdict} |")
    notes = [row for row in rows if row.note]
    if notes:
        lines += ["", "Notes:", ""]
        lines += [f"- {' '.join(part for part in (row.cell, row.table, row.point) if part != '-')}: {row.note}" for row in notes]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m bihold.qa.pushout")
    parser.add_argument("library")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default=DEFAULT_CORNER)
    parser.add_argument("--workers", type=int, default=DEFAULT_WORKERS)
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    run = runname.name(shlex.join(["python", "-m", "bihold.qa.pushout"] + argv))
    try:
        rows = check(args.library, args.cells, args.corner, args.workers, args.build)
    except Exception as error:  # a check that cannot run fails with its reason
        problem = f"{type(error).__name__}: {error}"
        write_report([], run, args.library, args.corner, problem, args.report)
        print(f"pushout: {problem}", file=sys.stderr)
        return 1
    write_report(rows, run, args.library, args.corner, path=args.report)
    for row in rows:
        measure = "-" if row.measure is None else f"{100 * row.measure:.2f}%"
        states = f"set by {row.state or 'no state'} ({states_text(row)}) " if row.states else ""
        if is_pulse(row):
            narrower = narrower_text(row.tighter) + ("%" if row.tighter not in (None, NO_CAPTURE) else "")
            measure += f" at the width, {narrower} {TIGHTER_PS:g} ps narrower"
            states = f"set by {row.state or 'no level'} ({levels_text(row)}) " if row.states else ""
        print(f"{row.verdict:4} {row.cell} {row.table} {row.point} value {_number(row.value, '{:.5f}')} ns "
              f"tcq {_number(row.nominal_ps, '{:.2f}')} -> {_number(row.at_value_ps, '{:.2f}')} ps {measure} {states}{row.note}")
    failed = [row for row in rows if row.verdict != "pass"]
    print(f"pushout: {len(rows) - len(failed)} of {len(rows)} points pass; report {args.report}")
    return 1 if failed or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
