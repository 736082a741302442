from __future__ import annotations

import functools
import gc
import re
from decimal import (
    Context,
    Decimal,
    DivisionByZero,
    Inexact,
    InvalidOperation,
    Overflow,
    Rounded,
    Subnormal,
    Underflow,
)
from typing import Any, Iterable

from .reader import find_template
from .tree import NUMBER_PATTERN, Attribute, Group, LibertyError, Value

__all__ = [
    "scale_units",
    "dimensionless_names",
    "scale_tables",
    "clamp",
    "CONSTRAINT_TIMING_TYPES",
    "CONSTRAINT_TABLES",
]

_NUMBER_RE = re.compile(NUMBER_PATTERN)
_TOKEN_RE = re.compile(r"[^,\s\\]+")
_INDEX_RE = re.compile(r"index_([0-9]+)")
_VARIABLE_RE = re.compile(r"variable_([0-9]+)")
_NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Any digit lost raises Inexact or Rounded instead of rounding.
_EXACT = Context(prec=1000, Emax=999999, Emin=-999999,
                 traps=[InvalidOperation, DivisionByZero, Overflow, Underflow,
                        Subnormal, Inexact, Rounded])

# DIMENSIONS
TIME = "time"
CAPACITANCE = "capacitance"
ENERGY = "energy"
VOLTAGE = "voltage"
CURRENT = "current"
UNCHANGED = "unchanged"

TABLE_DIMENSIONS = {
    # delay and slew
    "cell_rise": TIME,
    "cell_fall": TIME,
    "rise_transition": TIME,
    "fall_transition": TIME,
    "rise_propagation": TIME,
    "fall_propagation": TIME,
    "retaining_rise": TIME,
    "retaining_fall": TIME,
    "retain_rise_slew": TIME,
    "retain_fall_slew": TIME,
    # constraints
    "rise_constraint": TIME,
    "fall_constraint": TIME,
    # driver waveform, whose values are times
    "normalized_driver_waveform": TIME,
    # receiver capacitance
    "receiver_capacitance_rise": CAPACITANCE,
    "receiver_capacitance_fall": CAPACITANCE,
    "receiver_capacitance1_rise": CAPACITANCE,
    "receiver_capacitance1_fall": CAPACITANCE,
    "receiver_capacitance2_rise": CAPACITANCE,
    "receiver_capacitance2_fall": CAPACITANCE,
    # current source and noise models
    "output_current_rise": CURRENT,
    "output_current_fall": CURRENT,
    "dc_current": CURRENT,
    "output_voltage_rise": VOLTAGE,
    "output_voltage_fall": VOLTAGE,
    "propagated_noise_high": VOLTAGE,
    "propagated_noise_low": VOLTAGE,
}

# OpenSTA takes the energy unit as voltage_unit squared times
# capacitive_load_unit, so these follow the capacitance unit.
ENERGY_TABLES = {"internal_power": ("rise_power", "fall_power", "power")}

VARIABLE_DIMENSIONS = {
    "input_net_transition": TIME,
    "input_transition_time": TIME,
    "related_pin_transition": TIME,
    "constrained_pin_transition": TIME,
    "output_pin_transition": TIME,
    "input_noise_width": TIME,
    "time": TIME,
    "total_output_net_capacitance": CAPACITANCE,
    "related_out_total_output_net_capacitance": CAPACITANCE,
    "equal_or_opposite_output_net_capacitance": CAPACITANCE,
    "input_voltage": VOLTAGE,
    "output_voltage": VOLTAGE,
    "input_noise_height": VOLTAGE,
    "normalized_voltage": VOLTAGE,
}

