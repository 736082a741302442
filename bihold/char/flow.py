import itertools
import sys
import time
from pathlib import Path

import numpy as np

from bihold.char import capacitance, constraint, delay, grids, pulsewidth, raw, study
from bihold.char.cell import ROOT
from bihold.char.cellwriter import grid
from bihold.char.runner import run_all
from bihold.liberty import Table

BUILD = ROOT / "build"
ADDED_POINTS = 2            # refinement: points added to an axis of a table, at most
DELAY_SHARE = 0.6           # share of signoff's 5% or 2 ps left to interpolation between delay points


def log(text):
    print(text, file=sys.stderr, flush=True)


def interpolate(xs, ys, values, x, y):
    """The table lookup of the written library (bilinear inside, linear outside) on a grid of raw results."""
    return Table({"data": xs, "clock": ys}, values).at(data=x, clock=y)


def share_ps(value_ps, step_error_ps):
    """The interpolation share of the unseen-point bound: the bound less search resolution and step error."""
    return study.bound_ps(value_ps) - constraint.Settings.resolution_ps - step_error_ps


def probe_pairs(data_index, clock_index):
    """Midpoints of each data interval on the first and last clock rows, of each clock interval on the first
    and last data columns, and the centres of the cells on the diagonal and anti-diagonal, where a twist of the
    surface shows that no straight edge does."""
    data_mid, clock_mid = grids.midpoints(data_index), grids.midpoints(clock_index)
    pairs = [(mid, clock) for clock in (clock_index[0], clock_index[-1]) for mid in data_mid]
    pairs += [(data, mid) for data in (data_index[0], data_index[-1]) for mid in clock_mid]
    count = max(len(data_mid), len(clock_mid))
    centres = set()
    for k in range(count):
        i, j = k * len(data_mid) // count, k * len(clock_mid) // count
        centres.update({(data_mid[i], clock_mid[j]), (data_mid[len(data_mid) - 1 - i], clock_mid[j])})
    return pairs + sorted(centres)


def starting_index(cell, table, corner_name, indices, grid_file=study.GRID_FILE):
    """(data slews, clock slews) a table starts on: the index recorded in the cell description for the corner,
    which is kept as it is, or the method's index for the table kind, which refinement may extend."""
    recorded = cell.index.get(corner_name, {})
    if table.table_name in recorded:
        return recorded[table.table_name]
    kind = f"{table.timing_type}_{table.edge}"
    if kind not in indices:
        raise study.StudyError(f"{grid_file}: no index for {kind}")
    return tuple(indices[kind]["data_slews"]), tuple(indices[kind]["clock_slews"])


