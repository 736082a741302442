import functools
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bihold.char import logic, pulsewidth
from bihold.liberty import LibertyError, parse, table

ROOT = Path(__file__).resolve().parents[2]

ROLES = {"clock", "data", "output", "power", "ground", "nwell", "pwell", "scan_enable", "scan_in", "enable", "reset", "set"}
TIMING_TYPES = {"setup_rising", "hold_rising"}
EDGES = {"rise", "fall"}
OUTCOMES = {"switch", "keep"}


class CellError(Exception):
    pass


def expand(text, where):
    """A path from a description: $PDK_ROOT and other variables expanded, relative paths from the project root."""
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise CellError(f"{where}: unset variable in {text!r}")
    path = Path(expanded)
    return path if path.is_absolute() else ROOT / path


@dataclass(frozen=True)
class Constraint:
    """One search of a written constraint table: the constrained pin and edge, the side pins it holds, and the
    level Q holds before the clock edge. A table searched in several sensitising states has one Constraint a
    state, each with its state label, and the largest value of its states is written."""
    pin: str
    timing_type: str
    edge: str
    outcome: str
    side: dict = field(default_factory=dict)
    state: str = ""
    q_before: int = None
    q_after: int = None

    @property
    def kind(self):
        return self.timing_type.split("_")[0]

    @property
    def table(self):
        return f"{self.edge}_constraint"

    @property
    def table_name(self):
        """The written table this search belongs to, which also keys its recorded index."""
        return f"{self.pin}_{self.timing_type}_{self.edge}"

    @property
    def name(self):
        return f"{self.table_name}_{self.state}" if self.state else self.table_name

    @property
    def data_levels(self):
        """(from, to) of the constrained pin, as 0 or 1."""
        return (0, 1) if self.edge == "rise" else (1, 0)

    @property
    def captured(self):
        """The level of the constrained pin that counts at the clock edge: the new one for setup, the old one for hold."""
        start, end = self.data_levels
        return end if self.kind == "setup" else start

    @property
    def q_levels(self):
        """(Q before the edge, Q after it). Without a state worked out from next_state, the constrained pin is
        the data pin: Q takes its captured level, and a keep table starts with Q already there."""
        if self.q_before is not None:
            return self.q_before, self.q_after
        after = self.captured
        before = after if self.outcome == "keep" else 1 - after
        return before, after


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    pins: dict
    ff: dict
    storage: dict
    pushout: float
    clock_to_q_guess_ps: float
    constraints: list
    area: float = None
    kit: bool = False
    lef: Path = None
    verilog: Path = None
    source: Path = None
    estimate: bool = True
    index: dict = field(default_factory=dict)   # corner -> table name -> (data slews, clock slews), no refinement
    held: dict = field(default_factory=dict)    # pin -> 0 or 1, held in every bench that does not drive it
    clock_to_q_data: str = None                 # the pin the clock-to-Q bench drives to Q's new level
    pulses: list = field(default_factory=list)  # min_pulse_width searches of the clock, one a pulse and data level

    def simulated_netlist(self, corner_name, build=ROOT / "build"):
        """The netlist every bench simulates: the pre-layout estimate of a plain netlist, or the netlist as drawn."""
        if not self.estimate:
            return self.netlist
        path = Path(build) / corner_name / f"{self.name}.spice"
        if not path.is_file():
            raise CellError(f"{self.name}: no estimated netlist {path}: run bihold prelayout write")
        return path

    def role(self, role):
        found = [pin for pin, kind in self.pins.items() if kind == role]
        if len(found) != 1:
            raise CellError(f"{self.name}: {len(found)} pins have role {role}")
        return found[0]

    @property
    def clock(self):
        return self.role("clock")

    @property
    def output(self):
        return self.role("output")

    @property
    def inputs(self):
        return [pin for pin in self.ports if self.pins[pin] not in ("power", "ground", "nwell", "pwell", "output")]

    def supply_level(self, pin, vdd):
        kind = self.pins[pin]
        if kind in ("power", "nwell"):
            return vdd
        if kind in ("ground", "pwell"):
            return 0.0
        raise CellError(f"{self.name}: {pin} is no supply")

    def footprint_area(self):
        """The written area: the description's, or the LEF macro's SIZE for a kit cell."""
        if self.area is not None:
            return float(self.area)
        if self.lef is None or not self.lef.is_file():
            raise CellError(f"{self.name}: no area and no LEF")
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(self.name)}\s*$(.*?)^END {re.escape(self.name)}\s*$", text, re.M | re.S)
        size = match and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match[1], re.M)
        if not size:
            raise CellError(f"{self.name}: no SIZE in {self.lef}")
        return round(float(size[1]) * float(size[2]), 6)

    def constraint(self, name):
        for one in self.constraints:
            if one.name == name:
                return one
        raise CellError(f"{self.name}: no constraint table {name}")

    @property
    def tables(self):
        """{written table name: [its searches, one a sensitising state]}, in description order."""
        found = {}
        for one in self.constraints:
            found.setdefault(one.table_name, []).append(one)
        return found

    @property
    def pulse_tables(self):
        """{written min_pulse_width table name: [its searches, one a data level]}, high pulse first."""
        found = {}
        for one in self.pulses:
            found.setdefault(one.table_name, []).append(one)
        return found

    @property
    def data_pin(self):
        """The pin that the clock-to-Q bench drives."""
        return self.clock_to_q_data or self.ff["next_state"]


