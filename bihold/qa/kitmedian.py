import argparse
import dataclasses
import decimal
import math
import re
import statistics
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from bihold import runname
from bihold.char import pulsewidth
from bihold.char.cell import ROOT, kit_cell
from bihold.gated import GATED_FLOPS
from bihold.liberty import read, table
from bihold.qa.pendinggates import CELLS, PENDING, read_rows

CONSTRAINTS = ("rise_constraint", "fall_constraint")
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_KEYS = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_fall", "slew_derate_from_library")
BINS = (0, 5, 10, 15, 20, 25, 30, 40, 50, 75, 100)
KIT_MEDIAN_BOUND = 25.0
DELAY_BOUND = 10.0                 # delays and slews of a netlist that holds capacitors
GATE = "estimated"
TIME_UNITS_PS = {"ps": 1.0, "ns": 1e3, "us": 1e6}
ORDER = ("hold", "setup")          # hold tables first in every listing


class MedianError(Exception):
    pass


class Entry(NamedTuple):
    arc: tuple                     # (pin, related_pin, timing_type)
    kind: str                      # rise_constraint, cell_rise, ...
    point: dict                    # {template variable: value}
    own: float                     # ours, in the table's time unit
    kit: float
    on_kit_points: bool
    difference_ps: float           # ours minus the kit's
    error: float                   # |ours - kit| / |kit|


def _arcs(cell):
    """{(pin, related_pin, timing_type): timing group}; a repeated key is an error."""
    found = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            key = (pin.name, timing.get("related_pin"), timing.get("timing_type"))
            if key in found:
                raise MedianError(f"{cell.name}: arc {key} appears twice")
            found[key] = timing
    return found


def time_unit_ps(library):
    text = library.get("time_unit")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", str(text)) if text is not None else None
    if not match:
        raise MedianError(f"library {library.name}: time_unit {text!r} not understood")
    return float(match[1]) * TIME_UNITS_PS[match[2]]


def inside(point, axes):
    return all(0.99 * axis[0] <= point[name] <= 1.01 * axis[-1] for name, axis in axes.items())


def on_points(point, axes):
    """Whether a point lies on the kit's own index points in every axis."""
    return all(any(abs(point[name] - value) <= 1e-9 * max(1.0, abs(value)) for value in axis) for name, axis in axes.items())


def errors(own_library, kit_library, cell_name, kinds):
    """[Entry] for each own entry inside the kit's table."""
    for key in SLEW_KEYS:
        if own_library.get(key) != kit_library.get(key):
            raise MedianError(f"{key} differs from the kit's, and slews would need stretching")
    unit_ps = time_unit_ps(own_library)
    if unit_ps != time_unit_ps(kit_library):
        raise MedianError(f"time_unit {own_library.get('time_unit')} differs from the kit's {kit_library.get('time_unit')}")
    own_cell, kit_cell = own_library.group("cell", cell_name), kit_library.group("cell", cell_name)
    own_arcs, kit_arcs = _arcs(own_cell), _arcs(kit_cell)
    rows = []
    for key, timing in own_arcs.items():
        for kind in kinds:
            own_groups = timing.groups(kind)
            if not own_groups:
                continue
            if key not in kit_arcs or len(kit_arcs[key].groups(kind)) != 1:
                raise MedianError(f"{cell_name}: the kit has no single {kind} for {key}")
            mine, theirs = table(own_library, own_groups[0]), table(kit_library, kit_arcs[key].groups(kind)[0])
            if set(mine.axes) != set(theirs.axes):
                raise MedianError(f"{cell_name} {key} {kind}: axes {sorted(mine.axes)} and {sorted(theirs.axes)} differ")
            names = list(mine.axes)
            for at in np.ndindex(mine.values.shape):
                point = {name: float(mine.axes[name][k]) for name, k in zip(names, at)}
                if inside(point, theirs.axes):
                    kit_value = theirs.at(point)
                    if kit_value == 0:
                        raise MedianError(f"{cell_name} {key} {kind}: the kit's value is zero at {point}")
                    own_value = float(mine.values[at])
                    rows.append(Entry(key, kind, point, own_value, kit_value, on_points(point, theirs.axes),
                                      (own_value - kit_value) * unit_ps, abs(own_value - kit_value) / abs(kit_value)))
    if not rows:
        raise MedianError(f"{cell_name}: no entry lies inside the kit's tables")
    return rows


def median_pct(rows):
    return 100 * statistics.median(row[-1] for row in rows)


def spread(rows):
    """(entries, median error in %, median of ours minus the kit's in ps, % of entries above the kit's, % below),
    or None for no entry."""
    if not rows:
        return None
    differences = [row.difference_ps for row in rows]
    return (len(rows), median_pct(rows), statistics.median(differences),
            100 * sum(value > 0 for value in differences) / len(rows), 100 * sum(value < 0 for value in differences) / len(rows))


def table_order(key):
    """Hold tables first, then setup, then the delay and slew tables; key is (pin, timing_type, table kind)."""
    pin, timing_type, kind = key
    rank = next((at for at, word in enumerate(ORDER) if timing_type.startswith(word)), len(ORDER))
    return rank, pin, timing_type, kind


def by_table(rows):
    """{(pin, timing_type, table kind): rows}, in table_order. The pin keeps a data pin's tables apart from an
    enable pin's of the same timing type."""
    found = {}
    for row in rows:
        found.setdefault((row.arc[0], row.arc[2], row.kind), []).append(row)
    return {key: found[key] for key in sorted(found, key=table_order)}


def histogram(rows):
    """[(low, high, count)] of the errors in percent; the last bin takes everything above."""
    values = [100 * row[-1] for row in rows]
    edges = list(BINS) + [float("inf")]
    return [(low, high, sum(low <= value < high for value in values)) for low, high in zip(edges, edges[1:])]


