import time
from pathlib import Path

import pytest

from bihold.liberty import Attribute, LibertyError, Value, parse, read
from bihold.liberty.diff import Difference, diff, diff_files

REPEATED = Path(__file__).parent / "cases" / "liberty" / "diff" / "repeated.lib"
TEXT = REPEATED.read_text()
SHIFT = 2  # lines put above the library in B

LIBRARY = "library (bh_repeated)"
MUX = LIBRARY + "/cell (bh_mux2_rep)"
PIN_X = MUX + "/pin (X)"
TIMING_POSITIVE = PIN_X + "/timing [related_pin=A, timing_type=combinational, timing_sense=positive_unate]"
TIMING_NEGATIVE = PIN_X + "/timing [related_pin=A, timing_type=combinational, timing_sense=negative_unate]"
TIMING_S = PIN_X + "/timing [related_pin=S, timing_type=combinational]"


def pair():
    """Two parses of repeated.lib; B's lines are SHIFT further down."""
    a = parse(TEXT, filename="a.lib")
    b = parse("/* B */\n\n" + TEXT, filename="b.lib")
    return a, b


# NAVIGATION

def mux(lib):
    return lib.group("cell", "bh_mux2_rep")


def pin_x(lib):
    return mux(lib).group("pin", "X")


def timing(lib, related_pin, sense):
    found = [g for g in pin_x(lib).groups("timing")
             if g.get("related_pin") == related_pin and g.get("timing_sense") == sense]
    assert len(found) == 1
    return found[0]


def leakage(lib, n):
    return mux(lib).groups("leakage_power")[n]


def ccsn(lib, n):
    return timing(lib, "S", None).groups("ccsn_first_stage")[n]


def ccs_vector(lib, n):
    return timing(lib, "A", "positive_unate").group("output_current_rise").groups("vector")[n]


# EDITS

def set_entry(attribute, row, column, number):
    entries = attribute.values[row - 1].text.split(",")
    entries[column - 1] = " " + repr(number)
    attribute.values[row - 1] = Value.string(",".join(entries))


def set_value(attribute, position, value):
    attribute.values[position - 1] = Value.of(value)


def one_difference(path, message, line):
    return [Difference(path, message, "a.lib", line, "b.lib", line + SHIFT)]


# CASE FILE

def test_case_reads_and_has_every_repeat():
    lib = read(REPEATED)
    assert [g.get("timing_sense") for g in pin_x(lib).groups("timing")] == [
        "positive_unate", "negative_unate", None]
    assert [g.get("when") for g in mux(lib).groups("leakage_power")] == ["!A&!S", "A&!S", "S", "S"]
    assert [g.get("when") for g in pin_x(lib).groups("internal_power")] == ["!S", "S"]
    vectors = timing(lib, "A", "positive_unate").group("output_current_rise").groups("vector")
    assert [v.get("reference_time") for v in vectors] == [0.012, 0.012]
    assert [v.get("index_1") for v in vectors] == [["0.0100000000"], ["0.5000000000"]]
    assert [g.args for g in timing(lib, "S", None).groups("ccsn_first_stage")] == [[], []]
    assert len(lib.attributes("voltage_map")) == 4
    assert len(lib.attributes("define")) == 2
    assert len(lib.group("wire_load").attributes("fanout_length")) == 3
    assert diff(lib, read(REPEATED)) == []


# ONE EDIT IN ONE MEMBER OF A REPEAT

