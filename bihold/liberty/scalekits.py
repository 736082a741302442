from __future__ import annotations

import argparse
import gzip
import multiprocessing
import os
import sys
import tempfile
import time
from decimal import Decimal
from pathlib import Path

from .reader import parse
from .roundtrip import sta_failure, sta_read
from .scale import _library_capacitance_unit, _library_time_unit, scale_units
from .tree import LibertyError

COMMAND = "python -m bihold.liberty.scalekits"
WORKERS = 2

# Folder globs under PDK_ROOT and FLOW_HOME; each must hold at least one Liberty file.
PDK_FOLDERS = ("sky130A/libs.ref/*/lib", "sky130_fd_sc_hdll/nldm", "ihp-sg13g2/libs.ref/*/lib")
FLOW_FOLDERS = ("platforms/*/lib", "platforms/sky130ram/*")

LIBERTY_SUFFIXES = (".lib", ".lib.gz")


# FILES

def _root(variable: str) -> Path:
    value = os.environ.get(variable)
    if not value:
        raise LibertyError(f"{variable} is not set: the survey reads the machine's Liberty in place")
    return Path(value)


def _liberty_files(folder: Path) -> list[Path]:
    return sorted(p for p in folder.rglob("*") if p.is_file() and p.name.endswith(LIBERTY_SUFFIXES))


def survey_folders() -> tuple[dict[Path, list[Path]], list[Path]]:
    """Liberty files of each matched folder, and the matched folders that hold none."""
    found: dict[Path, list[Path]] = {}
    empty = []
    for variable, patterns in (("PDK_ROOT", PDK_FOLDERS), ("FLOW_HOME", FLOW_FOLDERS)):
        root = _root(variable)
        for pattern in patterns:
            folders = sorted(p for p in root.glob(pattern) if p.is_dir())
            matched = 0
            for folder in folders:
                if folder in found:
                    continue
                files = _liberty_files(folder)
                if files:
                    found[folder] = files
                    matched += len(files)
                else:
                    empty.append(folder)
            if matched == 0:
                raise LibertyError(f"no Liberty file in {root / pattern}")
    return found, empty


# ONE FILE

def _text(path: Path) -> str:
    if path.name.endswith(".gz"):
        opened = gzip.open(path, "rt", encoding="utf-8", errors="surrogateescape", newline="")
    else:
        opened = open(path, "r", encoding="utf-8", errors="surrogateescape", newline="")
    with opened as f:
        return f.read()


def _failure(error: Exception) -> dict:
    if isinstance(error, LibertyError):
        return {"line": error.line, "message": error.message}
    return {"line": None, "message": f"{type(error).__name__}: {error}"}


def _new_units(library) -> tuple[str, str]:
    # A library already in 1ps or 1ff goes the other way, so that every number is converted.
    try:
        seconds, _ = _library_time_unit(library)
    except LibertyError:
        seconds = None
    try:
        farads, _ = _library_capacitance_unit(library)
    except LibertyError:
        farads = None
    time_unit = "1ns" if seconds == Decimal("1E-12") else "1ps"
    capacitive_load_unit = "1pf" if farads == Decimal("1E-15") else "1ff"
    return time_unit, capacitive_load_unit


def _opensta(path: Path) -> dict:
    """OpenSTA's read_liberty of a file our reader refuses: whether the file
    or our reader is at fault."""
    with tempfile.TemporaryDirectory() as work:
        return sta_read(path, Path(work) / "sta.log")


def _opensta_text(sta: dict | None) -> str:
    if sta is None:
        return "not run"
    if sta["status"] is None:
        return f"could not run: {sta['errors'][0]}"
    failure = sta_failure(sta)
    if failure is not None:
        return f"refuses it: {failure}"
    return f"reads it: {sta['cells']} cells, {len(sta['warnings'])} warnings"


def opensta_refuses(result: dict) -> bool:
    sta = result["sta"]
    return sta is not None and sta["status"] is not None and sta_failure(sta) is not None


def opensta_not_run(result: dict) -> bool:
    sta = result["sta"]
    return result["read"] is not None and (sta is None or sta["status"] is None)


def scale_file(path: Path) -> dict:
    """Read one file once, then scale its time unit and, separately, its capacitance unit."""
    result = {"path": str(path), "read": None, "time": None, "capacitance": None, "sta": None}
    try:
        library = parse(_text(path), filename=str(path))
    except Exception as error:  # recorded as the file's failure
        result["read"] = _failure(error)
        result["sta"] = _opensta(path)
        return result

    time_unit, capacitive_load_unit = _new_units(library)
    for key, units in (("time", {"time_unit": time_unit}), ("capacitance", {"capacitive_load_unit": capacitive_load_unit})):
        try:
            scale_units(library, **units)
        except Exception as error:  # recorded as the file's failure
            result[key] = _failure(error)
    return result


