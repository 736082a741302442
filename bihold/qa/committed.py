import argparse
import difflib
import math
import re
import shlex
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bihold import liberty
from bihold.char import grids, pulsewidth, study
from bihold.char.cell import ROOT, CellError, load_named
from bihold.char.corner import CornerError, from_kit
from bihold.char.runner import JobError, run_all
from bihold.qa import pushout, unseen

POINTS = ROOT / "cells" / "committed_gate.toml"
BUILD = ROOT / "build" / "qa" / "committed"
LIBRARIES = "liberty"
SAMPLE = "cisample_"            # rebuilt in every CI run, so not held by this gate
DEFAULT_WORKERS = pushout.DEFAULT_WORKERS
CONSTRAINT_KINDS = ("setup_", "hold_")
TABLES = ("rise_constraint", "fall_constraint")
POINT_KEYS = {"a": ("data_slew", "clock_slew", "data_interval", "clock_interval"),
              "b": ("data_slew", "clock_slew", "data_interval", "clock_interval"),
              "grid": ("data_slew", "clock_slew", "data_index", "clock_index")}
PULSE_POINT_KEYS = {"a": ("clock_slew", "clock_interval"), "b": ("clock_slew", "clock_interval"),
                    "grid": ("clock_slew", "clock_index")}
POINT_NAMES = {"a": "point A", "b": "point B", "grid": "the push-out grid point"}


class CommittedError(Exception):
    pass


# POINTS OF A WRITTEN TABLE

def _third(axis, interval):
    low, high = axis[interval], axis[interval + 1]
    return grids.thirds([low, high])[0], [float(low), float(high)]


def table_points(table):
    """{"a", "b", "grid"} of a written table: A one third into the second interval of both axes, B one third into
    the last interval of both axes, and the push-out check's inner grid point."""
    if set(table.axes) != set(unseen.VARIABLES):
        raise CommittedError(f"table variables {sorted(table.axes)}, expected {' and '.join(unseen.VARIABLES)}")
    data = [float(value) for value in table.axes[unseen.VARIABLES[0]]]
    clock = [float(value) for value in table.axes[unseen.VARIABLES[1]]]
    if len(data) < 3 or len(clock) < 3:
        raise CommittedError(f"an index of {min(len(data), len(clock))} points has no second interval and no inner point")
    points = {}
    for name, (i, j) in (("a", (1, 1)), ("b", (len(data) - 2, len(clock) - 2))):
        (x, data_interval), (y, clock_interval) = _third(data, i), _third(clock, j)
        points[name] = {"data_slew": x, "clock_slew": y, "data_interval": data_interval, "clock_interval": clock_interval}
    i, j = pushout.inner_index(data), pushout.inner_index(clock)
    points["grid"] = {"data_slew": data[i], "clock_slew": clock[j], "data_index": i, "clock_index": j}
    return points


def pulse_points(table):
    """{"a", "b", "grid"} of a written min_pulse_width table: A one third into the second CLK-slew interval, B one
    third into the last, and the push-out check's inner CLK slew."""
    if list(table.axes) != [unseen.PULSE_VARIABLE]:
        raise CommittedError(f"table variables {list(table.axes)}, expected {unseen.PULSE_VARIABLE} alone")
    clock = [float(value) for value in table.axes[unseen.PULSE_VARIABLE]]
    if len(clock) < 3:
        raise CommittedError(f"an index of {len(clock)} points has no second interval and no inner point")
    points = {}
    for name, j in (("a", 1), ("b", len(clock) - 2)):
        y, clock_interval = _third(clock, j)
        points[name] = {"clock_slew": y, "clock_interval": clock_interval}
    j = pushout.inner_index(clock)
    points["grid"] = {"clock_slew": clock[j], "clock_index": j}
    return points


def is_pulse(table_name):
    return table_name.endswith(tuple(f"_{pulsewidth.TIMING_TYPE}_{edge}" for edge in pulsewidth.PULSES.values()))


def keys_of(table_name):
    return PULSE_POINT_KEYS if is_pulse(table_name) else POINT_KEYS


def points_of(table_name, table):
    return (pulse_points if is_pulse(table_name) else table_points)(table)


