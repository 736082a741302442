import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from bihold import runname
from bihold.char import constraint, grids, pulsewidth, study
from bihold.char.cell import ROOT, load_named
from bihold.char.runner import JobError, run_all
from bihold.liberty import read, table

VARIABLES = ("constrained_pin_transition", "related_pin_transition")
PULSE_VARIABLE = "related_pin_transition"


class GateError(Exception):
    pass


def bound_ps(value_ps):
    return study.bound_ps(value_ps)


def judge(direct_ps, written_ps):
    """(error, bound, passes) at one point; the bound follows the direct value."""
    error = written_ps - direct_ps
    bound = bound_ps(direct_ps)
    return error, bound, abs(error) <= bound


def worst(rows):
    """The row with the largest error over its bound, or None for no rows."""
    return max(rows, key=lambda row: abs(row["error_ps"]) - row["bound_ps"], default=None)


def largest(values):
    """(state, value) of the largest of {state: value}; on a tie the state listed first, as the writer takes it."""
    if not values:
        raise GateError("no state to take the largest of")
    state = max(values, key=values.get)
    return state, values[state]


def cell_group(library, cell):
    try:
        return library.group("cell", cell.name)
    except Exception as error:
        raise GateError(f"{cell.name}: not in the library ({error})") from None


def written_table(library, group, cell, one):
    """The Table a search writes: its pin's one timing group of its timing_type, and that group's one table."""
    pins = [pin for pin in group.groups("pin") if pin.name == one.pin]
    if len(pins) != 1:
        raise GateError(f"{cell.name}: pin {one.pin} appears {len(pins)} times")
    timings = [timing for timing in pins[0].groups("timing") if timing.get("timing_type") == one.timing_type]
    if len(timings) != 1:
        raise GateError(f"{cell.name} {one.pin}: {len(timings)} {one.timing_type} groups")
    tables = timings[0].groups(one.table)
    if len(tables) != 1:
        raise GateError(f"{cell.name} {one.pin} {one.timing_type}: {len(tables)} {one.table} tables")
    return table(library, tables[0])


def tables_of(library, cell, names=None):
    """{written table name: Table} for every table the cell description lists, or for the named ones, read once
    for all its states; a missing table is an error."""
    group = cell_group(library, cell)
    found = {}
    unknown = sorted(set(names or ()) - set(cell.tables))
    if unknown:
        raise GateError(f"{cell.name}: the description lists no table {', '.join(unknown)}")
    for table_name, searches in cell.tables.items():
        if names is not None and table_name not in names:
            continue
        found[table_name] = written_table(library, group, cell, searches[0])
        missing = [name for name in VARIABLES if name not in found[table_name].axes]
        if missing:
            raise GateError(f"{cell.name} {table_name}: the table has no axis {missing[0]}")
    return found


def pulse_tables_of(library, cell):
    """{written min_pulse_width table name: Table} of the clock pin, for every pulse the description lists."""
    if not cell.pulse_tables:
        return {}
    group = cell_group(library, cell)
    found = {}
    for table_name, searches in cell.pulse_tables.items():
        found[table_name] = written_table(library, group, cell, searches[0])
        if list(found[table_name].axes) != [PULSE_VARIABLE]:
            raise GateError(f"{cell.name} {table_name}: the table's axes are {list(found[table_name].axes)}, "
                            f"not {PULSE_VARIABLE} alone")
    return found


# DIRECT SEARCHES

@dataclass
class Planned:
    cell: object
    table: str
    points: list       # (data slew, clock slew) in library units
    written: list      # ps, by table lookup