def scaled(result: dict) -> bool:
    return result["read"] is None and result["time"] is None and result["capacitance"] is None


# REPORT

def _failure_rows(result: dict, folder: Path) -> list[str]:
    name = Path(result["path"]).relative_to(folder)
    if result["read"] is not None:
        stages = [("read", result["read"])]
    elif result["time"] == result["capacitance"]:
        stages = [("time and capacitance", result["time"])]
    else:
        stages = [(key, result[key]) for key in ("time", "capacitance") if result[key] is not None]
    rows = []
    for stage, failure in stages:
        line = "-" if failure["line"] is None else str(failure["line"])
        message = failure["message"].replace("|", "\\|")
        opensta = _opensta_text(result["sta"]).replace("|", "\\|") if stage == "read" else "-"
        rows.append(f"| {folder} | {name} | {line} | {stage} | {message} | {opensta} |")
    return rows


def report(found: dict[Path, list[Path]], empty: list[Path], results: dict[str, dict],
           run_name: str, wall: float) -> str:
    total = sum(len(files) for files in found.values())
    passed = sum(1 for r in results.values() if scaled(r))
    counts = ["| Folder | Files | Scaled | Failed |", "|---|---|---|---|"]
    failures = ["| Folder | File | Line | Step | Message | OpenSTA read_liberty |", "|---|---|---|---|---|---|"]
    for folder, files in found.items():
        good = sum(1 for p in files if scaled(results[str(p)]))
        counts.append(f"| {folder} | {len(files)} | {good} | {len(files) - good} |")
        for p in files:
            if not scaled(results[str(p)]):
                failures.extend(_failure_rows(results[str(p)], folder))
    counts.append(f"| all | {total} | {passed} | {total - passed} |")

    text = [
        "# Unit scaling of the machine's Liberty",
        "",
        f"Generated by {run_name}, {WORKERS} workers, {wall:.0f} s of wall time.",
        "",
        "Every Liberty file (.lib or .lib.gz) under the folders below is read once and scaled twice with "
        "scale_units, once to a new time unit and once to a new capacitive load unit. The new units are "
        "1ps and 1ff, or 1ns and 1pf for a library already in 1ps or 1ff, so that each number is converted. "
        "No name is declared with --dimensionless. A file scales when it is read and both runs end without "
        "error; a file that cannot be read is counted as failed.",
        "",
        "\n".join(counts),
        "",
    ]
    if empty:
        text += ["Matched folders that hold no Liberty file and were not surveyed: "
                 + ", ".join(str(p) for p in empty) + ".", ""]
    if total == passed:
        text += [f"All {total} files scaled.", ""]
    else:
        unread = sum(1 for r in results.values() if r["read"] is not None)
        refused = sum(1 for r in results.values() if r["read"] is not None and opensta_refuses(r))
        not_run = sum(1 for r in results.values() if opensta_not_run(r))
        text += [f"Of the {total - passed} files that failed, {unread} could not be read and "
                 f"{total - passed - unread} were read and failed in scale_units. OpenSTA's read_liberty, "
                 f"run on each file that could not be read, refuses {refused} of the {unread} as well"
                 + (f" and could not run on {not_run}" if not_run else "") + ".", "",
                 "## Failures", "", "\n".join(failures), ""]
    return "\n".join(text)


# MAIN

def main(argv: list[str] | None = None) -> int:
    from bihold import runname

    parser = argparse.ArgumentParser(prog=COMMAND, description="scale every Liberty file of the machine's kits "
                                     "and flow platforms in time and in capacitance")
    parser.add_argument("--report", help="Markdown report to write")
    args = parser.parse_args(argv)

    try:
        found, empty = survey_folders()
    except LibertyError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    files = [p for folder_files in found.values() for p in folder_files]
    start = time.perf_counter()
    with multiprocessing.get_context("spawn").Pool(WORKERS) as pool:
        order = sorted(files, key=lambda p: -p.stat().st_size)
        results = {r["path"]: r for r in pool.imap_unordered(scale_file, order, chunksize=1)}
    wall = time.perf_counter() - start

    command = COMMAND + (f" --report {args.report}" if args.report else "")
    text = report(found, empty, results, runname.name(command), wall)
    print(text)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
        print(f"wrote {args.report}")
    failed = sum(1 for r in results.values() if not scaled(r))
    if failed:
        print(f"scale failed on {failed} of {len(files)} files")
        return 1
    print(f"scale passed on {len(files)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