def point_text(name, point):
    if "data_slew" not in point:
        if name == "grid":
            return f"{POINT_NAMES[name]} ({point['clock_index']}) at CLK {point['clock_slew']:g} ns"
        return (f"{POINT_NAMES[name]} at CLK {point['clock_slew']:g} ns, one third into "
                f"[{point['clock_interval'][0]:g}, {point['clock_interval'][1]:g}]")
    if name == "grid":
        return (f"{POINT_NAMES[name]} ({point['data_index']},{point['clock_index']}) at D {point['data_slew']:g} ns, "
                f"CLK {point['clock_slew']:g} ns")
    return (f"{POINT_NAMES[name]} at D {point['data_slew']:g} ns, CLK {point['clock_slew']:g} ns, one third into "
            f"[{point['data_interval'][0]:g}, {point['data_interval'][1]:g}] and "
            f"[{point['clock_interval'][0]:g}, {point['clock_interval'][1]:g}]")


def same_point(listed, expected):
    def close(a, b):
        if isinstance(a, list):
            return isinstance(b, list) and len(a) == len(b) and all(close(x, y) for x, y in zip(a, b))
        return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)

    return set(listed) == set(expected) and all(close(listed[key], expected[key]) for key in expected)


# WRITTEN TABLES OF A LIBRARY

def written_tables(library):
    """{cell: {table name: Table}} of every setup, hold and min_pulse_width table of every cell, named as the cell
    descriptions name them (PIN_TIMINGTYPE_EDGE). Any other timing group with a constraint table is an error,
    because no search is defined for it."""
    found = {}
    for cell in library.groups("cell"):
        tables = found.setdefault(cell.name, {})
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                kind = str(timing.get("timing_type", ""))
                for table_kind in TABLES:
                    for group in timing.groups(table_kind):
                        if not kind.startswith(CONSTRAINT_KINDS) and kind != pulsewidth.TIMING_TYPE:
                            raise CommittedError(f"{cell.name} {pin.name}: no search is defined for a {kind or 'combinational'} "
                                                 f"{table_kind} table")
                        name = f"{pin.name}_{kind}_{table_kind.split('_')[0]}"
                        if name in tables:
                            raise CommittedError(f"{cell.name}: {name} is written twice")
                        tables[name] = liberty.table(library, group)
    return found


def relative(path, root):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        raise CommittedError(f"{path} is not inside {root}") from None


def points_text(libraries, root=ROOT):
    """The point file for the libraries, as the generator writes it."""
    names = [relative(path, root) for path in libraries]
    lines = [f"# Generated by `python -m bihold.qa.committed points {' '.join(names)}`.",
             "# Run it again in the commit that changes a listed library: the committed-library gate fails on a stale list.", ""]
    for name in names:
        library = liberty.read(Path(root) / name)
        for cell, tables in written_tables(library).items():
            for table_name, table in tables.items():
                try:
                    points = points_of(table_name, table)
                except (CommittedError, pushout.PushoutError) as error:
                    raise CommittedError(f"{name} {cell} {table_name}: {error}") from None
                keys = keys_of(table_name)
                lines += ["[[table]]", f'library = "{name}"', f'cell = "{cell}"', f'table = "{table_name}"']
                for key, point in points.items():
                    lines.append(f"{key} = {{ " + ", ".join(f"{item} = {toml_value(point[item])}" for item in keys[key]) + " }")
                lines.append("")
    return "\n".join(lines)


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


# THE POINT FILE

@dataclass
class Listed:
    library: str
    cell: str
    table: str
    points: dict


