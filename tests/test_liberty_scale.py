import gzip
import re
import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from bihold.cli import main
from bihold.liberty import Attribute, LibertyError, Value, dumps, is_number, read, write
from bihold.liberty import scalekits
from bihold.liberty.scale import clamp, scale_tables, scale_units

CASES = Path(__file__).parent / "cases" / "liberty"
SCALE = CASES / "scale"
UNITS = SCALE / "units.lib"
TOKEN = re.compile(r"[^,\s\\]+")


@pytest.fixture(scope="module")
def lib():
    return read(UNITS)


def cell(library):
    return library.group("cell", "bh_dff_1")


def timing(library, pin, timing_type):
    for t in cell(library).group("pin", pin).groups("timing"):
        if t.get("timing_type") == timing_type:
            return t
    raise AssertionError(f"no {timing_type} timing on {pin}")


def rows(group):
    return [v.text for v in group.attribute("values").values]


def index(group, n):
    return group.attribute(f"index_{n}").values[0].text


def template(library, name):
    return [g for g in library.groups() if g.type.endswith("_template") and g.name == name][0]


def texts(attribute):
    return [v.text for v in attribute.values]


# HAND VALUES, ns TO ps

def test_delay_entry_ns_to_ps(lib):
    out = scale_units(lib, time_unit="1ps")
    rise = timing(out, "Q", "rising_edge").group("cell_rise")
    # 0.0123 ns = 12.3 ps, 0.2841 ns = 284.1 ps
    assert rows(rise) == ["12.3, 284.1", "302.4, 553.3"]


def test_index_entry_follows_template_variable(lib):
    out = scale_units(lib, time_unit="1ps")
    rise = timing(out, "Q", "rising_edge").group("cell_rise")
    # own index_1 (input_net_transition): 0.0100 ns = 10.0 ps
    assert index(rise, 1) == "10.0, 250.0"
    delay = template(out, "bh_delay_2x2")
    assert index(delay, 1) == "10, 500"
    # index_2 is total_output_net_capacitance: not a time
    assert index(delay, 2) == "0.0005, 0.05"


def test_time_only_leaves_capacitance_and_energy(lib):
    out = scale_units(lib, time_unit="1ps")
    clock = cell(out).group("pin", "CLK")
    assert texts(clock.attribute("capacitance")) == ["0.00178"]
    assert rows(clock.group("internal_power").group("rise_power")) == ["0.0050828, 0.0061234"]
    assert texts(clock.attribute("min_pulse_width_high")) == ["125"]
    assert texts(out.attribute("default_max_transition")) == ["1500"]


def test_scientific_entry_stays_scientific(lib):
    out = scale_units(lib, time_unit="1ps")
    fall = timing(out, "Q", "rising_edge").group("cell_fall")
    # 1.23e-02 ns = 12.3 ps, 2.5E-01 ns = 250 ps
    assert rows(fall)[0] == "1.23e+1, 2.5e+2"


def test_ccs_reference_time(lib):
    out = scale_units(lib, time_unit="1ps")
    vector = timing(out, "Q", "rising_edge").group("output_current_rise").group("vector")
    # 0.0104 ns = 10.4 ps
    assert texts(vector.attribute("reference_time")) == ["10.4"]
    assert index(vector, 3) == "11, 13, 16, 22"
    assert index(vector, 2) == "0.0005"
    assert rows(vector) == ["0.0121, 0.0873, 0.0412, 0.0025"]  # current


def test_driver_waveform_values_are_times(lib):
    out = scale_units(lib, time_unit="1ps")
    waveform = out.group("normalized_driver_waveform")
    assert rows(waveform) == ["1, 4, 9", "50, 200, 450"]
    assert index(template(out, "bh_waveform_2x3"), 2) == "0.1, 0.5, 0.9"  # normalized_voltage


# HAND VALUES, pf TO ff

def test_capacitance_attribute_pf_to_ff(lib):
    out = scale_units(lib, capacitive_load_unit="1ff")
    clock = cell(out).group("pin", "CLK")
    # 0.00178 pf = 1.78 ff (0.00178 * 1000 in float is 1.7799999999999998)
    assert texts(clock.attribute("capacitance")) == ["1.78"]
    assert texts(clock.attribute("rise_capacitance_range")) == ["1.7", "1.84"]
    assert rows(clock.group("receiver_capacitance").group("receiver_capacitance1_rise")) == ["1.61, 1.65"]
    assert texts(out.group("wire_load").attribute("capacitance")) == ["0.2"]
    assert texts(cell(out).group("pin", "Q").attribute("max_capacitance")) == ["50"]


