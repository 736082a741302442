import re
import sys
import time
from pathlib import Path

from bihold import runname
from bihold.char import cellwriter, flow, prelayout
from bihold.char.cell import ROOT, load_named
from bihold.char.corner import from_kit
from bihold.qa import kitmedian, pushout, readers, secondlook, timedpath, unseen

PENDING = ROOT / "signoff" / "pending"
KIT_MEDIAN_BOUND = 25.0           # constraints; delays and slews too on a plain netlist
EXTRACTED_MEDIAN_BOUND = 10.0     # delays and slews of a netlist with capacitors, estimated ones included
CONFIGURATION = "cisample"

# THE COMMITTED LIBRARIES THAT make lib BUILDS, BY SIGNOFF CONFIGURATION
LIBRARIES = {"bihold": ("bh_dff_tg_1", "bh_sdff_tg_1"),
             "kitflops": ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1")}


class SampleError(Exception):
    pass


def left_out(corner, configuration=CONFIGURATION, pending=PENDING):
    """Cells that signoff/pending lists as left out of the written library at this corner."""
    if not Path(pending).is_file():
        raise SampleError(f"no pending list {pending}")
    found = set()
    for line in Path(pending).read_text().splitlines():
        match = re.match(rf"{configuration}:liberty:(\S+)/{corner}/present\s", line + " ")
        if match:
            found.add(match[1])
    return found


def median_bounds(cell):
    """(constraints over all entries, constraints on the kit's own index points, delays and slews) bounds in %:
    an estimated netlist holds capacitors, so its delays and slews are judged as extracted."""
    return KIT_MEDIAN_BOUND, KIT_MEDIAN_BOUND, EXTRACTED_MEDIAN_BOUND if cell.estimate else KIT_MEDIAN_BOUND


def misses_median(medians, bounds):
    return any(value > bound for value, bound in zip(medians, bounds))


def write_summary(summary, medians, written, excluded, failures, wall, corner, path, title="CI sample", command="bihold sample"):
    lines = [f"# {title}", "", f"Made by {runname.name(command)}.", ""]
    if summary is None:
        lines += [f"The raw results at {corner.name} came from an earlier characterisation run in the same build folder; "
                  f"this run wrote and gated the library from them. The whole run took {wall:.0f} s of wall time.", ""]
    else:
        jobs = summary["jobs"]
        searched = summary["pairs"] + summary["widths"]
        lines += [f"Characterisation at {corner.name}: {summary['pairs']} constraint slew pairs and "
                  f"{summary['widths']} pulse-width CLK slews (grid and added points, every state), "
                  f"{summary['transients']} transients in their searches, {summary['transients'] / searched:.1f} "
                  f"transients a search point, {len(jobs)} ngspice jobs, {summary['cpu']:.0f} CPU seconds and "
                  f"{summary['wall']:.0f} s of wall time. The whole run, gates included, took {wall:.0f} s of wall time.", ""]
    lines += ["| Cell | Kit median of constraints (%) | On the kit's own points (%) | Kit median of delays and slews (%) | "
              "Written |", "|---|---|---|---|---|"]
    for name in sorted(set(medians) | {cell.name for cell in written} | excluded):
        shown = [f"{value:.2f}" if value is not None else "no kit table" for value in medians.get(name, (None, None, None))]
        state = "yes" if name in {cell.name for cell in written} else "left out (signoff/pending)"
        lines.append(f"| {name} | {shown[0]} | {shown[1]} | {shown[2]} | {state} |")
    if summary is not None:
        lines += ["", "Refinement, points added a table and axis:", "", "| Cell | Table | Probes | Added data slews | "
                  "Added clock slews |", "|---|---|---|---|---|"]
        for (cell, table), added in sorted(summary["refined"].items()):
            count = summary["probes"][(cell, table)][0]
            lines.append(f"| {cell} | {table} | {count} | {', '.join(f'{x:g}' for x in added['data']) or 'none'} | "
                         f"{', '.join(f'{x:g}' for x in added['clock']) or 'none'} |")
        if summary["fixed"]:
            lines += ["", "Tables on the index recorded in their cell description, with no refinement: " +
                      ", ".join(f"{cell} {table}" for cell, table in sorted(summary["fixed"])) + "."]
    lines += ["", "Failures: " + ("; ".join(failures) if failures else "none") + "."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def states_text(cells, corner, root, command):
    """The report that names, for each entry of a table searched in several states, the state that set it."""
    lines = ["# Constraint tables searched in several states", "", f"Made by {runname.name(command)}.", "",
             "A constrained pin whose effect depends on the other inputs is searched in every sensitising state, and the "
             "larger value of the states is written at each slew pair. Each grid below gives, at each D slew (rows) and "
             "CLK slew (columns) in ns, the state that set the written entry and the other state's value below it in ps.", ""]
    found = False
    for cell in cells:
        records = cellwriter.records_of(cell, corner, root)["constraint"]
        for table_name, searches in cell.tables.items():
            if len(searches) < 2:
                continue
            found = True
            chosen = records[table_name]
            counts = {one.state: sum(record["state"] == one.state for record in chosen) for one in searches}
            gaps = [record["value_ps"] - min(record["state_values_ps"].values()) for record in chosen]
            lines += [f"## {cell.name} {table_name}", "",
                      "Entries set by each state: " + ", ".join(f"{state} {count}" for state, count in counts.items()) +
                      f". The states differ by {min(gaps):.2f} to {max(gaps):.2f} ps.", ""]
            data = sorted({record["data_slew"] for record in chosen})
            clock = sorted({record["clock_slew"] for record in chosen})
            at = {(record["data_slew"], record["clock_slew"]): record for record in chosen}
            lines += ["| D \\ CLK | " + " | ".join(f"{y:g}" for y in clock) + " |", "|---" * (len(clock) + 1) + "|"]
            for x in data:
                cells_text = []
                for y in clock:
                    record = at[(x, y)]
                    other = min(record["state_values_ps"].items(), key=lambda item: item[1])
                    cells_text.append(f"{record['state']} {record['value_ps']:.1f} ({other[1]:.1f})")
                lines.append(f"| {x:g} | " + " | ".join(cells_text) + " |")
            lines.append("")
    if not found:
        lines.append("No table of these cells is searched in more than one state.")
    return "\n".join(lines) + "\n"


def stage(text):
    print(f"== {text}", file=sys.stderr, flush=True)


def run(cell_names, corner_name, library_name, build, workers):
    """The CI sample: one library, its reports under build/reports."""
    out = run_libraries({library_name: cell_names}, corner_name, build, workers, "bihold sample",
                        {library_name: Path(build) / "reports"}, summary_name="sample.md", title="CI sample")
    return out


def run_libraries(libraries, corner_name, build, workers, command, report_folders, characterise=True,
                  summary_name="library.md", title=None):
    """Characterises every cell of the libraries ({library name: cell names}) in one run, gates each library's
    candidates, and writes each library with the cells that meet every gate. A library name ends in _CORNER, and
    the part before it names its signoff configuration."""
    started = time.monotonic()
    build = Path(build)
    corner = from_kit(corner_name)
    names = [name for cell_names in libraries.values() for name in cell_names]
    cells = {name: load_named(name) for name in names}
    out = {"failures": [], "written": {}}

    stage("pre-layout estimate")
    estimate = prelayout.load()
    for cell in cells.values():
        if cell.estimate:
            path, digest = prelayout.write_cell(cell, corner.name, estimate)
            print(f"estimated netlist {path.relative_to(ROOT)} (estimate {estimate.variant} {estimate.digest}, "
                  f"netlist digest {digest})", flush=True)

    summary = None
    if characterise:
        stage(f"characterise {', '.join(names)} at {corner.name}")
        summary = flow.run_cells(list(cells.values()), corner, "-".join(libraries), workers, build)
        out["characterise"] = summary
        print(f"characterised: {summary['pairs']} constraint pairs, {summary['widths']} pulse-width slews, "
              f"{summary['transients']} transients, "
              f"cpu {summary['cpu']:.0f} s, wall {summary['wall']:.0f} s", flush=True)

    for library_name, cell_names in libraries.items():
        configuration = library_name.removesuffix(f"_{corner.name}")
        reports = Path(report_folders[library_name])
        failures = gate_and_write(library_name, [cells[name] for name in cell_names], corner, build, workers, command,
                                  reports, configuration, summary, started, summary_name, title or library_name)
        out["failures"] += failures
    out["wall"] = time.monotonic() - started
    print(f"{command}: wall {out['wall']:.0f} s", flush=True)
    for failure in out["failures"]:
        print(f"FAIL {failure}", flush=True)
    return out


def gate_and_write(library_name, cells, corner, build, workers, command, reports, configuration, summary, started,
                   summary_name, title):
    """The gates on one library's candidates, then the library itself and its reader checks; returns failures."""
    cell_names = [cell.name for cell in cells]
    candidates = build / "lib" / f"{library_name}_candidates.lib"
    comment = (f"Generated by bihold from raw ngspice results ({runname.name(command)}); candidates before the gates; "
               f"{prelayout.record(cells, corner.name)}. Do not edit.")
    cellwriter.write_library(library_name, corner, cells, candidates, comment, build / "raw")

    failures = []

    stage(f"{library_name}: unseen-point gate")
    rows = unseen.check(candidates, cell_names, corner, build / "gates" / library_name / "unseen", workers)
    unseen.report(rows, runname.name(command), reports / "unseen.md")
    missed_unseen = {row["cell"] for row in rows if not row["passes"]}
    for row in rows:
        if not row["passes"]:
            print(unseen.miss_line(row))
    for line in unseen.table_lines(rows):
        print(line, flush=True)

    stage(f"{library_name}: push-out at the written values")
    rows = pushout.check(candidates, cell_names, corner, workers, build / "gates" / library_name / "pushout")
    pushout.write_report(rows, runname.name(command), candidates, corner.name, path=reports / "pushout.md")
    missed_pushout = {row.cell for row in rows if row.verdict != "pass"}
    print(f"push-out: {len(rows) - sum(row.verdict != 'pass' for row in rows)} of {len(rows)} points within the window", flush=True)

    stage(f"{library_name}: second look")
    looks = secondlook.check(candidates, corner, workers, build / "gates" / library_name / "second_look",
                             cells=[name for name in cell_names if name in secondlook.LOOKS])
    secondlook.write_report(looks, runname.name(command), candidates, corner.name, path=reports / "second_look.md")
    for look in looks:
        if look.verdict != "pass":
            failures.append(f"second look: {look}")

    stage(f"{library_name}: timed path")
    ours = [cell.name for cell in cells if not cell.kit]
    missed_path = set()
    for name in ours:
        try:
            rows = timedpath.check(candidates, name, corner, None, build / "gates" / library_name / "timed_path" / name,
                                   workers=min(workers, timedpath.WORKERS))
        except timedpath.GateError as error:
            timedpath.write_report(timedpath.report_text(runname.name(command), candidates, name, corner.name,
                                                         problem=str(error)), reports / f"timed_path.{name}.md")
            print(f"timed path {name}: not measured: {error}", flush=True)
            missed_path.add(name)
            continue
        timedpath.write_report(timedpath.report_text(runname.name(command), candidates, name, corner.name, rows),
                               reports / f"timed_path.{name}.md")
        for row in rows:
            print(f"timed path {name} {timedpath.row_line(row)}", flush=True)
        print(timedpath.summary_line(name, rows), flush=True)
        if not timedpath.passed(rows):
            missed_path.add(name)

    stage(f"{library_name}: kit median of the kit flops")
    medians, bounds = {}, {}
    for cell in cells:
        if cell.kit:
            found = kitmedian.measure(candidates, corner.kit_library, cell.name)
            try:
                medians[cell.name] = kitmedian.medians(found)
            except kitmedian.MedianError as error:
                raise SampleError(f"{cell.name}: {error}") from None
            bounds[cell.name] = median_bounds(cell)
            print(f"kit median {cell.name}: constraints {medians[cell.name][0]:.2f}% over all entries and "
                  f"{medians[cell.name][1]:.2f}% on the kit's own points (bound {bounds[cell.name][0]:g}% each), "
                  f"delays and slews {medians[cell.name][2]:.2f}% (bound {bounds[cell.name][2]:g}%, "
                  f"{'estimated netlist, judged as extracted' if cell.estimate else 'netlist as drawn'})", flush=True)

    excluded = left_out(corner.name, configuration)
    written = []
    for cell in cells:
        missed = [gate for gate, cells_missing in (("unseen points", missed_unseen), ("push-out", missed_pushout),
                                                    ("timed path", missed_path)) if cell.name in cells_missing]
        if cell.name in medians and misses_median(medians[cell.name], bounds[cell.name]):
            missed.append("kit median")
        if cell.name in excluded:
            if not missed:
                failures.append(f"{cell.name} is listed in signoff/pending as left out, but it meets every gate now")
            continue
        if missed:
            failures.append(f"{cell.name} misses {', '.join(missed)}: leave it out and list it in signoff/pending")
            continue
        written.append(cell)

    stage(f"{library_name}: write the library")
    library = build / "lib" / f"{library_name}.lib"
    comment = (f"Generated by bihold from raw ngspice results ({runname.name(command)}); cells "
               f"{', '.join(cell.name for cell in written)} at {corner.name}; {prelayout.record(written, corner.name)}. Do not edit.")
    cellwriter.write_library(library_name, corner, written, library, comment, build / "raw")
    if any(len(searches) > 1 for cell in cells for searches in cell.tables.values()):
        (reports / "states.md").write_text(states_text(cells, corner, build / "raw", command))

    stage(f"{library_name}: readers")
    problems = readers.check_sta([library])
    failures += [f"OpenSTA: {problem}" for problem in problems]
    problems, used = readers.check_yosys(library)
    failures += [f"Yosys: {problem}" for problem in problems]
    print(f"yosys cells: {used}", flush=True)
    if readers.SCAN_CELL in {cell.name for cell in written}:
        problems, used = readers.check_yosys_scan(library)
        failures += [f"Yosys scan chain: {problem}" for problem in problems]
        print(f"yosys scan chain cells: {used}", flush=True)
    write_summary(summary, medians, written, excluded, failures, time.monotonic() - started, corner,
                  reports / summary_name, title, command)
    return failures
