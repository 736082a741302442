import argparse
import ast
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from bihold import liberty, runname
from bihold.char import deck, spice, study
from bihold.char.cell import ROOT, load_named
from bihold.char.constraint import prior_of
from bihold.char.corner import from_kit
from bihold.char.runner import Job, JobError, faults, run_all
from bihold.qa import pushout

BUILD = ROOT / "build" / "qa" / "second_look"
REPORT = ROOT / "reports" / "second_look.md"
CELL = "bh_dff_tg_1"
PIN = "D"
TABLES = (("setup_rising", "rise"), ("hold_rising", "fall"))
EVERY_TABLE = (("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"), ("hold_rising", "fall"))
LOOKS = {CELL: (PIN, TABLES),                                       # cell: (constrained pin, its tables)
         "bh_sdff_tg_1": ("SE", EVERY_TABLE),
         "sky130_fd_sc_hd__edfxtp_1": ("DE", EVERY_TABLE)}
CAPACITANCE = {CELL: PIN}
OFFSET_PS = 1.0
EPSILON_0 = 8.8541878128e-12

# Our own bound on the written capacitance over the hand value. The hand value leaves out the Miller share of the
# gate-drain overlap and the bias dependence of the channel charge, so only a factor of about 1.4 either way is asked.
BOUND = (0.7, 1.4)

WAVE = re.compile(r"WAVE file=(wave\.txt)$")
OURS = ("WAVE ",)


class LookError(Exception):
    pass


@dataclass
class Look:
    figure: str
    where: str
    written: str
    second: str
    limit: str
    verdict: str = "miss"
    note: str = ""
    gates: list = None
    state: str = ""      # the state that set the written value, of a table searched in several states


# FIXED OFFSETS

def offset_verdict(safe, unsafe, limit):
    """Figures are push-out (switch) or Q excursion (keep) shares, None for a failed capture. The safe side must
    capture within the limit, the unsafe side must exceed it or fail to capture."""
    safe_ok = safe is not None and safe <= limit
    unsafe_ok = unsafe is None or unsafe > limit
    return safe_ok and unsafe_ok


def states_verdict(figures, limit):
    """(state that set the value, passes) from {state: (safe, unsafe)} of a table searched in several states.
    Every state must capture within the limit on the safe side, and the state that set the value must exceed it
    or fail on the unsafe side (offset_verdict). That state is the one that does, the largest safe figure among
    several; a keep-value flop flips rather than glitches, so its safe-side excursion does not tell the states
    apart. With no such state, the largest safe figure is named and the look fails."""
    if not figures:
        raise LookError("no state to judge")
    if any(safe is None for safe, _ in figures.values()):
        return None, False
    tight = [name for name in figures if offset_verdict(*figures[name], limit)]
    state = max(tight or figures, key=lambda name: figures[name][0])
    passes = bool(tight) and all(safe <= limit for safe, _ in figures.values())
    return state, passes


def wave_file(log, code):
    """The waveform file the WAVE line names. Any ngspice fault or a missing or garbled line fails."""
    problems = faults(log, code, OURS)
    if problems:
        raise JobError("; ".join(problems[:5]))
    lines = [line.strip() for line in log.splitlines() if line.startswith("WAVE ")]
    if len(lines) != 1:
        raise JobError(f"{len(lines)} WAVE lines")
    match = WAVE.match(lines[0])
    if not match:
        raise JobError(f"garbled line: {lines[0]}")
    return match[1]


def offset_job(cell, constraint, corner, settings, value_ps, data_ramp_ps, clock_ramp_ps, folder):
    """(job, stop, offset) for one transient with D's middle value_ps on the safe side of CLK's."""
    start = prior_of(cell, constraint, settings)
    clock, data, stop = pushout.sources(constraint, start, corner.vdd, value_ps, data_ramp_ps, clock_ramp_ps,
                                        cell.clock_to_q_guess_ps)
    fields = pushout.common_fields(cell, constraint, corner, settings,
                                   f"* {cell.name} {constraint.name} fixed offset {value_ps:.4f} ps {corner.name}")
    fields.update({"clock_pwl": pushout.pwl_numbers(clock), "data_pwl": pushout.pwl_numbers(data),
                   "tstep": f"{settings.step_ps * 1e-12:.6g}", "tstop": f"{stop:.12g}",
                   "tmax": f"{settings.max_step_ps * 1e-12:.6g}", "file": "wave.txt"})
    text = deck.render(deck.template("fixed_offset.sp"), fields)
    offset = (-value_ps if constraint.kind == "setup" else value_ps) * 1e-12
    job = Job(name=f"{cell.name}.{constraint.name}.{Path(folder).name}", folder=Path(folder), deck=text,
              meta={"begin": start.begin_ps(clock_ramp_ps) * 1e-12})
    return job, stop, offset