SECOND_MEMBERS = [
    ("timing_sense", lambda lib: timing(lib, "A", "negative_unate").group("cell_rise").attribute("values"),
     lambda s: set_entry(s, 2, 1, 0.164),
     TIMING_NEGATIVE + "/cell_rise (bh_del_2_2)/values",
     "row 2 column 1: 0.163 in A, 0.164 in B; 1 entry differs"),
    ("leakage_power when", lambda lib: leakage(lib, 1).attribute("value"),
     lambda s: set_value(s, 1, 0.0203),
     MUX + "/leakage_power [when=A&!S]/value",
     "0.0202000000 in A, 0.0203 in B"),
    ("leakage_power equal key", lambda lib: leakage(lib, 3).attribute("value"),
     lambda s: set_value(s, 1, 0.0405),
     MUX + "/leakage_power [when=S] #2/value",
     "0.0404000000 in A, 0.0405 in B"),
    ("internal_power", lambda lib: pin_x(lib).groups("internal_power")[1].group("rise_power").attribute("values"),
     lambda s: set_entry(s, 1, 2, 0.0015),
     PIN_X + "/internal_power [related_pin=A, when=S]/rise_power (bh_pwr_2)/values",
     "row 1 column 2: 0.0014 in A, 0.0015 in B; 1 entry differs"),
    ("ccs vector values", lambda lib: ccs_vector(lib, 1).attribute("values"),
     lambda s: set_entry(s, 1, 3, 0.0005),
     TIMING_POSITIVE + "/output_current_rise/vector (bh_ccs) [reference_time=0.012, index_1=0.5, index_2=0.0005]/values",
     "row 1 column 3: 0.0003 in A, 0.0005 in B; 1 entry differs"),
    ("ccs vector time axis", lambda lib: ccs_vector(lib, 1).attribute("index_3"),
     lambda s: set_entry(s, 1, 2, 0.26),
     TIMING_POSITIVE + "/output_current_rise/vector (bh_ccs) [reference_time=0.012, index_1=0.5, index_2=0.0005]/index_3",
     "entry 2: 0.25 in A, 0.26 in B; 1 entry differs"),
    ("ccsn_first_stage", lambda lib: ccsn(lib, 1).attribute("miller_cap_rise"),
     lambda s: set_value(s, 1, 0.00051),
     TIMING_S + "/ccsn_first_stage #2/miller_cap_rise",
     "0.0005000000 in A, 0.00051 in B"),
    ("ccsn_first_stage table", lambda lib: ccsn(lib, 1).group("dc_current").attribute("values"),
     lambda s: set_entry(s, 2, 2, -0.46),
     TIMING_S + "/ccsn_first_stage #2/dc_current (bh_ccsn_dc)/values",
     "row 2 column 2: -0.47 in A, -0.46 in B; 1 entry differs"),
    ("ccsn vector", lambda lib: ccsn(lib, 1).group("output_voltage_fall").groups("vector")[1].attribute("values"),
     lambda s: set_entry(s, 1, 2, 0.91),
     TIMING_S + "/ccsn_first_stage #2/output_voltage_fall/vector (bh_ccsn_ovrf) [index_1=0.1, index_2=0.001]/values",
     "row 1 column 2: 0.9 in A, 0.91 in B; 1 entry differs"),
    ("voltage_map", lambda lib: lib.attributes("voltage_map")[1],
     lambda s: set_value(s, 2, 0.1),
     LIBRARY + "/voltage_map (VGND)",
     "value 2: 0.0000000000 in A, 0.1 in B"),
    ("define", lambda lib: lib.attributes("define")[1],
     lambda s: set_value(s, 3, Value.word("float")),
     LIBRARY + "/define (bh_note)",
     "value 3: string in A, float in B"),
    ("fanout_length", lambda lib: lib.group("wire_load").attributes("fanout_length")[1],
     lambda s: set_value(s, 2, 12.9),
     LIBRARY + "/wire_load (bh_small)/fanout_length (2)",
     "value 2: 12.8600000000 in A, 12.9 in B"),
    ("wire_load_from_area", lambda lib: lib.group("wire_load_selection").attributes("wire_load_from_area")[1],
     lambda s: set_value(s, 2, 1271),
     LIBRARY + "/wire_load_selection (bh_select)/wire_load_from_area (635)",
     "value 2: 1270.0000000000 in A, 1271.0 in B"),
]

