import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
READ_LIBERTY = ROOT / "sta" / "read_liberty.tcl"
MAP_SHIFT4 = ROOT / "sta" / "map_shift4.tcl"
SHIFT4 = ROOT / "tests" / "cases" / "readers" / "shift4.v"
MAP_SCAN_CHAIN = ROOT / "sta" / "map_scan_chain.tcl"
SCAN_CHAIN4 = ROOT / "tests" / "cases" / "yosys" / "scan_chain4.v"
SCAN_CELL = "bh_sdff_tg_1"
KIT_TT = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")

# A hang guard only. OpenSTA reads every sky130_fd_sc_hd corner in about 20 s.
TIME_OUT_S = 600

STA_READ = "bihold read_liberty: read "
STA_END = "bihold read_liberty: end"
YOSYS_END = "bihold map_shift4: end"
YOSYS_SCAN_END = "bihold map_scan_chain: end"

FLAGGED = re.compile(r"warning|error", re.IGNORECASE)
YOSYS_ERROR = re.compile(r"^ERROR:")
DFFLIBMAP_FINAL = "final dff/dlatch cell mappings:"
DFFLIBMAP_CELL = re.compile(r"^\s+\\(\S+) _\w+_ \(")
GENERIC_FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE|DLATCH|DLATCHSR|SR|FF)_")


def kit_tt_lib():
    root = os.environ.get("PDK_ROOT")
    return Path(root) / KIT_TT if root else None


