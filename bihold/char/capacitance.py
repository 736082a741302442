import re
from pathlib import Path

from bihold.char import deck
from bihold.char.constraint import Settings, number, initial, instance, supplies
from bihold.char.grids import DELAY_LOADS, KIT_CONSTRAINT_SLEWS
from bihold.char.runner import Job, JobError, faults

CAP = re.compile(r"CAP pin=(\w+) edge=(rise|fall) farads=(\S+)$")
OURS = ("CAP ", "DONE", "ABORT ")
SETTLE_PS = 1000.0


def job(cell, corner, folder, settings=Settings(), title=None):
    pins = cell.inputs
    rest = {pin: cell.held.get(pin, 0) * corner.vdd for pin in pins}
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl({deck.pwl_text([(0, rest[pin]), (1e-9, rest[pin])], pin)})"
                         for pin in pins)
    fields = {
        "title": title or f"* {cell.name} pin capacitance {corner.name}",
        "models": corner.models, "section": corner.process, "netlist": cell.simulated_netlist(corner.name), "options": settings.options,
        "temp": f"{corner.temperature:g}", "supplies": supplies(cell, corner.vdd, driven=pins), "sources": sources,
        "instance": instance(cell), "output_node": cell.output.lower(),
        "load": f"{DELAY_LOADS[0] * corner.capacitance_unit:.6g}", "initial": initial(cell, 0, corner.vdd),
        "vdd": f"{corner.vdd:.6g}", "ramp": deck.ps(corner.ramp(KIT_CONSTRAINT_SLEWS[0], "rise") * 1e12),
        "lead": deck.ps(settings.lead_ps), "settle": deck.ps(SETTLE_PS), "tstep": deck.ps(settings.step_ps),
        "tmax": deck.ps(settings.max_step_ps), "measurements": "\n".join(
            deck.render(deck.template("capacitance_edge.sp"),
                        {"pin": pin.lower(), "edge": edge, "from": f"{start * corner.vdd:.6g}", "to": f"{(1 - start) * corner.vdd:.6g}",
                         "rest": f"{rest[pin]:.6g}"})
            for pin in pins for edge, start in (("rise", 0), ("fall", 1))),
    }
    text = deck.render(deck.template("capacitance.sp"), fields)
    return Job(name=f"{cell.name}.capacitance", folder=Path(folder), deck=text,
               meta={"cell": cell.name, "corner": corner.name, "pins": pins})


def parse(finished, corner):
    """{pin: {"rise": value, "fall": value}} in library capacitance units."""
    job, log = finished.job, finished.log
    problems = faults(log, finished.code, OURS)
    if problems:
        raise JobError(f"{job.name} ({job.folder}): " + "; ".join(problems[:5]))
    names = {pin.lower(): pin for pin in job.meta["pins"]}
    found = {}
    for line in log.splitlines():
        if line.startswith("CAP "):
            match = CAP.match(line.strip())
            if not match or match[1] not in names:
                raise JobError(f"{job.name}: garbled line: {line}")
            pin = names[match[1]]
            if match[2] in found.get(pin, {}):
                raise JobError(f"{job.name}: {pin} {match[2]} reported twice")
            value = number(match[3], "farads", line)
            if value <= 0:
                raise JobError(f"{job.name}: {pin} {match[2]}: capacitance {value}")
            found.setdefault(pin, {})[match[2]] = value / corner.capacitance_unit
    if "DONE" not in [line.strip() for line in log.splitlines()]:
        raise JobError(f"{job.name}: no DONE line")
    for pin in job.meta["pins"]:
        if set(found.get(pin, {})) != {"rise", "fall"}:
            raise JobError(f"{job.name}: {pin} lacks an edge")
    return found