ATTRIBUTE_DIMENSIONS = {
    # capacitance
    "capacitance": CAPACITANCE,
    "rise_capacitance": CAPACITANCE,
    "fall_capacitance": CAPACITANCE,
    "max_capacitance": CAPACITANCE,
    "min_capacitance": CAPACITANCE,
    "rise_capacitance_range": CAPACITANCE,
    "fall_capacitance_range": CAPACITANCE,
    "default_input_pin_cap": CAPACITANCE,
    "default_output_pin_cap": CAPACITANCE,
    "default_inout_pin_cap": CAPACITANCE,
    "default_max_capacitance": CAPACITANCE,
    "default_wire_load_capacitance": CAPACITANCE,
    "miller_cap_rise": CAPACITANCE,
    "miller_cap_fall": CAPACITANCE,
    # time
    "max_transition": TIME,
    "min_transition": TIME,
    "default_max_transition": TIME,
    "min_pulse_width_high": TIME,
    "min_pulse_width_low": TIME,
    "min_period": TIME,
    "reference_time": TIME,
    # voltage
    "nom_voltage": VOLTAGE,
    "voltage": VOLTAGE,
    "voltage_map": VOLTAGE,
    "input_voltage_range": VOLTAGE,
    "output_voltage_range": VOLTAGE,
    "vih": VOLTAGE,
    "vil": VOLTAGE,
    "vimax": VOLTAGE,
    "vimin": VOLTAGE,
    "voh": VOLTAGE,
    "vol": VOLTAGE,
    "vomax": VOLTAGE,
    "vomin": VOLTAGE,
    # current
    "drive_current": CURRENT,
    # area
    "area": UNCHANGED,
    "default_wire_load_area": UNCHANGED,
    "wire_load_from_area": UNCHANGED,
    # process and temperature
    "nom_process": UNCHANGED,
    "process": UNCHANGED,
    "nom_temperature": UNCHANGED,
    "temperature": UNCHANGED,
    # percentages and ratios
    "input_threshold_pct_rise": UNCHANGED,
    "input_threshold_pct_fall": UNCHANGED,
    "output_threshold_pct_rise": UNCHANGED,
    "output_threshold_pct_fall": UNCHANGED,
    "slew_lower_threshold_pct_rise": UNCHANGED,
    "slew_lower_threshold_pct_fall": UNCHANGED,
    "slew_upper_threshold_pct_rise": UNCHANGED,
    "slew_upper_threshold_pct_fall": UNCHANGED,
    "slew_derate_from_library": UNCHANGED,
    "violation_delay_degrade_pct": UNCHANGED,
    "zstate_leak_threshold_pct": UNCHANGED,
    "snps_predriver_ratio": UNCHANGED,
    # fanout
    "fanout_load": UNCHANGED,
    "default_fanout_load": UNCHANGED,
    "max_fanout": UNCHANGED,
    "min_fanout": UNCHANGED,
    "default_max_fanout": UNCHANGED,
    # leakage power
    "cell_leakage_power": UNCHANGED,
    "default_cell_leakage_power": UNCHANGED,
    "default_leakage_power_density": UNCHANGED,
    # resistance
    "resistance": UNCHANGED,
    "default_wire_load_resistance": UNCHANGED,
    "three_state_pullup_res": UNCHANGED,
    "three_state_pulldn_res": UNCHANGED,
    # wire load length
    "slope": UNCHANGED,
    "fanout_length": UNCHANGED,
    # bus widths and bit positions
    "bit_width": UNCHANGED,
    "bit_from": UNCHANGED,
    "bit_to": UNCHANGED,
    # memory and pad counts
    "address_width": UNCHANGED,
    "word_width": UNCHANGED,
    "bond_pads": UNCHANGED,
    "pad_drivers": UNCHANGED,
    # text
    "revision": UNCHANGED,
    "function": UNCHANGED,
}

# Names that mean something else in one parent group.
PARENT_ATTRIBUTE_DIMENSIONS = {
    ("leakage_power", "value"): UNCHANGED,
}

# k_process_*, k_temp_*, k_volt_*: relative derating factors.
_K_FACTOR_RE = re.compile(r"k_(?:process|temp|volt)_\w+")

CONSTRAINT_TIMING_TYPES = frozenset({
    "setup_rising", "setup_falling",
    "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling",
    "removal_rising", "removal_falling",
    "non_seq_setup_rising", "non_seq_setup_falling",
    "non_seq_hold_rising", "non_seq_hold_falling",
    "skew_rising", "skew_falling",
    "nochange_high_high", "nochange_high_low",
    "nochange_low_high", "nochange_low_low",
})
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

CLAMPED_TEXT = "0.0"

