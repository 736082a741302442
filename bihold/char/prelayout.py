import hashlib
import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bihold.char import loops, spice
from bihold.char.cell import ROOT

COEFFICIENTS = ROOT / "cells" / "prelayout.toml"
KIT_SUPPLIES = {"VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
POLARITIES = ("n", "p")
CLASSES = ("supply", "series", "contacted_1", "contacted_2", "contacted_many")
TERMS = ("constant", "gates", "diffusions", "port", "stages", "stages_squared", "reach", "clock", "setreset",
         "clock_reach", "setreset_reach")


class PrelayoutError(Exception):
    pass


# NET AND TERMINAL ANALYSIS
@dataclass
class Net:
    name: str
    port: bool
    gates: int = 0
    diffusions: int = 0
    stages: set = field(default_factory=set)
    polarities: set = field(default_factory=set)
    reach: int = 0          # devices in the stages it touches, by the storage-loop rule's stages
    kind: str = ""          # "clock" or "setreset" for a net that controls access devices of two or more loops

    @property
    def series(self):
        """A diffusion between two devices of one polarity in series, with no contact: it carries no wire."""
        return not self.port and self.gates == 0 and self.diffusions == 2 and len(self.polarities) == 1


def supplies_of(subcircuit, roles=None):
    """Supply nets of a subcircuit: by the cell description's roles, or by the kit's port names."""
    roles = roles or KIT_SUPPLIES
    found = {port for port in subcircuit.ports if roles.get(port) in ("power", "ground", "nwell", "pwell")}
    if not any(roles.get(port) == "ground" for port in found):
        raise PrelayoutError(f"{subcircuit.name}: no ground port among {subcircuit.ports}")
    return found


def ground_of(subcircuit, roles=None):
    roles = roles or KIT_SUPPLIES
    grounds = [port for port in subcircuit.ports if roles.get(port) == "ground"]
    if len(grounds) != 1:
        raise PrelayoutError(f"{subcircuit.name}: {len(grounds)} ground ports")
    return grounds[0]


def stages(subcircuit, supplies):
    """Channel-connected stages: devices joined through source or drain nets other than the supplies."""
    parent = list(range(len(subcircuit.transistors)))

    def root(at):
        while parent[at] != at:
            parent[at] = parent[parent[at]]
            at = parent[at]
        return at

    first_on = {}
    for at, device in enumerate(subcircuit.transistors):
        for net in (device.drain, device.source):
            if net in supplies:
                continue
            if net in first_on:
                parent[root(at)] = root(first_on[net])
            else:
                first_on[net] = at
    return [root(at) for at in range(len(subcircuit.transistors))]


def nets(subcircuit, supplies, roles=None):
    """{net: Net} for every signal net (supplies left out)."""
    stage = stages(subcircuit, supplies)
    structure = loops.analyse(subcircuit, supplies, roles)
    found = {}

    def get(name):
        if name not in found:
            found[name] = Net(name=name, port=name in subcircuit.ports)
        return found[name]

    for at, device in enumerate(subcircuit.transistors):
        if device.gate not in supplies:
            net = get(device.gate)
            net.gates += 1
            net.stages.add(stage[at])
        for name in (device.drain, device.source):
            if name in supplies:
                continue
            net = get(name)
            net.diffusions += 1
            net.stages.add(stage[at])
            net.polarities.add(device.polarity)
    for port in subcircuit.ports:
        if port not in supplies:
            get(port)
    for name, net in found.items():
        net.reach = structure.reach.get(name, 0)
        net.kind = structure.kinds.get(name, "")
    return found


def terminal_classes(subcircuit, supplies):
    """[(device index, 'drain' or 'source', class)] for every source and drain terminal."""
    signal = nets(subcircuit, supplies)
    same = {}
    for device in subcircuit.transistors:
        for name in (device.drain, device.source):
            same[(name, device.polarity)] = same.get((name, device.polarity), 0) + 1
    out = []
    for at, device in enumerate(subcircuit.transistors):
        for side, name in (("drain", device.drain), ("source", device.source)):
            if name in supplies:
                kind = "supply"
            elif signal[name].series:
                kind = "series"
            else:
                count = same[(name, device.polarity)]
                kind = "contacted_1" if count == 1 else "contacted_2" if count == 2 else "contacted_many"
            out.append((at, side, kind))
    return out


def term_values(net, terms):
    clock, setreset = float(net.kind == "clock"), float(net.kind == "setreset")
    values = {"constant": 1.0, "gates": float(net.gates), "diffusions": float(net.diffusions), "port": float(net.port),
              "stages": float(len(net.stages)), "stages_squared": float(len(net.stages)) ** 2, "reach": float(net.reach),
              "clock": clock, "setreset": setreset, "clock_reach": clock * net.reach, "setreset_reach": setreset * net.reach}
    unknown = [term for term in terms if term not in values]
    if unknown:
        raise PrelayoutError(f"unknown wiring terms {unknown}")
    return [values[term] for term in terms]


# COEFFICIENTS
@dataclass(frozen=True)
class Estimate:
    variant: str
    terms: tuple
    wiring_ff: tuple
    geometry: dict          # (polarity, class) -> (length, perimeter per width, perimeter)
    text: str = ""

    @property
    def digest(self):
        return hashlib.sha256(self.canonical().encode()).hexdigest()[:12]

    def canonical(self):
        lines = [f"variant {self.variant}", "terms " + " ".join(self.terms),
                 "wiring " + " ".join(repr(float(value)) for value in self.wiring_ff)]
        for key in sorted(self.geometry):
            lines.append(f"geometry {key[0]} {key[1]} " + " ".join(repr(float(value)) for value in self.geometry[key]))
        return "\n".join(lines) + "\n"


def _toml(path, missing):
    if not Path(path).is_file():
        raise PrelayoutError(missing)
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise PrelayoutError(f"{path}: {error}") from None


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PrelayoutError(f"{where}: {value!r} is no finite number")
    return float(value)


def load(path=COEFFICIENTS):
    """The estimate from its coefficients file. A missing key, an unknown term, a class or polarity left out,
    or a value that is no finite number is an error."""
    path = Path(path)
    data = _toml(path, f"no coefficients file {path}: run make prelayout")
    for key in ("variant", "wiring", "geometry"):
        if key not in data:
            raise PrelayoutError(f"{path}: missing {key}")
    wiring = data["wiring"]
    terms = wiring.get("terms")
    values = wiring.get("coefficients_ff")
    if not isinstance(terms, list) or not isinstance(values, list) or len(terms) != len(values) or not terms:
        raise PrelayoutError(f"{path}: [wiring] needs terms and coefficients_ff of one length")
    for term in terms:
        if term not in TERMS:
            raise PrelayoutError(f"{path}: unknown wiring term {term!r}")
    if len(set(terms)) != len(terms):
        raise PrelayoutError(f"{path}: a wiring term is listed twice")
    coefficients = tuple(_finite(value, f"{path} [wiring] {term}") for term, value in zip(terms, values))
    geometry = {}
    for polarity in POLARITIES:
        table = data["geometry"].get(polarity)
        if not isinstance(table, dict):
            raise PrelayoutError(f"{path}: no [geometry.{polarity}]")
        extra = set(table) - set(CLASSES)
        if extra:
            raise PrelayoutError(f"{path}: unknown classes {sorted(extra)} in [geometry.{polarity}]")
        for kind in CLASSES:
            entry = table.get(kind)
            if not isinstance(entry, dict) or set(entry) != {"length", "perimeter_per_width", "perimeter"}:
                raise PrelayoutError(f"{path}: [geometry.{polarity}.{kind}] needs length, perimeter_per_width, perimeter")
            numbers = tuple(_finite(entry[key], f"{path} [geometry.{polarity}.{kind}] {key}")
                            for key in ("length", "perimeter_per_width", "perimeter"))
            if numbers[0] <= 0 or numbers[1] * 0.36 + numbers[2] <= 0:
                raise PrelayoutError(f"{path}: [geometry.{polarity}.{kind}] gives no positive area or perimeter")
            geometry[(polarity, kind)] = numbers
    return Estimate(variant=str(data["variant"]), terms=tuple(terms), wiring_ff=coefficients, geometry=geometry,
                    text=path.read_text())


# THE ESTIMATE OF ONE NETLIST
def geometry_of(subcircuit, supplies, estimate):
    """{(device index, side): (area um2, perimeter um)} for every source and drain terminal."""
    out = {}
    for at, side, kind in terminal_classes(subcircuit, supplies):
        device = subcircuit.transistors[at]
        length, per_width, perimeter = estimate.geometry[(device.polarity, kind)]
        width = device.w
        out[(at, side)] = (length * width, per_width * width + perimeter)
    return out


def wiring_of(subcircuit, supplies, estimate, roles=None):
    """{net: capacitance in fF} for every signal net that is not a series diffusion, never below zero."""
    out = {}
    for name, net in nets(subcircuit, supplies, roles).items():
        if net.series:
            continue
        value = float(np.dot(term_values(net, estimate.terms), estimate.wiring_ff))
        out[name] = max(value, 0.0)
    return out


def carries_layout(subcircuit):
    return bool(subcircuit.capacitors) or any(device.has_geometry for device in subcircuit.transistors)


def _format(value):
    return f"{value:.6g}"


def estimated_text(subcircuit, estimate, roles=None, source="", note=""):
    """The estimated netlist: the plain subcircuit with source/drain geometry on every device and a capacitor to
    ground on every net. A netlist that already carries geometry or capacitors is refused: it is not plain."""
    if carries_layout(subcircuit):
        raise PrelayoutError(f"{subcircuit.name} ({source}) already carries geometry or capacitors")
    supplies = supplies_of(subcircuit, roles)
    ground = ground_of(subcircuit, roles)
    geometry = geometry_of(subcircuit, supplies, estimate)
    wiring = wiring_of(subcircuit, supplies, estimate, roles)
    lines = [f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    for at, device in enumerate(subcircuit.transistors):
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        drain_area, drain_perimeter = geometry[(at, "drain")]
        source_area, source_perimeter = geometry[(at, "source")]
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} {params} "
                     f"ad={_format(drain_area)} pd={_format(drain_perimeter)} as={_format(source_area)} "
                     f"ps={_format(source_perimeter)}")
    for count, name in enumerate(sorted(wiring)):
        if wiring[name] > 0:
            lines.append(f"Cwire{count} {name} {ground} {_format(wiring[name] * 1e-15)}")
    lines.append(f".ends {subcircuit.name}")
    body = "\n".join(lines) + "\n"
    digest = hashlib.sha256(body.encode()).hexdigest()[:12]
    head = [f"* {subcircuit.name}: pre-layout estimate of the plain netlist {source}",
            f"* Generated by bihold prelayout with estimate {estimate.variant} {estimate.digest}; netlist digest {digest}. Do not edit."]
    if note:
        head.append(f"* {note}")
    return "\n".join(head) + "\n" + body, digest