def run_cells(cells, corner, name, workers=None, build=BUILD, grid_file=study.GRID_FILE):
    """Measures every table of the cells and writes raw results. Returns a summary for the report."""
    settings, method = study.load_grid(grid_file)
    step_error = float(method["simulator"]["constraint_error_ps"])
    indices = method["constraint"]["tables"]
    runs = Path(build) / "runs" / corner.name
    root = Path(build) / "raw"
    started = time.monotonic()
    summary = {"jobs": [], "refined": {}, "probes": {}, "fixed": []}

    def keep(finished):
        for one in finished:
            summary["jobs"].append((one.job.name, one.cpu, one.wall))
        return finished

    # FIRST ROUND: EVERY TABLE ON ITS STARTING INDEX
    jobs, plan = [], []
    starting = {}
    for cell in cells:
        for table in cell.constraints:
            data_index, clock_index = starting_index(cell, table, corner.name, indices, grid_file)
            if table.table_name in cell.index.get(corner.name, {}):
                summary["fixed"].append((cell.name, table.name))
            starting[(cell.name, table.name)] = (data_index, clock_index)
            pairs = constraint.order_pairs(list(data_index), list(clock_index))
            jobs.append(constraint.job(cell, corner, table, pairs, runs / cell.name / table.name, settings))
            plan.append(("constraint", cell, table))
        for edge in ("rise", "fall"):
            points = [(slew, load) for slew in grids.DELAY_SLEWS for load in grids.DELAY_LOADS]
            points += [(slew, load) for slew in grids.midpoints(grids.DELAY_SLEWS) for load in grids.midpoints(grids.DELAY_LOADS)]
            jobs.append(delay.job(cell, corner, edge, points, runs / cell.name / f"delay_{edge}", settings))
            plan.append(("delay", cell, edge))
        jobs.append(capacitance.job(cell, corner, runs / cell.name / "capacitance", settings))
        plan.append(("capacitance", cell, None))
        for pulse in cell.pulses:
            jobs.append(pulsewidth.job(cell, corner, pulse, list(pulsewidth.CLOCK_SLEWS), runs / cell.name / pulse.name,
                                       settings))
            plan.append(("pulse", cell, pulse))
    finished = keep(run_all(jobs, workers))

    tables, widths = {}, {}
    for (kind, cell, what), one in zip(plan, finished):
        if kind == "constraint":
            tables[(cell.name, what.name)] = constraint.parse(one)
            raw.write(tables[(cell.name, what.name)], raw.path(corner.name, cell.name, f"constraint.{what.name}", root))
        elif kind == "pulse":
            widths[(cell.name, what.name)] = constraint.parse(one)
            raw.write(widths[(cell.name, what.name)], raw.path(corner.name, cell.name, f"pulse.{what.name}", root))
        elif kind == "delay":
            results = delay.parse(one, corner)
            on = set(grids.DELAY_SLEWS), set(grids.DELAY_LOADS)
            for result in results:
                result["on_grid"] = result["clock_slew"] in on[0] and result["load"] in on[1]
            raw.write(results, raw.path(corner.name, cell.name, f"delay.{what}", root))
        else:
            found = capacitance.parse(one, corner)
            raw.write([{"cell": cell.name, "corner": corner.name, "pin": pin, "edge": edge, "value": value}
                       for pin, edges in sorted(found.items()) for edge, value in sorted(edges.items())],
                      raw.path(corner.name, cell.name, "capacitance", root))

    # REFINEMENT: MIDPOINT PROBES IN EVERY STATE, THEN THE ROWS AND COLUMNS OF ADDED POINTS
    # A table searched in several states is written as the largest of them, so its probes are judged on that.
    jobs, plan = [], []
    for cell in cells:
        for table_name, searches in cell.tables.items():
            if table_name in cell.index.get(corner.name, {}):
                continue
            data_index, clock_index = starting[(cell.name, searches[0].name)]
            pairs = probe_pairs(data_index, clock_index)
            for one in searches:
                xs, ys, values = _grid(tables[(cell.name, one.name)])
                guesses = [float(interpolate(xs, ys, values, x, y)) for x, y in pairs]
                jobs.append(constraint.job(cell, corner, one, pairs, runs / cell.name / f"{one.name}_probes", settings,
                                           guesses=guesses))
                plan.append((cell, table_name, one, pairs))
        for table_name, searches in cell.pulse_tables.items():
            slews = grids.midpoints(list(pulsewidth.CLOCK_SLEWS))
            for one in searches:
                line = _line(widths[(cell.name, one.name)])
                guesses = [float(np.interp(slew, *line)) for slew in slews]
                jobs.append(pulsewidth.job(cell, corner, one, slews, runs / cell.name / f"{one.name}_probes", settings,
                                           guesses=guesses))
                plan.append((cell, table_name, one, slews))
    finished = keep(run_all(jobs, workers))
    probed, pulse_probes = {}, {}
    for (cell, table_name, one, pairs), done in zip(plan, finished):
        results = constraint.parse(done)
        raw.write(results, raw.path(corner.name, cell.name, f"probes.{one.name}", root))
        found = pulse_probes if isinstance(one, pulsewidth.Pulse) else probed
        found.setdefault((cell.name, table_name), []).append((cell, one, pairs, results))
    jobs, added_plan = [], []
    for (_, table_name), measured in probed.items():
        cell = measured[0][0]
        searches = cell.tables[table_name]
        data_index, clock_index = starting[(cell.name, searches[0].name)]
        pairs = measured[0][2]
        xs, ys, values = largest_grid([tables[(cell.name, one.name)] for one in searches])
        guesses = [float(interpolate(xs, ys, values, x, y)) for x, y in pairs]
        direct = [max(results[at]["value_ps"] for _, _, _, results in measured) for at in range(len(pairs))]
        misses = {"data": {}, "clock": {}}
        for (x, y), guess, value in zip(pairs, guesses, direct):
            miss = abs(value - guess) - share_ps(value, step_error)
            if miss > 0:
                for axis, point, index in (("data", x, data_index), ("clock", y, clock_index)):
                    if point not in index:
                        misses[axis][point] = max(misses[axis].get(point, 0), miss)
        worst = max((abs(value - guess) - share_ps(value, step_error) for value, guess in zip(direct, guesses)), default=0)
        summary["probes"][(cell.name, table_name)] = (len(pairs), worst)
        added = {axis: sorted(sorted(found, key=found.get, reverse=True)[:ADDED_POINTS]) for axis, found in misses.items()}
        summary["refined"][(cell.name, table_name)] = added
        new_data = tuple(sorted(set(data_index) | set(added["data"])))
        new_clock = tuple(sorted(set(clock_index) | set(added["clock"])))
        missing = [(x, y) for x in new_data for y in new_clock if x not in data_index or y not in clock_index]
        if missing:
            for one in searches:
                xs, ys, values = _grid(tables[(cell.name, one.name)])
                guesses = [float(interpolate(xs, ys, values, x, y)) for x, y in missing]
                jobs.append(constraint.job(cell, corner, one, missing, runs / cell.name / f"{one.name}_added", settings,
                                           guesses=guesses))
                added_plan.append((cell, one))
    for (_, table_name), measured in pulse_probes.items():
        cell = measured[0][0]
        searches = cell.pulse_tables[table_name]
        slews = measured[0][2]
        index, values = largest_line([widths[(cell.name, one.name)] for one in searches])
        guesses = np.interp(slews, index, values)
        direct = [max(results[at]["value_ps"] for _, _, _, results in measured) for at in range(len(slews))]
        misses = {slew: abs(value - guess) - share_ps(value, step_error) for slew, guess, value in zip(slews, guesses, direct)}
        summary["probes"][(cell.name, table_name)] = (len(slews), max(misses.values(), default=0))
        added = sorted(sorted((slew for slew, miss in misses.items() if miss > 0), key=misses.get, reverse=True)[:ADDED_POINTS])
        summary["refined"][(cell.name, table_name)] = {"data": [], "clock": added}
        if added:
            for one in searches:
                line = _line(widths[(cell.name, one.name)])
                guesses = [float(np.interp(slew, *line)) for slew in added]
                jobs.append(pulsewidth.job(cell, corner, one, added, runs / cell.name / f"{one.name}_added", settings,
                                           guesses=guesses))
                added_plan.append((cell, one))
    if jobs:
        for (cell, one), done in zip(added_plan, keep(run_all(jobs, workers))):
            if isinstance(one, pulsewidth.Pulse):
                widths[(cell.name, one.name)] = sorted(widths[(cell.name, one.name)] + constraint.parse(done),
                                                       key=lambda record: record["clock_slew"])
            else:
                tables[(cell.name, one.name)] += constraint.parse(done)
    for (cell_name, search_name), results in tables.items():
        raw.write(results, raw.path(corner.name, cell_name, f"constraint.{search_name}", root))
    for (cell_name, search_name), results in widths.items():
        raw.write(results, raw.path(corner.name, cell_name, f"pulse.{search_name}", root))

    summary["cpu"] = sum(cpu for _, cpu, _ in summary["jobs"])
    summary["wall"] = time.monotonic() - started
    summary["transients"] = sum(result["transients"] for results in [*tables.values(), *widths.values()] for result in results)
    summary["pairs"] = sum(len(results) for results in tables.values())
    summary["widths"] = sum(len(results) for results in widths.values())
    return summary


