import argparse
import dataclasses
import statistics
import sys
from pathlib import Path

import numpy as np

from bihold import runname
from bihold.char.cell import ROOT
from bihold.liberty import read, table

CONSTRAINTS = ("rise_constraint", "fall_constraint")
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_KEYS = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_fall", "slew_derate_from_library")
BINS = (0, 5, 10, 15, 20, 25, 30, 40, 50, 75, 100)
KIT_MEDIAN_BOUND = 25.0


class MedianError(Exception):
    pass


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


def inside(point, axes):
    return all(0.99 * axis[0] <= point[name] <= 1.01 * axis[-1] for name, axis in axes.items())


def on_points(point, axes):
    """Whether a point lies on the kit's own index points in every axis."""
    return all(any(abs(point[name] - value) <= 1e-9 * max(1.0, abs(value)) for value in axis) for name, axis in axes.items())


def errors(own_library, kit_library, cell_name, kinds):
    """[(arc, table kind, point, own value, kit value, on the kit's points, relative error)] for each own entry
    inside the kit's table."""
    for key in SLEW_KEYS:
        if own_library.get(key) != kit_library.get(key):
            raise MedianError(f"{key} differs from the kit's, and slews would need stretching")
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
                    rows.append((key, kind, point, own_value, kit_value, on_points(point, theirs.axes),
                                 abs(own_value - kit_value) / abs(kit_value)))
    if not rows:
        raise MedianError(f"{cell_name}: no entry lies inside the kit's tables")
    return rows


def median_pct(rows):
    return 100 * statistics.median(row[-1] for row in rows)


def histogram(rows):
    """[(low, high, count)] of the errors in percent; the last bin takes everything above."""
    values = [100 * row[-1] for row in rows]
    edges = list(BINS) + [float("inf")]
    return [(low, high, sum(low <= value < high for value in values)) for low, high in zip(edges, edges[1:])]