def test_internal_power_energy_follows_capacitance(lib):
    out = scale_units(lib, capacitive_load_unit="1ff")
    clock = cell(out).group("pin", "CLK")
    # energy = voltage^2 * capacitance: 0.0050828 pJ at 1 V = 5.0828 fJ
    rise = clock.group("internal_power").group("rise_power")
    assert rows(rise) == ["5.0828, 6.1234"]
    assert rows(cell(out).group("pin", "D").group("internal_power").group("rise_power")) == ["3.1"]
    power = template(out, "bh_power_2x2")
    assert index(power, 1) == "0.01, 0.5"
    assert index(power, 2) == "0.5, 50"
    rise_q = cell(out).group("pin", "Q").group("internal_power").group("rise_power")
    assert rows(rise_q) == ["11.2, 13.5", "11.8, 14.1"]


def test_capacitance_only_leaves_times(lib):
    out = scale_units(lib, capacitive_load_unit=(1, "ff"))
    rise = timing(out, "Q", "rising_edge").group("cell_rise")
    assert rows(rise) == ["0.0123, 0.2841", "0.3024, 0.5533"]
    assert index(rise, 1) == "0.0100, 0.2500"


def test_unchanged_names(lib):
    out = scale_units(lib, "1ps", "1ff")
    for name in ("nom_voltage", "nom_temperature", "input_threshold_pct_rise",
                 "slew_derate_from_library", "k_temp_cell_rise", "default_cell_leakage_power"):
        assert out.attribute(name) == lib.attribute(name), name
    assert out.attributes("voltage_map") == lib.attributes("voltage_map")
    assert out.group("operating_conditions") == lib.group("operating_conditions")
    wire = out.group("wire_load")
    for name in ("resistance", "slope", "fanout_length"):
        assert wire.attribute(name) == lib.group("wire_load").attribute(name), name
    assert texts(cell(out).attribute("area")) == ["20.0192"]
    assert texts(cell(out).group("leakage_power").attribute("value")) == ["0.0123"]


# UNIT ATTRIBUTES

def test_unit_attributes_keep_their_kind(lib):
    out = scale_units(lib, "1ps", "1ff")
    assert out.attribute("time_unit").values == [Value("1ps", Value.STRING)]
    assert out.attribute("capacitive_load_unit").values == [Value("1", Value.NUMBER), Value("ff", Value.WORD)]
    small = scale_units(read(CASES / "small.lib"), "10ps", ("1.0", "ff"))
    assert small.attribute("time_unit").values == [Value("10ps", Value.STRING)]
    assert small.attribute("capacitive_load_unit").values == [Value("1.0", Value.NUMBER), Value("ff", Value.STRING)]


def test_unit_forms_agree(lib):
    text = dumps(scale_units(lib, capacitive_load_unit="1ff"))
    assert dumps(scale_units(lib, capacitive_load_unit=(1, "ff"))) == text
    assert dumps(scale_units(lib, capacitive_load_unit="1 ff")) == text


# ORDERS AND ROUND TRIP

def test_ps_to_ns(lib):
    ps = scale_units(lib, time_unit="1ps")
    ns = scale_units(ps, time_unit="1ns")
    # 12.3 ps = 0.0123 ns
    assert rows(timing(ns, "Q", "rising_edge").group("cell_rise"))[0] == "0.0123, 0.2841"
    assert ns.attribute("time_unit").values[0].text == "1ns"


def first_rise_row(library):
    return rows(timing(library, "Q", "rising_edge").group("cell_rise"))[0]


def test_other_time_units(lib):
    assert first_rise_row(scale_units(lib, time_unit="10ps")) == "1.23, 28.41"
    assert first_rise_row(scale_units(lib, time_unit="100ps")) == "0.123, 2.841"
    assert first_rise_row(scale_units(lib, time_unit="1us")) == "0.0000123, 0.0002841"
    assert first_rise_row(scale_units(lib, time_unit="1ns")) == "0.0123, 0.2841"


