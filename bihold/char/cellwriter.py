from pathlib import Path

import numpy as np

from bihold.char import raw
from bihold.char.grids import DELAY_LOADS
from bihold.liberty import Attribute, Group, index_attribute, values_attribute, write

CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
PULSE_VARIABLE = "related_pin_transition"
MAX_TRANSITION = 1.5


class WriterError(Exception):
    pass


def _number(value):
    return float(f"{value:.10g}")


def grid(records, first, second, value):
    """(first axis, second axis, values[first, second]) from records that must fill the grid exactly once."""
    xs = sorted({record[first] for record in records})
    ys = sorted({record[second] for record in records})
    table = np.full((len(xs), len(ys)), np.nan)
    for record in records:
        at = (xs.index(record[first]), ys.index(record[second]))
        if not np.isnan(table[at]):
            raise WriterError(f"{record.get('cell')}: {first}={record[first]}, {second}={record[second]} appears twice")
        table[at] = value(record)
    if np.isnan(table).any():
        missing = [(xs[i], ys[j]) for i, j in zip(*np.nonzero(np.isnan(table)))]
        raise WriterError(f"{records[0].get('cell')}: the grid lacks {len(missing)} points, first {missing[0]}")
    return xs, ys, table


def _template(library, kind, shape, variables, templates):
    name = f"{kind}_{shape[0]}x{shape[1]}"
    if name not in templates:
        group = Group("lu_table_template", [name], [
            Attribute.simple("variable_1", variables[0]), Attribute.simple("variable_2", variables[1]),
            index_attribute(1, list(range(1, shape[0] + 1))), index_attribute(2, list(range(1, shape[1] + 1)))])
        templates[name] = group
    return name


def _line_template(kind, count, variable, templates):
    name = f"{kind}_{count}"
    if name not in templates:
        templates[name] = Group("lu_table_template", [name], [Attribute.simple("variable_1", variable),
                                                              index_attribute(1, list(range(1, count + 1)))])
    return name


def _line_table(kind, template, index, values):
    return Group(kind, [template], [index_attribute(1, [_number(x) for x in index]),
                                    values_attribute([[_number(v) for v in values]])])


def pulse_timing(cell, corner, records, templates):
    """The min_pulse_width timing group of the clock pin, rise_constraint (high pulse) first, or None without one."""
    if not cell.pulse_tables:
        return None
    timing = Group("timing", [], [Attribute.simple("related_pin", cell.clock, True),
                                  Attribute.simple("timing_type", "min_pulse_width")])
    for table_name, searches in sorted(cell.pulse_tables.items(), key=lambda item: item[1][0].edge != "rise"):
        found = records["pulse"].get(table_name)
        if not found:
            raise WriterError(f"{cell.name}: no raw results for {table_name}")
        ordered = sorted(found, key=lambda record: record["clock_slew"])
        index = [record["clock_slew"] for record in ordered]
        if len(set(index)) != len(index):
            raise WriterError(f"{cell.name}: {table_name} has a CLK slew twice")
        template = _line_template("pulse_width", len(index), PULSE_VARIABLE, templates)
        values = [record["value_ps"] * 1e-12 / corner.time_unit for record in ordered]
        timing.add(_line_table(searches[0].table, template, index, values))
    return timing


def _table(kind, template, first, second, values):
    return Group(kind, [template], [index_attribute(1, [_number(x) for x in first]),
                                    index_attribute(2, [_number(y) for y in second]),
                                    values_attribute([[_number(v) for v in row] for row in values])])