def plot(rows_by_label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    for label, rows in rows_by_label.items():
        axis.hist([min(100 * row[-1], 100) for row in rows], bins=list(range(0, 105, 5)), histtype="step", label=label)
    axis.axvline(25, linestyle="--", color="grey")
    axis.set_xlabel("error against the kit's table (%), errors above 100% in the last bin")
    axis.set_ylabel("entries")
    axis.legend()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def _median(rows):
    return f"{median_pct(rows):.2f}" if rows else "none"


def report(results, run, index_note="", path=ROOT / "reports" / "kit_median.md"):
    """results: {label: {"constraints": rows, "delays": rows, "bounds": (pct, pct) or None, "library": path,
    "role": text}}. The first label with bounds is the gate."""
    lines = ["# Kit flop against the kit's tables", "", f"Made by {run}.", "",
             "The kit's flop runs through our benches three ways: from its bare plain netlist, from the pre-layout estimate "
             "of that netlist (build/CORNER/CELL.spice, which every bench and signoff simulate), and from the kit's "
             "extracted layout (signoff extract). Each entry of our table that lies inside the kit's index range is compared "
             "with the kit's table, looked up by variable name at our slews and load, and the error is |ours - kit| / |kit|. "
             "The estimated netlist is the gate. It holds capacitors, so signoff judges its delays and slews as extracted "
             "(the specification's 10% on the median) and its constraints by the locked goal (the specification's 25%). "
             "The other two are diagnoses. The median over the entries on the kit's own index points is given beside each "
             "figure, also as a diagnosis, because entries added by refinement move the median.", "",
             "| Netlist | Role | Constraint entries | Constraint median (%) | On the kit's points (%) | Delay and slew entries | "
             "Delay and slew median (%) | On the kit's points (%) | Bounds (%) |", "|---|---|---|---|---|---|---|---|---|"]
    for label, found in results.items():
        kit_points = {kind: [row for row in found[kind] if row[5]] for kind in ("constraints", "delays")}
        bounds = found.get("bounds")
        shown = f"{bounds[0]:g} and {bounds[1]:g}" if bounds else "none (diagnosis)"
        lines.append(f"| {label} | {found['role']} | {len(found['constraints'])} | {_median(found['constraints'])} | "
                     f"{_median(kit_points['constraints'])} | {len(found['delays'])} | {_median(found['delays'])} | "
                     f"{_median(kit_points['delays'])} | {shown} |")
    if index_note:
        lines += ["", index_note]
    lines += ["", "## Median by table", "", "| Arc | Table | " + " | ".join(f"{label} (%)" for label in results) + " |",
              "|---|---|" + "---|" * len(results)]
    groups = {}
    for label, found in results.items():
        for row in found["constraints"] + found["delays"]:
            groups.setdefault((row[0][2], row[1]), {}).setdefault(label, []).append(row)
    for (timing_type, kind), by_label in sorted(groups.items()):
        lines.append(f"| {timing_type} | {kind} | " + " | ".join(
            f"{median_pct(by_label[label]):.1f} ({len(by_label[label])})" if label in by_label else "none"
            for label in results) + " |")
    gate = next((label for label, found in results.items() if found.get("bounds")), None)
    if gate:
        lines += ["", f"## Histogram of the gate's constraint errors ({gate})", "",
                  "Entries by error against the kit's table; build/kit_median.png shows the same errors for every netlist.", "",
                  "| Error (%) | Entries |", "|---|---|"]
        for low, high, count in histogram(results[gate]["constraints"]):
            lines.append(f"| {low:g} to {high:g} | {count} |" if high != float("inf") else f"| {low:g} and above | {count} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def measure(library_path, kit_path, cell_name):
    own, kit = read(library_path), read(kit_path)
    return {"constraints": errors(own, kit, cell_name, CONSTRAINTS), "delays": errors(own, kit, cell_name, DELAYS)}


def diagnosis_cells(cell, extracted_netlist):
    """{label: cell}: the bare plain netlist and the extracted layout beside the estimated netlist (the gate).
    All three keep the cell description's recorded index, so their tables share their points."""
    from bihold.char.prefit import extracted_name

    return {"estimated": cell,
            "bare plain": dataclasses.replace(cell, estimate=False),
            "extracted": dataclasses.replace(cell, netlist=Path(extracted_netlist), estimate=False,
                                             storage={extracted_name(node): sense for node, sense in cell.storage.items()})}


ROLES = {"estimated": "gate", "bare plain": "diagnosis", "extracted": "diagnosis"}


def run(cell_name, corner_name, workers, build=ROOT / "build", report_path=ROOT / "reports" / "kit_median.md",
        png=ROOT / "build" / "kit_median.png"):
    """Characterises a kit flop three ways and writes the report; returns {label: (constraint median, delay median)}."""
    from bihold.char import cellwriter, flow, prefit, prelayout
    from bihold.char.cell import load_named
    from bihold.char.corner import from_kit

    corner = from_kit(corner_name)
    cell = load_named(cell_name)
    if not cell.kit or not cell.estimate:
        raise MedianError(f"{cell_name} is no kit cell with a pre-layout estimate")
    if {table.name for table in cell.constraints} - set(cell.index):
        raise MedianError(f"{cell_name}: every constraint table needs its index recorded in the cell description")
    estimate = prelayout.load()
    prelayout.write_cell(cell, corner.name, estimate, build)
    extracted = prefit.extract([cell_name], Path(build) / "extracted")[cell_name]
    command = runname.name("make kitmedian")
    results = {}
    for label, one in diagnosis_cells(cell, extracted).items():
        folder = Path(build) / "kitmedian" / label.replace(" ", "_")
        flow.run_cells([one], corner, f"kitdiag_{label.replace(' ', '_')}", workers, folder)
        library = folder / "lib" / f"kitdiag_{label.replace(' ', '_')}_{corner.name}.lib"
        comment = (f"Generated by bihold from raw ngspice results ({command}); {cell_name} from its {label} netlist at "
                   f"{corner.name}; {prelayout.record([one], corner.name, build)}. Do not edit.")
        cellwriter.write_library(f"kitdiag_{label.replace(' ', '_')}_{corner.name}", corner, [one], library, comment, folder / "raw")
        found = measure(library, corner.kit_library, cell_name)
        bounds = (KIT_MEDIAN_BOUND, 10.0) if label == "estimated" else None
        results[label] = found | {"bounds": bounds, "library": library.relative_to(ROOT) if library.is_relative_to(ROOT) else library,
                                  "role": ROLES[label]}
    note = ("The constraint tables run on the index recorded in the kit flop's cell description, with no refinement: "
            + "; ".join(f"{name} D {', '.join(f'{x:g}' for x in index[0])} by CLK {', '.join(f'{y:g}' for y in index[1])}"
                        for name, index in sorted(cell.index.items())) + ".")
    report(results, command, note, report_path)
    plot({label: found["constraints"] for label, found in results.items()}, png)
    return {label: (median_pct(found["constraints"]), median_pct(found["delays"])) for label, found in results.items()}


# SIGNOFF'S REFERENCE TABLE
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]


def reference_medians(path):
    """{cell: (constraint median in %, entries)} from signoff's models/reference.CORNER.csv. A missing file, other
    columns, an unparsed number or a zero kit value is an error."""
    import csv
    import math

    path = Path(path)
    if not path.is_file():
        raise MedianError(f"no reference table {path}: signoff run did not write it")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != REFERENCE_COLUMNS:
        raise MedianError(f"{path}: columns {rows[0] if rows else 'none'}, expected {REFERENCE_COLUMNS}")
    found = {}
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
        if record["table"] not in CONSTRAINTS:
            continue
        if kit == 0:
            raise MedianError(f"{path}:{number}: the kit's value is zero")
        found.setdefault(record["cell"], []).append(abs(own - kit) / abs(kit))
    return {cell: (100 * statistics.median(values), len(values)) for cell, values in found.items()}


def reference_problems(path, flops, bound=KIT_MEDIAN_BOUND):
    """Each gated kit flop must be in signoff's reference table with its own constraint median within the bound."""
    medians = reference_medians(path)
    problems = []
    for flop in flops:
        if flop not in medians:
            problems.append(f"{flop}: no constraint entry in {path}; the gated kit flop is absent")
        elif medians[flop][0] > bound:
            problems.append(f"{flop}: constraint median {medians[flop][0]:.2f}% over {medians[flop][1]} entries, "
                            f"above the specification's {bound:g}%")
    return problems, medians


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bihold.qa.kitmedian")
    steps = parser.add_subparsers(dest="step", required=True)
    three = steps.add_parser("run", help="characterise a kit flop three ways and write reports/kit_median.md")
    three.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    three.add_argument("--corner", default="tt_025C_1v80")
    three.add_argument("--workers", type=int, default=None)
    reference = steps.add_parser("reference", help="each gated kit flop's constraint median from signoff's reference table")
    reference.add_argument("csv", help="build/signoff/NAME/models/reference.CORNER.csv")
    reference.add_argument("--flops", nargs="+", required=True)
    args = parser.parse_args(argv)
    if args.step == "reference":
        try:
            problems, medians = reference_problems(args.csv, args.flops)
        except Exception as error:
            print(f"kit median: cannot run: {type(error).__name__}: {error}")
            return 1
        for cell, (median, count) in sorted(medians.items()):
            print(f"kit median {cell}: constraints {median:.2f}% over {count} entries of signoff's reference table "
                  f"(bound {KIT_MEDIAN_BOUND:g}%)")
        for problem in problems:
            print(f"FAIL {problem}")
        return 1 if problems else 0
    try:
        medians = run(args.cell, args.corner, args.workers)
    except Exception as error:
        print(f"kit median: cannot run: {type(error).__name__}: {error}")
        return 1
    for label, (constraints, delays) in medians.items():
        print(f"kit median {label}: constraints {constraints:.2f}%, delays and slews {delays:.2f}%")
    constraints, delays = medians["estimated"]
    if constraints > KIT_MEDIAN_BOUND or delays > 10.0:
        print(f"FAIL kit median of {args.cell}, estimated netlist: constraints {constraints:.2f}% (bound 25%), "
              f"delays and slews {delays:.2f}% (bound 10%)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
