import argparse
import math
import re
import shlex
import shutil
import sys
from dataclasses import dataclass, field
from itertools import zip_longest
from pathlib import Path

from bihold import runname
from bihold.char import constraint, deck, study
from bihold.char.cell import ROOT, load_named
from bihold.char.corner import from_kit
from bihold.char.runner import Job, JobError, faults, run

BUILD = ROOT / "build" / "bench"
REPORT = ROOT / "reports" / "bench.md"
CORNER = "tt_025C_1v80"
CELL = "bh_dff_tg_1"
TABLE = "D_setup_rising_rise"
DATA_SLEW = 0.1
CLOCK_SLEW = 0.1
AGREEMENT_PS = 0.1

# CONTROL SCRIPT CONSTANTS
SENTINEL = -1e30
LEAST_OVERSHOOT_PS = 1e-3       # floor of clock-to-Q over nominal before the log
STOP_SHARE = 1 - 1e-5           # a transient must reach this share of its stop time
STEP_SHARE = 0.4                # a new offset stays this many resolutions inside the bracket

MEASURE = re.compile(r"MEASURE qend=(\S+) qstart=(\S+) cross=(\S+) tcq=(\S+) tend=(\S+)$")
OURS = ("MEASURE ",)


class BenchError(Exception):
    pass


# ONE STEP: PLACEMENT, DECK, MEASUREMENT


def step_job(cell, corner, table, settings, data_ramp, clock_ramp, offset, window_tcq, folder):
    """(job, edges) for one transient at an offset in ps.

    Times are written to 6 significant digits in seconds, as the control script's $& substitution writes them,
    so both ways simulate the same sources."""
    vdd = corner.vdd
    start = constraint.prior_of(cell, table, settings)
    edges = constraint.place(table.kind, data_ramp, clock_ramp, offset, start.begin_ps(clock_ramp), window_tcq)
    begin, end = (level * vdd for level in table.data_levels)
    clock = start.clock_points(clock_ramp, vdd) + [(edges.clock_start, 0), (edges.clock_end, vdd), (edges.end, vdd)]
    data = start.pin_points(table.pin, vdd) + [(edges.data_start, begin), (edges.data_end, end), (edges.end, end)]
    clock = [(time * 1e-12, volts) for time, volts in clock]
    data = [(time * 1e-12, volts) for time, volts in data]
    fields = {
        "title": f"* {cell.name} {table.name} {corner.name} step at {offset:.6g} ps",
        "models": corner.models, "section": corner.process, "netlist": cell.simulated_netlist(corner.name), "options": settings.options,
        "temp": f"{corner.temperature:g}",
        "supplies": constraint.supplies(cell, vdd, table.side, driven=(table.pin,), start=start),
        "clock_node": cell.clock.lower(), "data_node": table.pin.lower(),
        "clock_pwl": deck.pwl_text(clock, "clock"), "data_pwl": deck.pwl_text(data, "data"),
        "instance": constraint.instance(cell), "output_node": cell.output.lower(),
        "load": f"{constraint.settings_load(cell, corner):.6g}",
        "initial": constraint.initial(cell, table.q_levels[0], vdd),
        "tstep": f"{settings.step_ps * 1e-12:.6g}", "tstop": f"{edges.stop * 1e-12:.6g}",
        "tmax": f"{settings.max_step_ps * 1e-12:.6g}", "vdd": f"{vdd:.6g}",
        "clock_start": f"{edges.clock_start * 1e-12:.6g}", "clock_edge": "rise",
    }
    text = deck.render(deck.template("step.sp"), fields)
    return Job(name=f"{cell.name}.{table.name}.{Path(folder).name}", folder=Path(folder), deck=text), edges