def header(name, corner):
    def simple(key, value, quoted=None):
        return Attribute.simple(key, value, quoted=quoted)

    time = {1e-9: "1ns", 1e-12: "1ps"}.get(corner.time_unit)
    cap = {1e-12: "pf", 1e-15: "ff"}.get(corner.capacitance_unit)
    if time is None or cap is None:
        raise WriterError(f"units {corner.time_unit} s and {corner.capacitance_unit} F are not written")
    statements = [
        Attribute.complex("technology", ["cmos"], quoted=True),
        simple("delay_model", "table_lookup"),
        simple("time_unit", time, True), simple("voltage_unit", "1V", True), simple("current_unit", "1mA", True),
        simple("leakage_power_unit", "1nW", True), simple("pulling_resistance_unit", "1kohm", True),
        Attribute.complex("capacitive_load_unit", [1.0, cap], quoted=True),
        simple("default_max_transition", MAX_TRANSITION),
        simple("default_input_pin_cap", 0.0), simple("default_output_pin_cap", 0.0), simple("default_inout_pin_cap", 0.0),
        simple("default_fanout_load", 1.0), simple("default_cell_leakage_power", 0.0),
        simple("default_leakage_power_density", 0.0),
        simple("nom_process", 1.0), simple("nom_temperature", corner.temperature), simple("nom_voltage", corner.vdd),
        Group("operating_conditions", [corner.name], [simple("process", 1.0), simple("temperature", corner.temperature),
                                                      simple("voltage", corner.vdd), simple("tree_type", "balanced_tree", True)]),
        simple("default_operating_conditions", corner.name, True),
    ]
    for key in sorted(corner.thresholds):
        statements.append(simple(key, corner.thresholds[key]))
    statements.append(simple("slew_derate_from_library", corner.derate))
    for pin, volts in (("VGND", 0.0), ("VNB", 0.0), ("VPB", corner.vdd), ("VPWR", corner.vdd)):
        statements.append(Attribute.complex("voltage_map", [pin, volts], quoted=True))
    return Group("library", [name], statements)


def cell_group(cell, corner, records, templates, library):
    """The cell group from its raw records: constraints, clock-to-Q and capacitance."""
    name = cell.name
    group = Group("cell", [name], [Attribute.simple("area", cell.footprint_area())])
    group.add(Group("ff", ["IQ", "IQ_N"], [Attribute.simple("clocked_on", cell.ff["clocked_on"], True),
                                          Attribute.simple("next_state", cell.ff["next_state"], True)]))
    for pin in cell.ports:
        role = cell.pins[pin]
        kind = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}.get(role)
        if kind:
            statements = [Attribute.simple("pg_type", kind), Attribute.simple("voltage_name", pin, True)]
            group.add(Group("pg_pin", [pin], statements))
    power = next(pin for pin in cell.ports if cell.pins[pin] == "power")
    ground = next(pin for pin in cell.ports if cell.pins[pin] == "ground")

    capacitance = records["capacitance"]
    for pin in cell.inputs:
        if pin not in capacitance:
            raise WriterError(f"{name}: no capacitance for {pin}")
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        statements = [Attribute.simple("direction", "input"),
                      Attribute.simple("capacitance", _number((rise + fall) / 2)),
                      Attribute.simple("rise_capacitance", _number(rise)), Attribute.simple("fall_capacitance", _number(fall)),
                      Attribute.simple("max_transition", MAX_TRANSITION),
                      Attribute.simple("related_power_pin", power, True), Attribute.simple("related_ground_pin", ground, True)]
        if cell.pins[pin] == "clock":
            statements.insert(1, Attribute.simple("clock", "true", True))
        pin_group = Group("pin", [pin], statements)
        for timing_type in ("setup_rising", "hold_rising"):
            tables = [searches[0] for searches in cell.tables.values()
                      if searches[0].pin == pin and searches[0].timing_type == timing_type]
            if not tables:
                continue
            timing = Group("timing", [], [Attribute.simple("related_pin", cell.clock, True),
                                          Attribute.simple("timing_type", timing_type)])
            for one in sorted(tables, key=lambda table: table.edge != "rise"):
                found = records["constraint"].get(one.table_name)
                if not found:
                    raise WriterError(f"{name}: no raw results for {one.table_name}")
                xs, ys, values = grid(found, "data_slew", "clock_slew", lambda record: record["value_ps"] * 1e-12 / corner.time_unit)
                template = _template(library, "constraint", values.shape, CONSTRAINT_VARIABLES, templates)
                timing.add(_table(one.table, template, xs, ys, values))
            pin_group.add(timing)
        if cell.pins[pin] == "clock":
            pulses = pulse_timing(cell, corner, records, templates)
            if pulses is not None:
                pin_group.add(pulses)
        group.add(pin_group)

    output = Group("pin", [cell.output], [Attribute.simple("direction", "output"),
                                          Attribute.simple("function", cell.ff["function"], True),
                                          Attribute.simple("max_capacitance", _number(max(DELAY_LOADS))),
                                          Attribute.simple("max_transition", MAX_TRANSITION),
                                          Attribute.simple("related_power_pin", power, True),
                                          Attribute.simple("related_ground_pin", ground, True)])
    timing = Group("timing", [], [Attribute.simple("related_pin", cell.clock, True),
                                  Attribute.simple("timing_sense", "non_unate"), Attribute.simple("timing_type", "rising_edge")])
    for edge in ("rise", "fall"):
        found = records["delay"].get(edge)
        if not found:
            raise WriterError(f"{name}: no clock-to-Q results for Q {edge}")
        on_grid = [record for record in found if record.get("on_grid", True)]
        for kind, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
            xs, ys, values = grid(on_grid, "clock_slew", "load", lambda record: record[key])
            template = _template(library, "delay", values.shape, DELAY_VARIABLES, templates)
            timing.add(_table(kind, template, xs, ys, values))
    output.add(timing)
    group.add(output)
    return group


