import collections
import os
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bihold import runname
from bihold.char import constraint, delay, grids, prelayout, spice, study
from bihold.char.cell import ROOT, Cell, Constraint
from bihold.char.runner import run_all

KIT_NETLIST = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"
EXTRACT_CONFIGURATION = "signoff/cisample.toml"

# CELL SETS
# Latches and clock gates, then combinational cells. No flip-flop is in any set.
LATCHES_1 = ["dlclkp_1", "dlrbn_1", "dlrbp_1", "dlrtn_1", "dlrtp_1", "sdlclkp_1", "lpflow_inputisolatch_1"]
LATCHES_WIDE = ["dlclkp_2", "dlclkp_4", "dlrbn_2", "dlrbp_2", "dlrtn_2", "dlrtn_4", "dlrtp_2", "dlrtp_4", "dlxtn_2",
                "dlxtn_4", "dlxbn_2", "sdlclkp_2", "sdlclkp_4"]
GATES_1 = ["inv_1", "buf_1", "clkbuf_1", "clkinv_1", "nand2_1", "nand3_1", "nor2_1", "nor3_1", "and2_1", "or2_1",
           "a21oi_1", "o21ai_1", "a21o_1", "o21a_1", "a22oi_1", "a22o_1", "a31oi_1", "o31ai_1", "a211oi_1", "o211ai_1",
           "a221oi_1", "mux2_1", "mux4_1", "xor2_1", "xnor2_1", "xor3_1", "maj3_1", "fa_1", "nand2b_1", "and3b_1",
           "a2bb2o_1", "a21bo_1", "ebufn_1", "einvn_1", "dlygate4sd1_1", "and4_1", "nand4_1", "a41o_1", "a32o_1",
           "a311o_1", "a2111o_1", "a222oi_1"]
GATES_WIDE = ["inv_2", "buf_2", "nand2_2", "nor2_2", "a21oi_2", "o21ai_2", "mux2_2", "xor2_2", "and2_2", "or2_2"]
VALIDATION = ["dlxtn_1", "dlxtp_1", "dlxbn_1", "dlxbp_1", "mux2i_1", "xnor3_1", "ha_1", "nor2b_1", "or3b_1",
              "o2bb2a_1", "o21ba_1", "einvp_1", "clkdlybuf4s15_1", "or4_1", "nor4_1", "o41a_1", "o32a_1", "o311a_1",
              "o2111a_1"]
TRAINING_SETS = {"drive1": LATCHES_1 + GATES_1, "all": LATCHES_1 + LATCHES_WIDE + GATES_1 + GATES_WIDE}
TERM_SETS = {"counts": ["constant", "gates", "diffusions", "port"],
             "stages": ["constant", "gates", "diffusions", "port", "stages"],
             "stages_squared": ["constant", "gates", "diffusions", "port", "stages", "stages_squared"]}
# Diagnosis only: the gated kit flops' own extracted nets, read after the choice.
GATED_FLOPS = ["dfxtp_1", "edfxtp_1"]

# Latch pairs for the bench: a negative latch as master and a positive one as slave, so the pair is timed by the
# same constraint and clock-to-Q benches as a flop.
LATCH_PAIRS = [("dlxtn_1", "dlxtp_1"), ("dlxbn_1", "dlxbp_1")]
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
    loco_rms: float = None
    validation_rms: float = None
    validation_median: float = None
    bench: dict = None


def make_estimate(name, terms, wiring, geometry):
    return prelayout.Estimate(variant=name, terms=tuple(terms), wiring_ff=tuple(wiring), geometry=dict(geometry))


def per_net_errors(estimate, found):
    """[(cell, net, estimated fF, extracted fF)] for every non-series signal net of the pairs."""
    rows = []
    for pair in found.values():
        wiring = prelayout.wiring_of(pair.plain, pair.supplies, estimate)
        for name, net in prelayout.nets(pair.plain, pair.supplies).items():
            if net.series or name not in pair.totals:
                continue
            rows.append((pair.name, name, wiring.get(name, 0.0), pair.totals[name]))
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


# LATCH-PAIR BENCH
def storage_nodes(subcircuit, supplies, output):
    """(IQ node, !IQ node) of a latch: Q is an inverter of !IQ, and !IQ an inverter of IQ."""
    def input_of(net):
        gates = {device.gate for device in subcircuit.transistors if net in (device.drain, device.source)
                 and ({device.drain, device.source} & supplies)}
        if len(gates) != 1:
            raise FitError(f"{subcircuit.name}: {net} is not driven by one inverter (gates {sorted(gates)})")
        return gates.pop()

    inverted = input_of(output)
    return input_of(inverted), inverted