def measurement(log, code, stop):
    """(final Q, Q at the clock ramp's start, Q's 50% crossings, clock-to-Q in ps or None) from a step's log.
    A fault, an exit status, a missing, repeated or garbled line, or a transient short of stop (ps) fails."""
    problems = faults(log, code, OURS)
    if problems:
        raise JobError("; ".join(problems[:5]))
    lines = [line.strip() for line in log.splitlines() if line.startswith("MEASURE")]
    if len(lines) != 1:
        raise JobError(f"{len(lines)} MEASURE lines in the log, expected one")
    match = MEASURE.match(lines[0])
    if not match:
        raise JobError(f"garbled line: {lines[0]}")
    qend, qstart, cross, tcq, tend = (constraint.number(match[k], what, lines[0])
                                      for k, what in enumerate(("qend", "qstart", "cross", "tcq", "tend"), start=1))
    if cross < 0 or cross != int(cross):
        raise JobError(f"crossing count {match[3]} in: {lines[0]}")
    if tend < stop * STOP_SHARE:
        raise JobError(f"the transient stopped at {tend:.6g} ps of {stop:.6g} ps")
    return qend, qstart, int(cross), None if tcq == SENTINEL else tcq


def captured_tcq(qend, qstart, cross, tcq, q_old, q_new, settled):
    """Clock-to-Q in ps when the flop captured the new level, else None. Q must start at its old level, cross
    its middle once and end at its new level (levels in volts, settled in volts)."""
    if abs(qend - q_new) < settled and cross == 1 and abs(qstart - q_old) < settled:
        if tcq is None:
            raise JobError("captured with no clock-to-Q")
        return tcq
    return None


# THE PUSH-OUT SEARCH

@dataclass
class Step:
    offset: float
    status: str             # PASS, PUSH or FAIL
    tcq: float = None       # ps
    overshoot: float = 0.0  # log of the push-out over its limit


@dataclass
class Outcome:
    value: float            # ps, the passing end of the bracket
    bracket: float          # ps
    nominal: float          # ps
    steps: list = field(default_factory=list)


def judge(offset, tcq, nominal, pushout):
    """The step at an offset. The overshoot is close to linear in the offset near the limit."""
    if tcq is None:
        return Step(offset, "FAIL")
    overshoot = math.log(max(tcq - nominal, LEAST_OVERSHOOT_PS)) - math.log(pushout * nominal)
    return Step(offset, "PUSH" if overshoot > 0 else "PASS", tcq, overshoot)


def choose(passing, passing_overshoot, failing, failing_overshoot, failing_captured, recent, resolution):
    """The next offset inside the bracket (passing above failing): a secant through the last two captured steps,
    else regula falsi on the bracket, else bisection while the failing end has no clock-to-Q."""
    offset = (passing + failing) / 2
    if failing_captured:
        offset = failing + failing_overshoot * (passing - failing) / (failing_overshoot - passing_overshoot)
    if len(recent) == 2:
        (x2, g2), (x1, g1) = recent
        if g1 != g2:
            secant = x1 - g1 * (x1 - x2) / (g1 - g2)
            if failing < secant < passing:
                offset = secant
    offset = max(offset, failing + STEP_SHARE * resolution)
    return min(offset, passing - STEP_SHARE * resolution)


def search(simulate, relaxed, tight, pushout, resolution, limit, guess):
    """The push-out search of the control script, one simulate(offset, window clock-to-Q) call a step.
    simulate returns clock-to-Q in ps, or None when the flop did not capture."""
    nominal = simulate(relaxed, guess)
    if nominal is None:
        raise BenchError(f"the relaxed end {relaxed:.6g} ps fails")
    first = judge(relaxed, nominal, nominal, pushout)
    steps = [first]
    passing, passing_overshoot = relaxed, first.overshoot

    step = judge(tight, simulate(tight, nominal), nominal, pushout)
    steps.append(step)
    if step.status == "PASS":
        raise BenchError(f"the tight end {tight:.6g} ps passes")
    failing, failing_overshoot, failing_captured = tight, step.overshoot, step.status == "PUSH"
    recent = [(tight, step.overshoot)] if failing_captured else []

    # Illinois rule: an end left in place for two steps running has its overshoot halved
    moved = None
    while passing - failing > resolution:
        if len(steps) - 2 >= limit:
            raise BenchError(f"the push-out search did not reach {resolution:g} ps in {limit} steps")
        offset = choose(passing, passing_overshoot, failing, failing_overshoot, failing_captured, recent, resolution)
        step = judge(offset, simulate(offset, nominal), nominal, pushout)
        steps.append(step)
        if step.status != "FAIL":
            recent = (recent + [(offset, step.overshoot)])[-2:]
        if step.status == "PASS":
            if moved == "passing":
                failing_overshoot /= 2
            passing, passing_overshoot, moved = offset, step.overshoot, "passing"
        else:
            if moved == "failing":
                passing_overshoot /= 2
            failing, failing_overshoot, failing_captured, moved = offset, step.overshoot, step.status == "PUSH", "failing"
    return Outcome(passing, passing - failing, nominal, steps)


