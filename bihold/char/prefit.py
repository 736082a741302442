import collections
import os
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bihold import gated, runname
from bihold.char import constraint, delay, grids, loops, prelayout, spice, study
from bihold.char.cell import ROOT, Cell, Constraint
from bihold.char.runner import run_all

KIT_NETLIST = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"
EXTRACT_CONFIGURATION = "signoff/cisample.toml"

# CELL SETS
# Latches and clock gates, then combinational cells, then the kit's flip-flops with set, reset or both. No cell of a
# gated flop's core is in any set (bihold.gated).
LATCHES_1 = ["dlclkp_1", "dlrbn_1", "dlrbp_1", "dlrtn_1", "dlrtp_1", "sdlclkp_1", "lpflow_inputisolatch_1"]
LATCHES_WIDE = ["dlclkp_2", "dlclkp_4", "dlrbn_2", "dlrbp_2", "dlrtn_2", "dlrtn_4", "dlrtp_2", "dlrtp_4", "dlxtn_2",
                "dlxtn_4", "dlxbn_2", "sdlclkp_2", "sdlclkp_4"]
GATES_1 = ["inv_1", "buf_1", "clkbuf_1", "clkinv_1", "nand2_1", "nand3_1", "nor2_1", "nor3_1", "and2_1", "or2_1",
           "a21oi_1", "o21ai_1", "a21o_1", "o21a_1", "a22oi_1", "a22o_1", "a31oi_1", "o31ai_1", "a211oi_1", "o211ai_1",
           "a221oi_1", "mux2_1", "mux4_1", "xor2_1", "xnor2_1", "xor3_1", "maj3_1", "fa_1", "nand2b_1", "and3b_1",
           "a2bb2o_1", "a21bo_1", "ebufn_1", "einvn_1", "dlygate4sd1_1", "and4_1", "nand4_1", "a41o_1", "a32o_1",
           "a311o_1", "a2111o_1", "a222oi_1"]
GATES_WIDE = ["inv_2", "buf_2", "nand2_2", "nor2_2", "a21oi_2", "o21ai_2", "mux2_2", "xor2_2", "and2_2", "or2_2"]
FLOPS_1 = ["dfbbn_1", "dfbbp_1", "dfrbp_1", "dfrtn_1", "dfrtp_1", "dfsbp_1", "dfstp_1", "sdfbbn_1", "sdfbbp_1",
           "sdfrbp_1", "sdfrtn_1", "sdfrtp_1", "sdfsbp_1", "sdfstp_1"]
FLOPS_WIDE = ["dfbbn_2", "dfrbp_2", "dfrtp_2", "dfrtp_4", "dfsbp_2", "dfstp_2", "dfstp_4", "sdfbbn_2", "sdfrbp_2",
              "sdfrtp_2", "sdfrtp_4", "sdfsbp_2", "sdfstp_2", "sdfstp_4"]
VALIDATION = ["dlxtn_1", "dlxtp_1", "dlxbn_1", "dlxbp_1", "mux2i_1", "xnor3_1", "ha_1", "nor2b_1", "or3b_1",
              "o2bb2a_1", "o21ba_1", "einvp_1", "clkdlybuf4s15_1", "or4_1", "nor4_1", "o41a_1", "o32a_1", "o311a_1",
              "o2111a_1"]
TRAINING_SETS = {"drive1": LATCHES_1 + GATES_1 + FLOPS_1,
                 "all": LATCHES_1 + LATCHES_WIDE + GATES_1 + GATES_WIDE + FLOPS_1 + FLOPS_WIDE}
BASE_TERMS = ["constant", "gates", "diffusions", "port", "stages"]
TERM_SETS = {"stages": BASE_TERMS,
             "reach": BASE_TERMS + ["reach"],
             "marks": BASE_TERMS + ["clock", "setreset"],
             "marks_reach": BASE_TERMS + ["clock", "setreset", "clock_reach", "setreset_reach"],
             "reach_marks": BASE_TERMS + ["reach", "clock", "setreset"],
             "reach_marks_reach": BASE_TERMS + ["reach", "clock", "setreset", "clock_reach", "setreset_reach"]}

# THE CORE RULE, FIXED BEFORE THE FIRST FIT
# A flop's core is the set of its inputs other than its clock, the clock being the input from which its clock-kind
# marked nets are driven through single-input stages. Drives, clock senses and output variants share a core.
CORE_NAMES = {("D", "RESET_B"): "dfr", ("D", "SET_B"): "dfs", ("D", "RESET_B", "SET_B"): "dfbb",
              ("D", "RESET_B", "SCD", "SCE"): "sdfr", ("D", "SCD", "SCE", "SET_B"): "sdfs",
              ("D", "RESET_B", "SCD", "SCE", "SET_B"): "sdfbb"}

# Held-out flops through the benches, one a core, positive-edge with one output; pins held so D is captured.
BENCH_FLOPS = {"dfr": "dfrtp_1", "dfs": "dfstp_1", "sdfr": "sdfrtp_1"}
HELD = {"RESET_B": ("reset", 1), "SET_B": ("set", 1), "SCE": ("scan_enable", 0), "SCD": ("scan_in", 0),
        "DE": ("enable", 1)}

# Diagnosis only: the gated kit flops' own extracted nets, read after the choice.
GATED_FLOPS = [name[len(PREFIX):] for name in gated.GATED_FLOPS]
PERNET_MARGIN = 1.2


class FitError(Exception):
    pass


def full(name):
    return name if name.startswith(PREFIX) else PREFIX + name


def extracted_name(net):
    """The extracted netlist's name for a schematic net: x1/n becomes x1_n, and the kit's '#' is dropped."""
    return net.replace("#", "").replace("/", "_")


def kit_netlist():
    path = Path(os.path.expandvars(KIT_NETLIST))
    if "$" in str(path) or not path.is_file():
        raise FitError(f"no kit netlist {path}")
    return path