def offset_plan(library, cell_group, cell, timing_type, edge, corner, settings, build, pin=PIN):
    """(look, [(search, [(kind, job, stop, offset)])]) for the inner grid point of one written table, one search a
    sensitising state, each at the written value."""
    searches = [one for one in cell.constraints if one.pin == pin and one.timing_type == timing_type and one.edge == edge]
    if not searches:
        raise LookError(f"{cell.name} lists no {pin} {timing_type} {edge} table")
    constraint = searches[0]
    table = liberty.table(library, pushout.constraint_group(cell_group, cell, constraint))
    point = next(one for one in pushout.grid_points(table) if one.label == "inner")
    data_ramp = corner.ramp(point.data_slew, constraint.edge) * 1e12
    clock_ramp = corner.ramp(point.clock_slew, "rise") * 1e12
    written = point.value * corner.time_unit * 1e12
    name = "push-out" if constraint.outcome == "switch" else "excursion"
    limit = f"{name} at most {100 * cell.pushout:g}% at +{OFFSET_PS:g} ps, over it or no capture at -{OFFSET_PS:g} ps"
    if len(searches) > 1:
        limit = (f"every state's {name} at most {100 * cell.pushout:g}% at +{OFFSET_PS:g} ps; the state that set the value "
                 f"over it or no capture at -{OFFSET_PS:g} ps")
    look = Look(constraint.kind, f"{cell.name} {pushout.table_label(constraint)} at D {point.data_slew:g} ns, CLK {point.clock_slew:g} ns",
                f"{point.value:.5f} ns", "", limit)
    planned = []
    for search in searches:
        runs = []
        for kind, value_ps in (("relaxed", pushout.relaxed_ps(data_ramp, clock_ramp, cell.clock_to_q_guess_ps)),
                               ("safe", written + OFFSET_PS), ("unsafe", written - OFFSET_PS)):
            folder = Path(build) / corner.name / cell.name / f"{search.name}_{kind}"
            job, stop, offset = offset_job(cell, search, corner, settings, value_ps, data_ramp, clock_ramp, folder)
            runs.append((kind, job, stop, offset))
        planned.append((search, runs))
    return look, planned


def offset_figures(cell, constraint, runs, finished, vdd):
    """(safe, unsafe, nominal clock-to-Q in s or None, note) of one search from its three finished transients: the
    push-out (switch) or excursion (keep) shares on each side, None on the unsafe side for a failed capture."""
    if len(finished) != len(runs) or sorted(kind for kind, _, _, _ in runs) != ["relaxed", "safe", "unsafe"]:
        raise LookError(f"{constraint.name}: {len(finished)} finished runs of {[kind for kind, _, _, _ in runs]}")
    figures, note = {}, ""
    for (kind, job, stop, offset), done in zip(runs, finished):
        file = wave_file(done.log, done.code)
        wave = pushout.read_waveform(Path(job.folder) / file, pushout.nodes(cell, constraint), stop)
        pushout.held(wave, cell, constraint, vdd, job.meta["begin"])
        wave = wave.since(job.meta["begin"])
        pushout.placed(wave, cell, constraint, vdd, offset)
        try:
            figures[kind] = pushout.figure(wave, cell, constraint, vdd)
        except pushout.CaptureError as error:
            if kind != "unsafe":
                raise LookError(f"{kind} run: {error}") from None
            figures[kind] = None
            note = f"unsafe run: {error}"

    def share(value):
        if value is None:
            return None
        return pushout.push_out(value, figures["relaxed"]) if constraint.outcome == "switch" else value

    nominal = figures["relaxed"] if constraint.outcome == "switch" else None
    return share(figures["safe"]), share(figures["unsafe"]), nominal, note


