import os
import re
from dataclasses import dataclass
from pathlib import Path

from bihold.liberty import parse

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
HEADER_KEYS = ["nom_voltage", "nom_temperature", "slew_derate_from_library"] + [
    f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                  "slew_upper_threshold_pct") for edge in ("rise", "fall")]
KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}


class CornerError(Exception):
    pass


def _path(text):
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise CornerError(f"unset variable in {text!r}")
    return Path(expanded)


def header(path):
    """The library group with its header only: the text up to the first cell, closed."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"no Liberty file {path}")
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if first is None:
        raise CornerError(f"{path}: no cell group")
    return parse(text[:first.start()] + "}\n", filename=str(path))


def _unit(text, where):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", str(text))
    if not match or match[2].lower() not in UNITS:
        raise CornerError(f"{where}: unit {text!r} not understood")
    return float(match[1]) * UNITS[match[2].lower()]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    time_unit: float
    capacitance_unit: float
    thresholds: dict
    derate: float
    models: Path
    kit_library: Path
    header_statements: tuple = ()

    def ramp(self, slew, edge):
        """Full-swing duration in seconds of a straight ramp whose Liberty slew (library units) is slew."""
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        return slew * self.time_unit * self.derate * 100.0 / (upper - lower)

    def slew(self, ramp, edge):
        """The Liberty slew (library units) of a measured lower-to-upper threshold time in seconds."""
        return ramp / self.derate / self.time_unit

    def threshold(self, kind, edge):
        return self.thresholds[f"{kind}_threshold_pct_{edge}"] / 100.0


def from_kit(name, process=None, library=None):
    """The corner named as the kit names its Liberty files (tt_025C_1v80)."""
    process = process or name.split("_")[0]
    if process not in PROCESSES:
        raise CornerError(f"corner {name}: unknown process {process!r}")
    library = _path(library or KIT_LIBRARY.format(corner=name))
    group = header(library)
    values = {}
    for key in HEADER_KEYS:
        value = group.get(key, None)
        if value is None:
            raise CornerError(f"{library}: header has no {key}")
        values[key] = float(value)
    time_unit = _unit(group.get("time_unit", None), f"{library} time_unit")
    attribute = group.attribute("capacitive_load_unit")
    if attribute is None:
        raise CornerError(f"{library}: header has no capacitive_load_unit")
    number, unit = [str(value).strip('"') for value in attribute.values]
    capacitance_unit = _unit(f"{number}{unit}", f"{library} capacitive_load_unit")
    models = _path(MODELS)
    if not models.is_file():
        raise CornerError(f"no model library {models}")
    return Corner(name=name, process=process, vdd=values["nom_voltage"], temperature=values["nom_temperature"],
                  time_unit=time_unit, capacitance_unit=capacitance_unit,
                  thresholds={key: values[key] for key in HEADER_KEYS if "threshold" in key},
                  derate=values["slew_derate_from_library"], models=models, kit_library=library)