def largest(state_records):
    """One record a slew pair with the largest value over the states, which is the one a table searched in
    several sensitising states must hold. Each record names the state that set it and keeps every state's value.
    The states must cover the same pairs; two equal values go to the state listed first."""
    by_pair = {}
    for state, records in state_records.items():
        seen = set()
        for record in records:
            pair = (record["data_slew"], record["clock_slew"])
            if pair in seen:
                raise WriterError(f"{record.get('cell')}: state {state or 'single'} has pair {pair} twice")
            seen.add(pair)
            by_pair.setdefault(pair, {})[state] = record
    chosen = []
    for pair, states in by_pair.items():
        if set(states) != set(state_records):
            missing = sorted(set(state_records) - set(states))
            raise WriterError(f"pair {pair} lacks states {missing}")
        best = max(state_records, key=lambda state: states[state]["value_ps"])
        chosen.append({**states[best], "state": best, "state_values_ps": {state: states[state]["value_ps"] for state in state_records}})
    return chosen


def records_of(cell, corner, root=raw.RAW):
    """{"constraint": {table: records}, "delay": {edge: records}, "capacitance": {pin: {edge: value}},
    "pulse": {table: records}} from raw files; a table searched in several states holds the largest value of its states
    at each pair."""
    found = {"constraint": {}, "delay": {}, "capacitance": {}, "pulse": {}}
    for table_name, searches in cell.tables.items():
        found["constraint"][table_name] = largest(
            {one.state: raw.read(raw.path(corner.name, cell.name, f"constraint.{one.name}", root)) for one in searches})
    for table_name, searches in cell.pulse_tables.items():
        found["pulse"][table_name] = largest(
            {one.state: raw.read(raw.path(corner.name, cell.name, f"pulse.{one.name}", root)) for one in searches})
    for edge in ("rise", "fall"):
        found["delay"][edge] = raw.read(raw.path(corner.name, cell.name, f"delay.{edge}", root))
    for record in raw.read(raw.path(corner.name, cell.name, "capacitance", root)):
        found["capacitance"].setdefault(record["pin"], {})[record["edge"]] = record["value"]
    return found


def library(name, corner, cells, root=raw.RAW):
    """The library group for these cells, rebuilt from raw results alone."""
    templates = {}
    top = header(name, corner)
    groups = [cell_group(cell, corner, records_of(cell, corner, root), templates, top) for cell in cells]
    for template in templates.values():
        top.add(template)
    for group in groups:
        top.add(group)
    return top


def write_library(name, corner, cells, path, comment, root=raw.RAW):
    top = library(name, corner, cells, root)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    write(top, path, comment=comment)
    return top