def plot(rows_by_label, path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    for label, rows in rows_by_label.items():
        axis.hist([min(100 * row[-1], 100) for row in rows], bins=list(range(0, 105, 5)), histtype="step", label=label)
    axis.axvline(KIT_MEDIAN_BOUND, linestyle="--", color="grey")
    axis.set_xlabel("error against the kit's table (%), errors above 100% in the last bin")
    axis.set_ylabel("entries")
    if title:
        axis.set_title(title)
    axis.legend()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def _median(rows):
    return f"{median_pct(rows):.2f}" if rows else "none"


def _spread_cells(rows):
    found = spread(rows)
    if found is None:
        return "0 | none | none | none | none"
    count, median, signed, above, below = found
    return f"{count} | {median:.1f} | {signed:+.2f} | {above:.0f} | {below:.0f}"


@dataclasses.dataclass
class FlopRun:
    netlists: dict = dataclasses.field(default_factory=dict)   # {label: measure() rows with bounds, library, role}
    note: str = ""
    png: Path = None
    failed: dict = dataclasses.field(default_factory=dict)     # {label: why that netlist's run did not finish}
    error: str = ""                                              # why the flop's run did not finish


def _flop_section(flop, found):
    lines = ["", f"## {flop}", ""]
    if found.error:
        return lines + [f"The run did not finish, so this flop has no figures and the check fails: {found.error}"]
    lines += ["| Netlist | Role | Constraint entries | Constraint median (%) | On the kit's points (%) | Delay and slew entries "
              "| Delay and slew median (%) | On the kit's points (%) | Bounds (%) |", "|---|---|---|---|---|---|---|---|---|"]
    for label, netlist in found.netlists.items():
        kit_points = {kind: [row for row in netlist[kind] if row.on_kit_points] for kind in ("constraints", "delays")}
        bounds = netlist.get("bounds")
        shown = f"{bounds[0]:g} and {bounds[1]:g}" if bounds else "none (diagnosis)"
        lines.append(f"| {label} | {netlist['role']} | {len(netlist['constraints'])} | {_median(netlist['constraints'])} | "
                     f"{_median(kit_points['constraints'])} | {len(netlist['delays'])} | {_median(netlist['delays'])} | "
                     f"{_median(kit_points['delays'])} | {shown} |")
    for label, error in found.failed.items():
        lines += ["", f"The {label} netlist's run did not finish, so it has no figures and the check fails: {error}"]
    if found.note:
        lines += ["", found.note]

    # BY TABLE
    lines += ["", "### By table"]
    for label, netlist in found.netlists.items():
        lines += ["", f"#### {label[0].upper()}{label[1:]} netlist", "",
                  "| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) "
                  "| Below (%) |", "|---|---|---|---|---|---|---|---|---|"]
        for (pin, timing_type, kind), rows in by_table(netlist["constraints"] + netlist["delays"]).items():
            lines.append(f"| {pin} | {timing_type} | {kind} | all | {_spread_cells(rows)} |")
            lines.append(f"| {pin} | {timing_type} | {kind} | kit's points | "
                         f"{_spread_cells([row for row in rows if row.on_kit_points])} |")

    # HISTOGRAM
    gate = next((label for label, netlist in found.netlists.items() if netlist.get("bounds")), None)
    if gate:
        figure = f"; {found.png} shows the same errors for every netlist" if found.png else ""
        lines += ["", f"### Histogram of the gate's constraint errors ({gate})", "",
                  f"Entries by error against the kit's table{figure}.", "", "| Error (%) | Entries |", "|---|---|"]
        for low, high, count in histogram(found.netlists[gate]["constraints"]):
            lines.append(f"| {low:g} to {high:g} | {count} |" if high != float("inf") else f"| {low:g} and above | {count} |")
    return lines


def report(flops, run, path=ROOT / "reports" / "kit_median.md", kept=None):
    """flops: {flop: FlopRun}, one section each. In a FlopRun's netlists the first label with bounds is the gate.
    kept: the lines of a section made by another command, such as the pulse-width diagnosis, put back at the end."""
    lines = ["# Gated kit flops against the kit's tables", "", f"Made by {run}.", "",
             "Each gated kit flop runs through our benches three ways: from its bare plain netlist, from the pre-layout "
             "estimate of that netlist (build/CORNER/CELL.spice, which every bench and signoff simulate), and from the "
             "kit's extracted layout (signoff extract). Each entry of our table that lies inside the kit's index range is "
             "compared with the kit's table, looked up by variable name at our slews and load. The error is "
             "|ours - kit| / |kit|, and the signed difference is ours minus the kit's in ps, so a hold that is too small "
             "(optimistic) reads as negative.", "",
             "The estimated netlist is the gate, and each flop is judged on its own. The netlist holds capacitors, so "
             "signoff judges its delays and slews as extracted (the specification's 10% on the median). Its constraint "
             "median must be within the specification's 25% twice, over all entries and over the entries on the kit's "
             "own index points, which are the shipped values. Between its points the kit's table is interpolated, which "
             "misses the kit's own curve, and entries added by refinement move the median over all entries. The other "
             "two netlists are diagnoses.", "",
             "Each table is listed by pin, so a data pin's tables stand apart from an enable pin's, and twice, over all "
             "its entries and over those on the kit's own index points. Above and below give the share of entries where "
             "ours is larger or smaller than the kit's."]
    for flop, found in flops.items():
        lines += _flop_section(flop, found)
    if kept:
        lines += [""] + list(kept)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def measure(library_path, kit_path, cell_name):
    own, kit = read(library_path), read(kit_path)
    return {"constraints": errors(own, kit, cell_name, CONSTRAINTS), "delays": errors(own, kit, cell_name, DELAYS)}


def medians(found):
    """(constraint median, constraint median on the kit's points, delay and slew median) in % of measure()'s rows."""
    on_points = [row for row in found["constraints"] if row.on_kit_points]
    if not on_points:
        raise MedianError("no constraint entry lies on the kit's own index points")
    return median_pct(found["constraints"]), median_pct(on_points), median_pct(found["delays"])


def diagnosis_cells(cell, extracted_netlist, estimated_netlist=None):
    """{label: cell}: the bare plain netlist and the extracted layout beside the estimated netlist (the gate), which
    is read from estimated_netlist when given, else from the default build folder. All three keep the cell
    description's recorded index, so their tables share their points. With no extracted netlist the extracted
    layout is left out."""
    from bihold.char.prefit import extracted_name

    estimated = cell if estimated_netlist is None else dataclasses.replace(cell, netlist=Path(estimated_netlist), estimate=False)
    found = {GATE: estimated, "bare plain": dataclasses.replace(cell, estimate=False)}
    if extracted_netlist is not None:
        found["extracted"] = dataclasses.replace(cell, netlist=Path(extracted_netlist), estimate=False,
                                                 storage={extracted_name(node): sense for node, sense in cell.storage.items()})
    return found


ROLES = {GATE: "gate", "bare plain": "diagnosis", "extracted": "diagnosis"}


def gated_cell(name, corner_name, folder=ROOT / "cells"):
    """A flop's cell description, which must be a kit cell with a pre-layout estimate and an index recorded at the
    corner for every constraint table."""
    from bihold.char.cell import load_named

    cell = load_named(name, folder)
    if not cell.kit or not cell.estimate:
        raise MedianError(f"{name} is no kit cell with a pre-layout estimate")
    missing = [table for table in cell.tables if table not in cell.index.get(corner_name, {})]
    if missing:
        raise MedianError(f"{name}: its cell description records no index at {corner_name} for {', '.join(missing)}")
    return cell


def index_note(cell, corner_name):
    recorded = cell.index[corner_name]

    def shown(axis):
        return ", ".join(f"{value:g}" for value in axis)

    tables = "; ".join(f"{name} {searches[0].pin} {shown(recorded[name][0])} by {cell.clock} {shown(recorded[name][1])}"
                       for name, searches in cell.tables.items())
    note = (f"The constraint tables run on the index recorded in the cell description for {corner_name}, with no "
            f"refinement: {tables}.")
    states = [f"{name} in {' and '.join(one.state for one in searches)}" for name, searches in cell.tables.items()
              if len(searches) > 1]
    if states:
        note += (" A table searched in several sensitising states holds the largest value of its states at each entry, "
                 f"as in the written library: {'; '.join(states)}.")
    return note


def _error_text(error):
    return f"{type(error).__name__}: {error}"


def three_ways(cell, corner, estimate, workers, build, command):
    """(netlists, failed) of one flop: measure() of each netlist that ran, with bounds, library and role, and
    {label: error} of each that did not. A netlist that fails leaves the others running."""
    from bihold.char import cellwriter, flow, prefit, prelayout

    estimated, _ = prelayout.write_cell(cell, corner.name, estimate, build)
    netlists, failed = {}, {}
    try:
        extracted = prefit.extract([cell.name], Path(build) / "extracted")[cell.name]
    except Exception as error:
        extracted, failed["extracted"] = None, _error_text(error)
    for label, one in diagnosis_cells(cell, extracted, estimated).items():
        word = label.replace(" ", "_")
        folder = Path(build) / "kitmedian" / cell.name / word
        library = folder / "lib" / f"kitdiag_{word}_{corner.name}.lib"

        # The estimated netlist is recorded by its digest in the build folder it was written to.
        recorded_cell = cell if label == GATE else one
        comment = (f"Generated by bihold from raw ngspice results ({command}); {cell.name} from its {label} netlist at "
                   f"{corner.name}; {prelayout.record([recorded_cell], corner.name, build)}. Do not edit.")
        try:
            flow.run_cells([one], corner, f"kitdiag_{word}", workers, folder)
            cellwriter.write_library(f"kitdiag_{word}_{corner.name}", corner, [one], library, comment, folder / "raw")
            found = measure(library, corner.kit_library, cell.name)
        except Exception as error:
            failed[label] = _error_text(error)
            continue
        bounds = (KIT_MEDIAN_BOUND, DELAY_BOUND) if label == GATE else None
        netlists[label] = found | {"bounds": bounds, "library": _shown(library), "role": ROLES[label]}
    return netlists, failed


def run(cell_names, corner_name, workers, build=ROOT / "build", report_path=ROOT / "reports" / "kit_median.md",
        png_folder=ROOT / "build", command=None, cells_folder=ROOT / "cells"):
    """Characterises each named kit flop three ways, writes the report and one png a flop; returns {flop: FlopRun}.
    Every description is checked before the first simulation. A flop or netlist whose run fails keeps its error, and
    the others still run. The pulse-width diagnosis of the report is read first and kept as it is."""
    from bihold.char import prelayout
    from bihold.char.corner import from_kit

    if not cell_names or len(set(cell_names)) != len(cell_names):
        raise MedianError(f"flops {list(cell_names)}: name one or more, each once")
    kept = kept_section(report_path, pulse_heading(PULSE_FLOP))
    corner = from_kit(corner_name)
    cells = [gated_cell(name, corner.name, cells_folder) for name in cell_names]
    estimate = prelayout.load()
    command = command or runname.name("make kitmedian")
    found = {}
    for cell in cells:
        try:
            netlists, failed = three_ways(cell, corner, estimate, workers, build, command)
        except Exception as error:
            found[cell.name] = FlopRun(error=_error_text(error))
            continue
        png = Path(png_folder) / f"kit_median_{cell.name}.png"
        if netlists:
            plot({label: netlist["constraints"] for label, netlist in netlists.items()}, png, cell.name)
        found[cell.name] = FlopRun(netlists, index_note(cell, corner.name), _shown(png) if netlists else None, failed)
    report(found, command, report_path, kept)
    return found


def run_problems(found, flops):
    """FAIL texts of a three-way run: a named flop with no result, a flop or netlist whose run did not finish (a
    diagnosis included, because the report then lacks its figures), and a gate netlist whose constraint median misses
    its bound over all entries or on the kit's own index points, or whose delay and slew median misses its bound."""
    problems = []
    for flop in flops:
        one = found.get(flop)
        if one is None:
            problems.append(f"kit median of {flop}: no result from the run")
            continue
        if one.error:
            problems.append(f"kit median of {flop}: the run did not finish ({one.error})")
            continue
        problems += [f"kit median of {flop}: the {label} netlist's run did not finish ({error})"
                     for label, error in one.failed.items()]
        gate = one.netlists.get(GATE)
        if gate is None:
            if GATE not in one.failed:
                problems.append(f"kit median of {flop}: no {GATE} netlist in the run")
            continue
        on_points = [row for row in gate["constraints"] if row.on_kit_points]
        for rows, figure, bound in (
                (gate["constraints"], f"constraints over all {len(gate['constraints'])} entries", KIT_MEDIAN_BOUND),
                (on_points, f"constraints over the {len(on_points)} entries on the kit's own index points", KIT_MEDIAN_BOUND),
                (gate["delays"], f"delays and slews over all {len(gate['delays'])} entries", DELAY_BOUND)):
            if not rows:
                problems.append(f"kit median of {flop}, {GATE} netlist: no entry for {figure}")
            elif median_pct(rows) > bound:
                problems.append(f"kit median of {flop}, {GATE} netlist: {figure} {median_pct(rows):.2f}%, above the "
                                f"specification's {bound:g}%")
    return problems


# SIGNOFF'S REFERENCE TABLE
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
REFERENCE_FILE = re.compile(r"reference\.(\w+)\.csv")
POSITION = re.compile(r"\d+(?: \d+)*")


class ReferenceRow(NamedTuple):
    line: int
    cell: str
    arc: str
    timing_type: str
    table: str
    position: tuple                # the entry's place in our table's index_1, index_2, ..., counted from 0
    own_ps: float
    kit_ps: float
    own_text: str
    kit_text: str


@dataclasses.dataclass
class ReferenceFlop:
    entries: list                  # [Entry] of the constraint rows, values in ps
    kit_entries: dict              # {(arc, table kind): entries of the kit's own table}
    library: Path


def read_reference(path):
    """[ReferenceRow] of signoff's models/reference.CORNER.csv. Its index column holds the entry's positions in our
    table, index_1 first and counted from 0, separated by a space (read from the CI sample's table, where each own_ps
    is our library's value at those positions). A missing file, other columns, a short row, an unparsed number or
    index is an error."""
    import csv

    path = Path(path)
    if not path.is_file():
        raise MedianError(f"no reference table {path}: signoff run did not write it")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != REFERENCE_COLUMNS:
        raise MedianError(f"{path}: columns {rows[0] if rows else 'none'}, expected {REFERENCE_COLUMNS}")
    found = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(REFERENCE_COLUMNS):
            raise MedianError(f"{path}:{number}: {len(row)} fields")
        record = dict(zip(REFERENCE_COLUMNS, row))
        try:
            own, kit = float(record["own_ps"]), float(record["kit_ps"])
        except ValueError:
            raise MedianError(f"{path}:{number}: unparsed value in {row}") from None
        if not (math.isfinite(own) and math.isfinite(kit)):
            raise MedianError(f"{path}:{number}: value is not finite in {row}")
        if not POSITION.fullmatch(record["index"]):
            raise MedianError(f"{path}:{number}: unparsed index {record['index']!r}, expected positions such as '0 2'")
        found.append(ReferenceRow(number, record["cell"], record["arc"], record["timing_type"], record["table"],
                                  tuple(int(word) for word in record["index"].split()), own, kit, record["own_ps"],
                                  record["kit_ps"]))
    return found


def corner_of(path):
    match = REFERENCE_FILE.fullmatch(Path(path).name)
    if not match:
        raise MedianError(f"{path}: the file name is not reference.CORNER.csv, so the corner is unknown")
    return match[1]


def configured_libraries(path, corner_name):
    """Our libraries that signoff compared: the corner's lib list in signoff/NAME.toml, where NAME is the folder
    that holds the reference table's models/."""
    import glob
    import os
    import tomllib

    path = Path(path).resolve()
    configuration = ROOT / "signoff" / f"{path.parent.parent.name}.toml"
    if path.parent.name != "models" or not configuration.is_file():
        raise MedianError(f"{path}: no configuration {configuration} for it; name our library with --library")
    data = tomllib.loads(configuration.read_text())
    patterns = [pattern for corner in data.get("corner", []) if corner.get("name") == corner_name
                for pattern in corner.get("lib", [])]
    found = sorted({Path(name) for pattern in patterns
                    for name in glob.glob(str(ROOT / os.path.expandvars(pattern)))})
    if not found:
        raise MedianError(f"{configuration}: no library of corner {corner_name} found ({patterns or 'none named'})")
    return found


def _half_digit(text):
    """Half a unit in the last printed digit of a number, the most that rounding it for print can move it."""
    return 0.5 * 10.0 ** decimal.Decimal(text.strip()).as_tuple().exponent


def _single_table(library, arcs, key, kind, where):
    groups = arcs[key].groups(kind) if key in arcs else []
    if len(groups) != 1:
        raise MedianError(f"{where}: {len(groups)} {kind} tables for {key}, not one")
    return table(library, groups[0])


def _reference_flop(path, rows, flop, libraries, kit_path):
    holders = [(library, own) for library, own in libraries if flop in {cell.name for cell in own.groups("cell")}]
    if len(holders) != 1:
        raise MedianError(f"{flop}: in {len(holders)} of our libraries {[str(library) for library, _ in libraries]}, not one")
    library, own = holders[0]
    kit = kit_cell(kit_path, flop)
    own_unit, kit_unit = time_unit_ps(own), time_unit_ps(kit)
    own_arcs, kit_arcs = _arcs(own.group("cell", flop)), _arcs(kit.group("cell", flop))

    tables, kit_entries = {}, {}
    for key, timing in own_arcs.items():
        for kind in CONSTRAINTS:
            if timing.groups(kind):
                mine = _single_table(own, own_arcs, key, kind, library)
                theirs = _single_table(kit, kit_arcs, key, kind, kit_path)
                if set(mine.axes) != set(theirs.axes):
                    raise MedianError(f"{flop} {key} {kind}: axes {sorted(mine.axes)} and {sorted(theirs.axes)} differ")
                tables[(key, kind)] = (mine, theirs)
                kit_entries[(key, kind)] = theirs.values.size

    entries, seen = [], set()
    for row in rows:
        where = f"{path}:{row.line}"
        pins = row.arc.split("-")
        if len(pins) != 2:
            raise MedianError(f"{where}: arc {row.arc!r} is not RELATED-PIN")
        key = (pins[1], pins[0], row.timing_type)
        if (key, row.table) not in tables:
            raise MedianError(f"{where}: {flop} has no {row.table} for {key} in {library}")
        mine, theirs = tables[(key, row.table)]
        if len(row.position) != len(mine.axes) or any(at >= len(axis) for at, axis in zip(row.position, mine.axes.values())):
            raise MedianError(f"{where}: index {row.position} lies outside our table of {mine.values.shape} entries")
        if (key, row.table, row.position) in seen:
            raise MedianError(f"{where}: entry {row.position} of {row.timing_type} {row.table} appears twice")
        seen.add((key, row.table, row.position))
        point = {name: float(axis[at]) for (name, axis), at in zip(mine.axes.items(), row.position)}

        # Both cross-checks hold the reading of the index column to our library's values and the kit's shipped ones.
        own_value = float(mine.values[row.position]) * own_unit
        if abs(own_value - row.own_ps) > _half_digit(row.own_text) + 1e-9 * abs(own_value):
            raise MedianError(f"{where}: our value at {point} is {own_value:g} ps in {library}, the reference table "
                              f"gives {row.own_text}; it was not made from that library")
        on_kit_points = on_points(point, theirs.axes)
        if on_kit_points:
            kit_value = theirs.at(point) * kit_unit
            if abs(kit_value - row.kit_ps) > _half_digit(row.kit_text) + 1e-9 * abs(kit_value):
                raise MedianError(f"{where}: the kit's value at {point} is {kit_value:g} ps in {kit_path}, the "
                                  f"reference table gives {row.kit_text}")
        if row.kit_ps == 0:
            raise MedianError(f"{where}: the kit's value is zero")
        entries.append(Entry(key, row.table, point, row.own_ps, row.kit_ps, on_kit_points, row.own_ps - row.kit_ps,
                             abs(row.own_ps - row.kit_ps) / abs(row.kit_ps)))
    return ReferenceFlop(entries, kit_entries, library)


def reference_flops(path, flops=GATED_FLOPS, libraries=None, kit_library=None):
    """{flop: ReferenceFlop} of each named flop with a constraint row in signoff's reference table. Our libraries
    come from the signoff configuration unless given, and the kit's Liberty from the corner in the file name."""
    rows = read_reference(path)
    corner_name = corner_of(path)
    present = sorted({row.cell for row in rows if row.table in CONSTRAINTS and row.cell in flops})
    if not present:
        return {}
    if kit_library is None:
        from bihold.char.corner import from_kit

        kit_library = from_kit(corner_name).kit_library
    ours = [(Path(library), read(library)) for library in (libraries or configured_libraries(path, corner_name))]
    return {flop: _reference_flop(path, [row for row in rows if row.cell == flop and row.table in CONSTRAINTS], flop,
                                  ours, kit_library)
            for flop in present}


def planned(pending):
    """The keys of signoff/pending."""
    return {key for _, key, _ in read_rows(pending)[0]}


def reference_problems(path, flops=GATED_FLOPS, bound=KIT_MEDIAN_BOUND, libraries=None, kit_library=None,
                       cells_folder=CELLS, pending=PENDING):
    """(problems, {flop: ReferenceFlop}, planned flops). A gated flop with a cell description must be in the reference
    table, and one with none must stand in signoff/pending as plan:cell:NAME. Each present flop's constraint median
    must be within the bound over all entries and over the entries on the kit's own index points, and every table
    must have as many entries on those points as the kit's own table has."""
    found = reference_flops(path, flops, libraries, kit_library)
    problems, waiting = [], []
    for flop in flops:
        if flop not in found:
            if (Path(cells_folder) / f"{flop}.toml").is_file():
                problems.append(f"{flop}: no constraint entry in {path}; the gated kit flop has a cell description "
                                "and is absent")
            elif f"plan:cell:{flop}" in planned(pending):
                waiting.append(flop)
            else:
                problems.append(f"{flop}: no constraint entry in {path}, no cell description in {cells_folder} and no "
                                f"plan:cell:{flop} row in {pending}")
            continue
        one = found[flop]
        kit_points = [row for row in one.entries if row.on_kit_points]
        if not kit_points:
            problems.append(f"{flop}: no constraint entry on the kit's own index points")
        for rows, which in ((one.entries, f"all {len(one.entries)} entries"),
                            (kit_points, f"the {len(kit_points)} entries on the kit's own index points")):
            if rows and median_pct(rows) > bound:
                problems.append(f"{flop}: constraint median {median_pct(rows):.2f}% over {which}, above the "
                                f"specification's {bound:g}%")
        for (key, kind), size in sorted(one.kit_entries.items(), key=lambda item: table_order((item[0][0][0], item[0][0][2],
                                                                                               item[0][1]))):
            count = sum(row.on_kit_points for row in one.entries if row.arc == key and row.kind == kind)
            if count < size:
                problems.append(f"{flop} {key[0]} {key[2]} {kind}: {count} entries on the kit's own index points, fewer "
                                f"than the {size} of the kit's table")
    return problems, found, waiting


def _shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def _spread_text(rows):
    found = spread(rows)
    if found is None:
        return "no entry"
    count, median, signed, above, below = found
    return f"{median:.2f}% over {count} entries, ours - kit {signed:+.2f} ps at the median, {above:.0f}% above, {below:.0f}% below"


# MINIMUM PULSE WIDTH OF A KIT FLOP (DIAGNOSIS)
PULSE_FLOP = "sky130_fd_sc_hd__dfxtp_1"
PULSE_VARIABLE = "related_pin_transition"
PULSE_COMMAND = "python -m bihold.qa.kitmedian pulses"
RAMP_MATCH_PS = 0.001              # the kit prints 0.1 fs steps, so 1 fs is far above its rounding


class KitPulses(NamedTuple):
    tables: dict                   # {high, low: Table against related_pin_transition}
    unit_ps: float
    degrade_pct: float             # violation_delay_degrade_pct of the kit's timing group, or None


class PulseRow(NamedTuple):
    pulse: str                     # high or low
    kind: str                      # the kit's table, rise_constraint or fall_constraint
    slew: float                    # a CLK slew of the kit's index, in library units
    levels: dict                   # {data level state: our width in ps}
    state: str                     # the level with the larger width
    own_ps: float
    kit_ps: float
    difference_ps: float           # ours minus the kit's
    difference_pct: float          # the same in % of |kit|
    ramp_ps: float                 # the full ramp at that slew, 0 to 100% of the edge
    kit_is_ramp: bool


def pulse_heading(cell_name):
    return f"## Minimum pulse width of {cell_name} (diagnosis)"


def kit_pulses(kit_path, cell_name, clock):
    """KitPulses of the kit's min_pulse_width on the clock pin: exactly one timing group related to the clock, one
    rise_constraint (high pulse) and one fall_constraint (low pulse), each against related_pin_transition alone."""
    kit = kit_cell(kit_path, cell_name)
    pins = [pin for pin in kit.group("cell", cell_name).groups("pin") if pin.name == clock]
    timings = [timing for pin in pins for timing in pin.groups("timing")
               if timing.get("timing_type") == pulsewidth.TIMING_TYPE and timing.get("related_pin") == clock]
    if len(timings) != 1:
        raise MedianError(f"{kit_path}: {cell_name} has {len(timings)} {pulsewidth.TIMING_TYPE} groups on {clock}, not one")
    tables = {}
    for name, edge in pulsewidth.PULSES.items():
        kind = f"{edge}_constraint"
        groups = timings[0].groups(kind)
        if len(groups) != 1:
            raise MedianError(f"{kit_path}: {cell_name} {clock} {pulsewidth.TIMING_TYPE} has {len(groups)} {kind} "
                              "tables, not one")
        tables[name] = table(kit, groups[0])
        if list(tables[name].axes) != [PULSE_VARIABLE]:
            raise MedianError(f"{kit_path}: {cell_name} {clock} {pulsewidth.TIMING_TYPE} {kind} is against "
                              f"{', '.join(tables[name].axes) or 'nothing'}, not {PULSE_VARIABLE} alone")
    degrade = timings[0].get("violation_delay_degrade_pct")
    return KitPulses(tables, time_unit_ps(kit), None if degrade is None else float(degrade))


def _same_slew(one, other):
    return abs(one - other) <= 1e-9 * max(1.0, abs(other))


def check_kit_points(kit, index):
    """Every CLK slew of the kit's tables must be a point of our index."""
    for name, found in kit.tables.items():
        for slew in found.axes[PULSE_VARIABLE]:
            if not any(_same_slew(float(slew), point) for point in index):
                raise MedianError(f"the kit's {name} pulse point at CLK slew {float(slew):g} is missing from our index "
                                  f"{', '.join(f'{point:g}' for point in index)}")


def _width_at(records, slew, where):
    found = [record["value_ps"] for record in records if _same_slew(record["clock_slew"], slew)]
    if not found:
        raise MedianError(f"{where}: the kit's point at CLK slew {slew:g} is missing from our index")
    if len(found) > 1:
        raise MedianError(f"{where}: {len(found)} widths at CLK slew {slew:g}, not one")
    return float(found[0])


def compare_pulses(widths, kit, corner):
    """[PulseRow] at each of the kit's points. widths: {high, low: {data level state: parsed search results}}, two
    levels a pulse, of which the larger is ours."""
    rows = []
    for name, edge in pulsewidth.PULSES.items():
        levels_found = widths.get(name, {})
        if len(levels_found) != 2:
            raise MedianError(f"{name} pulse: widths at data levels {sorted(levels_found)}, not two")
        found = kit.tables[name]
        for slew, value in zip(found.axes[PULSE_VARIABLE], found.values):
            slew = float(slew)
            levels = {state: _width_at(records, slew, f"{name} pulse {state}") for state, records in levels_found.items()}
            state = max(levels, key=levels.get)
            kit_ps = float(value) * kit.unit_ps
            if kit_ps == 0:
                raise MedianError(f"{name} pulse: the kit's value is zero at CLK slew {slew:g}")
            ramp_ps = corner.ramp(slew, edge) * 1e12
            difference = levels[state] - kit_ps
            rows.append(PulseRow(name, f"{edge}_constraint", slew, levels, state, levels[state], kit_ps, difference,
                                 100 * difference / abs(kit_ps), ramp_ps, abs(kit_ps - ramp_ps) <= RAMP_MATCH_PS))
    return rows


def _slews_text(slews, unit):
    shown = [f"{slew:g}" for slew in slews]
    return (f"{', '.join(shown[:-1])} and {shown[-1]}" if len(shown) > 1 else shown[0]) + f" {unit}"


def _ramp_points(rows, holds):
    """The CLK slews where the kit's value is (holds) or is not the full ramp, each with the pulses where that is so
    when it is not both."""
    slews = sorted({row.slew for row in rows if row.kit_is_ramp == holds})
    found = []
    for slew in slews:
        pulses = [row.pulse for row in rows if row.slew == slew and row.kit_is_ramp == holds]
        everyone = [row.pulse for row in rows if row.slew == slew]
        found.append((slew, None if pulses == everyone else pulses))
    return found


def _points_text(points, unit):
    whole = [slew for slew, pulses in points if pulses is None]
    parts = [_slews_text(whole, unit)] if whole else []
    parts += [f"{slew:g} {unit} ({' and '.join(pulses)} pulse only)" for slew, pulses in points if pulses is not None]
    return f"{', '.join(parts[:-1])} and {parts[-1]}" if len(parts) > 1 else parts[0]


def _ramp_text(corner):
    shares = {}
    for edge in ("rise", "fall"):
        lower, upper = (corner.thresholds[f"slew_{kind}_threshold_pct_{edge}"] for kind in ("lower", "upper"))
        shares[edge] = f"the slew / {(upper - lower) / 100:g} with the kit's {lower:g}% and {upper:g}% slew thresholds"
    return shares["rise"] if shares["rise"] == shares["fall"] else f"{shares['rise']} of a rise, {shares['fall']} of a fall"


def pulse_section(cell, rows, run, corner, kit, netlist):
    """The report's lines of the pulse-width diagnosis, heading first."""
    unit = {value: name for name, value in TIME_UNITS_PS.items()}.get(kit.unit_ps, f"x {kit.unit_ps:g} ps")
    states = list(rows[0].levels)
    degrade = (f" The kit's timing group gives violation_delay_degrade_pct {kit.degrade_pct:g}, a delay degradation "
               "limit like our push-out, but the kit ships no pulse shape with it.") if kit.degrade_pct is not None else ""
    lines = [pulse_heading(cell.name), "", f"Made by {run}.", "",
             f"We search the clock's minimum pulse width of {cell.name} on its estimated netlist ({_shown(netlist)}) "
             f"with the bench of our own min_pulse_width tables, high and low, each with {cell.data_pin} at 1 and at 0, "
             f"and compare it with the kit's min_pulse_width on {cell.clock} in {Path(corner.kit_library).name} at the "
             "kit's own CLK slews. The widths are written into no library, because the specification's kit median is a "
             "figure of setup and hold, so this is a diagnosis with no bound.", "",
             f"Our width is the narrowest pulse of two superposed clock ramps, each the full ramp of the CLK slew, at "
             f"which Q still captures with clock-to-Q within {100 * cell.pushout:g}% of its wide-pulse value. A pulse "
             "narrower than the full ramp turns back before it reaches the rail, so a partial swing is allowed. Both "
             f"data levels are listed, and the larger is the one our writer would put in a table.", "",
             f"The kit gives the high pulse in rise_constraint and the low pulse in fall_constraint, against "
             f"{PULSE_VARIABLE} alone.{degrade}"]
    holding, other = _ramp_points(rows, True), _ramp_points(rows, False)
    ramp = _ramp_text(corner)
    if holding:
        lines[-1] += (f" At {_points_text(holding, unit)} the kit's value is the full ramp ({ramp}) within "
                      f"{RAMP_MATCH_PS * 1e3:g} fs, a pulse that just reaches the rail. There the two sides differ by "
                      "definition and not by model error.")
    else:
        lines[-1] += f" No kit value is the full ramp ({ramp}) within {RAMP_MATCH_PS * 1e3:g} fs."
    if holding and other:
        lines[-1] += (f" At {_points_text(other, unit)} the kit's value is not the full ramp, and only the difference "
                      "there can point to a model error.")
    lines += ["", "The difference is ours minus the kit's, in ps and in % of the kit's value, so a positive figure "
              "means that our pulse is wider.", "",
              "| Pulse | Kit table | CLK slew (" + unit + ") | " +
              " | ".join(f"Ours, {state[:-1]} at {state[-1]} (ps)" for state in states) +
              " | Ours, larger (ps) | Kit (ps) | Ours - kit (ps) | Ours - kit (%) | Full ramp (ps) | Kit is the full ramp |",
              "|---|---|---|" + "---|" * len(states) + "---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.pulse} | {row.kind} | {row.slew:g} | " +
                     " | ".join(f"{row.levels[state]:.1f}" for state in states) +
                     f" | {row.own_ps:.1f} ({row.state}) | {row.kit_ps:.1f} | {row.difference_ps:+.1f} | "
                     f"{row.difference_pct:+.1f} | {row.ramp_ps:.1f} | {'yes' if row.kit_is_ramp else 'no'} |")
    return lines


def section_span(lines, heading):
    """(first, end) of a second-level section's lines, up to the next second-level heading, or None when the file
    has no such section. A repeated or misspelt heading, or a section without its run line or table, is garbled."""
    stem = heading.rsplit(" (", 1)[0]
    starts = [at for at, line in enumerate(lines) if line.rstrip() == heading]
    near = [line for line in lines if line.startswith(stem) and line.rstrip() != heading]
    if near:
        raise MedianError(f"garbled heading {near[0]!r}, expected {heading!r}")
    if not starts:
        return None
    if len(starts) > 1:
        raise MedianError(f"{heading!r} appears {len(starts)} times")
    first = starts[0]
    end = next((at for at in range(first + 1, len(lines)) if lines[at].startswith("## ")), len(lines))
    body = lines[first + 1:end]
    if not any(line.startswith("Made by ") for line in body) or not any(line.startswith("| Pulse |") for line in body):
        raise MedianError(f"the section {heading!r} has no run line or no table")
    return first, end


def kept_section(path, heading):
    """The lines of the named section in a report, or None when the report or the section is absent."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    span = section_span(lines, heading)
    if span is None:
        return None
    found = lines[span[0]:span[1]]
    while found and not found[-1].strip():
        found.pop()
    return found


def put_section(text, heading, section):
    """The text with its section under heading replaced by section (heading first), or with section added at the
    end. Every other line stays as it is."""
    lines = text.splitlines()
    span = section_span(lines, heading)
    before, after = (lines, []) if span is None else (lines[:span[0]], lines[span[1]:])
    while before and not before[-1].strip():
        before.pop()
    body = before + ([""] if before else []) + list(section)
    if after:
        body += [""] + after
    return "\n".join(body) + "\n"


def search_pulses(cell, corner, workers, folder, settings, runner=None):
    """{high, low: {data level state: parsed results}} of the clock's pulses on pulsewidth.CLOCK_SLEWS, one job a
    pulse and data level. Every failed search is named."""
    from bihold.char import constraint
    from bihold.char.runner import JobError, run_all

    searches = pulsewidth.pulses_of(cell, list(pulsewidth.PULSES))
    jobs = [pulsewidth.job(cell, corner, one, list(pulsewidth.CLOCK_SLEWS), Path(folder) / one.name, settings)
            for one in searches]
    names = {edge: name for name, edge in pulsewidth.PULSES.items()}
    widths, failed = {}, []
    for one, finished in zip(searches, (runner or run_all)(jobs, workers)):
        try:
            widths.setdefault(names[one.edge], {})[one.state] = constraint.parse(finished)
        except JobError as error:
            failed.append(f"{one.name}: {error}")
    if failed:
        raise MedianError(f"{len(failed)} of {len(jobs)} pulse-width searches failed: " + "; ".join(failed))
    return widths


def pulses(corner_name="tt_025C_1v80", workers=None, build=ROOT / "build", report_path=ROOT / "reports" / "kit_median.md",
           command=None, cells_folder=ROOT / "cells", cell_name=PULSE_FLOP, runner=None):
    """Searches the kit flop's minimum pulse width on its estimated netlist, compares it with the kit's and writes
    the diagnosis into the report; returns [PulseRow]. The report, its section and the kit's tables are checked
    before the first simulation."""
    from bihold.char import prelayout, study
    from bihold.char.cell import load_named
    from bihold.char.corner import from_kit

    report_path = Path(report_path)
    heading = pulse_heading(cell_name)
    if not report_path.is_file():
        raise MedianError(f"no report {report_path}: the diagnosis is a section of the kit-median report, which "
                          "`make kitmedian` writes")
    section_span(report_path.read_text().splitlines(), heading)
    corner = from_kit(corner_name)
    cell = load_named(cell_name, cells_folder)
    if not cell.kit or not cell.estimate:
        raise MedianError(f"{cell_name} is no kit cell with a pre-layout estimate")
    kit = kit_pulses(corner.kit_library, cell.name, cell.clock)
    check_kit_points(kit, pulsewidth.CLOCK_SLEWS)
    settings, _ = study.load_grid()

    # The estimated netlist is simulated from the build folder it was written to.
    netlist, _ = prelayout.write_cell(cell, corner.name, prelayout.load(), build)
    simulated = dataclasses.replace(cell, netlist=netlist, estimate=False)
    folder = Path(build) / "kitmedian" / cell.name / "pulses"
    widths = search_pulses(simulated, corner, workers, folder, settings, runner)

    rows = compare_pulses(widths, kit, corner)
    section = pulse_section(cell, rows, command or runname.name(PULSE_COMMAND), corner, kit, netlist)
    report_path.write_text(put_section(report_path.read_text(), heading, section))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bihold.qa.kitmedian")
    steps = parser.add_subparsers(dest="step", required=True)
    three = steps.add_parser("run", help="characterise each gated kit flop three ways and write reports/kit_median.md")
    three.add_argument("--cells", nargs="+", default=list(GATED_FLOPS), help="default: the gated kit flops")
    three.add_argument("--corner", default="tt_025C_1v80")
    three.add_argument("--workers", type=int, default=None)
    reference = steps.add_parser("reference", help="each gated kit flop's constraint median from signoff's reference table")
    reference.add_argument("csv", help="build/signoff/NAME/models/reference.CORNER.csv")
    reference.add_argument("--flops", nargs="+", default=list(GATED_FLOPS), help="default: the gated kit flops")
    reference.add_argument("--library", nargs="+", help="our libraries (default: the corner's in signoff/NAME.toml)")
    reference.add_argument("--kit-library", help="default: the kit's Liberty of the corner in the file name")
    reference.add_argument("--cells", default=str(CELLS))
    reference.add_argument("--pending", default=str(PENDING))
    widths = steps.add_parser("pulses", help="sky130_fd_sc_hd__dfxtp_1's minimum pulse width against the kit's, as a "
                              "diagnosis section of reports/kit_median.md")
    widths.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    if args.step == "pulses":
        try:
            rows = pulses(workers=args.workers, command=runname.name(PULSE_COMMAND))
        except Exception as error:
            print(f"kit median pulses: cannot run: {type(error).__name__}: {error}")
            return 1
        for row in rows:
            shown = ", the kit's value is the full ramp" if row.kit_is_ramp else ""
            print(f"kit median pulses {PULSE_FLOP} {row.pulse} at CLK {row.slew:g}: ours {row.own_ps:.1f} ps "
                  f"({row.state}), kit {row.kit_ps:.1f} ps, ours - kit {row.difference_ps:+.1f} ps "
                  f"({row.difference_pct:+.1f}%), full ramp {row.ramp_ps:.1f} ps{shown}")
        return 0
    if args.step == "reference":
        try:
            problems, found, waiting = reference_problems(args.csv, args.flops, libraries=args.library,
                                                          kit_library=args.kit_library, cells_folder=Path(args.cells),
                                                          pending=Path(args.pending))
        except Exception as error:
            print(f"kit median: cannot run: {type(error).__name__}: {error}")
            return 1
        for flop, one in found.items():
            kit_points = [row for row in one.entries if row.on_kit_points]
            print(f"kit median {flop}: constraints {_median(one.entries)}% over {len(one.entries)} entries of signoff's "
                  f"reference table, {_median(kit_points)}% over the {len(kit_points)} on the kit's own index points "
                  f"(bound {KIT_MEDIAN_BOUND:g}% on each; our library {_shown(one.library)})")
            for (pin, timing_type, kind), rows in by_table(one.entries).items():
                print(f"  {pin} {timing_type} {kind}: all {_spread_text(rows)}; on the kit's points "
                      f"{_spread_text([row for row in rows if row.on_kit_points])}")
        for flop in waiting:
            print(f"kit median {flop}: no cell description yet, planned in {_shown(args.pending)} (plan:cell:{flop})")
        for problem in problems:
            print(f"FAIL {problem}")
        return 1 if problems else 0
    command = "make kitmedian"
    if tuple(args.cells) != GATED_FLOPS or args.corner != "tt_025C_1v80":
        command = f"python -m bihold.qa.kitmedian run --cells {' '.join(args.cells)} --corner {args.corner}"
    try:
        found = run(args.cells, args.corner, args.workers, command=runname.name(command))
    except Exception as error:
        print(f"kit median: cannot run: {type(error).__name__}: {error}")
        return 1
    for flop, one in found.items():
        for label, netlist in one.netlists.items():
            on_points = [row for row in netlist["constraints"] if row.on_kit_points]
            print(f"kit median {flop} {label}: constraints {_median(netlist['constraints'])}% ({_median(on_points)}% on "
                  f"the kit's own index points), delays and slews {_median(netlist['delays'])}%")
    problems = run_problems(found, args.cells)
    for problem in problems:
        print(f"FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
