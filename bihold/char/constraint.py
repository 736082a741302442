import math
import re
from dataclasses import dataclass
from typing import NamedTuple
from pathlib import Path

from bihold.char import deck, grids, prior
from bihold.char.runner import Job, JobError, faults

# SEARCH SETTINGS
@dataclass(frozen=True)
class Settings:
    options: str = "method=gear reltol=1e-4"
    step_ps: float = 1.0
    max_step_ps: float = 5.0
    resolution_ps: float = 0.05
    capture_resolution_ps: float = 1.0
    capture_step_ps: float = 8.0
    push_steps: int = 40
    capture_steps: int = 12
    widen_steps: int = 8
    lead_ps: float = 10.0
    row_margin_ps: float = 3.0
    column_margin_ps: float = 10.0
    guess_margin_ps: float = 3.0
    settled: float = 0.1


WORDS = {"PASS", "PUSH", "FAIL"}
STEP = re.compile(r"STEP p=(\d+) phase=(\d) x=(\S+) status=(\w+) tcq=(\S+) excursion=(\S+) cross=(\S+) qend=(\S+) qstart=(\S+)$")
PAIR = re.compile(r"PAIR p=(\d+) push=(\S+) pushwidth=(\S+) capture=(\S+) capwidth=(\S+) tcqnom=(\S+) excursion=(\S+) "
                  r"steps=(\S+) order=(\S+)$")
DONE = re.compile(r"DONE pairs=(\S+)$")
OURS = ("STEP ", "PAIR ", "DONE ", "FATAL ", "ABORT ")


def numbers(values):
    """A compose list: each number in parentheses, because ngspice reads '-1 -2' as a subtraction. A lone
    value gets an unused second one, because compose makes a scalar of one value and a scalar can't be indexed."""
    values = list(values)
    if len(values) == 1:
        values.append(0)
    return " ".join(f"({value:.6g})" if isinstance(value, float) and abs(value) < 1e-3 else
                    f"({value:.6f})" if isinstance(value, float) else f"({value})" for value in values)


def order_pairs(data_slews, clock_slews):
    """Grid pairs in a serpentine, so that each pair starts from the one just measured."""
    pairs = []
    for row, clock in enumerate(clock_slews):
        row_slews = data_slews if row % 2 == 0 else data_slews[::-1]
        pairs += [(data, clock) for data in row_slews]
    return pairs


def chain(pairs, settings):
    """(neighbour, second neighbour, extrapolation factor, margin) a pair, for warm starts."""
    first, second, factor, margin = [], [], [], []
    for at, (data, clock) in enumerate(pairs):
        if at == 0:
            first.append(-1), second.append(-1), factor.append(0.0), margin.append(0.0)
            continue
        first.append(at - 1)
        before = pairs[at - 1]
        if at >= 2 and pairs[at - 2][1] == clock == before[1] and pairs[at - 2][0] != before[0]:
            second.append(at - 2)
            factor.append(min(max((data - before[0]) / (before[0] - pairs[at - 2][0]), 0.0), 1.5))
            margin.append(settings.row_margin_ps)
        else:
            second.append(-1)
            factor.append(0.0)
            margin.append(settings.column_margin_ps)
    return first, second, factor, margin


def bounds(constraint, data_ramp, clock_ramp, guess):
    """(relaxed, tight) offsets in ps: far enough that the flop surely works, and surely fails. A hold search fails
    only when the new level arrives a setup time ahead of the clock, and an enable pin's setup can exceed one
    clock-to-Q time (edfxtp_1's DE, about 300 ps on its extracted layout), so the tight end of hold allows two."""
    relaxed = data_ramp / 2 + clock_ramp / 2 + 2 * guess
    tight = -(clock_ramp / 2 + guess) if constraint.kind == "setup" else -(data_ramp / 2 + clock_ramp / 2 + 2 * guess)
    return relaxed, tight