FIRST_MEMBERS = [
    ("timing_sense", lambda lib: timing(lib, "A", "positive_unate").group("cell_rise").attribute("values"),
     lambda s: set_entry(s, 1, 1, 0.102),
     TIMING_POSITIVE + "/cell_rise (bh_del_2_2)/values",
     "row 1 column 1: 0.101 in A, 0.102 in B; 1 entry differs"),
    ("leakage_power when", lambda lib: leakage(lib, 0).attribute("value"),
     lambda s: set_value(s, 1, 0.0102),
     MUX + "/leakage_power [when=!A&!S]/value",
     "0.0101000000 in A, 0.0102 in B"),
    ("leakage_power equal key", lambda lib: leakage(lib, 2).attribute("value"),
     lambda s: set_value(s, 1, 0.0304),
     MUX + "/leakage_power [when=S] #1/value",
     "0.0303000000 in A, 0.0304 in B"),
    ("internal_power", lambda lib: pin_x(lib).groups("internal_power")[0].group("rise_power").attribute("values"),
     lambda s: set_entry(s, 1, 1, 0.0062),
     PIN_X + "/internal_power [related_pin=A, when=!S]/rise_power (bh_pwr_2)/values",
     "row 1 column 1: 0.0061 in A, 0.0062 in B; 1 entry differs"),
    ("ccs vector values", lambda lib: ccs_vector(lib, 0).attribute("values"),
     lambda s: set_entry(s, 1, 2, 0.0022),
     TIMING_POSITIVE + "/output_current_rise/vector (bh_ccs) [reference_time=0.012, index_1=0.01, index_2=0.0005]/values",
     "row 1 column 2: 0.0021 in A, 0.0022 in B; 1 entry differs"),
    ("ccsn_first_stage", lambda lib: ccsn(lib, 0).attribute("miller_cap_fall"),
     lambda s: set_value(s, 1, 0.00021),
     TIMING_S + "/ccsn_first_stage #1/miller_cap_fall",
     "0.0002200000 in A, 0.00021 in B"),
    ("voltage_map", lambda lib: lib.attributes("voltage_map")[0],
     lambda s: set_value(s, 2, 1.6),
     LIBRARY + "/voltage_map (VPWR)",
     "value 2: 1.8000000000 in A, 1.6 in B"),
    ("define", lambda lib: lib.attributes("define")[0],
     lambda s: set_value(s, 2, Value.word("pin")),
     LIBRARY + "/define (bh_grade)",
     "value 2: cell in A, pin in B"),
    ("fanout_length", lambda lib: lib.group("wire_load").attributes("fanout_length")[0],
     lambda s: set_value(s, 2, 6.5),
     LIBRARY + "/wire_load (bh_small)/fanout_length (1)",
     "value 2: 6.4300000000 in A, 6.5 in B"),
    ("wire_load_from_area", lambda lib: lib.group("wire_load_selection").attributes("wire_load_from_area")[0],
     lambda s: set_value(s, 3, "bh_large"),
     LIBRARY + "/wire_load_selection (bh_select)/wire_load_from_area (0)",
     "value 3: \"bh_small\" in A, bh_large in B"),
]


def _edit_one(find, edit, path, message):
    a, b = pair()
    line = find(a).line
    target = find(b)
    assert target.line == line + SHIFT
    edit(target)
    assert diff(a, b) == one_difference(path, message, line)


@pytest.mark.parametrize("find, edit, path, message",
                         [case[1:] for case in SECOND_MEMBERS], ids=[case[0] for case in SECOND_MEMBERS])
def test_edit_in_second_member(find, edit, path, message):
    _edit_one(find, edit, path, message)


@pytest.mark.parametrize("find, edit, path, message",
                         [case[1:] for case in FIRST_MEMBERS], ids=[case[0] for case in FIRST_MEMBERS])
def test_edit_in_first_member(find, edit, path, message):
    _edit_one(find, edit, path, message)


