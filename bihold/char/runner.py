import concurrent.futures
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

# The same start-up lines signoff writes, so both simulate with the same compatibility mode.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]

# Any of these in a log fails the job: ngspice goes on after many faults that it only reports.
TROUBLE = re.compile(r"error|warning|abort|fatal|timestep too small|singular|no such|not found|can't|cannot|invalid|"
                     r"non-increasing|unknown|failed", re.I)


class JobError(Exception):
    pass


@dataclass
class Job:
    name: str
    folder: Path
    deck: str
    meta: dict = field(default_factory=dict)


@dataclass
class Finished:
    job: Job
    log: str
    cpu: float
    wall: float
    code: int


def run(job, ngspice="ngspice"):
    """Writes the deck and start-up file into the job's folder and runs ngspice once, single-threaded."""
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / "deck.sp"
    deck.write_text(job.deck)
    log = folder / "deck.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, env=environment)
        except FileNotFoundError:
            raise JobError(f"{job.name}: {ngspice} is not on PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    return Finished(job, log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime, wall, process.returncode)


def trouble(log, allowed=()):
    """Lines of a log that report an ngspice fault, except our own status lines."""
    found = []
    for line in log.splitlines():
        if line.startswith(allowed):
            continue
        if TROUBLE.search(line):
            found.append(line.strip())
    return found


def faults(log, code, allowed=(), stops=("FATAL ", "ABORT ")):
    """Why a finished ngspice run can't be used: fault text, our own stop lines, a non-zero exit status."""
    problems = trouble(log, allowed)
    problems += [line.strip() for line in log.splitlines() if line.startswith(stops)]
    if code != 0:
        problems.append(f"ngspice exit status {code}")
    return problems


def _work(job, ngspice):
    return run(job, ngspice)


def run_all(jobs, workers=None, executor=None, ngspice="ngspice", progress=sys.stderr):
    """Runs every job and returns the finished ones in job order. Prints one line a finished job."""
    own = executor is None
    if own:
        executor = concurrent.futures.ProcessPoolExecutor(max_workers=workers or os.cpu_count())
    try:
        futures = {executor.submit(_work, job, ngspice): at for at, job in enumerate(jobs)}
        done = [None] * len(jobs)
        for future in concurrent.futures.as_completed(futures):
            finished = future.result()
            done[futures[future]] = finished
            if progress:
                print(f"job {finished.job.name}: cpu {finished.cpu:.1f} s, wall {finished.wall:.1f} s, exit {finished.code}",
                      file=progress, flush=True)
        return done
    finally:
        if own:
            executor.shutdown()