def plan(library, cell_names, corner, settings, folder, points=None, loader=load_named):
    """[(planned table, {state: job})]: the direct search of every state of every written table at the table's
    unseen points, or, when points ({(cell, table): [(data slew, clock slew)]}, data slew None for a pulse width)
    is given, of exactly the tables it lists at their listed points. Every state's search starts from the written
    lookup."""
    scale = corner.time_unit * 1e12
    planned = []
    for name in cell_names:
        cell = loader(name)
        names = None if points is None else [table_name for cell_name, table_name in points
                                             if cell_name == cell.name and table_name not in cell.pulse_tables]
        for table_name, found in tables_of(library, cell, names).items():
            if points is not None:
                pairs = [tuple(float(value) for value in pair) for pair in points[(cell.name, table_name)]]
            else:
                pairs = grids.unseen_points(list(found.axes[VARIABLES[0]]), list(found.axes[VARIABLES[1]]))
            written = [found.at(constrained_pin_transition=x, related_pin_transition=y) * scale for x, y in pairs]
            jobs = {one.state: constraint.job(cell, corner, one, pairs, Path(folder) / cell.name / one.name, settings,
                                              guesses=written)
                    for one in cell.tables[table_name]}
            planned.append((Planned(cell, table_name, pairs, written), jobs))
        if points is not None:
            pulses = [table_name for cell_name, table_name in points if cell_name == cell.name and table_name in cell.pulse_tables]
            for table_name in pulses:
                found = written_table(library, cell_group(library, cell), cell, cell.pulse_tables[table_name][0])
                if list(found.axes) != [PULSE_VARIABLE]:
                    raise GateError(f"{cell.name} {table_name}: the table's axes are {list(found.axes)}, "
                                    f"not {PULSE_VARIABLE} alone")
                pairs = points[(cell.name, table_name)]
                if any(x is not None for x, _ in pairs):
                    raise GateError(f"{cell.name} {table_name}: a pulse-width point has no data slew, the list gives {pairs}")
                slews = [float(y) for _, y in pairs]
                written = [found.at(related_pin_transition=slew) * scale for slew in slews]
                jobs = {one.state: pulsewidth.job(cell, corner, one, slews, Path(folder) / cell.name / one.name, settings,
                                                  guesses=written)
                        for one in cell.pulse_tables[table_name]}
                planned.append((Planned(cell, table_name, [(None, slew) for slew in slews], written), jobs))
            continue
        for table_name, found in pulse_tables_of(library, cell).items():
            slews = grids.thirds(list(found.axes[PULSE_VARIABLE]))
            written = [found.at(related_pin_transition=slew) * scale for slew in slews]
            jobs = {one.state: pulsewidth.job(cell, corner, one, slews, Path(folder) / cell.name / one.name, settings,
                                              guesses=written)
                    for one in cell.pulse_tables[table_name]}
            planned.append((Planned(cell, table_name, [(None, slew) for slew in slews], written), jobs))
    return planned


def judge_states(cell_name, table_name, points, written, direct):
    """One row a point: written minus the largest direct value of the states ({state: [ps a point]}), which is
    what the writer puts in the table."""
    rows = []
    for at, ((x, y), value) in enumerate(zip(points, written)):
        values = {state: found[at] for state, found in direct.items()}
        state, reference = largest(values)
        error, bound, passes = judge(reference, value)
        rows.append({"cell": cell_name, "table": table_name, "data_slew": x, "clock_slew": y, "direct_ps": reference,
                     "written_ps": value, "error_ps": error, "bound_ps": bound, "passes": passes, "state": state,
                     "states": values})
    return rows


def rows_of(planned, finished):
    """Rows of one planned table from its finished jobs ({state: Finished}). A state without a result, a failed
    search, or a result at other points fails the table."""
    cell, table_name = planned.cell, planned.table
    states = [one.state for one in {**cell.tables, **cell.pulse_tables}[table_name]]
    if sorted(finished) != sorted(states):
        raise GateError(f"{cell.name} {table_name}: results of states {sorted(finished)}, the description lists {states}")
    direct = {}
    for state in states:
        shown = f" in state {state}" if state else ""
        try:
            results = constraint.parse(finished[state])
        except JobError as error:
            raise GateError(f"{cell.name} {table_name}{shown}: the direct search failed: {error}") from None
        found = [(result["data_slew"], result["clock_slew"]) for result in results]
        if found != [tuple(pair) for pair in planned.points]:
            raise GateError(f"{cell.name} {table_name}{shown}: results at {found}, asked for {planned.points}")
        direct[state] = [result["value_ps"] for result in results]
    return judge_states(cell.name, table_name, planned.points, planned.written, direct)


def check(library_path, cell_names, corner, folder, workers=None, points=None):
    library_path = Path(library_path)
    if not library_path.is_file():
        raise GateError(f"no library {library_path}")
    library = read(library_path)
    settings, _ = study.load_grid()
    planned = plan(library, cell_names, corner, settings, folder, points)
    jobs = [job for _, by_state in planned for job in by_state.values()]
    finished = iter(run_all(jobs, workers))
    rows = []
    for one, by_state in planned:
        rows += rows_of(one, {state: next(finished) for state in by_state})
    if not rows:
        raise GateError("no point was checked")
    return rows


# REPORT