def numbers(group):
    """Every group head and attribute value, numbers as Decimal."""
    out = []
    for g in group.walk():
        out.append((g.type, [a.source() for a in g.args]))
        for s in g.statements:
            if not isinstance(s, Attribute):
                continue
            for v in s.values:
                tokens = TOKEN.findall(v.text)
                if v.kind != Value.WORD and tokens and all(is_number(t) for t in tokens):
                    out.append((s.name, [Decimal(t) for t in tokens]))
                else:
                    out.append((s.name, v.source()))
    return out


def test_round_trip_ns_ps_ns(lib):
    there = scale_units(lib, "1ps", "1ff")
    back = scale_units(there, "1ns", "1pf")
    assert numbers(back) == numbers(lib)
    assert numbers(there) != numbers(lib)


def test_input_not_modified(lib):
    before = dumps(lib)
    scale_units(lib, "1ps", "1ff")
    scale_tables(lib, "1.1", ["cell_rise"])
    clamp(lib, "bh_scale_clamped")
    assert dumps(lib) == before


def test_result_is_a_new_tree(lib):
    out = scale_units(lib, "1ps", "1ff")
    cell(out).set("area", "1.0")
    cell(out).group("pin", "D").statements.clear()
    assert texts(cell(lib).attribute("area")) == ["20.0192"]
    assert cell(lib).group("pin", "D").statements


# SCALE ERRORS

@pytest.mark.parametrize("case, line, words", [
    ("unknown_attribute.lib", 9, "bh_drive_strength"),
    ("unknown_quoted.lib", 8, "bh_corner_slews"),
    ("unknown_table.lib", 16, "bh_rise_delay"),
    ("unknown_variable.lib", 5, "bh_input_slope"),
    ("no_time_unit.lib", 1, "no time_unit"),
    ("bad_time_unit.lib", 2, "1 fortnight"),
    ("bad_capacitive_load_unit.lib", 3, "xf"),
])
def test_bad_library_fails_with_file_and_line(case, line, words):
    library = read(SCALE / case)
    with pytest.raises(LibertyError) as error:
        scale_units(library, "1ps", "1ff")
    assert error.value.file == str(SCALE / case)
    assert error.value.line == line
    assert words in error.value.message
    if case.startswith("unknown_attribute") or case.startswith("unknown_quoted"):
        assert f"(declare it with --dimensionless {words} if it is a count or ratio)" in error.value.message


@pytest.mark.parametrize("unit", ["1 fortnight", "1xs", "2ns", "1", "ns", "", "1s"])
def test_unknown_time_unit_fails(lib, unit):
    with pytest.raises(LibertyError, match="not a time unit"):
        scale_units(lib, time_unit=unit)


@pytest.mark.parametrize("unit", ["1xf", "1 farad", (0, "ff"), (-1, "pf"), (1, "nf"), ("x", "ff"), "ff", 1])
def test_unknown_capacitance_unit_fails(lib, unit):
    with pytest.raises(LibertyError, match="not a capacitance unit"):
        scale_units(lib, capacitive_load_unit=unit)


def test_inexact_unit_ratio_fails(lib):
    # 1 pf / 3 ff = 333.33...
    with pytest.raises(LibertyError, match="no exact decimal value"):
        scale_units(lib, capacitive_load_unit=(3, "ff"))


def test_no_unit_given_fails(lib):
    with pytest.raises(LibertyError):
        scale_units(lib)


# DEFINE (NAME, GROUP, string)

def scaled(case, *units, **options):
    return scale_units(read(SCALE / case), *units, **options)


def fails_at(case, line, words, units=("1ps", "1ff"), **options):
    with pytest.raises(LibertyError) as error:
        scaled(case, *units, **options)
    assert (error.value.file, error.value.line) == (str(SCALE / case), line)
    for word in words:
        assert word in error.value.message
    return error.value


def test_define_string_is_left_as_it_is():
    out = scaled("define_string.lib", "1ps", "1ff")
    assert texts(out.attribute("clk_width")) == ["1.00E-05"]
    pwrdet = out.group("cell", "bh_pwrdet_1")
    assert pwrdet.group("pin", "A").attribute("ref_state").values == [Value("1", Value.STRING)]
    # Declared string, so a bare 0 is text as well
    assert pwrdet.group("pin", "X").attribute("ref_state").values == [Value("0", Value.NUMBER)]
    # 0.0482 pf = 48.2 ff, 0.0412 ns = 41.2 ps
    assert texts(pwrdet.group("pin", "A").attribute("capacitance")) == ["48.2"]
    assert rows(pwrdet.group("pin", "X").group("timing").group("cell_rise")) == ["41.2, 93.3"]


