import argparse
import sys
from pathlib import Path

from bihold import runname
from bihold.char import constraint, grids, study
from bihold.char.cell import ROOT, load_named
from bihold.char.runner import run_all
from bihold.liberty import read, table

VARIABLES = ("constrained_pin_transition", "related_pin_transition")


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


def tables_of(library, cell):
    """{constraint name: Table} for every constraint the cell description lists; a missing table is an error."""
    try:
        group = library.group("cell", cell.name)
    except Exception as error:
        raise GateError(f"{cell.name}: not in the library ({error})") from None
    found = {}
    for one in cell.constraints:
        pins = [pin for pin in group.groups("pin") if pin.name == one.pin]
        if len(pins) != 1:
            raise GateError(f"{cell.name}: pin {one.pin} appears {len(pins)} times")
        timings = [timing for timing in pins[0].groups("timing") if timing.get("timing_type") == one.timing_type]
        if len(timings) != 1:
            raise GateError(f"{cell.name} {one.pin}: {len(timings)} {one.timing_type} groups")
        tables = timings[0].groups(one.table)
        if len(tables) != 1:
            raise GateError(f"{cell.name} {one.pin} {one.timing_type}: {len(tables)} {one.table} tables")
        found[one.name] = table(library, tables[0])
        missing = [name for name in VARIABLES if name not in found[one.name].axes]
        if missing:
            raise GateError(f"{cell.name} {one.name}: the table has no axis {missing[0]}")
    return found


def check(library_path, cell_names, corner, folder, workers=None):
    library_path = Path(library_path)
    if not library_path.is_file():
        raise GateError(f"no library {library_path}")
    library = read(library_path)
    settings, _ = study.load_grid()
    scale = corner.time_unit * 1e12
    jobs, plan = [], []
    for name in cell_names:
        cell = load_named(name)
        for one_name, found in tables_of(library, cell).items():
            one = cell.constraint(one_name)
            points = grids.unseen_points(list(found.axes[VARIABLES[0]]), list(found.axes[VARIABLES[1]]))
            written = [found.at(constrained_pin_transition=x, related_pin_transition=y) * scale for x, y in points]
            jobs.append(constraint.job(cell, corner, one, points, Path(folder) / cell.name / one.name, settings, guesses=written))
            plan.append((cell.name, one.name, points, written))
    rows = []
    for (cell_name, one_name, points, written), finished in zip(plan, run_all(jobs, workers)):
        results = constraint.parse(finished)
        for (x, y), value, result in zip(points, written, results):
            error, bound, passes = judge(result["value_ps"], value)
            rows.append({"cell": cell_name, "table": one_name, "data_slew": x, "clock_slew": y, "direct_ps": result["value_ps"],
                         "written_ps": value, "error_ps": error, "bound_ps": bound, "passes": passes})
    if not rows:
        raise GateError("no point was checked")
    return rows


def report(rows, run, path=ROOT / "reports" / "unseen.md"):
    lines = ["# Unseen constraint points", "", f"Made by {run}.", "",
             "Each point lies one third into an interval of the written index (the diagonal and anti-diagonal of those "
             "thirds, so every interval of both axes is visited). The direct value is a fresh push-out search there; the "
             "written value is the table lookup. The bound is the specification's: min(3 ps, max(2 ps, 5% of the direct value)).",
             "", "| Cell | Table | Points | Worst error (ps) | At D, CLK slew (ns) | Bound there (ps) | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for key in sorted({(row["cell"], row["table"]) for row in rows}):
        group = [row for row in rows if (row["cell"], row["table"]) == key]
        bad = worst(group)
        verdict = "pass" if all(row["passes"] for row in group) else "MISS"
        lines.append(f"| {key[0]} | {key[1]} | {len(group)} | {bad['error_ps']:+.2f} | {bad['data_slew']:g}, {bad['clock_slew']:g} | "
                     f"{bad['bound_ps']:.2f} | {verdict} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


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
        print(f"unseen-point miss: {row['cell']} {row['table']} at D {row['data_slew']:g} ns, CLK {row['clock_slew']:g} ns: "
              f"written {row['written_ps']:.2f} ps, direct {row['direct_ps']:.2f} ps, error {row['error_ps']:+.2f} ps, bound {row['bound_ps']:.2f} ps")
    print(f"unseen-point gate: {len(rows) - len(misses)} of {len(rows)} points within their bound")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