def agree(first, second, limit=AGREEMENT_PS):
    return abs(first - second) <= limit


# BOTH WAYS

def in_session(cell, corner, table, pair, settings, folder):
    """(result, finished job, push-out steps) of the control script for one slew pair."""
    finished = run(constraint.job(cell, corner, table, [pair], folder, settings))
    (result,) = constraint.parse(finished)
    phases = [int(match[2]) for match in map(constraint.STEP.match, finished.log.splitlines()) if match]
    pushing = [step for step, phase in zip(result["steps"], phases) if phase < 4]
    return result, finished, pushing


def one_process_a_step(cell, corner, table, pair, settings, folder):
    """(outcome, finished jobs) of the same push-out search, one ngspice process and run folder a step."""
    if table.outcome != "switch":
        raise BenchError(f"{table.name} keeps Q, and the benchmark times the clock-to-Q criterion only")
    data_ramp = corner.ramp(pair[0], table.edge) * 1e12
    clock_ramp = corner.ramp(pair[1], "rise") * 1e12
    relaxed, tight = constraint.bounds(table, data_ramp, clock_ramp, cell.clock_to_q_guess_ps)
    q_old, q_new = (level * corner.vdd for level in table.q_levels)
    folder = Path(folder)
    if folder.is_dir():
        shutil.rmtree(folder)
    finished = []

    def simulate(offset, window_tcq):
        job, edges = step_job(cell, corner, table, settings, data_ramp, clock_ramp, offset, window_tcq,
                              folder / f"step{len(finished):02d}")
        done = run(job)
        finished.append(done)
        try:
            reading = measurement(done.log, done.code, edges.stop)
            return captured_tcq(*reading, q_old, q_new, settings.settled * corner.vdd)
        except JobError as error:
            raise JobError(f"{job.folder}: {error}") from None

    outcome = search(simulate, relaxed, tight, cell.pushout, settings.resolution_ps, settings.push_steps,
                     cell.clock_to_q_guess_ps)
    return outcome, finished


# REPORT

@dataclass
class Figures:
    session_value: float
    session_transients: int
    session_pushing: list
    session_cpu: float
    steps_value: float
    steps: list
    steps_cpu: list

    @property
    def ratio(self):
        return sum(self.steps_cpu) / self.session_cpu


def summary(figures):
    lines = [f"  one session:        setup {figures.session_value:.3f} ps, {figures.session_transients} transients, "
             f"{figures.session_cpu:.1f} s CPU",
             f"  one process a step: setup {figures.steps_value:.3f} ps, {len(figures.steps)} transients, "
             f"{sum(figures.steps_cpu):.1f} s CPU",
             f"  difference {figures.steps_value - figures.session_value:+.3f} ps, "
             f"CPU ratio (processes over session) {figures.ratio:.2f}"]
    return "\n".join(lines)