def test_define_string_is_what_leaves_clk_width():
    library = read(SCALE / "define_string.lib")
    library.statements.remove(library.attributes("define")[0])
    with pytest.raises(LibertyError) as error:
        scale_units(library, "1ps")
    assert error.value.line == 7 and "clk_width in library" in error.value.message


@pytest.mark.parametrize("values", [["clk_width", "library"], ["clk_width", "library", "String"],
                                    ["clk_width", "cell", "string"]])
def test_garbled_or_misplaced_define_leaves_attribute_unknown(values):
    library = read(SCALE / "define_string.lib")
    define = library.attributes("define")[0]
    define.values = [Value(v, Value.WORD) for v in values]
    with pytest.raises(LibertyError, match="clk_width in library has no known dimension"):
        scale_units(library, "1ps")


def test_define_string_holds_only_in_its_group():
    fails_at("define_string_other_group.lib", 7, ["ref_state in cell", "--dimensionless ref_state"])


def test_define_float_does_not_make_dimensionless():
    fails_at("define_float.lib", 6, ["clk_width in library", "--dimensionless clk_width"])


def test_define_string_of_converted_attribute_fails():
    fails_at("define_string_dimensioned.lib", 3, ["max_transition", "dimension time"])


# COUNTS AND RATIOS

def test_count_attributes_unchanged_and_times_converted():
    out = scaled("count_attributes.lib", "1ps", "1ff")
    ram = out.group("cell", "bh_ram_64x8")
    memory = ram.group("memory")
    assert (texts(memory.attribute("address_width")), texts(memory.attribute("word_width"))) == (["6"], ["8"])
    # 1.57 ns = 1570 ps, 0.0251 pf = 25.1 ff
    assert texts(ram.group("pin", "CLK").attribute("min_period")) == ["1570"]
    assert texts(ram.group("pin", "CLK").attribute("capacitance")) == ["25.1"]
    pad = out.group("cell", "bh_padout_4ma")
    assert (texts(pad.attribute("pad_drivers")), texts(pad.attribute("bond_pads"))) == (["1"], ["1"])
    assert texts(pad.group("pin", "PAD").attribute("drive_current")) == ["4"]
    # 30.0 pf = 30000 ff, 1.0412 ns = 1041.2 ps
    assert texts(pad.group("pin", "PAD").attribute("max_capacitance")) == ["30000"]
    assert rows(pad.group("pin", "PAD").group("timing").group("cell_rise")) == ["1041.2, 1293.3"]


def test_quoted_ratios_unchanged_and_quoted_time_converted():
    original = read(SCALE / "quoted_ratio.lib")
    out = scale_units(original, "1ps", "1ff")
    for name in ("snps_predriver_ratio", "zstate_leak_threshold_pct",
                 "three_state_pullup_res", "three_state_pulldn_res"):
        assert out.attribute(name) == original.attribute(name), name
    # "1.5" ns = "1500" ps, still quoted
    assert out.attribute("default_max_transition").values == [Value("1500", Value.STRING)]


@pytest.mark.parametrize("case, failure", [
    ("define_string.lib", None),
    ("define_string_other_group.lib", 7),
    ("define_string_dimensioned.lib", 3),
    ("define_float.lib", 6),
    ("count_attributes.lib", None),
    ("quoted_ratio.lib", None),
    ("dimensionless_option.lib", 10),
])
@pytest.mark.parametrize("units", [("1ps", None), (None, "1ff")])
def test_case_passes_or_fails_in_either_unit(case, failure, units):
    if failure is None:
        scaled(case, *units)
    else:
        fails_at(case, failure, [], units)


# --dimensionless