def _grid(results):
    return grid(results, "data_slew", "clock_slew", lambda record: record["value_ps"])


def _line(results):
    """(CLK slews, widths in ps) of one pulse-width search, in slew order; each slew once."""
    slews = [record["clock_slew"] for record in results]
    if len(set(slews)) != len(slews):
        raise ValueError(f"{results[0].get('cell')}: a pulse width is measured twice at one CLK slew")
    ordered = sorted(results, key=lambda record: record["clock_slew"])
    return [record["clock_slew"] for record in ordered], [record["value_ps"] for record in ordered]


def largest_line(state_results):
    """(CLK slews, largest width in ps at each) over the data levels of a pulse-width table, which must share one index."""
    lines = [_line(results) for results in state_results]
    index = lines[0][0]
    if any(other != index for other, _ in lines[1:]):
        raise ValueError("the data levels of a pulse-width table were searched at different CLK slews")
    return index, [max(values) for values in zip(*(values for _, values in lines))]


def largest_grid(state_results):
    """(data slews, clock slews, values) of the largest value at each pair over the states' results, which must
    share one grid."""
    grids_found = [_grid(results) for results in state_results]
    xs, ys, _ = grids_found[0]
    for other_xs, other_ys, _ in grids_found[1:]:
        if other_xs != xs or other_ys != ys:
            raise ValueError("the states of a table were searched on different grids")
    return xs, ys, np.max([values for _, _, values in grids_found], axis=0)