def states_text(row):
    return ", ".join(f"{state} {value:.2f}" for state, value in row["states"].items())


def report(rows, run, path=ROOT / "reports" / "unseen.md"):
    lines = ["# Unseen constraint and pulse-width points", "", f"Made by {run}.", "",
             "Each point lies one third into an interval of the written index (the diagonal and anti-diagonal of those "
             "thirds, so every interval of both axes is visited). A min_pulse_width table has a CLK-slew index alone, and "
             "each of its intervals is visited one third in, the last included. The direct value is a fresh push-out "
             "search there; the written value is the table lookup. The bound is the specification's: "
             "min(3 ps, max(2 ps, 5% of the direct value)).",
             "", "A table searched in several sensitising states is searched in each of them at every point, and the "
             "largest direct value is the reference, because the writer takes the largest. The state that gave it at the "
             "worst point is named in the table, and every point of such a table is listed below it.",
             "", "| Cell | Table | Points | Worst error (ps) | At D, CLK slew (ns) | Bound there (ps) | Set by | Verdict |",
             "|---|---|---|---|---|---|---|---|"]
    keys = sorted({(row["cell"], row["table"]) for row in rows})
    for key in keys:
        group = [row for row in rows if (row["cell"], row["table"]) == key]
        bad = worst(group)
        verdict = "pass" if all(row["passes"] for row in group) else "MISS"
        lines.append(f"| {key[0]} | {key[1]} | {len(group)} | {bad['error_ps']:+.2f} | {slews_text(bad)} | "
                     f"{bad['bound_ps']:.2f} | {bad['state'] or '-'} | {verdict} |")
    several = [row for row in rows if len(row["states"]) > 1]
    if several:
        lines += ["", "## Tables searched in several states", "",
                  "| Cell | Table | D, CLK slew (ns) | Written (ps) | Direct in each state (ps) | Set by | Error (ps) | Bound (ps) |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in sorted(several, key=lambda row: (row["cell"], row["table"], row["data_slew"] or 0, row["clock_slew"])):
            lines.append(f"| {row['cell']} | {row['table']} | {slews_text(row)} | "
                         f"{row['written_ps']:.2f} | {states_text(row)} | {row['state']} | {row['error_ps']:+.2f} | "
                         f"{row['bound_ps']:.2f} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def slews_text(row):
    """The point's slews: D and CLK, or CLK alone for a pulse width."""
    if row["data_slew"] is None:
        return f"-, {row['clock_slew']:g}"
    return f"{row['data_slew']:g}, {row['clock_slew']:g}"


def table_lines(rows):
    """One line a table: its points within the bound and its worst error against the bound there."""
    lines = []
    for key in sorted({(row["cell"], row["table"]) for row in rows}):
        group = [row for row in rows if (row["cell"], row["table"]) == key]
        bad = worst(group)
        within = sum(row["passes"] for row in group)
        lines.append(f"unseen points {key[0]} {key[1]}: {within} of {len(group)} within the bound, worst "
                     f"{bad['error_ps']:+.2f} ps at D, CLK {slews_text(bad)} ns (bound {bad['bound_ps']:.2f} ps)")
    return lines


def miss_line(row):
    line = (f"unseen-point miss: {row['cell']} {row['table']} at D, CLK {slews_text(row)} ns: "
            f"written {row['written_ps']:.2f} ps, direct {row['direct_ps']:.2f} ps, error {row['error_ps']:+.2f} ps, "
            f"bound {row['bound_ps']:.2f} ps")
    if len(row["states"]) > 1:
        line += f", set by {row['state']} ({states_text(row)} ps)"
    return line


def main(argv=None):
    from bihold.char.corner import from_kit

    parser = argparse.ArgumentParser(prog="python -m bihold.qa.unseen")
    parser.add_argument("library")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--report", action="store_true", help="write reports/unseen.md")
    args = parser.parse_args(argv)
    try:
        corner = from_kit(args.corner)
        rows = check(args.library, args.cells, corner, Path(args.build) / "gates" / "unseen", args.workers)
    except Exception as error:
        print(f"unseen-point gate: cannot run: {error}")
        return 1
    if args.report:
        report(rows, runname.name(f"python -m bihold.qa.unseen {' '.join(args.cells)}"))
    misses = [row for row in rows if not row["passes"]]
    for row in misses:
        print(miss_line(row))
    print(f"unseen-point gate: {len(rows) - len(misses)} of {len(rows)} points within their bound")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
