from __future__ import annotations

import multiprocessing
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

from .reader import read
from .tree import LibertyError
from .verbs import merge, read_inputs, write_atomic, write_split

SKY130 = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SG13G2 = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KITS = ((SKY130, "sky130_fd_sc_hd__*.lib", 18), (SG13G2, "sg13g2_stdcell_*.lib", 6))
SAMPLE = (f"{SKY130}/sky130_fd_sc_hd__tt_025C_1v80.lib",
          f"{SKY130}/sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib",
          f"{SG13G2}/sg13g2_stdcell_typ_1p20V_25C.lib")
STA_TIMEOUT = 600
SHOWN_DIFFERENCES = 3


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set: the round trip reads the kits' Liberty in place")
    return Path(root)


def kit_files() -> list[Path]:
    """Every sky130_fd_sc_hd and sg13g2_stdcell corner file; a count other
    than the kits' 18 and 6 is an error."""
    files = []
    for folder, pattern, count in KITS:
        found = sorted((pdk_root() / folder).glob(pattern))
        if len(found) != count:
            raise LibertyError(f"{len(found)} files match {pattern} in {pdk_root() / folder}, expected {count}")
        files.extend(found)
    return files


def sample_files() -> list[Path]:
    files = [pdk_root() / name for name in SAMPLE]
    for path in files:
        if not path.is_file():
            raise LibertyError(f"kit file missing: {path}")
    return files


# OPENSTA READ

def sta_read(path: Path, log: Path) -> dict:
    """read_liberty in OpenSTA: its warnings and errors, and the cell count it
    reports after the read (no count means the script did not finish)."""
    script = log.with_suffix(".tcl")
    script.write_text(f"read_liberty {{{path}}}\nputs \"bihold-cells [llength [get_lib_cells -quiet */*]]\"\n")
    sta = shutil.which("sta")
    if sta is None:
        return {"status": None, "warnings": [], "errors": ["sta is not on PATH"], "cells": None}
    try:
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                             text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        return {"status": None, "warnings": [], "errors": [f"sta did not end within {STA_TIMEOUT} s"], "cells": None}
    output = run.stdout + run.stderr
    log.write_text(output)
    lines = output.splitlines()
    cells = [int(line.split()[1]) for line in lines if line.startswith("bihold-cells ")]
    return {
        "status": run.returncode,
        "warnings": [line for line in lines if line.startswith("Warning")],
        "errors": [line for line in lines if line.startswith("Error")],
        "cells": cells[0] if len(cells) == 1 else None,
    }


_WARNING_RE = re.compile(r"Warning ([0-9]+): (.*)")


def warning_key(line: str, path: str | os.PathLike) -> tuple[str, str]:
    """(number, text) of an OpenSTA warning, its file and line left out."""
    match = _WARNING_RE.fullmatch(line.strip())
    if match is None:
        return ("", line.strip())
    text = match.group(2)
    where = re.match(re.escape(str(path)) + r" line [0-9]+, ", text)
    if where is not None:
        text = text[where.end():]
    return (match.group(1), text)


def new_warnings(original: dict, original_path, written: dict, written_path) -> list[str]:
    """The written file's warnings that the original does not give, as many
    times over as they outnumber the original's."""
    left = Counter(warning_key(line, original_path) for line in original["warnings"])
    out = []
    for line in written["warnings"]:
        key = warning_key(line, written_path)
        if left[key] > 0:
            left[key] -= 1
        else:
            out.append(line)
    return out


# ONE FILE