# UNITS
_TIME_UNITS = {"ps": Decimal("1E-12"), "ns": Decimal("1E-9"), "us": Decimal("1E-6")}
_TIME_MULTIPLIERS = (Decimal(1), Decimal(10), Decimal(100))
_CAPACITANCE_UNITS = {"ff": Decimal("1E-15"), "pf": Decimal("1E-12")}
_UNIT_RE = re.compile(r"\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)\s*([A-Za-z]+)\s*")


def _time_unit(text: Any, where: str, file: str | None = None, line: int | None = None):
    """(seconds, canonical text) of a time unit such as "1ns"."""
    match = _UNIT_RE.fullmatch(text) if isinstance(text, str) else None
    unit = match.group(2).lower() if match else None
    if match is None or unit not in _TIME_UNITS or Decimal(match.group(1)) not in _TIME_MULTIPLIERS:
        raise LibertyError(
            f"{where} {text!r} is not a time unit (1, 10 or 100 times ps, ns or us)", file, line)
    multiplier = Decimal(match.group(1))
    return multiplier * _TIME_UNITS[unit], f"{int(multiplier)}{unit}"


def _capacitance_number(value: Any) -> Decimal | None:
    if isinstance(value, bool):
        return None
    if isinstance(value, float):
        value = str(value)
    try:
        number = Decimal(value) if isinstance(value, (str, int, Decimal)) else None
    except InvalidOperation:
        return None
    if number is None or not number.is_finite() or number <= 0:
        return None
    return number


def _capacitance_unit(value: Any):
    """(farads, number text, unit word) of "1ff", "1 pf" or (1, "ff")."""
    if isinstance(value, str):
        match = _UNIT_RE.fullmatch(value)
        number, unit = (match.group(1), match.group(2)) if match else (None, None)
    elif isinstance(value, (tuple, list)) and len(value) == 2:
        number, unit = value
    else:
        number, unit = None, None
    number = _capacitance_number(number)
    unit = unit.lower() if isinstance(unit, str) else None
    if number is None or unit not in _CAPACITANCE_UNITS:
        raise LibertyError(
            f"capacitive_load_unit {value!r} is not a capacitance unit (a positive number and ff or pf)")
    return number * _CAPACITANCE_UNITS[unit], format(number, "f"), unit


def _library_capacitance_unit(lib: Group):
    attribute = lib.attribute("capacitive_load_unit")
    if attribute is None:
        raise LibertyError("library has no capacitive_load_unit", lib.file, lib.line)
    values = attribute.values
    unit_ok = (attribute.is_complex and len(values) == 2 and values[0].kind != Value.WORD
               and _NUMBER_RE.fullmatch(values[0].text) is not None
               and values[1].text.lower() in _CAPACITANCE_UNITS and Decimal(values[0].text) > 0)
    if not unit_ok:
        text = ", ".join(v.source() for v in values)
        raise LibertyError(f"capacitive_load_unit ({text}) is not a positive number and ff or pf",
                           attribute.file, attribute.line)
    return Decimal(values[0].text) * _CAPACITANCE_UNITS[values[1].text.lower()], attribute


def _library_time_unit(lib: Group):
    attribute = lib.attribute("time_unit")
    if attribute is None:
        raise LibertyError("library has no time_unit", lib.file, lib.line)
    if attribute.is_complex:
        raise LibertyError("time_unit must be a simple attribute", attribute.file, attribute.line)
    seconds, _ = _time_unit(attribute.values[0].text, "time_unit", attribute.file, attribute.line)
    return seconds, attribute


def _ratio(old: Decimal, new: Decimal) -> Decimal:
    try:
        return _EXACT.divide(old, new).normalize(_EXACT)
    except (Inexact, Rounded):
        raise LibertyError(f"unit ratio {old} / {new} has no exact decimal value") from None


def _factor(value: Any) -> Decimal:
    if isinstance(value, bool):
        raise LibertyError(f"factor {value!r} is not a number")
    if isinstance(value, float):
        value = str(value)
    try:
        number = Decimal(value) if isinstance(value, (str, int, Decimal)) else None
    except InvalidOperation:
        number = None
    if number is None or not number.is_finite():
        raise LibertyError(f"factor {value!r} is not a finite number")
    return number.normalize(_EXACT)


# EXACT ARITHMETIC