def sides_text(constraint, safe, unsafe, nominal):
    name = "push-out" if constraint.outcome == "switch" else "excursion"
    start = f"nominal clock-to-Q {nominal * 1e12:.2f} ps; " if nominal is not None else ""
    return (f"{start}{name} {100 * safe:.2f}% at +{OFFSET_PS:g} ps, "
            + ("no capture" if unsafe is None else f"{name} {100 * unsafe:.2f}%") + f" at -{OFFSET_PS:g} ps")


def offset_result(look, cell, constraint, runs, finished, vdd):
    """Fills in the look from the three finished transients of a table searched in one state."""
    safe, unsafe, nominal, note = offset_figures(cell, constraint, runs, finished, vdd)
    if note:
        look.note = note
    look.second = sides_text(constraint, safe, unsafe, nominal)
    look.verdict = "pass" if offset_verdict(safe, unsafe, cell.pushout) else "miss"


def states_result(look, cell, planned, finished, vdd):
    """Fills in the look of a written table from each state's three finished transients (planned as offset_plan
    gives it, finished in the same order). A table searched in one state reads as offset_result has it."""
    if len(planned) == 1:
        search, runs = planned[0]
        offset_result(look, cell, search, runs, finished, vdd)
        return
    figures, texts, notes = {}, [], []
    at = 0
    for search, runs in planned:
        try:
            safe, unsafe, nominal, note = offset_figures(cell, search, runs, finished[at:at + len(runs)], vdd)
        except LookError as error:
            raise LookError(f"state {search.state}: {error}") from None
        at += len(runs)
        figures[search.state] = (safe, unsafe)
        texts.append(f"{search.state}: {sides_text(search, safe, unsafe, nominal)}")
        if note:
            notes.append(f"{search.state}: {note}")
    if at != len(finished):
        raise LookError(f"{len(finished)} finished runs for {at} planned")
    state, passes = states_verdict(figures, cell.pushout)
    look.state = state or ""
    look.second = f"set by {state}; " + "; ".join(texts)
    look.note = "; ".join(notes)
    look.verdict = "pass" if passes else "miss"


# SPICE TEXT

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?(?![\w.])", re.I)