# EXTRACTION
def extract(names, folder):
    """Runs signoff extract for the cells and returns {name: path}. A cell it does not write is an error."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = [full(name) for name in names]
    command = ["signoff", "extract", EXTRACT_CONFIGURATION, *cells, "--to", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise FitError("signoff is not on PATH") from None
    if done.returncode != 0:
        raise FitError(f"signoff extract failed ({done.returncode}): {(done.stdout + done.stderr)[-2000:]}")
    out = {}
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise FitError(f"signoff extract wrote no {path}")
        out[cell] = path
    return out


# PLAIN AGAINST EXTRACTED
@dataclass
class Pair:
    name: str
    plain: spice.Subcircuit
    extracted: spice.Subcircuit
    supplies: set
    terminals: dict          # (device index, side) -> (area, perimeter) from the extraction
    totals: dict             # plain net -> extracted total capacitance in fF


def _twins(plain, extracted):
    """[(plain device, extracted device)] and {plain net: extracted net}. Names the two share are taken as the
    same net; a net the extraction renamed (an unlabelled series node) is learned from the devices on it, and
    devices that stay interchangeable (parallel stacks) are paired in order."""
    known = {net: net for net in {extracted_name(name) for name in plain.nets} & set(extracted.nets)}
    mapping = {name: extracted_name(name) for name in plain.nets if extracted_name(name) in known}
    taken = set(mapping.values())
    left = list(range(len(plain.transistors)))
    free = list(range(len(extracted.transistors)))
    out = []

    def fits(device, twin):
        if (device.model, round(device.w, 4), round(device.value("l"), 4)) != (twin.model, round(twin.w, 4), round(twin.value("l"), 4)):
            return None
        for ours, theirs in ((device.gate, twin.gate), (device.body, twin.body)):
            if mapping.get(ours, theirs) != theirs or (ours not in mapping and theirs in taken):
                return None
        for order in ((device.drain, device.source), (device.source, device.drain)):
            trial = dict()
            ok = True
            for ours, theirs in zip(order, (twin.drain, twin.source)):
                wanted = mapping.get(ours, trial.get(ours))
                if wanted is None:
                    if theirs in taken or theirs in trial.values():
                        ok = False
                        break
                    trial[ours] = theirs
                elif wanted != theirs:
                    ok = False
                    break
            if ok:
                return trial
        return None

    while left:
        progress = False
        fallback = None
        for at in list(left):
            device = plain.transistors[at]
            candidates = [(index, trial) for index in free if (trial := fits(device, extracted.transistors[index])) is not None]
            if not candidates:
                raise FitError(f"{plain.name}: no extracted device matches {device.name} (line {device.line})")
            if len(candidates) == 1 or fallback is None:
                chosen = candidates[0]
                if len(candidates) > 1:
                    fallback = (at, chosen)
                    continue
                index, trial = chosen
                out.append((device, extracted.transistors[index]))
                mapping.update(trial)
                taken.update(trial.values())
                left.remove(at)
                free.remove(index)
                progress = True
        if not progress and fallback is not None:
            at, (index, trial) = fallback
            out.append((plain.transistors[at], extracted.transistors[index]))
            mapping.update(trial)
            taken.update(trial.values())
            left.remove(at)
            free.remove(index)
    if free:
        raise FitError(f"{plain.name}: extracted devices with no plain twin: {[extracted.transistors[i].name for i in free][:5]}")
    return out, mapping


def match(plain, extracted, supplies):
    """Pairs each plain device with an extracted one of the same model, size, gate and channel nets, and
    returns {(device index, side): (area, perimeter)} and {plain net: total capacitance in fF}."""
    twins, mapping = _twins(plain, extracted)
    index = {id(device): at for at, device in enumerate(plain.transistors)}
    terminals = {}
    for device, twin in twins:
        at = index[id(device)]
        for side, net in (("drain", device.drain), ("source", device.source)):
            name = mapping[net]
            if twin.drain == name and twin.source != name:
                terminals[(at, side)] = (twin.value("ad"), twin.value("pd"))
            elif twin.source == name and twin.drain != name:
                terminals[(at, side)] = (twin.value("as"), twin.value("ps"))
            else:
                terminals[(at, side)] = ((twin.value("ad") + twin.value("as")) / 2, (twin.value("pd") + twin.value("ps")) / 2)
    totals = collections.defaultdict(float)
    for capacitor in extracted.capacitors:
        totals[capacitor.first] += capacitor.value * 1e15
        totals[capacitor.second] += capacitor.value * 1e15
    by_plain = {}
    for net in prelayout.nets(plain, supplies):
        if net not in mapping:
            raise FitError(f"{plain.name}: net {net} has no extracted twin")
        by_plain[net] = totals.get(mapping[net], 0.0)
    return terminals, by_plain


def pairs(names, extracted_paths, kit=None):
    kit = kit or kit_netlist()
    texts = spice.chunks(kit.read_text())
    out = {}
    for name in names:
        cell = full(name)
        if cell not in texts:
            raise FitError(f"{kit}: no subcircuit {cell}")
        plain = spice.read_text(texts[cell], cell, str(kit))
        extracted = spice.read(extracted_paths[cell], cell)
        supplies = prelayout.supplies_of(plain)
        terminals, totals = match(plain, extracted, supplies)
        out[cell] = Pair(cell, plain, extracted, supplies, terminals, totals)
    return out


# GEOMETRY
def geometry_rows(found):
    """[(polarity, class, width, area, perimeter)] over every source and drain terminal."""
    rows = []
    for pair in found.values():
        for at, side, kind in prelayout.terminal_classes(pair.plain, pair.supplies):
            device = pair.plain.transistors[at]
            area, perimeter = pair.terminals[(at, side)]
            rows.append((device.polarity, kind, device.w, area, perimeter))
    return rows


def fit_geometry(rows):
    """{(polarity, class): (length, perimeter per width, perimeter)}: area = length x width through the origin,
    perimeter = a x width + b, by least squares. A class with fewer than three terminals is an error."""
    out = {}
    for polarity in prelayout.POLARITIES:
        for kind in prelayout.CLASSES:
            chosen = [row for row in rows if row[0] == polarity and row[1] == kind]
            if len(chosen) < 3:
                raise FitError(f"geometry class {polarity} {kind}: {len(chosen)} terminals in the training set")
            width = np.array([row[2] for row in chosen])
            area = np.array([row[3] for row in chosen])
            perimeter = np.array([row[4] for row in chosen])
            length = float(np.dot(width, area) / np.dot(width, width))
            matrix = np.column_stack([width, np.ones_like(width)])
            (slope, offset), *_ = np.linalg.lstsq(matrix, perimeter, rcond=None)
            out[(polarity, kind)] = (length, float(slope), float(offset))
    return out


# WIRING
def wiring_rows(found):
    """[(cell, net, Net, extracted total fF)] for every signal net that is not a series diffusion."""
    rows = []
    for pair in found.values():
        for name, net in prelayout.nets(pair.plain, pair.supplies).items():
            if net.series or name not in pair.totals:
                continue
            rows.append((pair.name, name, net, pair.totals[name]))
    return rows


def fit_wiring(rows, terms):
    if len(rows) <= len(terms):
        raise FitError(f"{len(rows)} nets can't fit {len(terms)} terms")
    matrix = np.array([prelayout.term_values(net, terms) for _, _, net, _ in rows])
    target = np.array([value for *_, value in rows])
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return [float(value) for value in coefficients]


def predict(net, terms, coefficients):
    return max(float(np.dot(prelayout.term_values(net, terms), coefficients)), 0.0)


def leave_one_cell_out(rows, terms):
    """Errors (predicted - extracted, fF) of each net with its own cell left out of the fit."""
    errors = []
    for cell in sorted({row[0] for row in rows}):
        kept = [row for row in rows if row[0] != cell]
        coefficients = fit_wiring(kept, terms)
        errors += [predict(net, terms, coefficients) - value for name, _, net, value in rows if name == cell]
    return np.array(errors)


def rms(values):
    values = np.asarray(values, float)
    return float(np.sqrt(np.mean(values ** 2))) if len(values) else float("nan")


# VARIANTS
@dataclass
class Variant:
    name: str
    training: str
    terms: list
    estimate: prelayout.Estimate = None
    training_rms: float = None
    loco: list = None                # [(cell, net, estimated fF, extracted fF, kind)] of every flop net, its core held out
    validation_rms: float = None
    validation_median: float = None
    bench: dict = None               # bench flop -> comparison, each estimated with its own core held out

    @property
    def loco_rms(self):
        return rms([estimated - extracted for _, _, estimated, extracted, _ in self.loco])

    def loco_kind(self, kind):
        return [estimated - extracted for _, _, estimated, extracted, found in self.loco if found == kind]


def make_estimate(name, terms, wiring, geometry):
    return prelayout.Estimate(variant=name, terms=tuple(terms), wiring_ff=tuple(wiring), geometry=dict(geometry))


def per_net_errors(estimate, found, kinds=False):
    """[(cell, net, estimated fF, extracted fF)] for every non-series signal net of the pairs, with the net's
    marked kind ("clock", "setreset" or "") last when kinds is set."""
    rows = []
    for pair in found.values():
        wiring = prelayout.wiring_of(pair.plain, pair.supplies, estimate)
        for name, net in prelayout.nets(pair.plain, pair.supplies).items():
            if net.series or name not in pair.totals:
                continue
            rows.append((pair.name, name, wiring.get(name, 0.0), pair.totals[name]) + ((net.kind,) if kinds else ()))
    return rows


def diffusion_errors(estimate, found):
    """Per net and polarity, estimated against extracted diffusion area and perimeter: [(cell, net, polarity,
    estimated area, extracted area, estimated perimeter, extracted perimeter)]."""
    rows = []
    for pair in found.values():
        estimated = prelayout.geometry_of(pair.plain, pair.supplies, estimate)
        sums = collections.defaultdict(lambda: [0.0, 0.0, 0.0, 0.0])
        for (at, side), (area, perimeter) in estimated.items():
            device = pair.plain.transistors[at]
            net = device.drain if side == "drain" else device.source
            if net in pair.supplies:
                continue
            extracted_area, extracted_perimeter = pair.terminals[(at, side)]
            entry = sums[(net, device.polarity)]
            entry[0] += area
            entry[1] += extracted_area
            entry[2] += perimeter
            entry[3] += extracted_perimeter
        rows += [(pair.name, net, polarity, *values) for (net, polarity), values in sorted(sums.items())]
    return rows


# CORES
def _clock_sources(structure, net, limit):
    """The input ports from which a net is driven through stages with a single gate input."""
    for _ in range(limit):
        if net in structure.inputs:
            return {net}
        drivers = [stage for stage in structure.stages if net in stage.outputs and not stage.passing]
        if len(drivers) != 1 or len(drivers[0].gates) != 1:
            return set()
        (net,) = drivers[0].gates
    return set()


def core_of(subcircuit, supplies=None):
    """The core of a kit flop by the rule above; a netlist without two loops and a clock-kind net is an error."""
    supplies = supplies or prelayout.supplies_of(subcircuit)
    structure = loops.analyse(subcircuit, supplies)
    clocks = sorted(net for net, kind in structure.kinds.items() if kind == "clock")
    if len(structure.loops) < 2 or not clocks:
        raise FitError(f"{subcircuit.name}: {len(structure.loops)} storage loops and {len(clocks)} clock-kind nets, "
                       "so no flip-flop")
    sources = set()
    for net in clocks:
        sources |= _clock_sources(structure, net, len(structure.stages))
    if len(sources) != 1:
        raise FitError(f"{subcircuit.name}: clock-kind nets {clocks} are driven from inputs {sorted(sources)}, not one")
    key = tuple(sorted(set(structure.inputs) - sources))
    return CORE_NAMES.get(key, "+".join(key))


def cores(found):
    """{cell: core} for the flops among the pairs."""
    out = {}
    for name, pair in found.items():
        if gated.on_gated_core(name):
            raise FitError(f"{name} is built on a gated flop's core and may not be in any set")
        if gated.allowed_flop(name):
            out[name] = core_of(pair.plain, pair.supplies)
    return out


def check_sets():
    """Every set is free of the gated cores, and training and validation share no cell."""
    named = [name for names in TRAINING_SETS.values() for name in names] + VALIDATION
    gated_ones = sorted({name for name in named if gated.on_gated_core(name)})
    if gated_ones:
        raise FitError(f"cells of a gated flop's core in a cell set: {gated_ones}")
    shared = sorted(set(named[:-len(VALIDATION)]) & set(VALIDATION))
    if shared:
        raise FitError(f"cells both in training and in validation: {shared}")
    flops = {name for name in named if gated.allowed_flop(name)}
    if flops & set(VALIDATION):
        raise FitError(f"flops in the validation cells: {sorted(flops & set(VALIDATION))}; flops are validated by core")


# LEAVE ONE CORE OUT
def fit_pairs(found, terms, name):
    """An estimate fitted on the pairs: geometry and wiring."""
    return rounded(make_estimate(name, terms, fit_wiring(wiring_rows(found), terms), fit_geometry(geometry_rows(found))))


def without_core(found, core_by_cell, core):
    return {name: pair for name, pair in found.items() if core_by_cell.get(name) != core}


def leave_one_core_out(found, core_by_cell, terms):
    """[(cell, net, estimated fF, extracted fF, kind)] of every flop net, each core estimated by a fit on the
    training cells without it."""
    rows = []
    for core in sorted(set(core_by_cell.values())):
        estimate = fit_pairs(without_core(found, core_by_cell, core), terms, f"without_{core}")
        held_out = {name: pair for name, pair in found.items() if core_by_cell.get(name) == core}
        rows += per_net_errors(estimate, held_out, kinds=True)
    return rows


# FLOPS THROUGH THE BENCHES
def storage_of(subcircuit, supplies, structure, output="Q"):
    """{node: "IQ" or "!IQ"}: the two output nets of the loop that the output's inverting chain reads."""
    net, sense = output, "IQ"
    for _ in range(len(structure.stages)):
        drivers = [stage for stage in structure.stages if net in stage.outputs and not stage.passing]
        if len(drivers) != 1:
            raise FitError(f"{subcircuit.name}: {net} is driven by {len(drivers)} logic stages")
        signals = sorted(drivers[0].gates - set(structure.inputs))
        if len(signals) != 1:
            raise FitError(f"{subcircuit.name}: {net} is driven from {signals}, not from one internal net")
        net, sense = signals[0], "!IQ" if sense == "IQ" else "IQ"
        for first, second in structure.loops:
            pair = (structure.stages[first], structure.stages[second])
            if net in pair[0].outputs | pair[1].outputs:
                reader = pair[1] if net in pair[0].outputs else pair[0]
                other = sorted(reader.outputs)
                if len(other) != 1:
                    raise FitError(f"{subcircuit.name}: the loop at {net} has a stage with outputs {other}")
                return {net: sense, other[0]: "!IQ" if sense == "IQ" else "IQ"}
    raise FitError(f"{subcircuit.name}: no storage loop behind {output}")