def test_dimensionless_names_each_attribute():
    fails_at("dimensionless_option.lib", 10, ["bh_finger_count in cell", "--dimensionless bh_finger_count"])
    fails_at("dimensionless_option.lib", 17, ["bh_skew_ratio in pin", "--dimensionless bh_skew_ratio"],
             dimensionless="bh_finger_count")
    out = scaled("dimensionless_option.lib", "1ps", "1ff", dimensionless=["bh_finger_count", "bh_skew_ratio", "area"])
    buffer = out.group("cell", "bh_buf_4")
    assert texts(buffer.attribute("bh_finger_count")) == ["4"]
    assert buffer.group("pin", "X").attribute("bh_skew_ratio").values == [Value("0.85", Value.STRING)]
    # 0.0023 pf = 2.3 ff, 1.5 ns = 1500 ps, 0.0933 ns = 93.3 ps
    assert texts(buffer.group("pin", "A").attribute("capacitance")) == ["2.3"]
    assert texts(buffer.group("pin", "X").attribute("max_transition")) == ["1500"]
    assert rows(buffer.group("pin", "X").group("timing").group("cell_rise")) == ["41.2, 93.3"]


@pytest.mark.parametrize("name, words", [
    ("capacitance", "has dimension capacitance"),
    ("max_transition", "has dimension time"),
    ("cell_rise", "has dimension time"),
    ("input_net_transition", "has dimension time"),
    ("rise_power", "has dimension energy"),
    ("vih", "has dimension voltage"),
    ("drive_current", "has dimension current"),
    ("values", "reads values itself"),
    ("index_1", "reads index_1 itself"),
    ("variable_2", "reads variable_2 itself"),
    ("time_unit", "reads time_unit itself"),
    ("", "not an attribute name"),
    ("1x", "not an attribute name"),
    ("bh finger", "not an attribute name"),
    (None, "not an attribute name"),
])
def test_wrong_dimensionless_fails(name, words):
    with pytest.raises(LibertyError, match=words):
        scaled("dimensionless_option.lib", "1ps", dimensionless=["bh_finger_count", name])


# COMMAND

def test_command_dimensionless(tmp_path, capsys):
    case = str(SCALE / "dimensionless_option.lib")
    out = tmp_path / "scaled.lib"
    assert main(["liberty", "scale", case, "--time-unit", "1ps", "--dimensionless", "bh_finger_count",
                 "bh_skew_ratio", "-o", str(out)]) == 0
    assert rows(read(out).group("cell", "bh_buf_4").group("pin", "X").group("timing").group("cell_rise")) == \
        ["41.2, 93.3"]


@pytest.mark.parametrize("options, words", [
    (["--time-unit", "1ps"], f"{SCALE / 'dimensionless_option.lib'}:10: numeric attribute bh_finger_count in cell "
                             "has no known dimension (declare it with --dimensionless bh_finger_count"),
    (["--time-unit", "1ps", "--dimensionless", "bh_finger_count", "capacitance"],
     "--dimensionless capacitance: capacitance has dimension capacitance"),
    (["--factor", "1.1", "--tables", "cell_rise", "--dimensionless", "bh_finger_count"],
     "--dimensionless goes with --time-unit or --capacitive-load-unit"),
])
def test_command_dimensionless_errors(tmp_path, capsys, options, words):
    out = tmp_path / "scaled.lib"
    assert main(["liberty", "scale", str(SCALE / "dimensionless_option.lib"), *options, "-o", str(out)]) == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_command_count_and_define_cases(tmp_path):
    for case in ("count_attributes.lib", "quoted_ratio.lib", "define_string.lib"):
        out = tmp_path / case
        assert main(["liberty", "scale", str(SCALE / case), "--capacitive-load-unit", "1ff", "-o", str(out)]) == 0
    assert texts(read(tmp_path / "count_attributes.lib").group("cell", "bh_padout_4ma").group("pin", "PAD")
                 .attribute("max_capacitance")) == ["30000"]


# FACTOR ON TABLE KINDS

def test_factor_on_cell_rise(lib):
    out = scale_tables(lib, "1.1", ["cell_rise"])
    rise = timing(out, "Q", "rising_edge").group("cell_rise")
    # 0.0123 * 1.1 = 0.01353 (0.013530000000000002 in float), 0.2841 * 1.1 = 0.31251
    assert rows(rise)[0] == "0.01353, 0.31251"
    assert index(rise, 1) == "0.0100, 0.2500"
    assert rows(timing(out, "Q", "rising_edge").group("cell_fall")) == \
        rows(timing(lib, "Q", "rising_edge").group("cell_fall"))