def path_for(corner_name, cell_name, build=ROOT / "build"):
    return Path(build) / corner_name / f"{cell_name}.spice"


def estimate_cell(cell, estimate):
    """(text, digest) of a described cell's estimated netlist."""
    subcircuit = spice.read(cell.netlist, cell.name)
    return estimated_text(subcircuit, estimate, roles=cell.pins, source=_shown(cell.netlist))


def _shown(path):
    """A path as a description writes it: from the project root, or from $PDK_ROOT."""
    path = Path(path)
    kits = os.environ.get("PDK_ROOT")
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    if kits and path.is_relative_to(kits):
        return "$PDK_ROOT/" + str(path.relative_to(kits))
    return str(path)


def write_cell(cell, corner_name, estimate, build=ROOT / "build"):
    """Writes build/CORNER/CELL.spice and returns (path, digest)."""
    text, digest = estimate_cell(cell, estimate)
    out = path_for(corner_name, cell.name, build)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out, digest


def digest_of_file(path):
    """The netlist digest written in an estimated netlist's second line, checked against its body."""
    path = Path(path)
    if not path.is_file():
        raise PrelayoutError(f"no estimated netlist {path}: run bihold prelayout")
    lines = path.read_text().splitlines(keepends=True)
    body = "".join(line for line in lines if not line.startswith("*"))
    digest = hashlib.sha256(body.encode()).hexdigest()[:12]
    stated = [line for line in lines[:3] if "netlist digest " in line]
    if not stated or f"netlist digest {digest}." not in stated[0]:
        raise PrelayoutError(f"{path}: its body does not match the digest it states")
    return digest