def supplies(cell, vdd, side=None, driven=(), start=None):
    """Supply sources, and a source at its level for each held pin and side pin; pins in driven have sources
    of their own. Given the prior state start, a pin that moves to its level while CLK is high gets a PWL."""
    lines = []
    side = {pin: level for pin, level in {**cell.held, **(side or {})}.items() if pin not in driven}
    for pin in cell.ports:
        role = cell.pins[pin]
        if role in ("power", "nwell") :
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd:.6g}")
        elif role in ("ground", "pwell"):
            lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    for pin, level in sorted(side.items()):
        if start is not None and pin in start.moves:
            points = [(time * 1e-12, volts) for time, volts in start.pin_points(pin, vdd)]
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({deck.pwl_text(points, pin)})")
        else:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {level * vdd:.6g}")
    return "\n".join(lines)


def instance(cell):
    return f"xdut {' '.join(pin.lower() for pin in cell.ports)} {cell.name}"


def initial(cell, stored, vdd):
    """.ic lines for the storage nodes of both latches, for a stored level of 0 or 1."""
    values = []
    for node, sense in cell.storage.items():
        level = stored if sense == "IQ" else 1 - stored
        values.append(f"v(xdut.{node})={level * vdd:.6g}")
    return ".ic " + " ".join(values)


def job(cell, corner, constraint, pairs, folder, settings=Settings(), guesses=None, title=None):
    """The job for one table. pairs are (data slew, clock slew) in library time units, in search order.
    guesses (ps, or None a pair) start a pair from a known value instead of its neighbour."""
    if not pairs:
        raise JobError(f"{cell.name} {constraint.name}: no slew pairs")
    guess = cell.clock_to_q_guess_ps
    data_ramps = [corner.ramp(data, constraint.edge) * 1e12 for data, _ in pairs]
    clock_ramps = [corner.ramp(clock, "rise") * 1e12 for _, clock in pairs]
    relaxed, tight = zip(*(bounds(constraint, rd, rc, guess) for rd, rc in zip(data_ramps, clock_ramps)))

    # Both ends of every pair's range must give PWLs whose times rise.
    start = prior_of(cell, constraint, settings)
    for (data_ramp, clock_ramp, loose, tight_end) in zip(data_ramps, clock_ramps, relaxed, tight):
        for offset in (loose, tight_end):
            _edges(constraint, data_ramp, clock_ramp, offset, start, guess)

    fields = search_fields(cell, corner, constraint, settings, guesses, title, data_ramps, clock_ramps, relaxed, tight,
                           chain(pairs, settings))
    fields["capture_trigger"] = f"trig v({cell.clock.lower()}) val=$&vmid rise=1"
    text = deck.render(deck.compose(deck.template("constraint.sp"), placement=deck.template("place_offset.sp")), fields)
    meta = {"cell": cell.name, "corner": corner.name, "pin": constraint.pin, "timing_type": constraint.timing_type,
            "edge": constraint.edge, "outcome": constraint.outcome, "table": constraint.table,
            "pairs": [list(pair) for pair in pairs], "settings": settings.__dict__}
    return Job(name=f"{cell.name}.{constraint.name}.{Path(folder).name}", folder=Path(folder), deck=text, meta=meta)