def test_factor_forms_agree(lib):
    text = dumps(scale_tables(lib, "1.1", ["cell_rise"]))
    assert dumps(scale_tables(lib, 1.1, ["cell_rise"])) == text
    assert dumps(scale_tables(lib, Decimal("1.10"), "cell_rise")) == text


@pytest.mark.parametrize("kinds", [["cell_rse"], ["cell_rise", "cell_rse"], ["timing"], []])
def test_factor_on_missing_kind_fails(lib, kinds):
    with pytest.raises(LibertyError) as error:
        scale_tables(lib, 2, kinds)
    if kinds:
        assert error.value.file == str(UNITS) and error.value.line == 1


@pytest.mark.parametrize("factor", ["x", float("nan"), float("inf"), True, None])
def test_bad_factor_fails(lib, factor):
    with pytest.raises(LibertyError):
        scale_tables(lib, factor, ["cell_rise"])


# CLAMP

def test_clamp_hold_entries(lib):
    out, count = clamp(lib, "bh_scale_clamped")
    hold = timing(out, "D", "hold_rising")
    assert rows(hold.group("rise_constraint")) == ["0.0, 0.0", "0.0142, 0.0"]
    assert rows(hold.group("fall_constraint")) == ["0.0, 0.0044", "0.0391, 0.0650"]
    assert count == 4
    assert timing(out, "D", "setup_rising") == timing(lib, "D", "setup_rising")
    assert out.args == [Value("bh_scale_clamped", Value.WORD)]


def test_clamp_keeps_quoted_name():
    small = read(CASES / "small.lib")
    out, count = clamp(small, "bh_small_clamped", timing_types=["setup_rising"])
    assert out.args == [Value("bh_small_clamped", Value.STRING)]
    assert count == 4


def test_clamp_chosen_tables_and_cells(lib):
    _, count = clamp(lib, "bh_scale_clamped", tables=["rise_constraint"])
    assert count == 3
    _, count = clamp(lib, "bh_scale_clamped", cells=["bh_dff_1"])
    assert count == 4
    _, count = clamp(lib, "bh_scale_clamped", timing_types=["setup_rising", "hold_rising"])
    assert count == 6


def test_clamp_with_nothing_negative(lib):
    once, _ = clamp(lib, "bh_scale_clamped")
    twice, count = clamp(once, "bh_scale_clamped")
    assert count == 0
    assert dumps(twice) == dumps(once)


@pytest.mark.parametrize("options, words", [
    ({"timing_types": ["rising_edge"]}, "not a constraint type"),
    ({"timing_types": ["combinational"]}, "not a constraint type"),
    ({"tables": ["cell_rise"]}, "not a constraint table"),
    ({"cells": ["bh_nocell_1"]}, "no cell bh_nocell_1"),
    ({"timing_types": ["recovery_rising"]}, "no rise_constraint or fall_constraint table"),
    ({"timing_types": []}, "at least one"),
    ({"name": ""}, "bad library name"),
    ({"name": "1bh"}, "bad library name"),
    ({"name": "bh scale"}, "bad library name"),
    ({"name": 'bh"scale'}, "bad library name"),
    ({"name": None}, "bad library name"),
])
def test_clamp_errors(lib, options, words):
    options = dict(options)
    name = options.pop("name", "bh_scale_clamped")
    with pytest.raises(LibertyError, match=words) as error:
        clamp(lib, name, **options)
    if words.startswith("no "):
        assert error.value.file == str(UNITS) and error.value.line == 1


# KIT FILES