def run(command, environment):
    """(exit status, output lines, problems). The status is None when the tool did not finish."""
    try:
        process = subprocess.Popen(
            command,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
            errors="replace",
            start_new_session=True,
        )
    except OSError as error:
        return None, [], [f"{command[0]} could not be started: {error}"]

    # Kill the whole process group on a time-out, so that a hung yosys-abc goes with yosys.
    try:
        stdout, stderr = process.communicate(timeout=TIME_OUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return None, [], [f"{Path(command[0]).name} did not finish within {TIME_OUT_S} s"]

    return process.returncode, stdout.splitlines() + stderr.splitlines(), []


def unusable_path(path):
    if any(character.isspace() for character in str(path)):
        return f"{path}: a path with white space cannot be passed to the tool"
    if not Path(path).is_file():
        return f"missing file {path}"
    return None


# OPENSTA

def sta_problems(status, lines, paths):
    """Problems in the output of sta/read_liberty.tcl run on paths (absolute, as passed in BIHOLD_LIBS)."""
    problems = []
    reported = set()
    ended = False
    for line in lines:
        if line.startswith(STA_READ) and line[len(STA_READ):] in paths:
            reported.add(line[len(STA_READ):])
        elif line == STA_END:
            ended = True
        elif FLAGGED.search(line):
            problems.append(f"sta: {line.strip()}")

    for path in paths:
        if path not in reported:
            problems.append(f"sta did not report reading {path}")
    if status != 0:
        problems.append(f"sta exited with status {status}")
    if not ended:
        problems.append(f"sta stopped before the end line of {READ_LIBERTY.name}")
    return problems


def check_sta(paths):
    paths = [str(path) for path in paths]
    if not paths:
        return ["no Liberty file given"]

    problems = []
    sta = shutil.which("sta")
    if sta is None:
        problems.append("sta is not on PATH")
    if not READ_LIBERTY.is_file():
        problems.append(f"missing file {READ_LIBERTY}")

    readable = []
    for path in paths:
        absolute = os.path.abspath(path)
        problem = unusable_path(absolute)
        if problem:
            problems.append(problem)
        else:
            readable.append(absolute)
    if sta is None or not READ_LIBERTY.is_file() or not readable:
        return problems

    environment = dict(os.environ, BIHOLD_LIBS=" ".join(readable))
    command = [sta, "-no_init", "-no_splash", "-exit", str(READ_LIBERTY)]
    status, lines, failures = run(command, environment)
    if failures:
        return problems + failures
    return problems + sta_problems(status, lines, readable)


# YOSYS

def dfflibmap_cells(lines):
    """Cells named in dfflibmap's final mapping list."""
    cells = set()
    final = False
    for line in lines:
        if line.strip() == DFFLIBMAP_FINAL:
            final = True
        elif final:
            match = DFFLIBMAP_CELL.match(line)
            if match:
                cells.add(match[1])
    return cells


def stat_counts(path):
    """Cell counts by type from a `stat -json` file, or raise ValueError."""
    if not Path(path).is_file():
        raise ValueError(f"{Path(path).name} was not written")
    try:
        data = json.loads(Path(path).read_text())
        counts = data["design"]["num_cells_by_type"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{Path(path).name}: {error}") from error
    if not isinstance(counts, dict) or not all(isinstance(count, int) for count in counts.values()):
        raise ValueError(f"{Path(path).name}: cell counts are not integers")
    return counts


def mapping_problems(generic, mapped, ours, where):
    """Problems with the flip-flop mapping, from the cell counts before and after it: every generic flop of the
    design must end on one of the cells ours names (where says which, for the message)."""
    problems = []
    flops = None
    if generic is not None:
        flops = sum(count for cell, count in generic.items() if GENERIC_FLOP.match(cell))
        if flops == 0:
            problems.append("the design has no flip-flop to map")
    if mapped is not None:
        left = sorted(cell for cell in mapped if GENERIC_FLOP.match(cell))
        if left:
            problems.append(f"flip-flops left unmapped: {', '.join(left)}")
        used = sum(mapped.get(cell, 0) for cell in ours)
        if flops and used != flops:
            problems.append(f"{used} of {flops} flip-flops are mapped onto {where}")
    return problems


def flop_problems(generic, mapped, ours, our_lib):
    """Problems with the flip-flop mapping, from the cell counts before and after dfflibmap."""
    problems = []
    if not ours:
        problems.append(f"dfflibmap found no cell in {our_lib} for the flip-flops of the design")
    return problems + mapping_problems(generic, mapped, ours, f"cells of {our_lib}")


def run_problems(status, lines, stat_dir, end_line, script):
    """(problems, {stat file: cell counts or None}) of a Yosys run that writes generic.json and mapped.json."""
    problems = [f"yosys: {line.strip()}" for line in lines if YOSYS_ERROR.match(line)]
    if status != 0:
        problems.append(f"yosys exited with status {status}")
    if end_line not in (line.strip() for line in lines):
        problems.append(f"yosys stopped before the end line of {script.name}")
    counts = {}
    for name in ("generic.json", "mapped.json"):
        try:
            counts[name] = stat_counts(Path(stat_dir) / name)
        except ValueError as error:
            problems.append(f"unparsed yosys stat: {error}")
            counts[name] = None
    return problems, counts


def yosys_problems(status, lines, stat_dir, our_lib):
    """(problems, cell counts after mapping) from a run of sta/map_shift4.tcl."""
    problems, counts = run_problems(status, lines, stat_dir, YOSYS_END, MAP_SHIFT4)
    problems += flop_problems(counts["generic.json"], counts["mapped.json"], dfflibmap_cells(lines), our_lib)
    return problems, counts["mapped.json"] or {}


def check_yosys(our_lib, kit_lib=None, design=SHIFT4):
    if kit_lib is None:
        kit_lib = kit_tt_lib()
        if kit_lib is None:
            return ["PDK_ROOT is not set, so the kit library cannot be found"], {}

    our_lib = os.path.abspath(our_lib)
    inputs = {"BIHOLD_OUR_LIB": our_lib, "BIHOLD_KIT_LIB": kit_lib, "BIHOLD_DESIGN": design}
    return run_yosys(MAP_SHIFT4, inputs, lambda status, lines, stat_dir: yosys_problems(status, lines, stat_dir, our_lib))


def run_yosys(script, inputs, judge):
    """(problems, cell counts after mapping) of a Yosys script on input files ({environment name: path}), judged
    by judge(status, lines, stat folder). A missing tool, script or input is a problem, never a pass."""
    problems = []
    yosys = shutil.which("yosys")
    if yosys is None:
        problems.append("yosys is not on PATH")
    if not script.is_file():
        problems.append(f"missing file {script}")
    inputs = {name: os.path.abspath(path) for name, path in inputs.items()}
    for path in inputs.values():
        problem = unusable_path(path)
        if problem:
            problems.append(problem)
    if problems:
        return problems, {}

    # Set TMPDIR to /tmp, because yosys-abc hangs when TERM is unset or dumb and TMPDIR is long.
    with tempfile.TemporaryDirectory(prefix="bihold-", dir="/tmp") as stat_dir:
        environment = dict(os.environ, TMPDIR="/tmp", BIHOLD_STAT_DIR=stat_dir, **inputs)
        status, lines, failures = run([yosys, "-c", str(script)], environment)
        if failures:
            return failures, {}
        return judge(status, lines, stat_dir)


def scan_flop_problems(generic, mapped, library):
    """Problems with the scan mapping, from the cell counts before and after extract."""
    return mapping_problems(generic, mapped, (SCAN_CELL,), f"{SCAN_CELL} of {library}")


def scan_problems(status, lines, stat_dir, library):
    """(problems, cell counts after mapping) from a run of sta/map_scan_chain.tcl."""
    problems, counts = run_problems(status, lines, stat_dir, YOSYS_SCAN_END, MAP_SCAN_CHAIN)
    problems += scan_flop_problems(counts["generic.json"], counts["mapped.json"], library)
    return problems, counts["mapped.json"] or {}


def check_yosys_scan(library_path, design=SCAN_CHAIN4):
    library = os.path.abspath(library_path)
    return run_yosys(MAP_SCAN_CHAIN, {"BIHOLD_OUR_LIB": library, "BIHOLD_DESIGN": design},
                     lambda status, lines, stat_dir: scan_problems(status, lines, stat_dir, library))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bihold.qa.readers")
    tools = parser.add_subparsers(dest="tool", required=True)
    sta = tools.add_parser("sta", help="read every Liberty file with OpenSTA")
    sta.add_argument("libs", nargs="+", metavar="LIB")
    yosys = tools.add_parser("yosys", help="map the test design onto our flip-flops with Yosys")
    yosys.add_argument("our_lib", metavar="OURLIB")
    yosys.add_argument("--kit", help="kit Liberty for abc (default: the sky130_fd_sc_hd tt corner)")
    yosys.add_argument("--design", default=str(SHIFT4), help="Verilog design (default: %(default)s)")
    scan = tools.add_parser("scan", help="map the scan chain onto our scan flop with Yosys")
    scan.add_argument("our_lib", metavar="OURLIB")
    arguments = parser.parse_args(argv)

    if arguments.tool == "sta":
        problems = check_sta(arguments.libs)
        summary = f"sta read {len(arguments.libs)} Liberty file(s) with no warning or error"
    elif arguments.tool == "scan":
        problems, cells = check_yosys_scan(arguments.our_lib)
        listing = ", ".join(f"{cell} {count}" for cell, count in sorted(cells.items()))
        summary = f"yosys mapped {SCAN_CHAIN4.name} onto {SCAN_CELL} with no error: {listing}"
    else:
        problems, cells = check_yosys(arguments.our_lib, arguments.kit, arguments.design)
        listing = ", ".join(f"{cell} {count}" for cell, count in sorted(cells.items()))
        summary = f"yosys mapped {Path(arguments.design).name} with no error: {listing}"

    for problem in problems:
        print(problem)
    if problems:
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