class _BadNumber(Exception):
    pass


class _Multiplier:
    """Multiplies number text by one factor exactly, caching repeated rows."""

    def __init__(self, factor: Decimal):
        self.factor = factor
        self.rows: dict[str, str] = {}
        self.numbers: dict[str, str] = {}

    def number(self, text: str) -> str:
        out = self.numbers.get(text)
        if out is None:
            out = self.numbers[text] = self._multiply(text)
        return out

    def _multiply(self, text: str) -> str:
        if not _NUMBER_RE.fullmatch(text):
            raise _BadNumber(text)
        try:
            product = _EXACT.multiply(Decimal(text), self.factor)
        except (Inexact, Rounded, InvalidOperation, Overflow, Underflow, Subnormal):
            raise LibertyError(f"{text} times {self.factor} has no exact decimal value") from None
        if "e" in text or "E" in text:
            return format(product, "e")
        return format(product, "f")

    def _token(self, match: re.Match) -> str:
        return self.number(match.group(0))

    def row(self, text: str) -> str:
        # Separators, blanks and continuations between the numbers stay as they are.
        out = self.rows.get(text)
        if out is None:
            out = self.rows[text] = _TOKEN_RE.sub(self._token, text)
        return out


def _multiply_values(attribute: Attribute, multiplier: _Multiplier) -> None:
    values = attribute.values
    for k, v in enumerate(values):
        try:
            if v.kind == Value.NUMBER:
                values[k] = Value._raw(multiplier.number(v.text), Value.NUMBER, v.line)
            elif v.kind == Value.STRING:
                values[k] = Value._raw(multiplier.row(v.text), Value.STRING, v.line)
            else:
                raise _BadNumber(v.text)
        except _BadNumber as bad:
            raise LibertyError(f"{attribute.name}: bad number {bad.args[0]!r}",
                               attribute.file, v.line) from None
        except LibertyError as error:
            raise LibertyError(f"{attribute.name}: {error.message}", attribute.file, v.line) from None


# TREE COPY

def _without_collector(function):
    # A copy makes millions of objects and no reference cycles, and the
    # cyclic collector would run hundreds of times for nothing, so it is
    # paused meanwhile as the reader does.
    @functools.wraps(function)
    def run(*args, **kwargs):
        enabled = gc.isenabled()
        gc.disable()
        try:
            return function(*args, **kwargs)
        finally:
            if enabled:
                gc.enable()
    return run


def _copy(root: Group) -> Group:
    def clone_values(values):
        return [Value._raw(v.text, v.kind, v.line) for v in values]

    def clone_group(g):
        new = Group._raw(g.type, clone_values(g.args), [], g.line)
        new.file = g.file
        return new

    top = clone_group(root)
    stack = [(root, top)]
    while stack:
        source, target = stack.pop()
        statements = target.statements
        for s in source.statements:
            if type(s) is Group:
                new = clone_group(s)
                stack.append((s, new))
            else:
                new = Attribute._raw(s.name, clone_values(s.values), s.is_complex, s.line)
                new.file = s.file
            statements.append(new)
    return top


# DIMENSION LOOKUP

def _known_dimension(name: str) -> str | None:
    """The dimension the tables give ``name`` anywhere, other than unchanged."""
    dimensions = {ATTRIBUTE_DIMENSIONS.get(name), TABLE_DIMENSIONS.get(name), VARIABLE_DIMENSIONS.get(name)}
    dimensions.update(d for (_, attribute), d in PARENT_ATTRIBUTE_DIMENSIONS.items() if attribute == name)
    if any(name in tables for tables in ENERGY_TABLES.values()):
        dimensions.add(ENERGY)
    dimensions -= {None, UNCHANGED}
    return ", ".join(sorted(dimensions)) or None


def dimensionless_names(names: Any) -> frozenset[str]:
    """The names given to --dimensionless, each checked."""
    names = [names] if isinstance(names, str) else list(names or ())
    for name in names:
        if not isinstance(name, str) or not _NAME_RE.fullmatch(name):
            raise LibertyError(f"--dimensionless {name!r} is not an attribute name")
        if name in ("values", "time_unit", "capacitive_load_unit", "define") \
                or _INDEX_RE.fullmatch(name) or _VARIABLE_RE.fullmatch(name):
            raise LibertyError(f"--dimensionless {name}: scale reads {name} itself")
        dimension = _known_dimension(name)
        if dimension is not None:
            raise LibertyError(f"--dimensionless {name}: {name} has dimension {dimension} "
                               "and would no longer be converted")
    return frozenset(names)