def one(path: str | os.PathLike, work: str | os.PathLike) -> dict:
    """Read, split, merge, write, OpenSTA and diff of one file.  Every step's
    failure is recorded; the result passes only when each step ran."""
    from .diff import diff

    path = Path(path)
    folder = Path(work) / path.stem
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    result = {"file": path.name, "size": path.stat().st_size, "cells": None, "times": {}, "sta": None,
              "sta_original": None, "new_warnings": None, "differences": None, "shown": [], "error": None}
    times = result["times"]
    try:
        start = time.perf_counter()
        original = read(path)
        times["parse"] = time.perf_counter() - start
        result["cells"] = len(original.groups("cell"))

        start = time.perf_counter()
        write_split(original, folder / "split", source=str(path))
        times["split"] = time.perf_counter() - start

        start = time.perf_counter()
        merged = merge(read_inputs([folder / "split"]))
        times["merge"] = time.perf_counter() - start

        start = time.perf_counter()
        written = folder / path.name
        write_atomic(merged, written)
        times["write"] = time.perf_counter() - start
        del merged

        result["sta_original"] = sta_read(path, folder / "sta.original.log")
        result["sta"] = sta_read(written, folder / "sta.log")
        result["new_warnings"] = new_warnings(result["sta_original"], path, result["sta"], written)

        start = time.perf_counter()
        differences = diff(original, read(written))
        times["diff"] = time.perf_counter() - start
        result["differences"] = len(differences)
        result["shown"] = [str(d) for d in differences[:SHOWN_DIFFERENCES]]
    except Exception as error:  # recorded as the file's failure, never as a pass
        result["error"] = f"{type(error).__name__}: {error}"
    result["passed"] = passed(result)
    if result["passed"]:
        shutil.rmtree(folder)
    return result


def _read_ran(sta: dict | None) -> bool:
    return sta is not None and sta["status"] == 0 and not sta["errors"]


def sta_failure(sta: dict) -> str | None:
    """Why OpenSTA's read failed (its first error, or the exit status when
    it printed none or no cell count), or None when it read the file."""
    if sta["errors"] or sta["status"] != 0 or sta["cells"] is None:
        return sta["errors"][0] if sta["errors"] else f"exit {sta['status']}, no cell count"
    return None


def passed(result: dict) -> bool:
    """Every step ran, OpenSTA read the written file with no error and no
    warning that it does not give on the original, counted every cell, and
    the diff is empty."""
    sta = result["sta"]
    return (result["error"] is None and _read_ran(sta) and _read_ran(result["sta_original"])
            and result["new_warnings"] == [] and sta["cells"] == result["cells"]
            and result["differences"] == 0)


def _one(arguments):
    return one(*arguments)


def run(files: list[Path], work: str | os.PathLike, workers: int) -> list[dict]:
    """One process a file, largest first, at most ``workers`` at once."""
    order = sorted(files, key=lambda p: -p.stat().st_size)
    with multiprocessing.get_context("spawn").Pool(max(1, min(workers, len(order)))) as pool:
        results = pool.map(_one, [(p, work) for p in order], chunksize=1)
    rank = {p.name: i for i, p in enumerate(files)}
    return sorted(results, key=lambda r: rank[r["file"]])


# REPORT

def _sta_text(sta: dict | None, original: dict | None = None, new: list[str] | None = None) -> str:
    if sta is None:
        return "not run"
    failure = sta_failure(sta)
    if failure is not None:
        return f"failed: {failure}"
    if original is not None and not _read_ran(original):
        first = original["errors"][0] if original["errors"] else f"exit {original['status']}"
        return f"failed on the original: {first}"
    text = f"{len(sta['warnings'])} warnings"
    if original is not None and new is not None and sta["warnings"]:
        text += f" ({len(new)} not given on the original)"
    return f"{text}, {sta['cells']} cells"