def read_points(path):
    """[Listed] from a point file; a missing or garbled file, a missing or mistyped key, or a table listed twice is
    an error. A min_pulse_width table's points have a CLK slew alone."""
    path = Path(path)
    if not path.is_file():
        raise CommittedError(f"no point file {path}: run python -m bihold.qa.committed points LIBRARY...")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CommittedError(f"{path}: {error}") from None
    if set(data) != {"table"} or not isinstance(data["table"], list) or not data["table"]:
        raise CommittedError(f"{path}: expected [[table]] entries only, found {sorted(data) or 'nothing'}")
    listed, seen = [], set()
    for at, entry in enumerate(data["table"], 1):
        spot = f"{path} table {at}"
        if not isinstance(entry, dict) or set(entry) != {"library", "cell", "table", *POINT_KEYS}:
            raise CommittedError(f"{spot}: keys {sorted(entry) if isinstance(entry, dict) else entry!r}, expected "
                                 f"{sorted({'library', 'cell', 'table', *POINT_KEYS})}")
        if not all(isinstance(entry[key], str) and entry[key] for key in ("library", "cell", "table")):
            raise CommittedError(f"{spot}: library, cell and table must be names")
        for name, keys in keys_of(entry["table"]).items():
            point = entry[name]
            if not isinstance(point, dict) or set(point) != set(keys):
                raise CommittedError(f"{spot}: {name} must hold {', '.join(keys)}")
            for key in keys:
                value = point[key]
                good = (isinstance(value, int) and not isinstance(value, bool) and value >= 0 if key.endswith("_index") else
                        isinstance(value, list) and len(value) == 2 and all(number(item) for item in value) if key.endswith("_interval")
                        else number(value))
                if not good:
                    raise CommittedError(f"{spot}: {name}.{key} = {value!r} is no {key.split('_')[1]}")
        key = (entry["library"], entry["cell"], entry["table"])
        if key in seen:
            raise CommittedError(f"{spot}: {' '.join(key)} is listed twice")
        seen.add(key)
        listed.append(Listed(entry["library"], entry["cell"], entry["table"], {name: entry[name] for name in POINT_KEYS}))
    return listed


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


# CHECKING THE LIST AGAINST THE LIBRARIES

@dataclass
class Library:
    name: str
    group: object = None
    corner: object = None
    cells: dict = field(default_factory=dict)      # cell name: description
    good: dict = field(default_factory=dict)       # (cell, table): Listed, fresh and searchable


def fail(failures, library, cell, table, point, reason):
    failures.append(f"FAIL {library} {cell} {table} {point}: {reason}")


def described(cell):
    """{table name: [its searches]} of every setup, hold and min_pulse_width table the description lists."""
    return {**cell.tables, **cell.pulse_tables}


def plan(listed, root=ROOT, loader=load_named):
    """([Library], failure lines): every listed library read and its tables matched with the list, the cell
    descriptions and the generator's points. A committed library that the list leaves out fails as well."""
    failures = []
    by_library = {}
    for one in listed:
        by_library.setdefault(one.library, []).append(one)
    folder = Path(root) / LIBRARIES
    for path in sorted(folder.glob("*.lib")) if folder.is_dir() else []:
        name = relative(path, root)
        if not path.name.startswith(SAMPLE) and name not in by_library:
            fail(failures, name, "-", "-", "-", "a committed library that the point file does not list")

    libraries = []
    for name, entries in by_library.items():
        library = Library(name)
        path = Path(root) / name
        try:
            if not path.is_file():
                raise CommittedError("no such library")
            library.group = liberty.read(path)
            corner_name = library.group.get("default_operating_conditions")
            if not isinstance(corner_name, str):
                raise CommittedError("no default_operating_conditions to name its corner")
            library.corner = from_kit(corner_name)
            pushout.check_corner(library.group, library.corner)
            written = written_tables(library.group)
        except (CommittedError, CornerError, pushout.PushoutError, liberty.LibertyError) as error:
            fail(failures, name, "-", "-", "-", str(error))
            continue
        libraries.append(library)

        named = {(one.cell, one.table): one for one in entries}
        for cell_name in sorted({one.cell for one in entries} - set(written)):
            fail(failures, name, cell_name, "-", "-", "a listed cell that the library does not hold")
        for cell_name, tables in written.items():
            for table_name in tables:
                if (cell_name, table_name) not in named:
                    fail(failures, name, cell_name, table_name, "-", "a written table that the point file does not name")
        for one in entries:
            if one.cell in written and one.table not in written[one.cell]:
                fail(failures, name, one.cell, one.table, "-", "a listed table that the library does not hold")

        for cell_name, tables in written.items():
            try:
                cell = loader(cell_name)
            except CellError as error:
                fail(failures, name, cell_name, "-", "-", str(error))
                continue
            library.cells[cell_name] = cell
            for table_name in sorted(set(described(cell)) - set(tables)):
                fail(failures, name, cell_name, table_name, "-", "the cell description lists it, the library does not hold it")
            for table_name in sorted(set(tables) - set(described(cell))):
                fail(failures, name, cell_name, table_name, "-", "written, but not in the cell description")

        for one in entries:
            if one.cell not in library.cells or one.table not in written.get(one.cell, {}) or one.table not in described(library.cells[one.cell]):
                continue
            try:
                expected = points_of(one.table, written[one.cell][one.table])
            except (CommittedError, pushout.PushoutError) as error:
                fail(failures, name, one.cell, one.table, "-", str(error))
                continue
            stale = [key for key in POINT_KEYS if not same_point(one.points[key], expected[key])]
            for key in stale:
                where = ("is no longer the inner grid point of the written index" if key == "grid" else
                         "no longer lies one third into the intervals it names")
                fail(failures, name, one.cell, one.table, POINT_NAMES[key],
                     f"the list has {point_text(key, one.points[key])}, which {where}; the written index gives "
                     f"{point_text(key, expected[key])}: run python -m bihold.qa.committed points again in the commit "
                     "that changes the library")
            if not stale:
                library.good[(one.cell, one.table)] = one
    return libraries, failures