def _require(data, key, where, kind=None):
    if key not in data:
        raise CellError(f"{where}: missing key {key}")
    value = data[key]
    if kind is not None and not isinstance(value, kind):
        raise CellError(f"{where}: {key} must be {kind.__name__}, not {type(value).__name__}")
    return value


# RECORDED INDEX
INDEX_AXES = {"data_slews": "constrained_pin_transition", "clock_slews": "related_pin_transition"}


@functools.lru_cache(maxsize=None)
def _kit_cell(path, name, stamp):
    first = re.compile(r"^\s*cell\s*\(", re.M)
    text = Path(path).read_text()
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text, re.M)
    if start is None:
        raise CellError(f"{path}: no cell {name}")
    after = first.search(text, start.end())
    body = text[start.start():after.start()] + "}\n" if after else text[start.start():]
    return parse(text[:first.search(text).start()] + body, filename=str(path))


def kit_cell(path, name):
    """A Liberty file's header and one of its cells, parsed alone because a whole kit file takes seconds to read.
    Line numbers in a parse error count from the start of that text."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no Liberty file {path}")
    return _kit_cell(str(path), name, path.stat().st_mtime_ns)


def kit_index_points(cell, corner_name, table_names):
    """{constraint table: {template variable: the kit's index points}} of the named tables of a kit cell at a corner,
    read by variable name from the kit's Liberty for that corner."""
    from bihold.char.corner import CornerError, from_kit

    try:
        path = from_kit(corner_name).kit_library
        library = kit_cell(path, cell.name)
        kit_pins = {pin.name: pin for pin in library.group("cell", cell.name).groups("pin")}
    except (CornerError, LibertyError) as error:
        raise CellError(f"{cell.name} at {corner_name}: {error}") from None
    found = {}
    for one in [cell.tables[name][0] if name in cell.tables else cell.constraint(name) for name in table_names]:
        timings = [timing for timing in kit_pins[one.pin].groups("timing") if timing.get("related_pin") == cell.clock
                   and timing.get("timing_type") == one.timing_type] if one.pin in kit_pins else []
        groups = [group for timing in timings for group in timing.groups(one.table)]
        if len(groups) != 1:
            raise CellError(f"{cell.name} at {corner_name}: {path} has {len(groups)} {one.table} tables of "
                            f"{one.timing_type} on {one.pin}, not one")
        try:
            axes = table(library, groups[0]).axes
        except LibertyError as error:
            raise CellError(f"{cell.name} at {corner_name}: {error}") from None
        found[one.table_name] = {variable: tuple(float(point) for point in points) for variable, points in axes.items()}
    return found


def _check_recorded_index(cell, where):
    """Every corner of a recorded index must be a kit corner, and a kit cell's recorded index must hold the kit's
    own index points of that corner, so the kit median can be taken on the shipped values."""
    from bihold.char.corner import CornerError, from_kit

    for corner_name, tables in cell.index.items():
        if not cell.kit:
            try:
                from_kit(corner_name)
            except CornerError as error:
                raise CellError(f"{where} [index.{corner_name}]: {error}") from None
            continue
        kit_points = kit_index_points(cell, corner_name, tables)
        for table_name, axes in tables.items():
            spot = f"{where} [index.{corner_name}.{table_name}]"
            if set(kit_points[table_name]) != set(INDEX_AXES.values()):
                raise CellError(f"{spot}: the kit's table has variables {sorted(kit_points[table_name])}, "
                                f"not {sorted(INDEX_AXES.values())}")
            for (key, variable), recorded in zip(INDEX_AXES.items(), axes):
                for point in kit_points[table_name][variable]:
                    if not any(math.isclose(point, value, rel_tol=1e-9) for value in recorded):
                        raise CellError(f"{spot}: {key} lacks the kit's point {point:g} ({variable} of the kit's "
                                        f"table at {corner_name})")


# SENSITISING STATES
def _state_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items()) or "no side pins"


def _sensitising(tree, text, pin, captured, levels, q_before, spot, shown):
    """Q's level after the clock edge with pin at its captured level, once next_state is seen to follow pin in
    this state: with pin at 0 and at 1 it must give different levels."""
    stored_levels = [q_before] if q_before is not None else [0, 1]
    unset = logic.names(tree) - set(levels) - {pin, "IQ"}
    if unset:
        raise CellError(f"{spot}: {shown} ({_state_text(levels)}) leave {', '.join(sorted(unset))} of next_state "
                        f"{text!r} unset")
    outcomes = {(stored, level): logic.evaluate(tree, {**levels, "IQ": stored, pin: level})
                for stored in stored_levels for level in (0, 1)}
    if all(outcomes[(stored, 0)] == outcomes[(stored, 1)] for stored in stored_levels):
        stored_text = "" if q_before is None else f" Q={q_before}"
        raise CellError(f"{spot}: {shown} ({_state_text(levels)}{stored_text}) does not sensitise {pin}: next_state "
                        f"{text!r} gives the same level with {pin} at 0 and at 1")
    if len({outcomes[(stored, captured)] for stored in stored_levels}) != 1:
        raise CellError(f"{spot}: next_state {text!r} depends on the stored level in {shown} ({_state_text(levels)}); "
                        "give Q's level before the edge")
    return outcomes[(stored_levels[0], captured)]


def _search(table, state, side, held, pins, ff, tree, spot, labelled):
    """The search of a table in one state: its side pins, and Q before and after the edge, checked against
    next_state and the table's declared outcome."""
    output = next(pin for pin, role in pins.items() if role == "output")
    q_before = None
    levels = {}
    for name, level in state.items():
        if level not in (0, 1):
            raise CellError(f"{spot}: state level {name}={level!r} must be 0 or 1")
        if name == output:
            q_before = level
        elif name not in pins or pins[name] in ("power", "ground", "nwell", "pwell", "output", "clock") or name == table.pin:
            raise CellError(f"{spot}: state pin {name} must be {output} or an input other than {table.pin}")
        else:
            levels[name] = level
    label = "_".join(f"{name}{level}" for name, level in state.items())
    where = f"state {label}" if labelled else "the side pins"
    driven = {pin: level for pin, level in {**held, **side, **levels}.items() if pin != table.pin}
    q_after = _sensitising(tree, ff["next_state"], table.pin, table.captured, driven, q_before, spot, where)
    if q_before is None:
        q_before = 1 - q_after if table.outcome == "switch" else q_after
        _sensitising(tree, ff["next_state"], table.pin, table.captured, driven, q_before, spot, where)
    outcome = "switch" if q_before != q_after else "keep"
    if outcome != table.outcome:
        raise CellError(f"{spot}: in {where} Q goes from {q_before} to {q_after}, so the outcome is {outcome}, "
                        f"not {table.outcome}")
    return Constraint(pin=table.pin, timing_type=table.timing_type, edge=table.edge, outcome=table.outcome,
                      side={**side, **levels}, state=label if labelled else "", q_before=q_before, q_after=q_after)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no cell description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    where = str(path)
    name = _require(data, "name", where, str)
    ports = _require(data, "ports", where, list)
    pins = _require(data, "pins", where, dict)
    if set(ports) != set(pins):
        raise CellError(f"{where}: ports {sorted(ports)} and pins {sorted(pins)} differ")
    for pin, role in pins.items():
        if role not in ROLES:
            raise CellError(f"{where}: pin {pin} has unknown role {role!r}")
    ff = _require(data, "ff", where, dict)
    for key in ("clocked_on", "next_state", "output", "function"):
        _require(ff, key, f"{where} [ff]", str)
    storage = _require(data, "storage", where, dict)
    if not storage or any(value not in ("IQ", "!IQ") for value in storage.values()):
        raise CellError(f"{where}: [storage] must map nodes to IQ or !IQ")
    search = _require(data, "search", where, dict)
    pushout = float(_require(search, "pushout", f"{where} [search]"))
    if not 0 < pushout < 1:
        raise CellError(f"{where}: pushout {pushout} is no fraction")
    guess = float(_require(search, "clock_to_q_guess_ps", f"{where} [search]"))

    held = dict(data.get("held", {}))
    for pin, level in held.items():
        if pin not in pins or pins[pin] in ("power", "ground", "nwell", "pwell", "output", "clock") or level not in (0, 1):
            raise CellError(f"{where}: [held] {pin} must be an input pin held at 0 or 1")
    try:
        next_state = logic.parse(ff["next_state"])
    except logic.LogicError as error:
        raise CellError(f"{where} [ff]: next_state: {error}") from None
    unknown = logic.names(next_state) - set(pins) - {"IQ"}
    if unknown:
        raise CellError(f"{where} [ff]: next_state names {sorted(unknown)}, which are no pins")

    bench = _require(data, "clock_to_q", where, dict)
    data_pin = _require(bench, "data", f"{where} [clock_to_q]", str)
    if data_pin not in pins or pins[data_pin] != "data":
        raise CellError(f"{where} [clock_to_q]: data pin {data_pin} must be a pin of role data")
    if data_pin in held:
        raise CellError(f"{where}: [held] {data_pin} is the data pin that the clock-to-Q bench drives")
    _sensitising(next_state, ff["next_state"], data_pin, 1, dict(held), None, f"{where} [clock_to_q]", "the held pins")

    constraints = []
    for at, entry in enumerate(data.get("constraint", [])):
        spot = f"{where} constraint {at + 1}"
        pin, timing_type = _require(entry, "pin", spot, str), _require(entry, "timing_type", spot, str)
        edge, outcome = _require(entry, "edge", spot, str), _require(entry, "outcome", spot, str)
        side = dict(entry.get("side", {}))
        if pin not in pins:
            raise CellError(f"{spot}: unknown pin {pin}")
        if timing_type not in TIMING_TYPES:
            raise CellError(f"{spot}: unknown timing_type {timing_type}")
        if edge not in EDGES:
            raise CellError(f"{spot}: unknown edge {edge}")
        if outcome not in OUTCOMES:
            raise CellError(f"{spot}: unknown outcome {outcome}")
        for side_pin, level in side.items():
            if side_pin not in pins or pins[side_pin] in ("power", "ground", "nwell", "pwell", "output", "clock") \
                    or side_pin == pin or level not in (0, 1):
                raise CellError(f"{spot}: side pin {side_pin} must be another input held at 0 or 1")
        states = entry.get("states", [{}])
        if not isinstance(states, list) or not states or not all(isinstance(state, dict) for state in states):
            raise CellError(f"{spot}: states must be a list of tables of levels")
        for state in states:
            one = _search(Constraint(pin=pin, timing_type=timing_type, edge=edge, outcome=outcome), state, side, held,
                          pins, ff, next_state, spot, len(states) > 1)
            if one.name in {other.name for other in constraints}:
                raise CellError(f"{spot}: {one.name} is listed twice")
            constraints.append(one)

    pulses = data.get("min_pulse_width", {"pulses": []})
    if not isinstance(pulses, dict) or set(pulses) != {"pulses"} or not isinstance(pulses["pulses"], list) \
            or len(set(pulses["pulses"])) != len(pulses["pulses"]) \
            or not set(pulses["pulses"]) <= set(pulsewidth.PULSES):
        raise CellError(f"{where} [min_pulse_width]: pulses must list {' and '.join(pulsewidth.PULSES)}, each once, "
                        "and nothing else")

    index = {}
    for corner_name, tables in data.get("index", {}).items():
        if not isinstance(tables, dict) or not all(isinstance(entry, dict) for entry in tables.values()):
            raise CellError(f"{where} [index.{corner_name}]: a recorded index is kept per corner, as [index.CORNER.TABLE]")
        index[corner_name] = {}
        for table_name, entry in tables.items():
            spot = f"{where} [index.{corner_name}.{table_name}]"
            if table_name not in {one.table_name for one in constraints}:
                raise CellError(f"{spot}: no such constraint table")
            axes = []
            for key in INDEX_AXES:
                values = _require(entry, key, spot, list)
                if len(values) < 2 or any(not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0
                                          for value in values) or any(b <= a for a, b in zip(values, values[1:])):
                    raise CellError(f"{spot}: {key} must be two or more rising positive slews")
                axes.append(tuple(float(value) for value in values))
            index[corner_name][table_name] = tuple(axes)

    cell = Cell(name=name, netlist=expand(_require(data, "netlist", where, str), where), ports=ports, pins=pins, ff=ff,
                storage=storage, pushout=pushout, clock_to_q_guess_ps=guess, constraints=constraints,
                area=data.get("area"), kit=bool(data.get("kit", False)),
                lef=expand(data["lef"], where) if "lef" in data else None,
                verilog=expand(data["verilog"], where) if "verilog" in data else None, source=path,
                estimate=_require(data, "estimate", where, bool) if "estimate" in data else True, index=index,
                held=held, clock_to_q_data=data_pin)
    cell.pulses = pulsewidth.pulses_of(cell, pulses["pulses"])
    _check_recorded_index(cell, where)
    return cell


def load_named(name, folder=ROOT / "cells"):
    return load(Path(folder) / f"{name}.toml")