def _string_defines(lib: Group) -> frozenset[tuple[str, str]]:
    """(group type, attribute name) of each define (NAME, GROUP, string) in the library group."""
    out = set()
    for define in lib.attributes("define"):
        if len(define.values) != 3:
            continue
        name, group_type, kind = (v.text.strip() for v in define.values)
        if kind != "string":
            continue
        # A string define of a converted attribute would stop its conversion without a word.
        dimension = PARENT_ATTRIBUTE_DIMENSIONS.get((group_type, name), ATTRIBUTE_DIMENSIONS.get(name))
        if dimension not in (None, UNCHANGED):
            raise LibertyError(f"define ({name}, {group_type}, string): {name} has dimension {dimension}",
                               define.file, define.line)
        out.add((group_type, name))
    return frozenset(out)


def _is_numeric(v: Value) -> bool:
    """A bare number, or a quoted number or number list."""
    if v.kind == Value.NUMBER:
        return True
    if v.kind != Value.STRING:
        return False
    tokens = _TOKEN_RE.findall(v.text)
    return bool(tokens) and all(_NUMBER_RE.fullmatch(t) for t in tokens)


def _attribute_dimension(parent: Group, attribute: Attribute, dimensionless: frozenset[str]) -> str:
    name = attribute.name
    dimension = PARENT_ATTRIBUTE_DIMENSIONS.get((parent.type, name))
    if dimension is None:
        dimension = ATTRIBUTE_DIMENSIONS.get(name)
    if dimension is None and (_K_FACTOR_RE.fullmatch(name) or name in dimensionless):
        dimension = UNCHANGED
    if dimension is None:
        raise LibertyError(
            f"numeric attribute {name} in {parent.type} has no known dimension "
            f"(declare it with --dimensionless {name} if it is a count or ratio)",
            attribute.file, attribute.line)
    return dimension


def _table_dimension(group: Group, parent: Group | None) -> str:
    parent_type = parent.type if parent is not None else None
    if group.type in ENERGY_TABLES.get(parent_type, ()):
        return ENERGY
    if group.type == "vector" and parent_type in TABLE_DIMENSIONS:
        return TABLE_DIMENSIONS[parent_type]
    dimension = TABLE_DIMENSIONS.get(group.type)
    if dimension is None:
        raise LibertyError(
            f"table {group.type} in {parent_type} has no known dimension", group.file, group.line)
    return dimension


def _template_dimensions(template: Group) -> dict[int, str]:
    """{N: dimension} of a template's variable_N."""
    out = {}
    for a in template.attributes():
        match = _VARIABLE_RE.fullmatch(a.name)
        if match is None:
            continue
        name = a.values[0].value if len(a.values) == 1 else None
        dimension = VARIABLE_DIMENSIONS.get(name)
        if dimension is None:
            raise LibertyError(
                f"{template.type} ({template.name}): {a.name} {name!r} has no known dimension",
                a.file, a.line)
        out[int(match.group(1))] = dimension
    return out


class _Templates:
    def __init__(self, lib: Group):
        self.lib = lib
        self.found: dict[str, dict[int, str]] = {}

    def of(self, group: Group, index: Attribute) -> dict[int, str]:
        name = group.name
        dimensions = self.found.get(name)
        if dimensions is None:
            template = find_template(self.lib, name)
            if template is None:
                raise LibertyError(f"{index.name} of {group.type} ({name}): template not found",
                                   index.file, index.line)
            dimensions = self.found[name] = _template_dimensions(template)
        return dimensions


def _index_dimension(attribute: Attribute, dimensions: dict[int, str], group: Group) -> str:
    n = int(_INDEX_RE.fullmatch(attribute.name).group(1))
    if n not in dimensions:
        raise LibertyError(f"{attribute.name} of {group.type} ({group.name}) has no variable_{n}",
                           attribute.file, attribute.line)
    return dimensions[n]