# JOBS AND JUDGEMENT

@dataclass
class Planned:
    library: Library
    unseen: list        # [(unseen.Planned, {state: job})]
    pushout: list       # [(pushout.Planned, job, runs)]
    failed: list        # pushout's failed rows


def slews(point):
    """(data slew, clock slew) of a listed point, data slew None for a pulse width."""
    return point.get("data_slew"), point["clock_slew"]


def jobs_of(library, settings, build):
    """The searches at A and B (one job a state or data level, both points in one session) and the push-out runs
    at the grid point (one job a state or data level) of every good table of a library."""
    cells = sorted({cell for cell, _ in library.good})
    searched = {key: [slews(one.points["a"]), slews(one.points["b"])] for key, one in library.good.items()}
    grid = {key: [slews(one.points["grid"])] for key, one in library.good.items()}
    folder = Path(build) / Path(library.name).stem
    planned = unseen.plan(library.group, cells, library.corner, settings, folder / "unseen", searched,
                          loader=library.cells.__getitem__)
    searches, failed = pushout.plan(library.group, cells, loader=library.cells.__getitem__, points=grid)
    runs = []
    for one in searches:
        job, made = pushout.job_of(one, library.corner, settings, folder / "pushout" / one.cell.name / one.constraint.name)
        runs.append((one, job, made))
    return Planned(library, planned, runs, failed)


def table_line(library, cell, table, outcome, rows, row, failures):
    """The table's line, with the worst unseen error and its sign, after fail lines for each point that misses. A
    pulse width's push-out is given at the written width and TIGHTER_PS narrower."""
    for name, at in (("A", 0), ("B", 1)):
        one = rows[at]
        if not one["passes"]:
            fail(failures, library, cell, table, f"point {name}",
                 f"written {one['written_ps']:.2f} ps, largest direct {one['direct_ps']:.2f} ps"
                 + (f" ({unseen.states_text(one)} ps)" if len(one["states"]) > 1 else "")
                 + f", error {one['error_ps']:+.2f} ps over the bound {one['bound_ps']:.2f} ps")
    pulse = pushout.is_pulse(row)
    figure = "-" if row.measure is None else f"{100 * row.measure:.2f}%"
    name = "push-out" if outcome == "switch" else "excursion"
    if pulse and row.tighter is not None:
        narrower = pushout.narrower_text(row.tighter) + ("" if row.tighter == pushout.NO_CAPTURE else "%")
        figure += f" ({narrower} {pushout.TIGHTER_PS:g} ps narrower)"
    elif outcome == "keep" and row.tighter is not None:
        figure += f" ({100 * row.tighter:.2f}% {pushout.TIGHTER_PS:g} ps tighter)"
    if row.verdict != "pass":
        states = pushout.levels_text(row) if pulse else pushout.states_text(row)
        fail(failures, library, cell, table, "the push-out grid point",
             f"{name} {figure} at the written {'width' if pulse else 'value'} {pushout._number(row.value, '{:.5f}')} ns"
             + (f" ({states} %)" if row.states else "") + (f"; {row.note}" if row.note else ""))
    worst = unseen.worst(rows)
    label = "A" if worst is rows[0] else "B"
    states = ""
    if len(rows[0]["states"]) > 1:
        states = f"; set by A {rows[0]['state']}, B {rows[1]['state']}, grid {row.state or 'no state'}"
    verdict = "pass" if all(one["passes"] for one in rows) and row.verdict == "pass" else "FAIL"
    return (f"{verdict:4} {library} {cell} {table}: worst error {worst['error_ps']:+.2f} ps at {label} "
            f"(bound {worst['bound_ps']:.2f} ps), {name} {figure} at the grid point{states}")