def test_repeated_attribute_with_equal_keys_pairs_in_order():
    text = ('library (bh_tags) {\n'
            '    bh_tag (a, 1);\n'
            '    bh_tag (b, 2);\n'
            '    bh_tag (a, 3);\n'
            '    voltage_map (VPWR, 1.8);\n'
            '    voltage_map (VPWR, 1.6);\n'
            '}\n')
    a = parse(text, "a.lib")
    b = parse(text.replace("(a, 3)", "(a, 4)").replace("1.6)", "1.5)"), "b.lib")
    assert diff(a, b) == [
        Difference("library (bh_tags)/bh_tag (a) #2", "value 2: 3 in A, 4 in B", "a.lib", 4, "b.lib", 4),
        Difference("library (bh_tags)/voltage_map (VPWR) #2", "value 2: 1.6 in A, 1.5 in B", "a.lib", 6, "b.lib", 6),
    ]


# DELETED AND SWAPPED MEMBERS

def test_deleted_second_member_is_a_count_difference():
    a, b = pair()
    mux(b).statements.remove(leakage(b, 3))
    assert diff(a, b) == [
        Difference(MUX + "/leakage_power [when=S]", "2 in A, 1 in B", "a.lib", 67, "b.lib", 67 + SHIFT),
        Difference(MUX + "/leakage_power [when=S] #2", "only in A", "a.lib", 71, None, None),
    ]


def test_deleted_second_ccsn_first_stage_is_a_count_difference():
    a, b = pair()
    timing(b, "S", None).statements.remove(ccsn(b, 1))
    assert diff(a, b) == [
        Difference(TIMING_S + "/ccsn_first_stage", "2 in A, 1 in B", "a.lib", 158, "b.lib", 158 + SHIFT),
        Difference(TIMING_S + "/ccsn_first_stage #2", "only in A", "a.lib", 168, None, None),
    ]


def test_deleted_second_vector_is_only_in_a():
    a, b = pair()
    rise = timing(b, "A", "positive_unate").group("output_current_rise")
    rise.statements.remove(rise.groups("vector")[1])
    assert diff(a, b) == [
        Difference(TIMING_POSITIVE + "/output_current_rise/vector (bh_ccs) "
                   "[reference_time=0.012, index_1=0.5, index_2=0.0005]", "only in A", "a.lib", 135, None, None),
    ]


def swap(statements, first, second):
    i, j = statements.index(first), statements.index(second)
    statements[i], statements[j] = statements[j], statements[i]


def test_swapped_groups_with_different_keys_give_no_difference():
    a, b = pair()
    swap(pin_x(b).statements, timing(b, "A", "positive_unate"), timing(b, "A", "negative_unate"))
    swap(mux(b).statements, leakage(b, 0), leakage(b, 1))
    vectors = ccsn(b, 1).group("output_voltage_fall")
    swap(vectors.statements, *vectors.groups("vector"))
    voltages = b.attributes("voltage_map")
    swap(b.statements, voltages[0], voltages[3])
    assert diff(a, b) == []


def test_swapped_members_with_equal_keys_differ():
    a, b = pair()
    swap(mux(b).statements, leakage(b, 2), leakage(b, 3))
    assert diff(a, b) == [
        Difference(MUX + "/leakage_power [when=S] #1/value", "0.0303000000 in A, 0.0404000000 in B",
                   "a.lib", 68, "b.lib", 72 + SHIFT),
        Difference(MUX + "/leakage_power [when=S] #2/value", "0.0404000000 in A, 0.0303000000 in B",
                   "a.lib", 72, "b.lib", 68 + SHIFT),
    ]