def latches_of(subcircuit, supplies, structure, output="Q"):
    """{node: "IQ" or "!IQ"} of both latches: the slave behind the output, and the master, the other loop, whose
    net the slave is written from. A transmission gate passes that net with its sense in either direction, and a
    logic stage inverts it."""
    slave = storage_of(subcircuit, supplies, structure, output)
    nets = [{net for at in pair for net in structure.stages[at].outputs} for pair in structure.loops]
    found = {}
    for node, sense in slave.items():
        for stage in structure.stages:
            if stage.passing and node in stage.channel:
                candidates, written = sorted(stage.channel - {node}), sense
            elif not stage.passing and node in stage.outputs:
                candidates, written = sorted(stage.gates), "!IQ" if sense == "IQ" else "IQ"
            else:
                continue
            for net in candidates:
                for loop in nets:
                    if net in loop and not set(slave) <= loop:
                        found.setdefault(net, set()).add(written)
    if len(found) != 1 or any(len(senses) != 1 for senses in found.values()):
        raise FitError(f"{subcircuit.name}: the slave is written from {sorted(found) or 'no loop'}, not from one master net")
    (net, (sense,)), = found.items()
    loop = next(loop for loop in nets if net in loop)
    if len(loop) != 2:
        raise FitError(f"{subcircuit.name}: the master loop at {net} has the nets {sorted(loop)}")
    other = next(iter(loop - {net}))
    return {net: sense, other: "!IQ" if sense == "IQ" else "IQ", **slave}


