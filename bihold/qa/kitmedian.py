import argparse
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


def errors(own_library, kit_library, cell_name, kinds):
    """[(arc, table kind, own value, kit value, relative error)] for each own entry inside the kit's table."""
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
                    rows.append((key, kind, point, own_value, kit_value, abs(own_value - kit_value) / abs(kit_value)))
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


def report(results, run, path=ROOT / "reports" / "kit_median.md"):
    """results: {label: {"constraints": rows, "delays": rows, "bound": pct, "library": path}}."""
    lines = ["# Kit flop against the kit's tables", "", f"Made by {run}.", "",
             "Each entry of our table that lies inside the kit's index range is compared with the kit's table, looked up "
             "by variable name at our slews and load. The error is |ours - kit| / |kit|. The specification's bounds on the "
             "median are 25% for plain netlists and 10% for extracted ones; signoff judges the plain constraint median "
             "as the goal kit_median_error_CORNER_constraints_pct, and the extracted run is a diagnosis of the bench.", "",
             "| Netlist | Library | Constraint entries | Constraint median (%) | Delay and slew entries | Delay and slew median (%) | Bound (%) |",
             "|---|---|---|---|---|---|---|"]
    for label, found in results.items():
        lines.append(f"| {label} | {found['library']} | {len(found['constraints'])} | {median_pct(found['constraints']):.1f} | "
                     f"{len(found['delays'])} | {median_pct(found['delays']):.1f} | {found['bound']} |")
    for label, found in results.items():
        lines += ["", f"## {label}: median by table", "", "| Arc | Table | Entries | Median (%) |", "|---|---|---|---|"]
        groups = {}
        for row in found["constraints"] + found["delays"]:
            groups.setdefault((row[0][2], row[1]), []).append(row)
        for (timing_type, kind), rows in sorted(groups.items()):
            lines.append(f"| {timing_type} | {kind} | {len(rows)} | {median_pct(rows):.1f} |")
        lines += ["", f"## {label}: histogram of constraint errors", "", "| Error (%) | Entries |", "|---|---|"]
        for low, high, count in histogram(found["constraints"]):
            lines.append(f"| {low:g} to {high:g} | {count} |" if high != float("inf") else f"| {low:g} and above | {count} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def measure(library_path, kit_path, cell_name):
    own, kit = read(library_path), read(kit_path)
    return {"constraints": errors(own, kit, cell_name, CONSTRAINTS), "delays": errors(own, kit, cell_name, DELAYS)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bihold.qa.kitmedian")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    parser.add_argument("--kit", default=None, help="kit Liberty (default: the corner's)")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--plain", required=True, help="our library from the plain netlist")
    parser.add_argument("--extracted", help="our library from the kit's extracted layout")
    parser.add_argument("--report", action="store_true")
    parser.add_argument("--png", default="build/kit_median.png")
    args = parser.parse_args(argv)
    from bihold.char.corner import KIT_LIBRARY, _path
    kit = args.kit or _path(KIT_LIBRARY.format(corner=args.corner))
    results = {}
    try:
        results["plain"] = measure(args.plain, kit, args.cell) | {"bound": 25, "library": args.plain}
        if args.extracted:
            results["extracted"] = measure(args.extracted, kit, args.cell) | {"bound": 10, "library": args.extracted}
    except Exception as error:
        print(f"kit median: cannot run: {error}")
        return 1
    for label, found in results.items():
        print(f"kit median {label}: constraints {median_pct(found['constraints']):.2f}% of {len(found['constraints'])} entries, "
              f"delays and slews {median_pct(found['delays']):.2f}% of {len(found['delays'])} entries (bound {found['bound']}%)")
    if args.report:
        report(results, runname.name("make kitmedian"))
        plot({label: found["constraints"] for label, found in results.items()}, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