def write_report(run, cell_name, table_name, pair, settings, figures=None, problem=None, path=REPORT):
    used = f" with the project's simulator settings ({settings.options}, {settings.max_step_ps:g} ps maximum step)" \
        if settings else ""
    lines = ["# One session against one process a step", "",
             f"Made by {run}.", "",
             f"We ran the setup search of {cell_name} {table_name} at {CORNER} for one slew pair (D {pair[0]:g} ns, "
             f"CLK {pair[1]:g} ns) two ways{used}. In the first, the control script of decks/constraint.sp ran the "
             "whole search in one ngspice session, and the models were loaded once. In the second, a Python driver ran "
             "the same push-out search with one `ngspice -b` process and run folder a transient (decks/step.sp), and "
             "every step loaded the models again. The driver places the edges, classifies Q and chooses the next "
             "offset as the control script does, and both close the push-out bracket to "
             f"{constraint.Settings.resolution_ps if settings is None else settings.resolution_ps:g} ps. "
             f"Their setup values must agree within {AGREEMENT_PS:g} ps, or the benchmark fails.", ""]
    if problem:
        lines += [f"The benchmark could not run: {problem}", ""]
    if figures:
        verdict = "agree" if agree(figures.session_value, figures.steps_value) else "do not agree"
        session_per = figures.session_cpu / figures.session_transients
        steps_per = sum(figures.steps_cpu) / len(figures.steps)
        lines += [f"The two values {verdict} within {AGREEMENT_PS:g} ps. The processes took {figures.ratio:.2f} times "
                  "the CPU seconds of the session.", "",
                  "| Figure | One session | One process a step |",
                  "|---|---|---|",
                  f"| Setup value (ps) | {figures.session_value:.3f} | {figures.steps_value:.3f} |",
                  f"| Transients | {figures.session_transients} | {len(figures.steps)} |",
                  f"| CPU (s) | {figures.session_cpu:.1f} | {sum(figures.steps_cpu):.1f} |",
                  f"| CPU a transient (s) | {session_per:.2f} | {steps_per:.2f} |", "",
                  "CPU seconds are the user and system time of the ngspice processes, and the CPU a transient is the "
                  f"total over the transient count, model loads included. {len(figures.session_pushing)} of the "
                  f"session's {figures.session_transients} transients belong to its push-out search. The others search "
                  "for the capture bound, which the process driver does not run, and their time is in the session's "
                  "total.", "",
                  "The push-out steps of both ways, in order:", "",
                  "| Step | Session offset (ps) | Session status | Process offset (ps) | Process status | Process CPU (s) |",
                  "|---|---|---|---|---|---|"]
        rows = zip_longest(figures.session_pushing, zip(figures.steps, figures.steps_cpu))
        for at, (session, process) in enumerate(rows):
            left = [f"{session['x_ps']:.3f}", session["status"]] if session else ["-", "-"]
            right = [f"{process[0].offset:.3f}", process[0].status, f"{process[1]:.1f}"] if process else ["-", "-", "-"]
            lines.append(f"| {at} | " + " | ".join(left + right) + " |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m bihold.char.bench")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--data-slew", type=float, default=DATA_SLEW, help="ns")
    parser.add_argument("--clock-slew", type=float, default=CLOCK_SLEW, help="ns")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "bihold.char.bench"] + argv) if argv else "make bench"
    run_name = runname.name(command)
    pair = (args.data_slew, args.clock_slew)
    settings = None
    try:
        settings, _ = study.load_grid()
        corner = from_kit(CORNER)
        cell = load_named(args.cell)
        table = cell.constraint(args.table)
        folder = Path(args.build) / cell.name / table.name
        result, finished, pushing = in_session(cell, corner, table, pair, settings, folder / "session")
        outcome, steps = one_process_a_step(cell, corner, table, pair, settings, folder / "steps")
    except Exception as error:  # a benchmark that cannot run fails with its reason
        problem = f"{type(error).__name__}: {error}"
        write_report(run_name, args.cell, args.table, pair, settings, problem=problem,
                     path=args.report)
        print(f"bench: {problem}", file=sys.stderr)
        return 1

    figures = Figures(result["value_ps"], result["transients"], pushing, finished.cpu,
                      outcome.value, outcome.steps, [done.cpu for done in steps])
    write_report(run_name, cell.name, table.name, pair, settings, figures, path=args.report)
    print(f"bench: {cell.name} {table.name} at D {pair[0]:g} ns, CLK {pair[1]:g} ns ({CORNER})")
    print(summary(figures))
    if not agree(figures.session_value, figures.steps_value):
        print(f"bench: FAIL, the setup values differ by more than {AGREEMENT_PS:g} ps; report {shown(args.report)}",
              file=sys.stderr)
        return 1
    print(f"bench: the setup values agree within {AGREEMENT_PS:g} ps; report {shown(args.report)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