# SCALE

@_without_collector
def scale_units(lib: Group, time_unit: str | None = None,
                capacitive_load_unit: Any = None, dimensionless: Iterable[str] = ()) -> Group:
    """A copy of ``lib`` in new time and capacitance units, exact in decimal.

    Every number is converted by its dimension, which is looked up by name;
    a numeric attribute, table type or template variable of unknown
    dimension is a LibertyError.  Attributes named in ``dimensionless``
    (counts and ratios the tables lack) and attributes the library declares
    string with define (NAME, GROUP, string) are left as they are.  Internal
    power energies follow the capacitance unit.  The voltage unit is not
    changed.
    """
    if time_unit is None and capacitive_load_unit is None:
        raise LibertyError("scale_units: give a time_unit, a capacitive_load_unit or both")
    dimensionless = dimensionless_names(dimensionless)
    strings = _string_defines(lib)
    factors = {TIME: Decimal(1), CAPACITANCE: Decimal(1)}

    # New units against the library's own
    if time_unit is not None:
        new_seconds, time_text = _time_unit(time_unit, "time_unit")
        old_seconds, _ = _library_time_unit(lib)
        factors[TIME] = _ratio(old_seconds, new_seconds)
    if capacitive_load_unit is not None:
        new_farads, number_text, unit_text = _capacitance_unit(capacitive_load_unit)
        old_farads, _ = _library_capacitance_unit(lib)
        factors[CAPACITANCE] = _ratio(old_farads, new_farads)
    factors[ENERGY] = factors[CAPACITANCE]

    out = _copy(lib)
    multipliers = {d: _Multiplier(f) for d, f in factors.items() if f != 1}
    templates = _Templates(out)

    stack: list[tuple[Group, Group | None]] = [(out, None)]
    while stack:
        group, parent = stack.pop()
        is_template = parent is not None and parent is out and group.type.endswith("_template")
        own_dimensions = _template_dimensions(group) if is_template else None
        children = []
        for s in group.statements:
            if type(s) is Group:
                children.append((s, group))
                continue
            name = s.name
            if group is out and name in ("capacitive_load_unit", "time_unit"):
                continue
            if name == "values":
                dimension = _table_dimension(group, parent)
            elif name.startswith("index_") and _INDEX_RE.fullmatch(name):
                dimensions = own_dimensions if is_template else templates.of(group, s)
                dimension = _index_dimension(s, dimensions, group)
            elif name.startswith("variable_") and _VARIABLE_RE.fullmatch(name):
                continue
            elif (group.type, name) in strings:
                continue
            elif any(_is_numeric(v) for v in s.values):
                dimension = _attribute_dimension(group, s, dimensionless)
            else:
                continue
            multiplier = multipliers.get(dimension)
            if multiplier is not None:
                _multiply_values(s, multiplier)
        stack.extend(reversed(children))

    # Unit attributes, each keeping its kind of token
    if time_unit is not None:
        old = out.attribute("time_unit")
        old.values[0] = Value._raw(time_text, old.values[0].kind, old.values[0].line)
    if capacitive_load_unit is not None:
        old = out.attribute("capacitive_load_unit")
        number, unit = old.values
        old.values[0] = Value._raw(number_text, number.kind, number.line)
        old.values[1] = Value._raw(unit_text, unit.kind, unit.line)
    return out


@_without_collector
def scale_tables(lib: Group, factor: Any, kinds: Iterable[str]) -> Group:
    """A copy of ``lib`` with the values of every table whose type is in
    ``kinds`` multiplied by ``factor`` exactly; indices are unchanged.

    ``factor`` is a str, int or Decimal (a float is taken as Decimal(str(x))).
    A kind that matches no table is a LibertyError.
    """
    multiplier = _Multiplier(_factor(factor))
    kinds = [kinds] if isinstance(kinds, str) else list(kinds)
    if not kinds:
        raise LibertyError("scale_tables: no table kinds given")
    out = _copy(lib)
    matched = {kind: 0 for kind in kinds}
    for group in out.walk():
        if group.type not in matched:
            continue
        values = group.attribute("values")
        if values is None:
            continue
        matched[group.type] += 1
        _multiply_values(values, multiplier)
    missing = [kind for kind, count in matched.items() if count == 0]
    if missing:
        raise LibertyError(f"no table of kind {', '.join(missing)} in library {lib.name}",
                           lib.file, lib.line)
    return out