def flop_cell(name, netlist, subcircuit, storage):
    """A bench description of a kit flop: D constrained against CLK, Q measured, set, reset and scan pins held."""
    pins = {}
    for port in subcircuit.ports:
        if port in prelayout.KIT_SUPPLIES:
            pins[port] = prelayout.KIT_SUPPLIES[port]
        elif port in HELD:
            pins[port] = HELD[port][0]
        else:
            pins[port] = {"CLK": "clock", "D": "data", "Q": "output"}.get(port)
            if pins[port] is None:
                raise FitError(f"{subcircuit.name}: port {port} has no bench role")
    tables = [Constraint(pin="D", timing_type=timing_type, edge=edge, outcome="switch")
              for timing_type in ("hold_rising", "setup_rising") for edge in ("rise", "fall")]
    return Cell(name=name, netlist=Path(netlist), ports=list(subcircuit.ports), pins=pins,
                ff={"clocked_on": "CLK", "next_state": "D", "output": "Q", "function": "IQ"}, storage=storage,
                pushout=0.10, clock_to_q_guess_ps=250, constraints=tables, area=1.0, kit=True, estimate=False,
                held={port: HELD[port][1] for port in subcircuit.ports if port in HELD}, clock_to_q_data="D")


def bench_jobs(cell, corner, settings, folder):
    jobs, plan = [], []
    slews = list(grids.KIT_CONSTRAINT_SLEWS)
    for table in cell.constraints:
        jobs.append(constraint.job(cell, corner, table, constraint.order_pairs(slews, slews), Path(folder) / table.name,
                                   settings))
        plan.append(("constraint", table.name))
    points = [(slew, load) for slew in grids.DELAY_SLEWS[::3] for load in grids.DELAY_LOADS[::3]]
    for edge in ("rise", "fall"):
        jobs.append(delay.job(cell, corner, edge, points, Path(folder) / f"delay_{edge}", settings))
        plan.append(("delay", edge))
    return jobs, plan


def bench_values(finished, plan, corner):
    """{(table, point): value in ps} from the bench jobs of one netlist."""
    values = {}
    for one, (kind, what) in zip(finished, plan):
        if kind == "constraint":
            for result in constraint.parse(one):
                values[(what, result["data_slew"], result["clock_slew"])] = result["value_ps"]
        else:
            for result in delay.parse(one, corner):
                values[(f"cell_{what}", result["clock_slew"], result["load"])] = result["delay_ps"]
                values[(f"{what}_transition", result["clock_slew"], result["load"])] = result["transition_ps"]
    return values


TABLE_ORDER = ("D_hold_rising_rise", "D_hold_rising_fall", "D_setup_rising_rise", "D_setup_rising_fall",
               "cell_rise", "cell_fall", "rise_transition", "fall_transition")


def signed(values):
    """(median signed difference, share above, share below) of differences in ps."""
    values = list(values)
    return (float(statistics.median(values)), sum(value > 0 for value in values) / len(values),
            sum(value < 0 for value in values) / len(values))


def compare(estimated, extracted):
    """Per table, estimated against extracted: {table: (median signed ps, share above, share below, median
    |difference| / |extracted| in %, entries)}, and the medians in % over the constraint and the delay entries."""
    if set(estimated) != set(extracted):
        raise FitError("the estimated and extracted benches measured different points")
    zero = [key for key, value in extracted.items() if value == 0]
    if zero:
        raise FitError(f"extracted value is zero at {zero[0]}")
    tables = {}
    for table in TABLE_ORDER:
        keys = [key for key in extracted if key[0] == table]
        if not keys:
            raise FitError(f"no {table} entries in the bench")
        tables[table] = signed(estimated[key] - extracted[key] for key in keys) + (
            100 * statistics.median(abs(estimated[key] - extracted[key]) / abs(extracted[key]) for key in keys), len(keys))
    unknown = {key[0] for key in extracted} - set(TABLE_ORDER)
    if unknown:
        raise FitError(f"unknown bench tables {sorted(unknown)}")
    pooled = {}
    for kind, keep in (("constraints", lambda key: key[0].startswith("D_")), ("delays", lambda key: not key[0].startswith("D_"))):
        keys = [key for key in extracted if keep(key)]
        pooled[kind] = 100 * statistics.median(abs(estimated[key] - extracted[key]) / abs(extracted[key]) for key in keys)
    return {"tables": tables, **pooled}


def _bench_cells(name, pair, extracted_path, estimates, folder):
    """[(label, cell)] of one flop: its extracted layout, and its plain netlist under each named estimate."""
    storage = latches_of(pair.plain, pair.supplies, loops.analyse(pair.plain, pair.supplies))
    extracted = spice.read(extracted_path, name)
    out = [("extracted", flop_cell(name, extracted_path, extracted,
                                   {extracted_name(node): sense for node, sense in storage.items()}))]
    for label, estimate in estimates.items():
        where = Path(folder) / label / name.replace(PREFIX, "")
        where.mkdir(parents=True, exist_ok=True)
        netlist = where / f"{name}.spice"
        netlist.write_text(prelayout.estimated_text(pair.plain, estimate, source="(kit netlist)")[0])
        out.append((label, flop_cell(name, netlist, pair.plain, storage)))
    return out


def _measure(cells, corner, settings, folder, workers):
    """{(flop, label): bench values} of [(flop, label, cell)], every job in one pool."""
    jobs, plans = [], []
    for short, label, cell in cells:
        more, plan = bench_jobs(cell, corner, settings, Path(folder) / label / short / "runs")
        jobs += more
        plans.append((short, label, len(more), plan))
    finished = run_all(jobs, workers)
    measured, at = {}, 0
    for short, label, count, plan in plans:
        measured[(short, label)] = bench_values(finished[at:at + count], plan, corner)
        at += count
    return measured


def run_bench(variants, found, core_by_cell, extracted_paths, corner, settings, folder, workers):
    """Each bench flop through the benches, estimated by every variant fitted without the flop's core, and from
    its extracted layout. Returns {variant: {flop: comparison}} and {flop: extracted values}."""
    folder = Path(folder).resolve()
    cells = []
    for core, short in BENCH_FLOPS.items():
        name = full(short)
        if core_by_cell.get(name) != core:
            raise FitError(f"{name} is of core {core_by_cell.get(name)}, listed as the bench flop of {core}")
        estimates = {}
        for variant in variants:
            training = {cell: found[cell] for cell in map(full, TRAINING_SETS[variant.training])}
            estimates[variant.name] = fit_pairs(without_core(training, core_by_cell, core), variant.terms,
                                                f"{variant.name}_without_{core}")
        cells += [(short, label, cell) for label, cell in _bench_cells(name, found[name], extracted_paths[name], estimates, folder)]
    measured = _measure(cells, corner, settings, folder, workers)
    results = {variant.name: {short: compare(measured[(short, variant.name)], measured[(short, "extracted")])
                              for short in BENCH_FLOPS.values()} for variant in variants}
    return results, {short: measured[(short, "extracted")] for short in BENCH_FLOPS.values()}