def search_fields(cell, corner, constraint, settings, guesses, title, data_ramps, clock_ramps, relaxed, tight, chained):
    """The fields of decks/constraint.sp that every search shares; the caller adds the placement of its edges.
    chained is (neighbour, second neighbour, extrapolation, margin) a pair, from chain."""
    vdd = corner.vdd
    guess = cell.clock_to_q_guess_ps
    first, second, factor, margin = (list(values) for values in chained)
    count = len(data_ramps)
    known = [0] * count
    values = [0.0] * count
    if guesses is not None:
        if len(guesses) != count:
            raise JobError(f"{cell.name} {constraint.name}: {len(guesses)} guesses for {count} pairs")
        for at, value in enumerate(guesses):
            if value is not None:
                if not math.isfinite(value):
                    raise JobError(f"{cell.name} {constraint.name}: guess {value!r} at pair {at}")
                known[at], values[at], margin[at] = 1, float(value), settings.guess_margin_ps
    start, end = constraint.data_levels
    q_old, q_new = constraint.q_levels
    driven = driven_pin(constraint)
    state = prior_of(cell, constraint, settings)
    return {
        "title": title or f"* {cell.name} {constraint.name} {corner.name}",
        "models": corner.models, "section": corner.process, "netlist": cell.simulated_netlist(corner.name), "options": settings.options,
        "temp": f"{corner.temperature:g}", "supplies": supplies(cell, vdd, constraint.side, driven=(driven,), start=state),
        "clock_node": cell.clock.lower(), "data_node": driven.lower(),
        "clock_pwl": deck.pwl_text([(0, 0), (1e-9, 0)], "clock"),
        "data_pwl": deck.pwl_text([(0, start * vdd), (1e-9, start * vdd)], "data"),
        "instance": instance(cell), "output_node": cell.output.lower(), "load": f"{settings_load(cell, corner):.6g}",
        "initial": initial(cell, q_old, vdd), "pair_count": count,
        "data_ramps": numbers(data_ramps), "clock_ramps": numbers(clock_ramps),
        "relaxed": numbers(list(relaxed)), "tight": numbers(list(tight)),
        "neighbour": numbers(first), "second_neighbour": numbers(second), "extrapolation": numbers(factor),
        "margin": numbers(margin), "known": numbers(known), "guesses": numbers(values),
        "sense": 1 if constraint.kind == "setup" else -1, "keep": int(constraint.outcome == "keep"),
        "vdd": f"{vdd:.6g}", "data_from": f"{start * vdd:.6g}", "data_to": f"{end * vdd:.6g}",
        "q_old": f"{q_old * vdd:.6g}", "q_new": f"{q_new * vdd:.6g}", "pushout": f"{cell.pushout:.6g}",
        "settled": f"{settings.settled:.6g}", "tcq_guess": f"{guess:.6g}",
        "tstep": deck.ps(settings.step_ps), "tmax": deck.ps(settings.max_step_ps),
        "resolution": deck.ps(settings.resolution_ps), "capture_resolution": deck.ps(settings.capture_resolution_ps),
        "capture_step": deck.ps(settings.capture_step_ps),
        "push_steps": settings.push_steps, "capture_steps": settings.capture_steps, "widen_steps": settings.widen_steps,
        "q_edge": "rise" if q_new > q_old else "fall",
        "clock_fall": deck.ps(state.fall_ps), "low_phase": deck.ps(state.low_ps),
        "data_prior": " ".join(f"{time * 1e-12:.12g} {volts:.6g}" for time, volts in state.pin_points(driven, vdd)),
    }


def driven_pin(search):
    """The pin a search moves: the constrained pin, or the data pin of a pulse-width search."""
    return search.data if search.kind == "pulse" else search.pin


def prior_of(cell, search, settings):
    """The prior state of a search: its pin at its starting level, the side and held pins at theirs."""
    pin = driven_pin(search)
    return prior.of(cell, search.q_levels[0], {**cell.held, **search.side, pin: search.data_levels[0]}, settings.lead_ps)


def settings_load(cell, corner):
    """Output load for constraint runs, in farads: the first load of the delay index."""
    return grids.DELAY_LOADS[0] * corner.capacitance_unit


class Edges(NamedTuple):
    """Edge times in ps: clock ramp start and end, data ramp start and end, transient stop, PWL end."""
    clock_start: float
    clock_end: float
    data_start: float
    data_end: float
    stop: float
    end: float


def place(kind, data_ramp, clock_ramp, offset, lead, window_tcq):
    """Edges at an offset, as the control script places them: the earlier ramp starts at lead (the prior state's
    begin), and the stop leaves room for three clock-to-Q times of window_tcq after the clock ramp and for the
    whole data ramp."""
    if kind == "setup":
        data_mid = lead + data_ramp / 2
        clock_mid = data_mid + offset
        if clock_mid - clock_ramp / 2 < lead:
            shift = lead - (clock_mid - clock_ramp / 2)
            data_mid, clock_mid = data_mid + shift, clock_mid + shift
    else:
        clock_mid = lead + clock_ramp / 2
        data_mid = clock_mid + offset
        if data_mid - data_ramp / 2 < lead:
            shift = lead - (data_mid - data_ramp / 2)
            data_mid, clock_mid = data_mid + shift, clock_mid + shift
    stop = max(clock_mid + clock_ramp / 2 + 3 * window_tcq + 50, data_mid + data_ramp / 2 + 50)
    return Edges(clock_mid - clock_ramp / 2, clock_mid + clock_ramp / 2, data_mid - data_ramp / 2,
                 data_mid + data_ramp / 2, stop, stop + 1000)


