import re
from pathlib import Path

from bihold.char import deck, prior
from bihold.char.constraint import Settings, number, initial, instance, numbers, supplies
from bihold.char.runner import Job, JobError, faults

POINT = re.compile(r"POINT p=(\d+) delay=(\S+) slew=(\S+) window=(\S+) tries=(\S+)$")
DONE = re.compile(r"DONE points=(\S+)$")
OURS = ("POINT ", "DONE ", "FATAL ", "ABORT ")
LENGTHEN_STEPS = 4


def job(cell, corner, edge, points, folder, settings=Settings(), title=None):
    """points are (clock slew, load) in library units. edge is the output's: rise or fall."""
    if not points:
        raise JobError(f"{cell.name} {edge}: no points")
    vdd = corner.vdd
    q_new = 1 if edge == "rise" else 0
    q_old = 1 - q_new
    clock_ramps = [corner.ramp(slew, "rise") * 1e12 for slew, _ in points]
    loads = [load * corner.capacitance_unit for _, load in points]
    low, high = corner.threshold("slew_lower", edge), corner.threshold("slew_upper", edge)
    side = {cell.data_pin: q_new}
    start = prior.of(cell, q_old, {**cell.held, **side}, settings.lead_ps)
    fields = {
        "title": title or f"* {cell.name} clock-to-Q {edge} {corner.name}",
        "models": corner.models, "section": corner.process, "netlist": cell.simulated_netlist(corner.name), "options": settings.options,
        "temp": f"{corner.temperature:g}", "supplies": supplies(cell, vdd, side, start=start),
        "clock_node": cell.clock.lower(), "clock_pwl": deck.pwl_text([(0, 0), (1e-9, 0)], "clock"),
        "instance": instance(cell), "output_node": cell.output.lower(), "load": f"{loads[0]:.6g}",
        "initial": initial(cell, q_old, vdd), "point_count": len(points),
        "clock_ramps": numbers(clock_ramps), "loads": numbers(loads),
        "vdd": f"{vdd:.6g}", "q_old": f"{q_old * vdd:.6g}", "q_new": f"{q_new * vdd:.6g}",
        "input_threshold": f"{corner.threshold('input', 'rise'):.6g}",
        "output_threshold": f"{corner.threshold('output', edge):.6g}",
        "slew_lower": f"{low:.6g}", "slew_upper": f"{high:.6g}", "settled": f"{settings.settled:.6g}",
        "tcq_guess": f"{cell.clock_to_q_guess_ps:.6g}",
        "tstep": deck.ps(settings.step_ps), "tmax": deck.ps(settings.max_step_ps), "lengthen_steps": LENGTHEN_STEPS,
        "clock_fall": deck.ps(start.fall_ps), "low_phase": deck.ps(start.low_ps), "clock_edge": "rise", "q_edge": edge,
        "slew_from": "$&vlow" if edge == "rise" else "$&vhigh", "slew_to": "$&vhigh" if edge == "rise" else "$&vlow",
    }
    text = deck.render(deck.template("delay.sp"), fields)
    meta = {"cell": cell.name, "corner": corner.name, "edge": edge, "points": [list(point) for point in points],
            "settings": settings.__dict__}
    return Job(name=f"{cell.name}.clock_to_q_{edge}.{Path(folder).name}", folder=Path(folder), deck=text, meta=meta)


def parse(finished, corner):
    """[point results]: delay and transition in library time units."""
    job, log = finished.job, finished.log
    problems = faults(log, finished.code, OURS)
    if problems:
        raise JobError(f"{job.name} ({job.folder}): " + "; ".join(problems[:5]))
    points, results, done = job.meta["points"], [], None
    for line in log.splitlines():
        if line.startswith("POINT "):
            match = POINT.match(line.strip())
            if not match:
                raise JobError(f"{job.name}: garbled line: {line}")
            at = int(match[1])
            if at != len(results) or at >= len(points):
                raise JobError(f"{job.name}: point {at} out of order")
            delay, slew = number(match[2], "delay", line), number(match[3], "slew", line)
            if slew <= 0:
                raise JobError(f"{job.name}: point {at}: slew {slew} ps")
            clock, load = points[at]
            results.append({"cell": job.meta["cell"], "corner": job.meta["corner"], "edge": job.meta["edge"],
                            "clock_slew": clock, "load": load, "delay": delay * 1e-12 / corner.time_unit,
                            "transition": corner.slew(slew * 1e-12, job.meta["edge"]),
                            "delay_ps": delay, "transition_ps": slew})
        elif line.startswith("DONE "):
            match = DONE.match(line.strip())
            if not match:
                raise JobError(f"{job.name}: garbled line: {line}")
            done = int(number(match[1], "points", line))
    if len(results) != len(points) or done != len(points):
        raise JobError(f"{job.name}: {len(results)} of {len(points)} points reported, DONE says {done}")
    return results