def gated_bench(estimate, flop_pairs, extracted_paths, corner, settings, folder, workers):
    """After the choice, a diagnosis: each gated flop through the same benches, from the chosen estimate and from
    its extracted layout. {flop: comparison}."""
    cells = []
    for name, pair in sorted(flop_pairs.items()):
        cells += [(name.replace(PREFIX, ""), label, cell)
                  for label, cell in _bench_cells(name, pair, extracted_paths[name], {"chosen": estimate}, folder)]
    measured = _measure(cells, corner, settings, Path(folder).resolve(), workers)
    return {short: compare(measured[(short, "chosen")], measured[(short, "extracted")])
            for short in sorted({short for short, _ in measured})}


def worst(comparisons, prefix):
    """The largest |median signed difference| in ps over the bench flops' tables whose name starts with prefix."""
    return max(abs(comparison["tables"][table][0]) for comparison in comparisons.values()
               for table in comparison["tables"] if table.startswith(prefix))


def pooled(comparisons, kind):
    """The mean over the bench flops of their medians of a kind."""
    return float(np.mean([comparison[kind] for comparison in comparisons.values()]))


# THE CHOICE
def choose(variants):
    """Among the variants whose leave-one-core-out per-net rms on the flops is within PERNET_MARGIN of the lowest,
    the one whose held-out flops' hold comes closest to their extracted layout's (the largest |median signed hold
    difference| of any table, to 0.1 ps), then setup the same way, then the constraint and the delay medians."""
    lowest = min(variant.loco_rms for variant in variants)
    eligible = [variant for variant in variants if variant.loco_rms <= PERNET_MARGIN * lowest]
    return min(eligible, key=lambda variant: (round(worst(variant.bench, "D_hold"), 1), round(worst(variant.bench, "D_setup"), 1),
                                             round(pooled(variant.bench, "constraints"), 6),
                                             round(pooled(variant.bench, "delays"), 6), variant.name))


# COEFFICIENTS
def coefficients_text(variant, run, training):
    estimate = variant.estimate
    lines = [f"# Generated by bihold prelayout fit ({run}). Do not edit: run make prelayout.",
             "# The pre-layout estimate of plain netlists, chosen by the rule in reports/prelayout.md.", "",
             f'variant = "{variant.name}"', "training = [" + ", ".join(f'"{full(name)}"' for name in training) + "]", "",
             "[wiring]", "terms = [" + ", ".join(f'"{term}"' for term in estimate.terms) + "]",
             "coefficients_ff = [" + ", ".join(f"{value:.6g}" for value in estimate.wiring_ff) + "]"]
    for polarity in prelayout.POLARITIES:
        for kind in prelayout.CLASSES:
            length, slope, offset = estimate.geometry[(polarity, kind)]
            lines += ["", f"[geometry.{polarity}.{kind}]", f"length = {length:.6g}", f"perimeter_per_width = {slope:.6g}",
                      f"perimeter = {offset:.6g}"]
    return "\n".join(lines) + "\n"


def rounded(estimate):
    """The estimate as written to the file, so the report and the netlists use the same numbers."""
    return prelayout.Estimate(variant=estimate.variant, terms=estimate.terms,
                              wiring_ff=tuple(float(f"{value:.6g}") for value in estimate.wiring_ff),
                              geometry={key: tuple(float(f"{value:.6g}") for value in values)
                                        for key, values in estimate.geometry.items()})


def log(text):
    print(text, file=sys.stderr, flush=True)


# THE RUN
def fit_variants(training_pairs, core_by_cell, validation_pairs=None):
    """Every training set with every set of terms, fitted on the whole set; leave-one-core-out and validation
    figures when validation pairs are given."""
    variants = []
    for set_name, names in TRAINING_SETS.items():
        chosen_pairs = {full(name): training_pairs[full(name)] for name in names}
        for term_name, terms in TERM_SETS.items():
            variant = Variant(name=f"{set_name}_{term_name}", training=set_name, terms=terms)
            variant.estimate = fit_pairs(chosen_pairs, terms, variant.name)
            variants.append(variant)
            if validation_pairs is None:
                continue
            variant.training_rms = rms([estimated - extracted for *_, estimated, extracted in per_net_errors(variant.estimate, chosen_pairs)])
            variant.loco = leave_one_core_out(chosen_pairs, core_by_cell, terms)
            validation = per_net_errors(variant.estimate, validation_pairs)
            variant.validation_rms = rms([estimated - extracted for *_, estimated, extracted in validation])
            variant.validation_median = float(np.median([abs(estimated - extracted) for *_, estimated, extracted in validation]))
            log(f"{variant.name}: training rms {variant.training_rms:.3f} fF, flops with their core held out "
                f"{variant.loco_rms:.3f} fF, validation cells {variant.validation_rms:.3f} fF")
    return variants


def fit(corner, workers=None, build=ROOT / "build", coefficients=prelayout.COEFFICIENTS,
        report=ROOT / "reports" / "prelayout.md"):
    run = runname.name("make prelayout")
    folder = Path(build).resolve() / "prelayout"
    check_sets()
    training_names = sorted({name for names in TRAINING_SETS.values() for name in names})
    log(f"== extract {len(training_names) + len(VALIDATION) + len(GATED_FLOPS)} cells")
    paths = extract(training_names + VALIDATION + GATED_FLOPS, folder / "extracted")
    training_pairs = pairs(training_names, paths)
    validation_pairs = pairs(VALIDATION, paths)
    core_by_cell = cores(training_pairs)

    log("== fit the variants")
    variants = fit_variants(training_pairs, core_by_cell, validation_pairs)

    log("== held-out flops through the benches")
    settings, _ = study.load_grid()
    results, extracted_values = run_bench(variants, training_pairs, core_by_cell, paths, corner, settings,
                                          folder / "bench", workers)
    for variant in variants:
        variant.bench = results[variant.name]
        log(f"{variant.name}: worst hold median {worst(variant.bench, 'D_hold'):.1f} ps, worst setup median "
            f"{worst(variant.bench, 'D_setup'):.1f} ps, constraints {pooled(variant.bench, 'constraints'):.1f}%, "
            f"delays {pooled(variant.bench, 'delays'):.1f}%")

    chosen = choose(variants)
    log(f"== chosen: {chosen.name}")
    Path(coefficients).write_text(coefficients_text(chosen, run, TRAINING_SETS[chosen.training]))
    written = prelayout.load(coefficients)
    if written.canonical() != chosen.estimate.canonical():
        raise FitError("the written coefficients do not read back as fitted")

    chosen_training = {full(name): training_pairs[full(name)] for name in TRAINING_SETS[chosen.training]}
    flop_pairs = pairs(GATED_FLOPS, paths)
    log("== after the choice, a diagnosis: the gated flops through the same benches")
    gated_results = gated_bench(chosen.estimate, flop_pairs, paths, corner, settings, folder / "bench_gated", workers)
    text = report_text(run, variants, chosen, chosen_training, validation_pairs, flop_pairs, core_by_cell,
                       training_pairs, gated_results)
    Path(report).write_text(text)
    return chosen


def _names(names):
    return ", ".join(name.replace(PREFIX, "") for name in names)


def _range(values):
    return f"{min(values):+.2f} to {max(values):+.2f} ({rms(values):.3f})" if values else "none"


def own_structures():
    """{cell: (Structure, subcircuit)} of our own cells with a plain netlist, from their descriptions."""
    from bihold.char.cell import load as load_cell

    out = {}
    for path in sorted((ROOT / "cells").glob("*.toml")):
        if path.name == "prelayout.toml" or path.name == "grid.toml":
            continue
        cell = load_cell(path)
        if cell.kit or not cell.estimate:
            continue
        subcircuit = spice.read(cell.netlist, cell.name)
        out[cell.name] = (loops.analyse(subcircuit, prelayout.supplies_of(subcircuit, cell.pins), cell.pins), subcircuit)
    return out