def spice_number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise LookError(f"{where}: {text!r} is no number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """[(first line number, text)] with continuation lines joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$\s|//", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise LookError(f"line {number}: a continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def assignments(text):
    """[(name, value text)] of 'name = value' pairs, values running to the next name."""
    text = re.sub(r"\s*=\s*", "=", text)
    marks = list(re.finditer(r"(?:^|\s)([A-Za-z_][\w.]*)=", text))
    return [(mark[1].lower(), text[mark.end():marks[at + 1].start() if at + 1 < len(marks) else len(text)].strip())
            for at, mark in enumerate(marks)]


@dataclass
class Source:
    where: str
    text: str


class Kit:
    """The .param values, subcircuits, model cards and scale of one section of the kit's model library, from the
    section's own lines and the files it includes directly."""

    def __init__(self, models, section):
        self.params, self.subckts, self.cards, self.scale = {}, {}, {}, None
        models = Path(models)
        if not models.is_file():
            raise LookError(f"no model library {models}")
        lines = logical_lines(models.read_text(errors="replace"))
        inside, files = False, []
        for number, line in lines:
            words = line.split()
            if words[0].lower() == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside = True
            elif words[0].lower() == ".endl" and inside:
                break
            elif inside and words[0].lower() == ".include":
                files.append(models.parent / line.split(None, 1)[1].strip().strip("\"'"))
            elif inside and words[0].lower() == ".param":
                self._param(line, f"{models}:{number}")
        if not inside:
            raise LookError(f"{models}: no section {section}")
        for file in files:
            if not file.is_file():
                raise LookError(f"{models}: section {section} includes {file}, which is missing")
            self._read(file)
        if self.scale is None:
            raise LookError(f"section {section} sets no scale option")

    def _param(self, line, where):
        for name, value in assignments(line.split(None, 1)[1] if " " in line else ""):
            self.params.setdefault(name, []).append(Source(where, value))

    def _read(self, file):
        subckt = None
        for number, line in logical_lines(file.read_text(errors="replace")):
            where = f"{file}:{number}"
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subckt = self.subckts.setdefault(words[1].lower(), {"ports": ports, "lines": [], "cards": {}, "where": where})
            elif keyword == ".ends":
                subckt = None
            elif keyword == ".model":
                if len(words) < 3:
                    raise LookError(f"{where}: garbled .model line")
                card = {name: Source(where, value) for name, value in assignments(" ".join(words[3:]))}
                cards = self.cards if subckt is None else subckt["cards"]
                cards[words[1].lower()] = {"type": words[2].lower(), "values": card, "where": where}
            elif subckt is not None:
                subckt["lines"].append((where, line))
            elif keyword == ".param":
                self._param(line, where)
            elif keyword in (".option", ".options"):
                for name, value in assignments(" ".join(words[1:])):
                    if name == "scale":
                        self.scale = spice_number(value, where)

    def param(self, name, seen=()):
        name = name.lower()
        if name in seen:
            raise LookError(f".param {name} refers to itself")
        found = self.params.get(name)
        if not found:
            raise LookError(f"no .param {name} in the kit section")
        if len({source.text for source in found}) > 1:
            raise LookError(f".param {name} is set differently at {', '.join(source.where for source in found)}")
        return self.evaluate(found[0].text, found[0].where, seen + (name,))

    def evaluate(self, text, where, seen=()):
        """A SPICE expression at the corner's nominal values: a random draw stands at its mean."""
        expression = text.replace("{", "(").replace("}", ")").replace("'", "").replace("^", "**").lower()
        expression = NUMBER.sub(lambda match: repr(float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)), expression)
        try:
            tree = ast.parse(expression, mode="eval")
        except SyntaxError:
            raise LookError(f"{where}: expression {text!r} not understood") from None
        try:
            return self._node(tree.body, text, where, seen)
        except (ArithmeticError, TypeError, ValueError) as error:
            raise LookError(f"{where}: expression {text!r}: {error}") from None

    def _node(self, node, text, where, seen):
        operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                     ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
        functions = {"exp": math.exp, "sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "log": math.log, "ln": math.log}
        draws = {"agauss", "gauss", "aunif", "unif"}
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.param(node.id, seen)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self._node(node.operand, text, where, seen)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](self._node(node.left, text, where, seen), self._node(node.right, text, where, seen))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in draws | set(functions) \
                and node.args and not node.keywords:
            arguments = [self._node(argument, text, where, seen) for argument in node.args]
            return arguments[0] if node.func.id in draws else functions[node.func.id](*arguments)
        raise LookError(f"{where}: expression {text!r} not understood")

    def fet(self, name):
        """(gate terminal index, model name) of a transistor subcircuit: the ports and the one M line in it."""
        subckt = self.subckts.get(name.lower())
        if subckt is None:
            raise LookError(f"no subcircuit {name} in the kit section")
        devices = [(where, line) for where, line in subckt["lines"] if line[0] in "mM"]
        if len(devices) != 1:
            raise LookError(f"{subckt['where']}: {name} holds {len(devices)} M lines")
        where, line = devices[0]
        words = re.sub(r"\s*=\s*", "=", line).split()
        if len(words) < 6 or any("=" in word for word in words[:6]):
            raise LookError(f"{where}: garbled M line")
        gate = words[2].lower()
        if gate not in subckt["ports"]:
            raise LookError(f"{where}: the gate {gate} is no port of {name}")
        return subckt["ports"].index(gate), words[5].lower()

    def card(self, subckt, model, width, length):
        """The one binned model card of model whose range holds width and length (m), from the cards inside the
        transistor subcircuit, else from those outside any."""
        found = []
        cards = self.subckts[subckt.lower()]["cards"] or self.cards
        for name, card in cards.items():
            if name.rsplit(".", 1)[0] != model:
                continue
            values = card["values"]
            missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in values]
            if missing:
                raise LookError(f"{card['where']}: {name} lacks {', '.join(missing)}")
            lmin, lmax, wmin, wmax = (self.evaluate(values[key].text, values[key].where) for key in ("lmin", "lmax", "wmin", "wmax"))
            slack = 1e-9
            if lmin * (1 - slack) <= length < lmax * (1 - slack) and wmin * (1 - slack) <= width < wmax * (1 - slack):
                found.append((name, card))
        if len(found) != 1:
            raise LookError(f"{len(found)} model cards of {model} hold W {width:.4g} m, L {length:.4g} m")
        return found[0]