def pair_netlist(master, slave, master_path, slave_path, name):
    """A wrapper subcircuit: master (GATE_N on CLK) into slave (GATE on CLK)."""
    def connect(subcircuit, data, output):
        nodes = []
        for port in subcircuit.ports:
            nodes.append({"D": data, "GATE": "CLK", "GATE_N": "CLK", "Q": output}.get(port, port if port in prelayout.KIT_SUPPLIES
                                                                                          else f"{output}_{port.lower()}"))
        return " ".join(nodes)

    return "\n".join([f"* Latch pair: {master.name} as master, {slave.name} as slave. Generated by bihold prelayout fit.",
                      f'.include "{master_path}"', f'.include "{slave_path}"',
                      f".subckt {name} CLK D VGND VNB VPB VPWR Q",
                      f"xmaster {connect(master, 'D', 'mid')} {master.name}",
                      f"xslave {connect(slave, 'mid', 'Q')} {slave.name}", ".ends", ""])


def pair_cell(name, netlist, storage):
    pins = {"CLK": "clock", "D": "data", "Q": "output", "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
    tables = [Constraint(pin="D", timing_type=timing_type, edge=edge, outcome="switch")
              for timing_type in ("setup_rising", "hold_rising") for edge in ("rise", "fall")]
    return Cell(name=name, netlist=Path(netlist), ports=["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], pins=pins,
                ff={"clocked_on": "CLK", "next_state": "D", "output": "Q", "function": "IQ"}, storage=storage,
                pushout=0.10, clock_to_q_guess_ps=250, constraints=tables, area=1.0, kit=False,
                estimate=False)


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


def compare(estimated, extracted):
    """Median relative error (%) and mean signed error (ps) of constraints and of delays and slews."""
    if set(estimated) != set(extracted):
        raise FitError("the estimated and extracted benches measured different points")
    out = {}
    for kind, keep in (("constraints", lambda key: key[0].startswith("D_")), ("delays", lambda key: not key[0].startswith("D_"))):
        keys = [key for key in extracted if keep(key)]
        zero = [key for key in keys if extracted[key] == 0]
        if zero:
            raise FitError(f"extracted value is zero at {zero[0]}")
        relative = [abs(estimated[key] - extracted[key]) / abs(extracted[key]) for key in keys]
        out[kind] = (100 * statistics.median(relative), float(np.mean([estimated[key] - extracted[key] for key in keys])), len(keys))
    return out


def run_bench(variants, extracted_paths, corner, settings, folder, workers):
    """Every variant's latch pairs and the extracted ones through the constraint and clock-to-Q benches.
    Returns {variant name: {pair: comparison}} and {pair: extracted values}."""
    kit = kit_netlist().read_text()
    folder = Path(folder).resolve()
    labels = ["extracted"] + [variant.name for variant in variants]
    jobs, plans = [], []
    for master_name, slave_name in LATCH_PAIRS:
        master_plain = spice.read_text(kit, full(master_name), "kit")
        slave_plain = spice.read_text(kit, full(slave_name), "kit")
        pair_name = f"latchpair_{master_name}_{slave_name}"
        for label in labels:
            where = folder / label / pair_name
            where.mkdir(parents=True, exist_ok=True)
            if label == "extracted":
                master_path, slave_path = extracted_paths[full(master_name)], extracted_paths[full(slave_name)]
                slave = spice.read(slave_path, full(slave_name))
                master = spice.read(master_path, full(master_name))
            else:
                estimate = next(variant.estimate for variant in variants if variant.name == label)
                master, slave = master_plain, slave_plain
                master_path, slave_path = where / f"{master.name}.spice", where / f"{slave.name}.spice"
                master_path.write_text(prelayout.estimated_text(master, estimate, source="(kit netlist)")[0])
                slave_path.write_text(prelayout.estimated_text(slave, estimate, source="(kit netlist)")[0])
            high, low = storage_nodes(slave, prelayout.supplies_of(slave), "Q")
            netlist = where / f"{pair_name}.spice"
            netlist.write_text(pair_netlist(master, slave, Path(master_path).resolve(), Path(slave_path).resolve(), pair_name))
            cell = pair_cell(pair_name, netlist, {f"xslave.{high}": "IQ", f"xslave.{low}": "!IQ"})
            more, plan = bench_jobs(cell, corner, settings, where / "runs")
            jobs += more
            plans.append((pair_name, label, len(more), plan))
    finished = run_all(jobs, workers)
    measured, at = {}, 0
    for pair_name, label, count, plan in plans:
        measured[(pair_name, label)] = bench_values(finished[at:at + count], plan, corner)
        at += count
    results = {}
    for variant in variants:
        results[variant.name] = {pair: compare(measured[(pair, variant.name)], measured[(pair, "extracted")])
                                 for pair in {name for name, _ in measured}}
    return results, {pair: measured[(pair, "extracted")] for pair in {name for name, _ in measured}}


def pooled(comparisons, kind):
    """The median over both pairs of a kind, pooled as the mean of the pair medians."""
    return float(np.mean([comparison[kind][0] for comparison in comparisons.values()]))


# THE CHOICE
def choose(variants):
    """Among the variants whose validation per-net rms is within PERNET_MARGIN of the lowest, the one whose latch
    pairs' constraints come closest to the extracted ones; ties go to the lower delay median."""
    lowest = min(variant.validation_rms for variant in variants)
    eligible = [variant for variant in variants if variant.validation_rms <= PERNET_MARGIN * lowest]
    return min(eligible, key=lambda variant: (round(pooled(variant.bench, "constraints"), 6),
                                             round(pooled(variant.bench, "delays"), 6), variant.name))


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


# DIAGNOSIS NETS
def clock_nets(subcircuit, supplies, clock="CLK"):
    """Nets driven by a stage whose only gate input is the clock, and by a stage whose only input is one of those."""
    found, frontier = [], {clock}
    for _ in range(2):
        driven = set()
        stage = prelayout.stages(subcircuit, supplies)
        for group in set(stage):
            members = [device for device, owner in zip(subcircuit.transistors, stage) if owner == group]
            gates = {device.gate for device in members}
            if gates <= frontier:
                driven |= {net for device in members for net in (device.drain, device.source) if net not in supplies}
        driven -= set(found) | {clock}
        found += sorted(driven)
        frontier = driven
    return found


def log(text):
    print(text, file=sys.stderr, flush=True)


# THE RUN
def fit_variants(training_pairs, validation_pairs=None):
    """Every training set with every set of terms, fitted; per-net figures when validation pairs are given."""
    variants = []
    for set_name, names in TRAINING_SETS.items():
        chosen_pairs = {full(name): training_pairs[full(name)] for name in names}
        geometry = fit_geometry(geometry_rows(chosen_pairs))
        rows = wiring_rows(chosen_pairs)
        for term_name, terms in TERM_SETS.items():
            variant = Variant(name=f"{set_name}_{term_name}", training=set_name, terms=terms)
            variant.estimate = rounded(make_estimate(variant.name, terms, fit_wiring(rows, terms), geometry))
            variants.append(variant)
            if validation_pairs is None:
                continue
            variant.training_rms = rms([estimated - extracted for *_, estimated, extracted in per_net_errors(variant.estimate, chosen_pairs)])
            variant.loco_rms = rms(leave_one_cell_out(rows, terms))
            validation = per_net_errors(variant.estimate, validation_pairs)
            variant.validation_rms = rms([estimated - extracted for *_, estimated, extracted in validation])
            variant.validation_median = float(np.median([abs(estimated - extracted) for *_, estimated, extracted in validation]))
            log(f"{variant.name}: training rms {variant.training_rms:.3f} fF, leave-one-cell-out {variant.loco_rms:.3f} fF, "
                f"validation {variant.validation_rms:.3f} fF")
    return variants


def fit(corner, workers=None, build=ROOT / "build", coefficients=prelayout.COEFFICIENTS,
        report=ROOT / "reports" / "prelayout.md"):
    run = runname.name("make prelayout")
    folder = Path(build).resolve() / "prelayout"
    training_names = sorted({name for names in TRAINING_SETS.values() for name in names})
    overlap = (set(training_names) | set(VALIDATION)) & set(GATED_FLOPS)
    if overlap or set(training_names) & set(VALIDATION):
        raise FitError(f"cell sets overlap: {sorted(overlap or set(training_names) & set(VALIDATION))}")
    log(f"== extract {len(training_names) + len(VALIDATION)} cells")
    paths = extract(training_names + VALIDATION + GATED_FLOPS, folder / "extracted")
    training_pairs = pairs(training_names, paths)
    validation_pairs = pairs(VALIDATION, paths)

    log("== fit the variants")
    variants = fit_variants(training_pairs, validation_pairs)

    log("== latch pairs through the bench")
    settings, _ = study.load_grid()
    results, extracted_values = run_bench(variants, paths, corner, settings, folder / "bench", workers)
    for variant in variants:
        variant.bench = results[variant.name]
        log(f"{variant.name}: latch pairs, constraints {pooled(variant.bench, 'constraints'):.1f}%, "
            f"delays {pooled(variant.bench, 'delays'):.1f}%")

    chosen = choose(variants)
    log(f"== chosen: {chosen.name}")
    Path(coefficients).write_text(coefficients_text(chosen, run, TRAINING_SETS[chosen.training]))
    written = prelayout.load(coefficients)
    if written.canonical() != chosen.estimate.canonical():
        raise FitError("the written coefficients do not read back as fitted")

    chosen_training = {full(name): training_pairs[full(name)] for name in TRAINING_SETS[chosen.training]}
    flop_pairs = pairs(GATED_FLOPS, paths)
    text = report_text(run, variants, chosen, chosen_training, validation_pairs, flop_pairs, extracted_values)
    Path(report).write_text(text)
    return chosen


def _names(names):
    return ", ".join(name.replace(PREFIX, "") for name in names)


def report_text(run, variants, chosen, training_pairs, validation_pairs, flop_pairs, extracted_values):
    estimate = chosen.estimate
    lines = ["# Pre-layout estimate", "", f"Made by {run}.", "",
             "A plain netlist has no source/drain geometry and no wiring. Before it is simulated, the bench writes an "
             "estimated netlist (build/CORNER/CELL.spice) that adds both: AD, AS, PD and PS on every transistor from the "
             "class of each terminal, and a capacitor from every signal net to ground from a linear model of the net's "
             "terminals. Both are fitted by least squares on the kit's extracted layouts (signoff extract) of the training "
             "cells below, which are latches, clock gates and combinational cells. No flip-flop is in any cell set.", "",
             "## Terminal classes and wiring terms", "",
             "| Class | Terminal |", "|---|---|",
             "| supply | on VPWR or VGND |",
             "| series | on a net with two diffusions of one polarity, no gate and no port (a shared diffusion with no contact) |",
             "| contacted_1 | the only diffusion of its polarity on its net |",
             "| contacted_2 | one of two diffusions of its polarity on its net |",
             "| contacted_many | one of three or more |", "",
             "Area is length x width, and perimeter is a x width + b, per class and polarity. A series net gets no wire. "
             "The wiring terms are counts over the net: gate terminals (gates), source and drain terminals (diffusions), "
             "whether it is a port (port), and the number of channel-connected stages it touches (stages). A prediction "
             "below zero is written as no capacitor.", "",
             "## Cell sets", "",
             f"- drive1 training ({len(TRAINING_SETS['drive1'])} cells): {_names(TRAINING_SETS['drive1'])}",
             f"- all training ({len(TRAINING_SETS['all'])} cells): drive1 and {_names(LATCHES_WIDE + GATES_WIDE)}",
             f"- validation ({len(VALIDATION)} cells, in no fit): {_names(VALIDATION)}",
             f"- latch pairs for the bench, all four latches from the validation set: "
             + "; ".join(f"{master} into {slave}" for master, slave in LATCH_PAIRS), "",
             "## Variants and the choice", "",
             "Each variant is a training set and a set of wiring terms. Per-net errors are estimated minus extracted total "
             "capacitance (coupling counted to ground). The latch pairs run through the constraint bench on the kit's 3 by 3 "
             "points (four tables) and the clock-to-Q bench on 3 by 3 points, from the estimated netlists and from the "
             "extracted ones; the figure is the median of |estimated - extracted| / |extracted|, averaged over the two pairs.", "",
             "| Variant | Nets | Training rms (fF) | Leave-one-cell-out rms (fF) | Validation rms (fF) | Validation median abs (fF) | "
             "Latch constraints (%) | Latch delays and slews (%) |", "|---|---|---|---|---|---|---|---|"]
    for variant in variants:
        lines.append(f"| {variant.name} | {', '.join(variant.terms)} | {variant.training_rms:.3f} | {variant.loco_rms:.3f} | "
                     f"{variant.validation_rms:.3f} | {variant.validation_median:.3f} | "
                     f"{pooled(variant.bench, 'constraints'):.2f} | {pooled(variant.bench, 'delays'):.2f} |")
    lowest = min(variant.validation_rms for variant in variants)
    runners = sorted((variant for variant in variants if variant is not chosen and variant.validation_rms <= PERNET_MARGIN * lowest),
                     key=lambda variant: pooled(variant.bench, "constraints"))
    lines += ["", f"The rule: among the variants whose validation rms is within {PERNET_MARGIN:g} times the lowest, take "
              "the one with the lowest latch constraint median, then the lowest delay median. It chose "
              f"**{chosen.name}**. No kit flop figure enters the rule."]
    if runners:
        gap = pooled(runners[0].bench, "constraints") - pooled(chosen.bench, "constraints")
        lines += ["", f"The next under the rule is {runners[0].name}, {gap:.3f} points of latch constraint median behind."]
    lines += ["", "## Coefficients", "", f"Written to cells/prelayout.toml (estimate digest {estimate.digest}).", "",
              "| Wiring term | Coefficient (fF) |", "|---|---|"]
    lines += [f"| {term} | {value:.4g} |" for term, value in zip(estimate.terms, estimate.wiring_ff)]
    lines += ["", "| Polarity | Class | Length (um) | Perimeter per width | Perimeter (um) |", "|---|---|---|---|---|"]
    for (polarity, kind), values in sorted(estimate.geometry.items()):
        lines.append(f"| {polarity} | {kind} | {values[0]:.4g} | {values[1]:.4g} | {values[2]:.4g} |")

    lines += ["", "## Per-net error of the chosen variant", "",
              "| Cells | Nets | rms (fF) | Median abs (fF) | Mean (fF) | Largest abs (fF) |", "|---|---|---|---|---|---|"]
    for label, found in (("training", training_pairs), ("validation", validation_pairs)):
        errors = [estimated - extracted for *_, estimated, extracted in per_net_errors(estimate, found)]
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

    lines += ["", "## Latch pairs, estimated against extracted", "",
              "| Variant | Pair | Constraint entries | Constraint median (%) | Constraint mean error (ps) | "
              "Delay and slew entries | Delay and slew median (%) | Delay and slew mean error (ps) |",
              "|---|---|---|---|---|---|---|---|"]
    for variant in variants:
        for pair, comparison in sorted(variant.bench.items()):
            constraints, delays = comparison["constraints"], comparison["delays"]
            lines.append(f"| {variant.name} | {pair} | {constraints[2]} | {constraints[0]:.1f} | {constraints[1]:+.2f} | "
                         f"{delays[2]} | {delays[0]:.1f} | {delays[1]:+.2f} |")

    lines += ["", "## Diagnosis: the gated kit flops' own extracted nets", "",
              "The chosen estimate against each net's extracted total on the two kit flops that the kit-median gate "
              "judges. These nets were in no fit and in no choice. Clock nets are those driven by a stage whose only input "
              "is CLK, and by a stage whose only input is one of those.", ""]
    for name, pair in sorted(flop_pairs.items()):
        rows = [row for row in per_net_errors(estimate, {name: pair})]
        errors = [estimated - extracted for *_, estimated, extracted in rows]
        clocks = clock_nets(pair.plain, pair.supplies)
        lines += [f"{name}: {len(rows)} nets, rms {rms(errors):.3f} fF, mean {np.mean(errors):+.3f} fF.", "",
                  "| Net | Clock net | Estimated (fF) | Extracted (fF) | Error (fF) |", "|---|---|---|---|---|"]
        for _, net, estimated, extracted in sorted(rows, key=lambda row: -row[3]):
            lines.append(f"| {net} | {'yes' if net in clocks else ''} | {estimated:.3f} | {extracted:.3f} | "
                         f"{estimated - extracted:+.3f} |")
        lines.append("")
    return "\n".join(lines) + "\n"


# EVERY VARIANT ON THE GATED FLOPS, AFTER THE CHOICE
def diagnose_flops(corner, workers=None, build=ROOT / "build", report=ROOT / "reports" / "prelayout_flops.md"):
    """Each variant's estimate of every gated kit flop that has a cell description, through the kit-median bench
    on the flop's recorded index. It reads the choice from the committed coefficients and writes nothing that the
    choice reads."""
    import dataclasses

    from bihold.char import cellwriter, flow
    from bihold.char.cell import load_named
    from bihold.qa import kitmedian

    run = runname.name("make prelayout-flops")
    committed = prelayout.load()
    folder = Path(build).resolve() / "prelayout"
    training_names = sorted({name for names in TRAINING_SETS.values() for name in names})
    paths = extract(training_names, folder / "extracted")
    variants = fit_variants(pairs(training_names, paths))
    same = [variant for variant in variants if variant.estimate.canonical() == committed.canonical()]
    if len(same) != 1:
        raise FitError("cells/prelayout.toml is not one of the variants the fit gives now: run make prelayout")
    cells = [load_named(full(name)) for name in GATED_FLOPS if (ROOT / "cells" / f"{full(name)}.toml").is_file()]
    rows = []
    for cell in cells:
        missing = {table.name for table in cell.constraints} - set(cell.index)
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