def run_sta(directory, library, cell):
    """Output lines of OpenSTA on one cell driving a 10 fF load from a 100 ps input, in ps and fF."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    netlist = directory / "one.v"
    netlist.write_text(
        "module one (a, y);\n"
        "  input a;\n"
        "  output y;\n"
        f"  {cell} u1 (.A(a), .Y(y));\n"
        "endmodule\n")
    script = directory / "check.tcl"
    script.write_text(
        f"read_liberty {library}\n"
        "set_cmd_units -time ps -capacitance ff\n"
        f"puts \"bihold capacitance [get_property [get_lib_pins */{cell}/A] capacitance]\"\n"
        f"read_verilog {netlist}\n"
        "link_design one\n"
        "set_input_transition 100 [get_ports a]\n"
        "set_load 10 [get_ports y]\n"
        "report_checks -unconstrained -to y -digits 6 -fields {slew cap}\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=300, cwd=directory)
    assert done.returncode == 0, done.stdout + done.stderr
    return (done.stdout + done.stderr).splitlines()


def sta_numbers(lines):
    """Pin capacitance, then the cap, slew, delay and time columns of the input and cell rows."""
    out = []
    for line in lines:
        if line.startswith("bihold capacitance") or " a (in)" in line or " u1/Y (" in line \
                or "data arrival time" in line:
            out.extend(float(x) for x in re.findall(r"-?[0-9]+\.[0-9]+", line))
    return out


KIT_CASES = [
    # (library, cell, input pin capacitance in pf and ff, first cell_rise entry in ns and ps)
    ("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
     "sky130_fd_sc_hd__inv_1", ("0.0023020000", "2.3020000"), ("0.0203433000", "20.3433000")),
    ("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
     "sg13g2_inv_1", ("0.00286745", "2.86745"), ("0.0205647", "20.5647")),
]


@pytest.mark.kit
@pytest.mark.parametrize("relative, cell_name, capacitance, delay", KIT_CASES)
def test_kit_scale_to_ps_and_ff(kit_file, tmp_path, relative, cell_name, capacitance, delay):
    path = kit_file(relative)
    original = read(path)
    out = scale_units(original, "1ps", "1ff")

    # Hand values against the input's text
    for library, (cap_text, delay_text) in ((original, (capacitance[0], delay[0])),
                                            (out, (capacitance[1], delay[1]))):
        scaled_cell = library.group("cell", cell_name)
        assert texts(scaled_cell.group("pin", "A").attribute("capacitance")) == [cap_text]
        rise = scaled_cell.group("pin", "Y").group("timing").group("cell_rise")
        assert TOKEN.findall(rows(rise)[0])[0] == delay_text

    # OpenSTA reads the result and finds the same arc, in ps and fF, as on the kit file
    scaled_path = tmp_path / "scaled.lib"
    write(out, scaled_path)
    lines = run_sta(tmp_path, scaled_path, cell_name)
    assert [line for line in lines if "Warning" in line or "Error" in line] == []
    scaled = sta_numbers(lines)
    reference = sta_numbers(run_sta(tmp_path, path, cell_name))
    assert len(scaled) == len(reference) == 10
    assert scaled == pytest.approx(reference, rel=1e-6, abs=2e-6)


# KIT SURVEY

def survey_tree(tmp_path, monkeypatch, skip=()):
    """A PDK_ROOT and FLOW_HOME with one folder a survey glob, plus a folder of Python files."""
    pdk, flow = tmp_path / "pdk", tmp_path / "flow"
    places = {
        "sky130": pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib/units.lib",
        "hdll": pdk / "sky130_fd_sc_hdll/nldm/count_attributes.lib.gz",
        "sg13g2": pdk / "ihp-sg13g2/libs.ref/sg13g2_io/lib/unknown_attribute.lib",
        "platform": flow / "platforms/asap7/lib/NLDM/quoted_ratio.lib",
        "ram": flow / "platforms/sky130ram/bh_ram_64x8/define_string.lib",
    }
    for key, path in places.items():
        if key in skip:
            continue
        path.parent.mkdir(parents=True)
        source = (SCALE / path.name.removesuffix(".gz")).read_bytes()
        path.write_bytes(gzip.compress(source) if path.name.endswith(".gz") else source)
    (flow / "platforms/sky130ram/configs").mkdir(parents=True)
    (flow / "platforms/sky130ram/configs/bh_ram_64x8.py").write_text("word_size = 8\n")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("FLOW_HOME", str(flow))
    return places


def test_survey_finds_liberty_in_every_folder(tmp_path, monkeypatch):
    places = survey_tree(tmp_path, monkeypatch)
    found, empty = scalekits.survey_folders()
    assert sorted(p for files in found.values() for p in files) == sorted(places.values())
    assert found[tmp_path / "flow/platforms/asap7/lib"] == [places["platform"]]
    assert empty == [tmp_path / "flow/platforms/sky130ram/configs"]


def test_survey_without_a_folder_or_root_fails(tmp_path, monkeypatch):
    survey_tree(tmp_path, monkeypatch, skip=("hdll",))
    with pytest.raises(LibertyError, match="no Liberty file in .*sky130_fd_sc_hdll/nldm"):
        scalekits.survey_folders()
    monkeypatch.delenv("FLOW_HOME")
    assert scalekits.main([]) == 2


def test_scale_file_results(tmp_path):
    assert scalekits.scaled(scalekits.scale_file(UNITS))
    unknown = scalekits.scale_file(SCALE / "unknown_attribute.lib")
    assert unknown["read"] is None
    assert unknown["time"] == unknown["capacitance"]
    assert unknown["time"]["line"] == 9 and "--dimensionless bh_drive_strength" in unknown["time"]["message"]
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library (bh_garbled) {\n    time_unit : "1ns";\n    cell (bh_buf_1) {\n')
    result = scalekits.scale_file(garbled)
    assert result["read"]["line"] is not None and not scalekits.scaled(result)
    assert scalekits.opensta_refuses(result)
    assert scalekits._opensta_text(result["sta"]).startswith("refuses it: Error")
    assert unknown["sta"] is None


def test_a_file_opensta_reads_and_we_refuse_is_told_apart():
    # OpenSTA warns on the leading plus and reads the library; our reader refuses it.
    result = scalekits.scale_file(CASES / "bad" / "bad_number_plus.lib")
    assert result["read"]["line"] == 291
    assert not scalekits.opensta_refuses(result)
    assert scalekits._opensta_text(result["sta"]).startswith("reads it: 2 cells, ")
    assert not scalekits.opensta_refuses({"sta": None})


def test_a_missing_opensta_is_not_counted_as_refusing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = scalekits.scale_file(CASES / "bad" / "bad_number_plus.lib")
    assert not scalekits.opensta_refuses(result) and scalekits.opensta_not_run(result)
    assert scalekits._opensta_text(result["sta"]) == "could not run: sta is not on PATH"
    folder = CASES / "bad"
    text = scalekits.report({folder: [folder / "bad_number_plus.lib"]}, [], {result["path"]: result}, "run", 1.0)
    assert "refuses 0 of the 1 as well and could not run on 1." in text


def test_library_in_ps_and_ff_goes_to_ns_and_pf():
    library = read(CASES / "small.lib")
    assert scalekits._new_units(library) == ("1ps", "1ff")
    library.set("time_unit", "1ps", quoted=True)
    library.attribute("capacitive_load_unit").values[1] = Value("ff", Value.WORD)
    assert scalekits._new_units(library) == ("1ns", "1pf")


def test_survey_report_counts_and_lists_failures(tmp_path, monkeypatch):
    places = survey_tree(tmp_path, monkeypatch)
    report = tmp_path / "reports/scale_kits.md"
    assert scalekits.main(["--report", str(report)]) == 1
    text = report.read_text()
    assert text.startswith("# Unit scaling of the machine's Liberty\n\nGenerated by "
                           f"`python -m bihold.liberty.scalekits --report {report}` at ")
    sg13g2 = places["sg13g2"].parent
    assert f"| {sg13g2} | 1 | 0 | 1 |" in text
    assert f"| {places['hdll'].parent} | 1 | 1 | 0 |" in text
    assert "| all | 5 | 4 | 1 |" in text
    assert "Of the 1 files that failed, 0 could not be read and 1 were read and failed in scale_units. " \
           "OpenSTA's read_liberty, run on each file that could not be read, refuses 0 of the 0 as well." in text
    assert f"| {sg13g2} | unknown_attribute.lib | 9 | time and capacitance | numeric attribute " \
           "bh_drive_strength in pin has no known dimension" in text
    assert "if it is a count or ratio) | - |" in text
    assert "sky130ram/configs" in text


def test_a_wrong_dimensionless_name_is_refused_before_the_library_is_read(tmp_path, capsys):
    missing = tmp_path / "missing.lib"
    assert main(["liberty", "scale", str(missing), "--time-unit", "1ps", "--dimensionless", "max_transition",
                 "-o", str(tmp_path / "out.lib")]) == 2
    error = capsys.readouterr().err
    assert "--dimensionless max_transition: max_transition has dimension time" in error
    assert "missing.lib" not in error