def report_text(run, variants, chosen, training_pairs, validation_pairs, flop_pairs, core_by_cell, every_pair,
                gated_results):
    estimate = chosen.estimate
    kit_flops = {name: pair for name, pair in every_pair.items() if name in core_by_cell}
    lines = ["# Pre-layout estimate", "", f"Made by {run}.", "",
             "A plain netlist has no source/drain geometry and no wiring. Before it is simulated, the bench writes an "
             "estimated netlist (build/CORNER/CELL.spice) that adds both: AD, AS, PD and PS on every transistor from the "
             "class of each terminal, and a capacitor from every signal net to ground from a linear model of the net's "
             "terminals and of its place among the cell's storage loops. Both are fitted by least squares on the kit's "
             "extracted layouts (signoff extract) of the training cells below: latches, clock gates, combinational cells "
             "and the kit's flip-flops with set, reset or both. No cell of the gated flops' cores (the dfxtp, dfxbp, edfxtp, "
             "edfxbp, sdfxtp, sdfxbp, sedfxtp and sedfxbp families) is in any set.", "",
             "## Terminal classes and wiring terms", "",
             "| Class | Terminal |", "|---|---|",
             "| supply | on VPWR or VGND |",
             "| series | on a net with two diffusions of one polarity, no gate and no port (a shared diffusion with no contact) |",
             "| contacted_1 | the only diffusion of its polarity on its net |",
             "| contacted_2 | one of two diffusions of its polarity on its net |",
             "| contacted_many | one of three or more |", "",
             "Area is length x width, and perimeter is a x width + b, per class and polarity. A series net gets no wire. "
             "A prediction below zero is written as no capacitor.", "",
             "| Wiring term | Value on a net |", "|---|---|",
             "| constant | 1 |", "| gates | gate terminals |", "| diffusions | source and drain terminals |",
             "| port | 1 on a port |", "| stages | channel-connected stages it touches |",
             "| reach | devices in the storage-loop rule's stages it touches, through a gate or a channel |",
             "| clock, setreset | 1 on a marked net of that kind |",
             "| clock_reach, setreset_reach | reach on a marked net of that kind |", "",
             "Storage loops are found from the netlist alone (bihold/char/loops.py). A transmission gate with a side on no "
             "gate belongs to its logic stage, the others are stages of their own, directed in rounds from the nets already "
             "driven, and a storage loop is a pair of stages that lead to each other. A net is marked when it controls "
             "access devices of two or more loops. It is of the set/reset kind when one of those devices has a supply on "
             "its channel, and of the clock kind otherwise. Both rules and the core rule below were written before the "
             "first fit.", "",
             "## Cell sets and cores", "",
             f"- drive1 training ({len(TRAINING_SETS['drive1'])} cells): {_names(TRAINING_SETS['drive1'])}",
             f"- all training ({len(TRAINING_SETS['all'])} cells): drive1 and {_names(LATCHES_WIDE + GATES_WIDE + FLOPS_WIDE)}",
             f"- validation cells ({len(VALIDATION)}, in no fit): {_names(VALIDATION)}",
             "- flops: each core is held out of the fit in turn (leave one core out), and its flops are estimated by the "
             "fit on the rest. A flop's core is the set of its inputs other than its clock.", ""]
    lines += ["| Core | Flops |", "|---|---|"]
    for core in sorted(set(core_by_cell.values())):
        lines.append(f"| {core} | {_names(sorted(name for name, found in core_by_cell.items() if found == core))} |")
    lines += ["", "Bench flops, one of each of three held-out cores: " + ", ".join(
        f"{short} ({core})" for core, short in BENCH_FLOPS.items()) + ", with " + ", ".join(
        f"{pin} at {level}" for pin, (_, level) in HELD.items()) + " where the flop has the pin.", ""]

    lines += ["## Marked nets", "",
              "Every flop of both training sets, the gated kit flops and our own cells, with each net's reach.", "",
              "| Cell | Core | Loops | Marked nets (kind, reach) |", "|---|---|---|---|"]
    structures = {name: loops.analyse(pair.plain, pair.supplies) for name, pair in {**kit_flops, **flop_pairs}.items()}
    for name in sorted(kit_flops) + sorted(flop_pairs):
        structure = structures[name]
        marked = ", ".join(f"{net} ({structure.kinds[net]}, {structure.reach[net]})" for net in structure.marked)
        lines.append(f"| {name.replace(PREFIX, '')} | {core_by_cell.get(name, 'gated')} | {len(structure.loops)} | {marked} |")
    own = own_structures()
    for name, (structure, _) in own.items():
        marked = ", ".join(f"{net} ({structure.kinds[net]}, {structure.reach[net]})" for net in structure.marked)
        lines.append(f"| {name} | own | {len(structure.loops)} | {marked} |")
    others = {name: pair for name, pair in {**every_pair, **validation_pairs}.items() if name not in core_by_cell}
    wrongly = [name for name, pair in sorted(others.items()) if loops.analyse(pair.plain, pair.supplies).marked]
    lines += ["", f"Marked nets in the {len(others)} latches, clock gates and combinational cells of the sets: "
              + (_names(wrongly) if wrongly else "none") + "."]
    held_out_reach = {kind: sorted(structures[name].reach[net] for name in kit_flops for net in structures[name].marked
                                   if structures[name].kinds[net] == kind) for kind in ("clock", "setreset")}
    lines += ["", "Reach of the marked nets on the held-out cores against our cells:", "",
              "| Kind | Held-out cores | Our cells | Covered |", "|---|---|---|---|"]
    for kind, values in held_out_reach.items():
        ours = {f"{name} {net}": structure.reach[net] for name, (structure, _) in own.items() for net in structure.marked
                if structure.kinds[net] == kind}
        covered = all(min(values) <= value <= max(values) for value in ours.values()) if values else not ours
        shown = ", ".join(f"{label} {value}" for label, value in ours.items()) or "none"
        lines.append(f"| {kind} | {min(values) if values else '-'} to {max(values) if values else '-'} | {shown} | "
                     f"{'yes' if covered else 'no'} |")

    lines += ["", "## Variants and the choice", "",
              "Each variant is a training set and a set of wiring terms. Per-net errors are estimated minus extracted total "
              "capacitance (coupling counted to ground). The flop columns are leave one core out: each flop's nets are "
              "estimated by the variant fitted without its core. The bench flops run through the constraint bench on the "
              "kit's 3 by 3 points (four tables) and the clock-to-Q bench on 3 by 3 points, estimated by the variant fitted "
              "without their core and from their extracted layout. The hold and setup columns give the largest |median "
              "signed difference| of any table over the bench flops, estimated minus extracted.", "",
              "| Variant | Training rms (fF) | Flops, core held out, rms (fF) | Clock nets (fF) | Set/reset nets (fF) | "
              "Validation cells rms (fF) | Worst hold median (ps) | Worst setup median (ps) | Constraints (%) | "
              "Delays and slews (%) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for variant in variants:
        lines.append(f"| {variant.name} | {variant.training_rms:.3f} | {variant.loco_rms:.3f} | "
                     f"{_range(variant.loco_kind('clock'))} | {_range(variant.loco_kind('setreset'))} | "
                     f"{variant.validation_rms:.3f} | {worst(variant.bench, 'D_hold'):.1f} | "
                     f"{worst(variant.bench, 'D_setup'):.1f} | {pooled(variant.bench, 'constraints'):.2f} | "
                     f"{pooled(variant.bench, 'delays'):.2f} |")
    lines += ["", "Clock and set/reset columns: the range of estimated minus extracted, with the rms in parentheses.", "",
              f"The rule: among the variants whose flop rms with the core held out is within {PERNET_MARGIN:g} times the "
              "lowest, take the one with the least worst hold median, to 0.1 ps, then the least worst setup median, then "
              f"the lowest constraint median, then the lowest delay median. It chose **{chosen.name}**. No figure of a "
              "gated kit flop enters the rule."]

    lines += ["", "## Coefficients", "", f"Written to cells/prelayout.toml (estimate digest {estimate.digest}), fitted on "
              f"the whole {chosen.training} training set.", "", "| Wiring term | Coefficient (fF) |", "|---|---|"]
    lines += [f"| {term} | {value:.4g} |" for term, value in zip(estimate.terms, estimate.wiring_ff)]
    lines += ["", "| Polarity | Class | Length (um) | Perimeter per width | Perimeter (um) |", "|---|---|---|---|---|"]
    for (polarity, kind), values in sorted(estimate.geometry.items()):
        lines.append(f"| {polarity} | {kind} | {values[0]:.4g} | {values[1]:.4g} | {values[2]:.4g} |")

    lines += ["", "## Per-net error of the chosen variant", "",
              "| Cells | Nets | rms (fF) | Median abs (fF) | Mean (fF) | Largest abs (fF) |", "|---|---|---|---|---|---|"]
    for label, errors in (("training, whole fit", [e - x for *_, e, x in per_net_errors(estimate, training_pairs)]),
                          ("flops, core held out", [e - x for _, _, e, x, _ in chosen.loco]),
                          ("validation cells", [e - x for *_, e, x in per_net_errors(estimate, validation_pairs)])):
        lines.append(f"| {label} | {len(errors)} | {rms(errors):.3f} | {np.median(np.abs(errors)):.3f} | "
                     f"{np.mean(errors):+.3f} | {np.max(np.abs(errors)):.3f} |")
    lines += ["", "Diffusion per net and polarity (supplies left out), estimated against extracted:", "",
              "| Cells | Net sides | Area, median abs error (%) | Perimeter, median abs error (%) | Area, mean error (%) |",
              "|---|---|---|---|---|"]
    for label, found in (("training", training_pairs), ("validation", validation_pairs)):
        rows = diffusion_errors(estimate, found)
        area = [100 * (row[3] - row[4]) / row[4] for row in rows]
        perimeter = [100 * (row[5] - row[6]) / row[6] for row in rows]
        lines.append(f"| {label} | {len(rows)} | {np.median(np.abs(area)):.1f} | {np.median(np.abs(perimeter)):.1f} | "
                     f"{np.mean(area):+.1f} |")

    lines += ["", "## Marked nets of the held-out cores, chosen variant", "",
              "Each flop's marked nets, estimated by the chosen terms fitted without the flop's core, against their "
              "extracted totals.", "", "| Flop | Net | Kind | Estimated (fF) | Extracted (fF) | Error (fF) |",
              "|---|---|---|---|---|---|"]
    for cell, net, estimated, extracted, kind in sorted(chosen.loco):
        if kind:
            lines.append(f"| {cell.replace(PREFIX, '')} | {net} | {kind} | {estimated:.3f} | {extracted:.3f} | "
                         f"{estimated - extracted:+.3f} |")
    for label, keep in (("all flops", lambda cell: True), ("scan flops", lambda cell: core_by_cell[cell].startswith("s"))):
        for kind in ("clock", "setreset"):
            errors = [e - x for cell, _, e, x, found in chosen.loco if found == kind and keep(cell)]
            lines.append("")
            lines.append(f"{label.capitalize()}, {kind} nets: {len(errors)} nets, error {_range(errors)} fF, "
                         f"mean {np.mean(errors):+.3f} fF." if errors else f"{label.capitalize()}, {kind} nets: none.")
    scan_clock = [abs(e - x) for cell, _, e, x, kind in chosen.loco if kind == "clock" and core_by_cell[cell].startswith("s")]
    all_clock = [abs(e - x) for _, _, e, x, kind in chosen.loco if kind == "clock"]
    lines += ["", f"Clock nets within 0.3 fF of extracted: {sum(value <= 0.3 for value in all_clock)} of {len(all_clock)} "
              f"(largest miss {max(all_clock):.3f} fF); on the scan flops {sum(value <= 0.3 for value in scan_clock)} of "
              f"{len(scan_clock)} (largest {max(scan_clock):.3f} fF). The scan flops' clock-net residual is the measure of "
              "how far the estimate of a scan flop of our own can be trusted."]

    lines += ["", "## Held-out flops through the benches, estimated against extracted", "",
              "Each table's median signed difference (estimated minus extracted, ps), the share of entries above and "
              "below, and the median of |difference| / |extracted|. Hold first.", "",
              "| Variant | Flop | Table | Median (ps) | Above | Below | Median (%) | Entries |", "|---|---|---|---|---|---|---|---|"]
    for variant in variants:
        for flop, comparison in variant.bench.items():
            for table, (median, above, below, relative, count) in comparison["tables"].items():
                lines.append(f"| {variant.name} | {flop} | {table} | {median:+.2f} | {above:.0%} | {below:.0%} | "
                             f"{relative:.1f} | {count} |")

    lines += ["", "## Diagnosis: the gated kit flops through the same benches", "",
              "After the choice, the gated kit flops (DE at 1 on edfxtp_1) run through the same benches from the chosen "
              "estimate and from their extracted layout. Estimated minus extracted, as above.", "",
              "| Flop | Table | Median (ps) | Above | Below | Median (%) | Entries |", "|---|---|---|---|---|---|---|"]
    for flop, comparison in gated_results.items():
        for table, (median, above, below, relative, count) in comparison["tables"].items():
            lines.append(f"| {flop} | {table} | {median:+.2f} | {above:.0%} | {below:.0%} | {relative:.1f} | {count} |")
    lines += ["", "## Diagnosis: the gated kit flops' own extracted nets", "",
              "The chosen estimate against each net's extracted total on the gated kit flops. These nets were in no fit "
              "and in no choice.", ""]
    for name, pair in sorted(flop_pairs.items()):
        rows = per_net_errors(estimate, {name: pair}, kinds=True)
        errors = [estimated - extracted for _, _, estimated, extracted, _ in rows]
        lines += [f"{name}: {len(rows)} nets, rms {rms(errors):.3f} fF, mean {np.mean(errors):+.3f} fF.", "",
                  "| Net | Kind | Estimated (fF) | Extracted (fF) | Error (fF) |", "|---|---|---|---|---|"]
        for _, net, estimated, extracted, kind in sorted(rows, key=lambda row: -row[3]):
            lines.append(f"| {net} | {kind} | {estimated:.3f} | {extracted:.3f} | {estimated - extracted:+.3f} |")
        lines.append("")
    return "\n".join(lines) + "\n"


# EVERY VARIANT ON THE GATED FLOPS, AFTER THE CHOICE
def diagnose_flops(corner, workers=None, build=ROOT / "build", report=ROOT / "reports" / "prelayout_flops.md", names=None):
    """Each variant's estimate of every gated kit flop that has a cell description, through the kit-median bench
    on the flop's recorded index. It reads the choice from the committed coefficients and writes nothing that the
    choice reads."""
    import dataclasses

    from bihold.char import cellwriter, flow
    from bihold.char.cell import load_named
    from bihold.qa import kitmedian

    names = [name[len(PREFIX):] if name.startswith(PREFIX) else name for name in names] if names else GATED_FLOPS
    unknown = sorted(set(names) - set(GATED_FLOPS))
    if unknown:
        raise FitError(f"{', '.join(unknown)}: not a gated kit flop ({', '.join(GATED_FLOPS)})")
    undescribed = [full(name) for name in names if not (ROOT / "cells" / f"{full(name)}.toml").is_file()]
    if undescribed:
        raise FitError(f"gated kit flops with no cell description in cells/: {', '.join(undescribed)}; the diagnosis "
                       "runs each gated flop on the index its description records")
    run = runname.name("make prelayout-flops")
    committed = prelayout.load()
    folder = Path(build).resolve() / "prelayout"
    training_names = sorted({name for members in TRAINING_SETS.values() for name in members})
    paths = extract(training_names, folder / "extracted")
    training_pairs = pairs(training_names, paths)
    variants = fit_variants(training_pairs, cores(training_pairs))
    same = [variant for variant in variants if variant.estimate.canonical() == committed.canonical()]
    if len(same) != 1:
        raise FitError("cells/prelayout.toml is not one of the variants the fit gives now: run make prelayout")
    cells = [load_named(full(name)) for name in names]
    rows = []
    for cell in cells:
        missing = set(cell.tables) - set(cell.index.get(corner.name, {}))
        if missing:
            raise FitError(f"{cell.name}: no recorded index for {sorted(missing)}")
        for variant in variants:
            where = folder / "flops" / variant.name
            where.mkdir(parents=True, exist_ok=True)
            netlist = where / f"{cell.name}.spice"
            netlist.write_text(prelayout.estimate_cell(cell, variant.estimate)[0])
            one = dataclasses.replace(cell, netlist=netlist, estimate=False)
            log(f"== {cell.name} on {variant.name}")
            flow.run_cells([one], corner, f"flopdiag_{variant.name}", workers, where)
            library = where / "lib" / f"flopdiag_{variant.name}.lib"
            cellwriter.write_library(f"flopdiag_{variant.name}", corner, [one], library,
                                     f"Generated by bihold from raw ngspice results ({run}); diagnosis only. Do not edit.",
                                     where / "raw")
            found = kitmedian.measure(library, corner.kit_library, cell.name)
            rows.append((cell.name, variant.name, variant is same[0], found))
    lines = ["# Every variant of the estimate on the gated kit flops", "", f"Made by {run}.", "",
             "A diagnosis, made after the choice. Each variant of reports/prelayout.md (refitted here from the same "
             "extractions) estimates the gated kit flop's plain netlist, which then runs through the constraint and "
             "clock-to-Q benches on the index recorded in its cell description. The figures are the kit medians of "
             "reports/kit_median.md (the specification's 25% on constraints and 10% on delays and slews for the "
             "estimated netlist). They were not used to choose the variant, and the report is written after the "
             "coefficients are.", "",
             "| Cell | Variant | Chosen | Constraint median (%) | On the kit's points (%) | Delay and slew median (%) |",
             "|---|---|---|---|---|---|"]
    for cell_name, variant_name, chosen, found in rows:
        on_points = [row for row in found["constraints"] if row[5]]
        lines.append(f"| {cell_name} | {variant_name} | {'yes' if chosen else ''} | "
                     f"{kitmedian.median_pct(found['constraints']):.2f} | {kitmedian.median_pct(on_points):.2f} | "
                     f"{kitmedian.median_pct(found['delays']):.2f} |")
    Path(report).write_text("\n".join(lines) + "\n")
    return rows


# OUR FLOPS BEFORE AND AFTER A CHANGE OF THE ESTIMATE
BEFORE_AFTER = "## Our flops before and after the estimate"


def _timing_tables(library, cell_name):
    """{(pin, timing_type, table kind): table} of a cell's constraint and clock-to-Q tables."""
    from bihold.liberty import table
    from bihold.qa.kitmedian import _arcs

    return {(pin, timing_type, kind): table(library, group)
            for (pin, _, timing_type), timing in _arcs(library.group("cell", cell_name)).items()
            for kind in ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall") for group in timing.groups(kind)}


def before_after(before, after, cells, run, report=ROOT / "reports" / "prelayout.md", estimates=None):
    """Writes, at the end of the report, each named cell's constraint and clock-to-Q values on the diagonal of the
    new table's index (first, middle and last points), before and after, in ps, and with estimates (the two
    coefficient files) the wire capacitance of each marked net under both."""
    from bihold.char.cell import load_named
    from bihold.liberty import read

    old, new = read(before), read(after)
    units = {"1ns": 1000.0, "1ps": 1.0}
    if old.get("time_unit") != new.get("time_unit") or new.get("time_unit") not in units:
        raise FitError(f"time units {old.get('time_unit')} and {new.get('time_unit')}: no common unit in ns or ps")
    scale = units[new.get("time_unit")]
    lines = [BEFORE_AFTER, "", f"Made by {run}: {before} against {after}, looked up on the diagonal of the new "
             "table's index (first, middle and last points of each axis), in ps.", "",
             "| Cell | Pin | Arc | Table | Point | Before (ps) | After (ps) | Change (ps) |", "|---|---|---|---|---|---|---|---|"]
    for cell_name in cells:
        old_tables, new_tables = _timing_tables(old, cell_name), _timing_tables(new, cell_name)
        if set(old_tables) != set(new_tables) or not new_tables:
            raise FitError(f"{cell_name}: the two libraries hold different tables")
        for key, found in sorted(new_tables.items()):
            names = list(found.axes)
            for at in (0, None, -1):
                point = {name: float(axis[len(axis) // 2] if at is None else axis[at]) for name, axis in found.axes.items()}
                value, earlier = found.at(point) * scale, old_tables[key].at(point) * scale
                shown = ", ".join(f"{point[name]:g}" for name in names)
                lines.append(f"| {cell_name} | {key[0]} | {key[1]} | {key[2]} | {shown} | {earlier:.1f} | {value:.1f} | "
                             f"{value - earlier:+.1f} |")
    if estimates:
        earlier, later = (prelayout.load(path) for path in estimates)
        lines += ["", f"Wire capacitance of the marked nets, {estimates[0]} ({earlier.variant}) against {estimates[1]} "
                  f"({later.variant}):", "", "| Cell | Net | Kind | Before (fF) | After (fF) |", "|---|---|---|---|---|"]
        for cell_name in cells:
            cell = load_named(cell_name)
            subcircuit = spice.read(cell.netlist, cell.name)
            supplies = prelayout.supplies_of(subcircuit, cell.pins)
            structure = loops.analyse(subcircuit, supplies, cell.pins)
            old_wire, new_wire = (prelayout.wiring_of(subcircuit, supplies, one, cell.pins) for one in (earlier, later))
            for net in structure.marked:
                lines.append(f"| {cell_name} | {net} | {structure.kinds[net]} | {old_wire.get(net, 0.0):.3f} | "
                             f"{new_wire.get(net, 0.0):.3f} |")
    path = Path(report)
    text = path.read_text()
    text = text.split("\n" + BEFORE_AFTER, 1)[0].rstrip("\n") + "\n\n" + "\n".join(lines) + "\n"
    path.write_text(text)
    return path