# GATE AREAS

@dataclass
class Gate:
    name: str
    model: str
    width: float       # m
    length: float      # m
    multiplier: float
    card: str
    toxe: float
    epsrox: float
    cgso: float
    cgdo: float
    where: str

    @property
    def capacitance(self):
        return self.multiplier * gate_capacitance(self.width, self.length, self.toxe, self.epsrox, self.cgso, self.cgdo)


def gate_capacitance(width, length, toxe, epsrox, cgso, cgdo):
    """W L Cox plus W times both overlaps, in farads from metres and F/m."""
    return width * length * epsrox * EPSILON_0 / toxe + width * (cgso + cgdo)


def subcircuit(text, name, where):
    """(ports, [(line number, line)]) of one subcircuit of a netlist."""
    ports, body, inside = None, [], False
    for number, line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise LookError(f"{where}: subcircuit {name} is defined twice")
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append((number, line))
    if ports is None:
        raise LookError(f"{where}: no subcircuit {name}")
    return ports, body


def gates_on(kit, netlist, cell_name, pin):
    """Every transistor of the cell whose gate is the pin, with its model card values."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LookError(f"no netlist {netlist}")
    ports, body = subcircuit(netlist.read_text(errors="replace"), cell_name, netlist)
    if pin.lower() not in ports:
        raise LookError(f"{netlist}: {pin} is no port of {cell_name}")
    found = []
    for number, line in body:
        where = f"{netlist}:{number}"
        if line[0] not in "xX":
            raise LookError(f"{where}: only transistor subcircuit calls are read, not {line.split()[0]}")
        words = re.sub(r"\s*=\s*", "=", line).split()
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise LookError(f"{where}: garbled instance line")
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model, nodes = nodes[-1], [node.lower() for node in nodes[:-1]]
        gate, card_model = kit.fet(model)
        if len(nodes) != len(kit.subckts[model.lower()]["ports"]):
            raise LookError(f"{where}: {len(nodes)} nodes for {model}")
        if nodes[gate] != pin.lower():
            continue
        unknown = sorted(set(params) - {"w", "l", "m", "mult", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"})
        if unknown or "w" not in params or "l" not in params:
            raise LookError(f"{where}: needs w and l, and reads no {', '.join(unknown) or 'other parameter'}")
        if spice_number(params.get("nf", "1"), where) != 1:
            raise LookError(f"{where}: nf other than 1 is not read")
        width, length = (spice_number(params[key], where) * kit.scale for key in ("w", "l"))
        multiplier = spice_number(params.get("mult", params.get("m", "1")), where)
        card_name, card = kit.card(model, card_model, width, length)
        values = {}
        for key in ("toxe", "epsrox", "cgso", "cgdo"):
            if key not in card["values"]:
                raise LookError(f"{card['where']}: {card_name} has no {key}")
            source = card["values"][key]
            values[key] = kit.evaluate(source.text, source.where)
        found.append(Gate(words[0], model, width, length, multiplier, card_name, where=card["where"], **values))
    if not found:
        raise LookError(f"{netlist}: no transistor gate on {pin} in {cell_name}")
    return found


def ratio_verdict(written, hand, bound=BOUND):
    if not hand > 0:
        raise LookError(f"hand value {hand!r}")
    return bound[0] <= written / hand <= bound[1]


def wire_capacitance(netlist, cell_name, pin):
    """Farads of the capacitors on the pin in the netlist that is simulated (the pre-layout estimate's wire)."""
    subcircuit = spice.read(netlist, cell_name)
    return sum(capacitor.value for capacitor in subcircuit.capacitors if pin in (capacitor.first, capacitor.second))


def capacitance_look(library, cell_group, cell, corner, pin=PIN):
    pins = [group for group in cell_group.groups("pin") if group.name == pin]
    if len(pins) != 1:
        raise LookError(pushout.not_one(len(pins), f"pin group {pin} in {cell.name}"))
    written = pins[0].get("capacitance")
    if not isinstance(written, float):
        raise LookError(f"{cell.name} {pin} has no capacitance")
    unit = library.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or not isinstance(unit[0], float):
        raise LookError(f"capacitive_load_unit {unit!r} not understood")
    farads = unit[0] * pushout.library_unit(f"1{unit[1]}", "capacitive_load_unit")
    kit = Kit(corner.models, corner.process)
    gates = gates_on(kit, cell.netlist, cell.name, pin)
    wire = wire_capacitance(cell.simulated_netlist(corner.name), cell.name, pin)
    hand = sum(gate.capacitance for gate in gates) + wire
    ratio = written * farads / hand
    look = Look("capacitance", f"{cell.name} {pin} capacitance", f"{written * farads * 1e15:.4f} fF",
                f"hand {hand * 1e15:.4f} fF (wire {wire * 1e15:.4f} fF), ratio {ratio:.3f}",
                f"ratio {BOUND[0]:g} to {BOUND[1]:g} (our own bound)")
    look.verdict = "pass" if ratio_verdict(written * farads, hand) else "miss"
    look.gates = gates
    return look


# THE LOOKS

def check(library_path, corner, workers=pushout.DEFAULT_WORKERS, build=BUILD, cells=(CELL,)):
    """Looks at the setup and hold values that LOOKS names for each of the cells, every sensitising state against
    the written value, and at the pin capacitance that CAPACITANCE names. Every cell must be in the library. A
    look that cannot be taken is a miss with its reason."""
    corner = from_kit(corner) if isinstance(corner, str) else corner
    if not cells:
        raise LookError("no cell to look at")
    unknown = [name for name in cells if name not in LOOKS]
    if unknown:
        raise LookError(f"no second look is set for {', '.join(unknown)}; it knows {', '.join(LOOKS)}")
    settings, _ = study.load_grid()
    library = liberty.read(library_path)
    pushout.check_corner(library, corner)
    chosen = []
    for name in cells:
        groups = [group for group in library.groups("cell") if group.name == name]
        if len(groups) != 1:
            raise LookError(pushout.not_one(len(groups), f"cell group {name} in {library_path}"))
        chosen.append((groups[0], load_named(name)))

    looks, planned = [], []
    for cell_group, cell in chosen:
        pin, tables = LOOKS[cell.name]
        for timing_type, edge in tables:
            try:
                look, states = offset_plan(library, cell_group, cell, timing_type, edge, corner, settings, build, pin)
                planned.append((look, cell, states))
            except (LookError, pushout.PushoutError, liberty.LibertyError) as error:
                looks.append(Look(timing_type.split("_")[0], f"{cell.name} {pin} {timing_type} {edge}_constraint", "-", "-", "-",
                                  note=str(error)))
    finished = run_all([job for _, _, states in planned for _, runs in states for _, job, _, _ in runs], workers)
    at = 0
    for look, cell, states in planned:
        count = sum(len(runs) for _, runs in states)
        try:
            states_result(look, cell, states, finished[at:at + count], corner.vdd)
        except (LookError, JobError, pushout.MeasureError) as error:
            look.verdict, look.note = "miss", str(error)
        at += count
        looks.append(look)
    for cell_group, cell in chosen:
        if cell.name not in CAPACITANCE:
            continue
        pin = CAPACITANCE[cell.name]
        try:
            looks.append(capacitance_look(library, cell_group, cell, corner, pin))
        except (LookError, liberty.LibertyError) as error:
            looks.append(Look("capacitance", f"{cell.name} {pin} capacitance", "-", "-", "-", note=str(error)))
    return looks


def write_report(looks, run, library_path, corner_name, problem=None, path=REPORT):
    lines = ["# Second look at one point", "",
             f"Made by {run}.", "",
             f"Library {pushout.shown(library_path)} at {corner_name}. For each setup and hold table in the list below, the "
             "inner grid point of the table nearest the middle of each axis range was read, and the constrained pin was "
             f"placed by a plain transient with fixed sources {OFFSET_PS:g} ps on the safe side and {OFFSET_PS:g} ps on the "
             "unsafe side of the written value, with a relaxed run for the nominal clock-to-Q. Each run is its own ngspice "
             "deck with the project's simulator settings, measured from the written waveforms.", "",
             "A table searched in several sensitising states is written with the largest of the states' values, so every "
             "state was run at that value. Each state must capture within the limit on the safe side, and the state that "
             "set the value must exceed the limit or fail to capture on the unsafe side. That state is the one that does "
             "(the largest safe-side figure among several), because a flop that must keep its value flips rather than "
             "glitches and its safe-side excursion does not tell the states apart. The Set by column names that state.", "",
             "The pin capacitance is set against a hand value from the gate areas of the transistors whose gate is the "
             "pin, W L Cox plus W times the source and drain overlaps, with toxe, epsrox, cgso and cgdo read from the "
             "kit's model cards at run time, plus the capacitors on the pin in the simulated netlist (the pre-layout "
             f"estimate's wire). The ratio bound of {BOUND[0]:g} to {BOUND[1]:g} is our own.", ""]
    if problem:
        lines += [f"The check could not run: {problem}", ""]
    lines += ["| Figure | Where | Written | Set by | Second look | Limit | Verdict |", "|---|---|---|---|---|---|---|"]
    for look in looks:
        lines.append(f"| {look.figure} | {look.where} | {look.written} | {look.state or '-'} | {look.second} | {look.limit} | "
                     f"{look.verdict} |")
    notes = [look for look in looks if look.note]
    if notes:
        lines += ["", "Notes:", ""]
        lines += [f"- {look.figure}: {look.note}" for look in notes]
    for look in looks:
        if look.gates:
            lines += ["", f"Gates on {look.where.removesuffix(' capacitance')} in the hand value:", "",
                      "| Transistor | Model | W (um) | L (um) | Model card | toxe (nm) | epsrox | cgso (F/m) | cgdo (F/m) | C (fF) |",
                      "|---|---|---|---|---|---|---|---|---|---|"]
            for gate in look.gates:
                file, _, line = gate.where.rpartition(":")
                lines.append(f"| {gate.name} | {gate.model} | {gate.width * 1e6:.4g} | {gate.length * 1e6:.4g} | "
                             f"{gate.card} ({pushout.shown(file)}:{line}) | {gate.toxe * 1e9:.4g} | {gate.epsrox:g} | "
                             f"{gate.cgso:.6g} | {gate.cgdo:.6g} | {gate.capacitance * 1e15:.4f} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m bihold.qa.secondlook")
    parser.add_argument("library")
    parser.add_argument("--cells", nargs="+", default=[CELL], help=f"cells to look at, of {', '.join(LOOKS)}")
    parser.add_argument("--corner", default=pushout.DEFAULT_CORNER)
    parser.add_argument("--workers", type=int, default=pushout.DEFAULT_WORKERS)
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    run = runname.name(shlex.join(["python", "-m", "bihold.qa.secondlook"] + argv))
    try:
        looks = check(args.library, args.corner, args.workers, args.build, args.cells)
    except Exception as error:  # a check that cannot run fails with its reason
        problem = f"{type(error).__name__}: {error}"
        write_report([], run, args.library, args.corner, problem, args.report)
        print(f"secondlook: {problem}", file=sys.stderr)
        return 1
    write_report(looks, run, args.library, args.corner, path=args.report)
    for look in looks:
        print(f"{look.verdict:4} {look.figure}: {look.where}: written {look.written}; {look.second}" + (f" ({look.note})" if look.note else ""))
    missed = [look for look in looks if look.verdict != "pass"]
    print(f"secondlook: {len(looks) - len(missed)} of {len(looks)} looks pass; report {args.report}")
    return 1 if missed or not looks else 0


if __name__ == "__main__":
    sys.exit(main())