def test_swapped_ccsn_first_stages_differ():
    a, b = pair()
    swap(timing(b, "S", None).statements, ccsn(b, 0), ccsn(b, 1))
    found = diff(a, b)
    assert [(d.path, d.message) for d in found] == [
        (TIMING_S + "/ccsn_first_stage #1/is_inverting", "\"true\" in A, \"false\" in B"),
        (TIMING_S + "/ccsn_first_stage #1/miller_cap_fall", "0.0002200000 in A, 0.0002300000 in B"),
        (TIMING_S + "/ccsn_first_stage #1/miller_cap_rise", "0.0006000000 in A, 0.0005000000 in B"),
        (TIMING_S + "/ccsn_first_stage #1/dc_current (bh_ccsn_dc)/values",
         "row 1 column 1: 0.51 in A, 0.49 in B; row 1 column 2: -0.02 in A, -0.01 in B; "
         "row 2 column 1: 0.03 in A, 0.02 in B; 4 entries differ"),
        (TIMING_S + "/ccsn_first_stage #1/output_voltage_fall", "only in B"),
        (TIMING_S + "/ccsn_first_stage #2/is_inverting", "\"false\" in A, \"true\" in B"),
        (TIMING_S + "/ccsn_first_stage #2/miller_cap_fall", "0.0002300000 in A, 0.0002200000 in B"),
        (TIMING_S + "/ccsn_first_stage #2/miller_cap_rise", "0.0005000000 in A, 0.0006000000 in B"),
        (TIMING_S + "/ccsn_first_stage #2/dc_current (bh_ccsn_dc)/values",
         "row 1 column 1: 0.49 in A, 0.51 in B; row 1 column 2: -0.01 in A, -0.02 in B; "
         "row 2 column 1: 0.02 in A, 0.03 in B; 4 entries differ"),
        (TIMING_S + "/ccsn_first_stage #2/output_voltage_fall", "only in A"),
    ]


def test_absent_timing_sense_is_a_key_value():
    a, b = pair()
    negative = timing(b, "A", "negative_unate")
    negative.delete("timing_sense")
    assert diff(a, b) == [
        Difference(TIMING_NEGATIVE, "only in A", "a.lib", 144, None, None),
        Difference(PIN_X + "/timing [related_pin=A, timing_type=combinational]", "only in B",
                   None, None, "b.lib", 144 + SHIFT),
    ]


# FORMAT, ORDER AND TABLES

def test_identical_files_give_no_difference():
    assert diff_files(REPEATED, REPEATED) == []


def test_layout_comments_and_number_format_give_no_difference(tmp_path):
    text = TEXT
    for old, new in [
        ("    nom_voltage : 1.8000000000;", "nom_voltage:1.8; /* nominal */"),
        ('values ("0.1010000000, 0.3020000000", \\\n                        "0.1530000000, 0.3540000000");',
         'values ( "0.101,0.302" ,\n"0.153, 0.354" ) ;'),
        ('capacitance : 0.0017500000;', 'capacitance : "0.00175";'),
        ('related_pin : "A";', "related_pin : A;"),
        ('pin ("S")', "pin (S)"),
        ('voltage_map ("VGND", 0.0000000000);', "voltage_map (VGND, 0);"),
        ('value : 0.0404000000;', 'value : 4.04e-2;'),
        ('index_3 ("0.2200000000, 0.2500000000, 0.3100000000");', 'index_3 ("0.22, 0.25, \\\n 0.31");'),
        ("    }\n", "}\n"),
    ]:
        assert old in text
        text = text.replace(old, new)
    changed = tmp_path / "changed.lib"
    changed.write_text(text)
    a = read(REPEATED)
    b = read(changed)
    assert a != b
    assert diff(a, b) == []
    assert diff(b, a) == []


def test_cell_order_gives_no_difference():
    a, b = pair()
    cells = b.groups("cell")
    swap(b.statements, cells[0], cells[1])
    assert [c.name for c in b.groups("cell")] == ["bh_buf_rep", "bh_mux2_rep"]
    assert diff(a, b) == []


def test_values_entry_in_last_row():
    a, b = pair()
    values = timing(b, "A", "positive_unate").group("cell_rise").attribute("values")
    set_entry(values, 2, 2, 0.355)
    assert diff(a, b) == one_difference(
        TIMING_POSITIVE + "/cell_rise (bh_del_2_2)/values",
        "row 2 column 2: 0.354 in A, 0.355 in B; 1 entry differs", 124)


def test_values_row_length_and_row_count():
    a, b = pair()
    values = timing(b, "A", "positive_unate").group("cell_rise").attribute("values")
    values.values[1] = Value.string("0.1530000000, 0.3540000000, 0.5")
    path = TIMING_POSITIVE + "/cell_rise (bh_del_2_2)/values"
    assert diff(a, b) == one_difference(path, "row 2 has 2 entries in A, 3 in B", 124)
    del values.values[1]
    assert diff(a, b) == one_difference(path, "2 rows in A, 1 in B", 124)


