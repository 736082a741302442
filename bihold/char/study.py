import dataclasses
import tomllib
from pathlib import Path

import numpy as np

from bihold.char import constraint, delay, grids
from bihold.char.cell import ROOT
from bihold.char.runner import run_all

GRID_FILE = ROOT / "cells" / "grid.toml"
REFERENCE = dataclasses.replace(constraint.Settings(), options="method=gear reltol=1e-4", max_step_ps=1.0, step_ps=0.2)
CANDIDATES = [
    ("gear, reltol 1e-4, 2 ps", dict(options="method=gear reltol=1e-4", max_step_ps=2.0, step_ps=0.5)),
    ("gear, reltol 1e-4, 5 ps", dict(options="method=gear reltol=1e-4", max_step_ps=5.0, step_ps=1.0)),
    ("gear, reltol 1e-4, trtol 1, 10 ps", dict(options="method=gear reltol=1e-4 trtol=1", max_step_ps=10.0, step_ps=1.0)),
    ("gear, reltol 1e-4, trtol 1, 20 ps", dict(options="method=gear reltol=1e-4 trtol=1", max_step_ps=20.0, step_ps=1.0)),
    ("gear, reltol 1e-4, trtol 0.15, 20 ps", dict(options="method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15", max_step_ps=20.0, step_ps=1.0)),
    ("gear, reltol 1e-4, trtol 0.15, 50 ps", dict(options="method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15", max_step_ps=50.0, step_ps=1.0)),
    ("gear, reltol 1e-3, trtol 0.15, 20 ps", dict(options="method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15", max_step_ps=20.0, step_ps=1.0)),
]
STEP_SHARE_PS = 0.25
STUDY_CELL = "bh_dff_tg_1"
STUDY_TABLE = "D_setup_rising_rise"


class StudyError(Exception):
    pass


def bound_ps(value_ps):
    """The unseen-point bound at a point: the smaller of 3 ps and the larger of 2 ps and 5%."""
    return min(3.0, max(2.0, 0.05 * abs(value_ps)))


def load_grid(path=GRID_FILE):
    """The committed method: simulator settings and the starting constraint index of each table kind."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no grid file {path}; run bihold study step and bihold study curvature")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    for key in ("simulator", "constraint"):
        if key not in data:
            raise StudyError(f"{path}: no [{key}] section")
    simulator = data["simulator"]
    for key in ("options", "max_step_ps", "step_ps", "constraint_error_ps"):
        if key not in simulator:
            raise StudyError(f"{path}: [simulator] has no {key}")
    settings = dataclasses.replace(constraint.Settings(), options=simulator["options"],
                                   max_step_ps=float(simulator["max_step_ps"]), step_ps=float(simulator["step_ps"]))
    tables = data["constraint"].get("tables", {})
    if not tables:
        raise StudyError(f"{path}: no [constraint.tables]")
    for kind, index in tables.items():
        for key in ("data_slews", "clock_slews"):
            values = index.get(key)
            if not values or any(b <= a for a, b in zip(values, values[1:])):
                raise StudyError(f"{path}: {kind} {key} must rise strictly")
            missing = [point for point in grids.KIT_CONSTRAINT_SLEWS if point not in values]
            if missing:
                raise StudyError(f"{path}: {kind} {key} lacks the kit points {missing}")
    return settings, data


def step_study(cell, corner, folder, workers=None):
    """Max difference of one constraint table and one delay table from the 1 ps reference, a candidate."""
    table = cell.constraint(STUDY_TABLE)
    pairs = constraint.order_pairs(list(grids.KIT_CONSTRAINT_SLEWS), list(grids.KIT_CONSTRAINT_SLEWS))
    points = [(slew, load) for slew in grids.DELAY_SLEWS[::3] for load in grids.DELAY_LOADS[::3]]
    runs = [("reference", REFERENCE)] + [(label, dataclasses.replace(constraint.Settings(), **change)) for label, change in CANDIDATES]
    jobs = []
    for at, (label, settings) in enumerate(runs):
        jobs.append(constraint.job(cell, corner, table, pairs, Path(folder) / f"step{at}_constraint", settings))
        jobs.append(delay.job(cell, corner, "rise", points, Path(folder) / f"step{at}_delay", settings))
    finished = run_all(jobs, workers)
    rows = []
    for at, (label, settings) in enumerate(runs):
        values = constraint.parse(finished[2 * at])
        delays = delay.parse(finished[2 * at + 1], corner)
        transients = sum(result["transients"] for result in values)
        rows.append({"label": label, "settings": settings, "values": np.array([result["value_ps"] for result in values]),
                     "delays": np.array([result["delay_ps"] for result in delays]),
                     "slews": np.array([result["transition_ps"] for result in delays]),
                     "cpu": finished[2 * at].cpu, "transients": transients})
    reference = rows[0]
    for row in rows:
        row["constraint_error"] = float(np.max(np.abs(row["values"] - reference["values"])))
        row["delay_error"] = float(np.max(np.abs(row["delays"] - reference["delays"])))
        row["slew_error"] = float(np.max(np.abs(row["slews"] - reference["slews"])))
    fits = [row for row in rows[1:] if row["constraint_error"] <= STEP_SHARE_PS]
    if not fits:
        raise StudyError(f"no candidate is within {STEP_SHARE_PS} ps of the reference")
    chosen = min(fits, key=lambda row: row["cpu"])
    return rows, chosen, pairs


def curvature_study(cell, corner, settings, folder, workers=None):
    """Each constraint table of the cell at nine data slews (clock at the first slew) and nine clock slews
    (data at the first slew)."""
    slews = list(grids.CURVATURE_SLEWS)
    jobs, names = [], []
    for table in cell.constraints:
        row = [(slew, slews[0]) for slew in slews]
        column = [(slews[0], slew) for slew in slews]
        jobs.append(constraint.job(cell, corner, table, row, Path(folder) / f"{table.name}_row", settings))
        jobs.append(constraint.job(cell, corner, table, column, Path(folder) / f"{table.name}_column", settings))
        names.append(table.name)
    finished = run_all(jobs, workers)
    measured = {}
    for at, name in enumerate(names):
        row = [result["value_ps"] for result in constraint.parse(finished[2 * at])]
        column = [result["value_ps"] for result in constraint.parse(finished[2 * at + 1])]
        measured[name] = {"row": row, "column": column}
    return slews, measured


def choose(slews, curves, share):
    """The index of one axis: kit points plus measured slews, added where any table's straight-line
    interpolation misses its share (bound at the point less search and step errors)."""
    index = set(grids.KIT_CONSTRAINT_SLEWS)

    def worst(chosen):
        return max(max(abs(a - b) - share(b) for a, b in zip(np.interp(slews, sorted(chosen), [curve[slews.index(x)] for x in sorted(chosen)]), curve))
                   for curve in curves)

    while worst(index) > 0:
        candidates = [slew for slew in slews if slew not in index]
        if not candidates:
            break
        index.add(min(candidates, key=lambda slew: worst(index | {slew})))
    return tuple(sorted(index)), worst(index)