def _edges(constraint, data_ramp, clock_ramp, offset, start, guess):
    """The clock and data PWLs (ps, share of the swing) at an offset after the prior state start, checked for
    rising times."""
    edges = place(constraint.kind, data_ramp, clock_ramp, offset, start.begin_ps(clock_ramp), guess)
    begin, end = constraint.data_levels
    clock = start.clock_points(clock_ramp, 1) + [(edges.clock_start, 0), (edges.clock_end, 1), (edges.end, 1)]
    data = start.pin_points(constraint.pin, 1) + [(edges.data_start, begin), (edges.data_end, end), (edges.end, end)]
    deck.check_pwl(clock, "clock"), deck.check_pwl(data, "data")
    return clock, data


def number(text, what, line, error=JobError):
    """A finite number from a log line, or the error naming the line."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"unparsed {what} {text!r} in: {line}") from None
    if not math.isfinite(value):
        raise error(f"{what} is {text} in: {line}")
    return value


def parse(finished):
    """[pair results] from a finished job. Any ngspice fault, missing, extra or garbled line fails the job."""
    job, log = finished.job, finished.log
    problems = faults(log, finished.code, OURS)
    if problems:
        raise JobError(f"{job.name} ({job.folder}): " + "; ".join(problems[:5]))
    pairs = job.meta["pairs"]
    results, steps, done = [], [], None
    for line in log.splitlines():
        if line.startswith("STEP "):
            match = STEP.match(line.strip())
            if not match:
                raise JobError(f"{job.name}: garbled line: {line}")
            at = int(match[1])
            if at != len(results):
                raise JobError(f"{job.name}: step of pair {at} while pair {len(results)} is open")
            word = match[4].upper()
            if word not in WORDS:
                raise JobError(f"{job.name}: unknown status word in: {line}")
            steps.append({"x_ps": number(match[3], "x", line), "status": word,
                          "tcq_ps": float(match[5]) if word != "FAIL" and job.meta["outcome"] == "switch" else None,
                          "excursion": number(match[6], "excursion", line), "crossings": int(number(match[7], "crossings", line))})
        elif line.startswith("PAIR "):
            match = PAIR.match(line.strip())
            if not match:
                raise JobError(f"{job.name}: garbled line: {line}")
            at = int(match[1])
            if at != len(results) or at >= len(pairs):
                raise JobError(f"{job.name}: pair {at} out of order")
            count = int(number(match[8], "steps", line))
            if count != len(steps) or count < 2:
                raise JobError(f"{job.name}: pair {at} reports {count} steps, the log holds {len(steps)}")
            if int(number(match[9], "order", line)) != 0:
                raise JobError(f"{job.name}: pair {at}: capture is not monotonic in the offset: {line}")
            width = number(match[3], "pushwidth", line)
            if not 0 < width <= job.meta["settings"]["resolution_ps"] * (1 + 1e-6):
                raise JobError(f"{job.name}: pair {at}: push-out bracket {width} ps is not within the resolution")
            data, clock = pairs[at]
            results.append({
                "cell": job.meta["cell"], "corner": job.meta["corner"], "pin": job.meta["pin"],
                "timing_type": job.meta["timing_type"], "edge": job.meta["edge"], "table": job.meta["table"],
                "outcome": job.meta["outcome"], "data_slew": data, "clock_slew": clock,
                "value_ps": number(match[2], "push", line), "bracket_ps": width,
                "capture_ps": number(match[4], "capture", line), "capture_bracket_ps": number(match[5], "capwidth", line),
                "clock_to_q_ps": number(match[6], "tcqnom", line), "excursion": number(match[7], "excursion", line),
                "transients": count, "steps": steps})
            steps = []
        elif line.startswith("DONE "):
            match = DONE.match(line.strip())
            if not match:
                raise JobError(f"{job.name}: garbled line: {line}")
            done = int(number(match[1], "pairs", line))
    if steps:
        raise JobError(f"{job.name}: steps after the last pair line")
    if len(results) != len(pairs) or done != len(pairs):
        raise JobError(f"{job.name}: {len(results)} of {len(pairs)} pairs reported, DONE says {done}")
    return results