def test_many_entries_name_the_first_three_and_a_count():
    a, b = pair()
    values = timing(b, "A", "negative_unate").group("cell_rise").attribute("values")
    values.values[0] = Value.string("0.2, 0.4")
    values.values[1] = Value.string("0.3, 0.5")
    assert diff(a, b) == one_difference(
        TIMING_NEGATIVE + "/cell_rise (bh_del_2_2)/values",
        "row 1 column 1: 0.111 in A, 0.2 in B; row 1 column 2: 0.312 in A, 0.4 in B; "
        "row 2 column 1: 0.163 in A, 0.3 in B; 4 entries differ", 151)


def test_simple_against_complex_attribute():
    a, b = pair()
    area = mux(b).attribute("area")
    mux(b).statements[mux(b).statements.index(area)] = Attribute("area", [11.2608], True, line=area.line)
    assert diff(a, b) == one_difference(MUX + "/area", "simple in A, complex in B", 56)


def test_tolerance():
    a, b = pair()
    set_entry(timing(b, "A", "positive_unate").group("cell_rise").attribute("values"), 1, 1, 0.1011)
    set_value(mux(b).attribute("area"), 1, 11.26081)
    assert len(diff(a, b)) == 2
    assert [d.path for d in diff(a, b, relative=1e-4)] == [TIMING_POSITIVE + "/cell_rise (bh_del_2_2)/values"]

    # 0.101 against 0.1011 is 9.891e-4 of the larger
    assert len(diff(a, b, relative=9.88e-4)) == 1
    assert diff(a, b, relative=9.90e-4) == []
    assert len(diff(a, b, absolute=0.99e-4)) == 1
    assert diff(a, b, absolute=1.01e-4) == []
    with pytest.raises(LibertyError):
        diff(a, b, relative=-1e-4)


def test_report_order_and_limit():
    a, b = pair()
    set_value(b.attributes("voltage_map")[3], 2, 1.7)
    b.add(Attribute.simple("bh_extra", 1))
    set_value(mux(b).attribute("area"), 1, 11.3)
    mux(b).add(Attribute.simple("bh_extra", 2))
    set_value(b.group("cell", "bh_buf_rep").group("pin", "A").attribute("capacitance"), 1, 0.0024)
    cells = b.groups("cell")
    swap(b.statements, cells[0], cells[1])
    found = diff(a, b)
    assert [d.path for d in found] == [
        LIBRARY + "/voltage_map (VPB)",
        MUX + "/area",
        MUX + "/bh_extra",
        LIBRARY + "/cell (bh_buf_rep)/pin (A)/capacitance",
        LIBRARY + "/bh_extra",
    ]
    assert found[2] == Difference(MUX + "/bh_extra", "only in B", None, None, "b.lib", None)
    assert diff(a, b, limit=2) == found[:2]
    assert diff(a, b, limit=0) == []
    with pytest.raises(LibertyError):
        diff(a, b, limit=-1)


def test_difference_text():
    assert str(Difference("library (x)/area", "only in A", "a.lib", 12, None, None)) == \
        "A:12 B:- library (x)/area: only in A"
    assert str(Difference("library (x)/area", "1 in A, 2 in B", "a.lib", 12, "b.lib", 14)) == \
        "A:12 B:14 library (x)/area: 1 in A, 2 in B"


def test_library_name_difference_still_descends():
    a, b = pair()
    b.args = [Value.string("bh_other")]
    set_value(mux(b).attribute("area"), 1, 11.3)
    assert [(d.path, d.message) for d in diff(a, b)] == [
        (LIBRARY, "library (bh_repeated) in A, library (bh_other) in B"),
        (MUX + "/area", "11.2608000000 in A, 11.3 in B"),
    ]


# BOTH ORDERS