def ordered_jobs(planned):
    """Every job of the libraries in the order judge takes their results: each library's searches, then its
    push-out runs, library by library."""
    jobs = []
    for one in planned:
        jobs += [job for _, by_state in one.unseen for job in by_state.values()]
        jobs += [job for _, job, _ in one.pushout]
    return jobs


def judge(planned, finished, failures):
    """Table lines of one library from its finished jobs, taken in the order jobs_of made them."""
    library = planned.library
    lines = []
    unseen_rows = {}
    for one, by_state in planned.unseen:
        try:
            unseen_rows[(one.cell.name, one.table)] = unseen.rows_of(one, {state: next(finished) for state in by_state})
        except unseen.GateError as error:
            fail(failures, library.name, one.cell.name, one.table, "points A and B", str(error))
    measured = [pushout.measure(one, made, next(finished), library.corner) for one, _, made in planned.pushout]
    try:
        merged = pushout.merge([one for one, _, _ in planned.pushout], measured)
    except pushout.PushoutError as error:
        fail(failures, library.name, "-", "-", "the push-out grid point", str(error))
        merged = []
    names = {pushout.table_label(described(cell)[table][0]): table for cell_name, table in library.good
             for cell in [library.cells[cell_name]]}
    pushout_rows = {}
    for row in merged + planned.failed:
        table = names.get(row.table)
        if table is None or (row.cell, table) not in library.good:
            continue
        if row.point == "-":
            fail(failures, library.name, row.cell, table, "the push-out grid point", row.note)
            continue
        pushout_rows[(row.cell, table)] = row
    for cell, table in library.good:
        rows, row = unseen_rows.get((cell, table)), pushout_rows.get((cell, table))
        if rows is None or row is None:
            lines.append(f"FAIL {library.name} {cell} {table}: not judged, see the fail lines")
            continue
        outcome = described(library.cells[cell])[table][0].outcome
        lines.append(table_line(library.name, cell, table, outcome, rows, row, failures))
    return lines


def check(points_file=POINTS, workers=DEFAULT_WORKERS, root=ROOT, build=BUILD, out=sys.stdout, only=None):
    """Exit status of the committed-library gate; prints fail lines, one line a table and a summary. only, a
    (cell, table) pair, searches that table alone after every listed library has been read and matched."""
    started = time.monotonic()
    try:
        listed = read_points(points_file)
        libraries, failures = plan(listed, root)
        if only is not None:
            for library in libraries:
                library.good = {key: one for key, one in library.good.items() if key == tuple(only)}
            if not any(library.good for library in libraries):
                raise CommittedError(f"no listed table {only[0]} {only[1]} with good points")
        settings, _ = study.load_grid()
        planned = [jobs_of(library, settings, build) for library in libraries if library.good]
    except (CommittedError, unseen.GateError, pushout.PushoutError, study.StudyError, CellError, CornerError, JobError,
            liberty.LibertyError) as error:
        print(f"FAIL committed-library gate cannot run: {error}", file=out)
        return 1
    jobs = ordered_jobs(planned)
    finished = run_all(jobs, workers) if jobs else []
    stream = iter(finished)
    lines = []
    for one in planned:
        lines += judge(one, stream, failures)
    for line in failures + lines:
        print(line, file=out)
    tables = sum(len(library.good) for library in libraries)
    cpu = sum(done.cpu for done in finished)
    print(f"committed-library gate: {len(listed)} listed tables of {len({one.library for one in listed})} libraries, "
          f"{tables} searched, {len(failures)} failures; {len(jobs)} ngspice jobs, cpu {cpu:.0f} s, "
          f"wall {time.monotonic() - started:.0f} s", file=out)
    return 1 if failures or not tables else 0


# PLANTED FAULT