# CONFIGURED CELLS AND THE DIGEST RECORD
def configured(configurations=None):
    """[(corner name, cell name)] of every signoff configuration (signoff/*.toml but the limits files)."""
    paths = [Path(path) for path in configurations] if configurations else sorted(
        path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    found = []
    for path in paths:
        data = _toml(path, f"no configuration {path}")
        corners = [corner.get("name") for corner in data.get("corner", [])]
        cells = list(data.get("library", {}).get("cells", [])) + [cell.get("name") for cell in data.get("cell", [])]
        if not corners or not cells or None in corners or None in cells:
            raise PrelayoutError(f"{path}: no corner or no cell named")
        for corner in corners:
            for cell in cells:
                if (corner, cell) not in found:
                    found.append((corner, cell))
    return found


def write_configured(configurations=None, build=ROOT / "build", estimate=None):
    """Writes the estimated netlist of every plain cell at every corner the configurations name."""
    from bihold.char.cell import load_named

    estimate = estimate or load()
    written = []
    for corner, name in configured(configurations):
        cell = load_named(name)
        if cell.estimate:
            written.append(write_cell(cell, corner, estimate, build))
    return written


def record(cells, corner_name, build=ROOT / "build"):
    """The text a written library carries about the netlists it was characterised on."""
    estimate = load()
    digests = []
    for cell in cells:
        if not cell.estimate:
            digests.append(f"{cell.name}=as-drawn")
            continue
        digests.append(f"{cell.name}={digest_of_file(path_for(corner_name, cell.name, build))}")
    return f"pre-layout estimate {estimate.variant} {estimate.digest}; netlist digests {' '.join(digests)}"


def recorded(path):
    """{cell: digest} from a library's first comment."""
    import re

    path = Path(path)
    if not path.is_file():
        raise PrelayoutError(f"no library {path}")
    first = path.read_text().split("*/", 1)[0]
    match = re.search(r"netlist digests (.*?)(?:\. |;|$)", first, re.S)
    items = match[1].split() if match else []
    found = [re.fullmatch(r"([\w.$-]+)=([0-9a-f]{12}|as-drawn)", item) for item in items]
    if not items or not all(found):
        raise PrelayoutError(f"{path}: records no netlist digests")
    return {one[1]: one[2] for one in found}


def check_libraries(paths, estimate=None, folder=ROOT / "cells"):
    """Problems: a library whose recorded netlist digests differ from the current estimate of its cells."""
    import re

    from bihold.char.cell import load as load_cell

    estimate = estimate or load()
    problems = []
    for path in paths:
        try:
            digests = recorded(path)
        except PrelayoutError as error:
            problems.append(str(error))
            continue
        names = re.findall(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", Path(path).read_text(), re.M)
        if not names:
            problems.append(f"{path}: no cell")
        for name in names:
            if name not in digests:
                problems.append(f"{path}: {name} has no recorded netlist digest")
                continue
            cell = load_cell(Path(folder) / f"{name}.toml")
            if not cell.estimate:
                if digests[name] != "as-drawn":
                    problems.append(f"{path}: {name} records {digests[name]}, but its netlist is used as drawn")
                continue
            current = estimate_cell(cell, estimate)[1]
            if digests[name] != current:
                problems.append(f"{path}: {name} was characterised on estimate {digests[name]}, the current estimate "
                                f"gives {current}: run make lib")
    return problems