def test_only_in_one_file_both_orders():
    a, b = pair()
    pins = mux(b)
    pins.statements.remove(pins.group("pin", "S"))
    assert diff(a, b) == [Difference(MUX + "/pin (S)", "only in A", "a.lib", 89, None, None)]
    assert diff(b, a) == [Difference(MUX + "/pin (S)", "only in B", None, None, "a.lib", 89)]


def test_count_difference_both_orders():
    a, b = pair()
    mux(b).statements.remove(leakage(b, 3))
    assert diff(b, a) == [
        Difference(MUX + "/leakage_power [when=S]", "1 in A, 2 in B", "b.lib", 67 + SHIFT, "a.lib", 67),
        Difference(MUX + "/leakage_power [when=S] #2", "only in B", None, None, "a.lib", 71),
    ]


# BAD INPUT

def test_missing_file(tmp_path):
    missing = tmp_path / "missing.lib"
    with pytest.raises(LibertyError) as err:
        diff_files(REPEATED, missing)
    assert err.value.file == str(missing)
    with pytest.raises(LibertyError) as err:
        diff_files(missing, REPEATED)
    assert err.value.file == str(missing)


def test_truncated_file(tmp_path):
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(TEXT[:TEXT.index("    cell (\"bh_buf_rep\")")])
    with pytest.raises(LibertyError) as err:
        diff_files(REPEATED, truncated)
    assert err.value.file == str(truncated)
    assert err.value.line is not None


def test_groups_of_different_types():
    a, _ = pair()
    with pytest.raises(LibertyError):
        diff(a, mux(a))


# KITS

SKY130_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/"


def read_twice(path):
    start = time.perf_counter()
    a = read(path)
    read_seconds = time.perf_counter() - start
    return a, read(path), read_seconds


def self_diff(a, b, read_seconds):
    start = time.perf_counter()
    found = diff(a, b)
    diff_seconds = time.perf_counter() - start
    assert found == []
    assert diff_seconds < read_seconds


@pytest.mark.kit
def test_kit_tt_timing_sense_pair(kit_file):
    a, b, read_seconds = read_twice(kit_file(SKY130_LIB + "sky130_fd_sc_hd__tt_025C_1v80.lib"))
    self_diff(a, b, read_seconds)

    pin = b.group("cell", "sky130_fd_sc_hd__fa_1").group("pin", "SUM")
    pair_a = [g for g in pin.groups("timing") if g.get("related_pin") == "A"]
    assert [g.get("timing_sense") for g in pair_a] == ["positive_unate", "negative_unate"]
    values = pair_a[1].group("cell_rise").attribute("values")
    set_entry(values, 1, 1, 0.4949452)
    assert diff(a, b) == [Difference(
        "library (sky130_fd_sc_hd__tt_025C_1v80)/cell (sky130_fd_sc_hd__fa_1)/pin (SUM)/"
        "timing [related_pin=A, timing_type=combinational, timing_sense=negative_unate]/cell_rise (del_1_7_7)/values",
        "row 1 column 1: 0.4949451 in A, 0.4949452 in B; 1 entry differs",
        str(a.file), 71771, str(b.file), 71771)]


@pytest.mark.kit
def test_kit_ccsnoise_second_ccsn_vector(kit_file):
    a, b, read_seconds = read_twice(kit_file(SKY130_LIB + "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"))
    self_diff(a, b, read_seconds)

    stages = b.group("cell", "sky130_fd_sc_hd__dfbbn_1").group("pin", "SET_B").groups("ccsn_first_stage")
    vectors = stages[1].group("propagated_noise_high").groups("vector")
    values = vectors[1].attribute("values")
    set_entry(values, 1, 3, 0.805247)
    assert diff(a, b) == [Difference(
        "library (sky130_fd_sc_hd__ff_n40C_1v95)/cell (sky130_fd_sc_hd__dfbbn_1)/pin (SET_B)/"
        "ccsn_first_stage #2/propagated_noise_high/"
        "vector (ccsn_pnlh) [index_1=1.12865, index_2=0.814059, index_3=0.001]/values",
        "row 1 column 3: 0.805246 in A, 0.805247 in B; 1 entry differs",
        str(a.file), 168525, str(b.file), 168525)]