def plant(library_path, cell, table, points_file, shift_ps, output, root=ROOT):
    """Writes a copy of the library to output with the table's entry at its push-out grid point (from the point
    file) moved by shift_ps, and returns the patch from the library to that copy, for `patch -p1` in a folder that
    holds a copy of the library at its path in root."""
    name = relative(library_path, root)
    if is_pulse(table):
        raise CommittedError(f"{table}: the planted fault moves a setup or hold entry, not a pulse width")
    entries = [one for one in read_points(points_file) if (one.library, one.cell, one.table) == (name, cell, table)]
    if len(entries) != 1:
        raise CommittedError(f"{points_file} lists {name} {cell} {table} {len(entries)} times")
    point = entries[0].points["grid"]
    text = Path(library_path).read_text()
    group = liberty.parse(text, filename=str(library_path))
    match = re.fullmatch(r"([A-Za-z0-9]+)_(setup_\w+|hold_\w+)_(rise|fall)", table)
    if not match:
        raise CommittedError(f"{table} is no constraint table name")
    pin, timing_type, edge = match.groups()
    timings = [timing for one in group.groups("cell") if one.name == cell for found in one.groups("pin") if found.name == pin
               for timing in found.groups("timing") if timing.get("timing_type") == timing_type]
    tables = [found for timing in timings for found in timing.groups(f"{edge}_constraint")]
    if len(tables) != 1:
        raise CommittedError(f"{library_path}: {len(tables)} {edge}_constraint tables of {cell} {pin} {timing_type}")
    values = [attribute for attribute in tables[0].attributes() if attribute.name == "values"]
    row = values[0].values[point["data_index"]]
    lines = text.splitlines(keepends=True)
    line = lines[row.line - 1]
    entries_text = row.text.split(",")
    old = float(entries_text[point["clock_index"]])
    unit = pushout.library_unit(group.get("time_unit"), "time_unit")
    new = old + shift_ps * 1e-12 / unit
    entries_text[point["clock_index"]] = (" " if point["clock_index"] else "") + f"{new:.6g}"
    changed = ",".join(entries_text)
    if line.count(f'"{row.text}"') != 1:
        raise CommittedError(f"{library_path}:{row.line}: the row is not on one line by itself")
    lines[row.line - 1] = line.replace(f'"{row.text}"', f'"{changed}"')
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("".join(lines))
    header = textwrap.wrap(
        f"Deliberate test bug for the committed-library gate (python -m bihold.qa.committed check), made by "
        f"committed.plant. It is applied in a copy of the project (signoff's [[fault]] committed_entry_5ps does so), "
        f"never to the tree itself. It moves the {cell} {table} "
        f"entry at the push-out grid point ({point['data_index']},{point['clock_index']}) (D {point['data_slew']:g} ns, "
        f"CLK {point['clock_slew']:g} ns) by {shift_ps:+g} ps, from {old:g} to {new:.6g} ns. The gate must fail on "
        "that copy.", width=110)
    diff = difflib.unified_diff(text.splitlines(keepends=True), lines, fromfile=f"a/{name}", tofile=f"b/{name}")
    return "\n".join(header) + "\n" + "".join(diff)


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m bihold.qa.committed")
    verbs = parser.add_subparsers(dest="verb", required=True)
    checking = verbs.add_parser("check", help="search the listed points of the committed libraries afresh")
    checking.add_argument("--workers", type=int, default=DEFAULT_WORKERS)
    checking.add_argument("--points", default=str(POINTS))
    checking.add_argument("--build", default=str(BUILD))
    checking.add_argument("--only", nargs=2, metavar=("CELL", "TABLE"), help="search one listed table alone")
    listing = verbs.add_parser("points", help="print the point file of the libraries")
    listing.add_argument("libraries", nargs="+")
    planting = verbs.add_parser("plant", help="print the planted-fault patch of one table's grid-point entry")
    planting.add_argument("library")
    planting.add_argument("cell")
    planting.add_argument("table")
    planting.add_argument("--shift-ps", type=float, default=-5.0)
    planting.add_argument("--points", default=str(POINTS))
    planting.add_argument("--copy", default=str(BUILD / "planted.lib"), help="where the patched copy is written")
    args = parser.parse_args(argv)
    if args.verb == "check":
        print(f"== {shlex.join(['python', '-m', 'bihold.qa.committed'] + argv)}", file=sys.stderr)
        return check(args.points, args.workers, ROOT, args.build, only=args.only)
    try:
        if args.verb == "points":
            sys.stdout.write(points_text(args.libraries))
        else:
            sys.stdout.write(plant(args.library, args.cell, args.table, args.points, args.shift_ps, args.copy))
    except (CommittedError, liberty.LibertyError, OSError) as error:
        print(f"committed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