def table(results: list[dict]) -> str:
    rows = ["| File | Size (MB) | Cells | Parse (s) | Split (s) | Merge (s) | Write (s) | Diff (s) | OpenSTA read_liberty "
            "| Diff | Result |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        t = r["times"]
        cell = lambda key: f"{t[key]:.1f}" if key in t else "-"  # noqa: E731
        differences = "not run" if r["differences"] is None else (
            "empty" if r["differences"] == 0 else f"{r['differences']} differences")
        outcome = "pass" if r["passed"] else ("FAIL: " + r["error"] if r["error"] else "FAIL")
        rows.append(f"| {r['file']} | {r['size'] / 1e6:.1f} | {r['cells'] if r['cells'] is not None else '-'} "
                    f"| {cell('parse')} | {cell('split')} | {cell('merge')} | {cell('write')} | {cell('diff')} "
                    f"| {_sta_text(r['sta'], r.get('sta_original'), r.get('new_warnings'))} "
                    f"| {differences} | {outcome} |")
    return "\n".join(rows) + "\n"


def details(results: list[dict]) -> str:
    out = []
    for r in results:
        if r["passed"]:
            continue
        out.append(f"- {r['file']}:")
        for line in (r.get("new_warnings") or (r["sta"] or {}).get("warnings", []))[:SHOWN_DIFFERENCES]:
            out.append(f"  - OpenSTA: {line}")
        for line in r["shown"]:
            out.append(f"  - diff: {line}")
    return "\n".join(out) + ("\n" if out else "")


def warning_lists(results: list[dict]) -> str:
    """Both files' OpenSTA warnings, for every file where either has one."""
    out = []
    for r in results:
        original = (r.get("sta_original") or {}).get("warnings", [])
        written = (r["sta"] or {}).get("warnings", [])
        if not original and not written:
            continue
        out.append(f"- {r['file']}: {len(original)} on the original, {len(written)} on the written file, "
                   f"{len(r.get('new_warnings') or [])} not given on the original")
        for name, lines in (("original", original), ("written", written)):
            for line in lines[:SHOWN_DIFFERENCES]:
                out.append(f"  - {name}: `{line}`")
            if len(lines) > SHOWN_DIFFERENCES:
                out.append(f"  - {name}: {len(lines) - SHOWN_DIFFERENCES} more")
    return "\n".join(out) + ("\n" if out else "")


def report(results: list[dict], run_name: str, workers: int, wall: float, peer: str | None = None) -> str:
    failed = [r for r in results if not r["passed"]]
    text = [
        "# Liberty round trip of the kit libraries",
        "",
        f"Made by {run_name}, {workers} workers, one file a worker, {wall:.0f} s of wall time for the round trip.",
        "",
        "Each kit file is read, split into one complete library a cell with a manifest of cell order, merged back "
        "from the cell files, and written. OpenSTA reads the original and the written file (`read_liberty`, then "
        "a count of its cells), and the semantic diff compares the written file with the file as read. A file "
        "passes when every step ran, OpenSTA read both files with no error, gave no warning on the written file "
        "that it does not give on the original (same number and text, the file and line left out), and counted "
        "every cell, and the diff is empty. Times are wall seconds in one worker; merge includes reading the "
        "cell files, diff includes reading the written file.",
        "",
        table(results),
    ]
    lists = warning_lists(results)
    if lists:
        text += ["OpenSTA's warnings on the original and on the written file:", "", lists]
    if failed:
        text += [f"{len(failed)} of {len(results)} files failed.", "", details(results)]
    else:
        text += [f"All {len(results)} files passed.", ""]
    if peer:
        text += [peer]
    return "\n".join(text)


def main(args) -> int:
    from bihold import runname

    if args.files and args.all:
        raise LibertyError("give files or --all, not both")
    files = [Path(f) for f in args.files] if args.files else (kit_files() if args.all else sample_files())
    for path in files:
        if not path.is_file():
            raise LibertyError(f"no such file: {path}")
    workers = args.workers
    start = time.perf_counter()
    results = run(files, args.work, workers)
    wall = time.perf_counter() - start
    command = "bihold liberty roundtrip" + (" --all" if args.all else "") + (
        "" if args.all or not args.files else " " + " ".join(str(f) for f in args.files))
    peer = None
    if args.peer:
        from . import peer as peer_module

        sky130_tt, _, sg13g2_typ = sample_files()
        ours = next((r for r in results if r["file"] == sg13g2_typ.name), None)
        peer = peer_module.section(peer_module.benchmark(sky130_tt, repeats=args.peer_repeats),
                                   peer_module.roundtrip(sg13g2_typ, Path(args.work) / "peer"), ours)
    text = report(results, runname.name(command), workers, wall, peer)
    print(table(results))
    print(details(results))
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
        print(f"wrote {args.report}")
    failed = [r["file"] for r in results if not r["passed"]]
    if failed:
        print(f"round trip failed: {', '.join(failed)}")
        return 1
    print(f"round trip passed: {len(results)} files")
    return 0