# CLAMP

def _names(value: Any, what: str) -> list[str]:
    names = [value] if isinstance(value, str) else list(value)
    for name in names:
        if not isinstance(name, str):
            raise LibertyError(f"{what} {name!r} is not a name")
    return names


def _timing_type(timing: Group) -> str | None:
    attribute = timing.attribute("timing_type")
    if attribute is None or attribute.is_complex:
        return None
    return attribute.values[0].value


def _clamp_values(attribute: Attribute) -> int:
    count = 0

    def zero(match: re.Match) -> str:
        nonlocal count
        text = match.group(0)
        if not _NUMBER_RE.fullmatch(text):
            raise _BadNumber(text)
        if Decimal(text) < 0:
            count += 1
            return CLAMPED_TEXT
        return text

    values = attribute.values
    for k, v in enumerate(values):
        try:
            if v.kind == Value.NUMBER:
                values[k] = Value._raw(_TOKEN_RE.sub(zero, v.text), Value.NUMBER, v.line)
            elif v.kind == Value.STRING:
                values[k] = Value._raw(_TOKEN_RE.sub(zero, v.text), Value.STRING, v.line)
            else:
                raise _BadNumber(v.text)
        except _BadNumber as bad:
            raise LibertyError(f"{attribute.name}: bad number {bad.args[0]!r}",
                               attribute.file, v.line) from None
    return count


@_without_collector
def clamp(lib: Group, name: str,
          timing_types: Iterable[str] = ("hold_rising", "hold_falling"),
          tables: Iterable[str] = CONSTRAINT_TABLES,
          cells: Iterable[str] | None = None) -> tuple[Group, int]:
    """A copy of ``lib`` named ``name`` in which every negative entry of the
    chosen constraint tables is written as 0.0; returns it with the number
    of entries set to zero.

    Only tables under timing groups whose timing_type is in ``timing_types``
    are changed, and only in ``cells`` when given.  Other entries keep their
    text.  -0.0 is not negative and is kept.
    """
    if not isinstance(name, str) or not _NAME_RE.fullmatch(name):
        raise LibertyError(f"bad library name {name!r}: letters, digits and underscores, "
                           "not starting with a digit")
    timing_types = _names(timing_types, "timing type")
    tables = _names(tables, "table kind")
    if not timing_types or not tables:
        raise LibertyError("clamp: give at least one timing type and one table kind")
    for timing_type in timing_types:
        if timing_type not in CONSTRAINT_TIMING_TYPES:
            raise LibertyError(f"timing type {timing_type!r} is not a constraint type")
    for kind in tables:
        if kind not in CONSTRAINT_TABLES:
            raise LibertyError(f"table kind {kind!r} is not a constraint table "
                               f"({' or '.join(CONSTRAINT_TABLES)})")
    if not lib.args:
        raise LibertyError("library group has no name", lib.file, lib.line)

    out = _copy(lib)
    all_cells = out.groups("cell")
    if cells is None:
        chosen = all_cells
    else:
        wanted = set(_names(cells, "cell"))
        present = {cell.name for cell in all_cells}
        missing = sorted(wanted - present)
        if missing:
            raise LibertyError(f"no cell {', '.join(missing)} in library {lib.name}", lib.file, lib.line)
        chosen = [cell for cell in all_cells if cell.name in wanted]

    matched = 0
    count = 0
    for cell in chosen:
        for timing in cell.walk():
            if timing.type != "timing" or _timing_type(timing) not in timing_types:
                continue
            for table in timing.groups():
                values = table.attribute("values") if table.type in tables else None
                if values is not None:
                    matched += 1
                    count += _clamp_values(values)
    if matched == 0:
        raise LibertyError(
            f"no {' or '.join(tables)} table under timing_type {' or '.join(timing_types)} "
            f"in library {lib.name}", lib.file, lib.line)

    old = out.args[0]
    out.args[0] = Value._raw(name, Value.STRING if old.kind == Value.STRING else Value.WORD, old.line)
    return out, count
