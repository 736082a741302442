import re
from pathlib import Path

import pytest

from bihold.liberty import LibertyError, Value, parse, read, table

CASES = Path(__file__).parent / "cases" / "liberty"

SKY130_TT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SG13G2_TYP = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# A valid library; each error case below is an edit of it.
BASE = """\
library (errs) {
  lu_table_template (t2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.2, 0.3");
    index_2 ("0.1, 0.2");
  }
  cell (c) {
    area : 1.5;
    pin (D) {
      timing () {
        rise_constraint (t2) {
          values ("0.1, 0.2", \\
                  "0.3, 0.4", \\
                  "0.5, 0.6");
        }
      }
    }
  }
}
"""


def line_of(text: str, needle: str) -> int:
    """1-based line of the first occurrence of needle."""
    pos = text.index(needle)
    return text.count("\n", 0, pos) + 1


def cut_before(text: str, needle: str) -> str:
    return text[: text.index(needle)]


def expect_error(text: str, line: int, words: str = "") -> LibertyError:
    with pytest.raises(LibertyError) as info:
        parse(text, filename="bad.lib")
    err = info.value
    assert err.file == "bad.lib"
    assert err.line == line, str(err)
    assert str(err).startswith(f"bad.lib:{line}:")
    assert words.lower() in str(err).lower()
    return err


def test_base_parses():
    lib = parse(BASE)
    assert lib.type == "library" and lib.name == "errs"


ROW2 = '"0.3, 0.4"'


@pytest.mark.parametrize("bad", ["0.05O8", "0.05_08", "nan", "inf", "1e", "0x10", "-", ""])
def test_bad_number_in_values_row(bad):
    text = BASE.replace(ROW2, f'"0.3, {bad}"')
    expect_error(text, line_of(BASE, ROW2), "number" if bad else "empty")


def test_bad_number_in_index():
    text = BASE.replace('index_1 ("0.1, 0.2, 0.3")', 'index_1 ("0.1, 0.2O, 0.3")')
    expect_error(text, line_of(BASE, "index_1"), "0.2O")


def test_bad_number_in_continued_string_gets_its_own_line():
    # A backslash-newline inside the string: the bad entry is one line down.
    text = BASE.replace('index_2 ("0.1, 0.2")', 'index_2 ("0.1, \\\n        0.2.5")')
    expect_error(text, line_of(BASE, "index_2") + 1, "0.2.5")


def test_short_row():
    text = BASE.replace(ROW2, '"0.3"')
    expect_error(text, line_of(BASE, ROW2), "1 entries")


def test_long_row():
    text = BASE.replace(ROW2, '"0.3, 0.4, 0.45"')
    expect_error(text, line_of(BASE, ROW2), "3 entries")


def test_wrong_row_count():
    text = BASE.replace(ROW2 + ", \\\n                  ", "")
    expect_error(text, line_of(BASE, "values"), "2 rows")


def test_row_count_of_1d_table():
    text = BASE.replace('variable_2 : constrained_pin_transition;\n', "").replace(
        '    index_2 ("0.1, 0.2");\n', "")
    # Now 1-D with three points: one row of three wanted, rows of two found.
    expect_error(text, line_of(text, '"0.1, 0.2"'), "entries")
    one_row = text.replace('values ("0.1, 0.2", \\\n                  "0.3, 0.4", \\\n'
                           '                  "0.5, 0.6")', 'values ("1, 2, 3")')
    assert parse(one_row)


def test_missing_template():
    text = BASE.replace("rise_constraint (t2)", "rise_constraint (t9)")
    expect_error(text, line_of(BASE, "rise_constraint"), "template 't9' not found")
    # Also when the table gives all its indices itself.
    text = text.replace('          values (', '          index_1 ("1, 2, 3");\n'
                        '          index_2 ("1, 2");\n          values (')
    expect_error(text, line_of(BASE, "rise_constraint"), "template 't9' not found")


def test_bare_number_values_row():
    # values (0); -- a bare number is a row of one entry (IHP sram libraries).
    text = BASE.replace('rise_constraint (t2) {', 'rise_power (scalar) {\n values (0);\n }\n'
                        '        rise_constraint (t2) {')
    assert parse(text)
    expect_error(text.replace("values (0)", "values (0.05O8)"), line_of(text, "values (0)"), "0.05O8")
    expect_error(text.replace("values (0)", "values (0, 1)"), line_of(text, "values (0)"), "2 rows")


def test_scalar_table_needs_no_template():
    text = BASE.replace('rise_constraint (t2) {', 'rise_power (scalar) {\n values ("0.5");\n }\n'
                        '        rise_constraint (t2) {')
    parse(text)
    bad = text.replace('values ("0.5")', 'values ("0.5, 0.6")')
    expect_error(bad, line_of(text, 'values ("0.5")'), "2 entries")


def test_syntax_error_missing_colon():
    text = BASE.replace("area : 1.5;", "area 1.5;")
    expect_error(text, line_of(BASE, "area"), "syntax error")


def test_simple_attribute_ended_by_newline_is_accepted():
    # Some IHP io/sram libraries leave out ';' at the end of a line.
    lib = parse(BASE.replace("area : 1.5;", "area : 1.5 /* no semicolon */"))
    assert lib.group("cell", "c").get("area") == 1.5
    assert parse(BASE.replace("area : 1.5;", "area : 1.5 /* a comment\n over lines */")) == parse(BASE)


def test_syntax_error_missing_semicolon():
    # Not at the end of a line: an error on that line.
    text = BASE.replace("area : 1.5;", "area : 1.5 next : 2;")
    expect_error(text, line_of(BASE, "area"), "missing ';'")
    # A backslash continuation joins the lines: still an error.
    text = BASE.replace("area : 1.5;", "area : 1.5 \\")
    expect_error(text, line_of(BASE, "area"), "missing ';'")
    # A complex attribute may leave it out at a line end too, as OpenSTA
    # allows, but not inside a line or before a continuation.
    parse(BASE.replace('index_2 ("0.1, 0.2");', 'index_2 ("0.1, 0.2")'))
    text = BASE.replace('index_2 ("0.1, 0.2");', 'index_2 ("0.1, 0.2") next : 2;')
    expect_error(text, line_of(BASE, "index_2"), "missing ';' after index_2 (...)")
    text = BASE.replace('index_2 ("0.1, 0.2");', 'index_2 ("0.1, 0.2") \\')
    expect_error(text, line_of(BASE, "index_2"), "missing ';'")


def test_syntax_error_bad_character():
    text = BASE.replace("area : 1.5;", "area : 1.5 @;")
    expect_error(text, line_of(BASE, "area"), "'@'")


def test_unbalanced_brace_extra_at_end():
    text = BASE + "}\n"
    expect_error(text, BASE.count("\n") + 1, "'}'")


def test_unbalanced_brace_extra_in_middle():
    # An extra '}' after the template closes the library early; the parser
    # finds out at the next statement.
    text = BASE.replace("  }\n  cell (c)", "  }\n  }\n  cell (c)")
    expect_error(text, line_of(BASE, "cell (c)") + 1, "syntax error")


def test_unbalanced_brace_missing():
    text = BASE.rstrip()[:-1]  # drop the library's closing brace
    expect_error(text, BASE.rstrip().count("\n"), "end of file")


def test_truncated_inside_group():
    text = cut_before(BASE, "      timing")
    err = expect_error(text, line_of(BASE, "pin (D)"), "end of file")
    assert "pin (line 10)" in str(err)


def test_truncated_inside_values_string():
    text = cut_before(BASE, '0.4"')
    expect_error(text, line_of(BASE, ROW2), "unterminated")


def test_truncated_after_continuation_backslash():
    text = cut_before(BASE, ROW2)  # ends with '\\\n' + spaces
    assert text.rstrip().endswith("\\")
    expect_error(text, line_of(BASE, "values"), "end of file")
    bare = text.rstrip()  # the backslash is the last byte
    expect_error(bare, line_of(BASE, "values"), "backslash")


def test_unterminated_comment():
    text = BASE.replace("  cell (c) {", "  /* no end\n  cell (c) {")
    expect_error(text, line_of(BASE, "cell (c)"), "comment")


def test_empty_text():
    with pytest.raises(LibertyError):
        parse("", filename="empty.lib")


def test_missing_file(tmp_path):
    missing = tmp_path / "nope.lib"
    with pytest.raises(LibertyError) as info:
        read(missing)
    assert info.value.file == str(missing)
    assert "nope.lib" in str(info.value)


def test_read_error_reports_real_file(tmp_path):
    p = tmp_path / "bad.lib"
    p.write_text(BASE.replace(ROW2, '"0.3, 0.05O8"'))
    with pytest.raises(LibertyError) as info:
        read(p)
    assert info.value.file == str(p) and info.value.line == line_of(BASE, ROW2)


# -- the small case library ---------------------------------------------------

def test_small_library_contents():
    path = CASES / "small.lib"
    lib = read(path)
    assert lib.file == str(path) and lib.line == line_of(path.read_text(), "library (")
    assert lib.name == "bh_small"
    assert lib.get("delay_model") == "table_lookup"
    assert lib.get("bus_naming_style") == "%s[%d]"
    assert lib.get("revision") == 1.0
    assert lib.attribute("revision").values[0].text == "1.0000000000"
    assert lib.get("capacitive_load_unit") == [1.0, "pf"]
    assert [v.kind for v in lib.attribute("capacitive_load_unit").values] == ["number", "string"]
    assert lib.get("default_wire_load_mode") == "top"
    assert [a.values for a in lib.attributes("define")] == [
        [Value("bh_note", "word"), Value("cell", "word"), Value("string", "word")]]
    # Wire-load names come back exactly as read, quoted or bare.
    assert [g.args for g in lib.groups("wire_load")] == [
        [Value("0_1k", "string")], [Value("1k", "word")]]
    sel = lib.group("wire_load_selection", "bh_routing")
    assert [[v.text for v in a.values] for a in sel.attributes()] == [
        ["0", "635", "0_1k"], ["635", "1.27008e+06", "1k"]]
    assert sel.attributes()[1].values[1].kind == "number"
    assert sel.attributes()[0].values[2].kind == "word"
    cell = lib.group("cell", "bh_dff_tg_1")
    assert cell.get("area") == 20.0192
    assert cell.group("ff").args == [Value("IQ", "string"), Value("IQ_N", "string")]
    rc = cell.group("pin", "D").group("timing").group("rise_constraint")
    assert rc.attribute("values").values[0].text == "0.0508281000, 0.1002000000"
    assert rc.line == line_of(path.read_text(), 'rise_constraint ("bh_vio_3_2")')
    # The statetable string keeps its continuations in its text.
    st = lib.group("cell", "bh_latch_1").group("statetable")
    assert st.attribute("table").values[0].text.count("\\\n") == 2
    assert "\\" not in st.get("table")


def test_group_helpers_errors():
    lib = read(CASES / "small.lib")
    with pytest.raises(LibertyError):
        lib.group("cell", "no_such_cell")
    with pytest.raises(LibertyError):
        lib.group("cell")  # two cells
    with pytest.raises(LibertyError):
        lib.attribute("voltage_map")  # repeated: use attributes()
    assert len(lib.attributes("voltage_map")) == 2
    assert lib.get("no_such_attribute", 42) == 42


# -- kit smoke tests --------------------------------------------------------------

def _cell_text(raw: str, pattern: str) -> str:
    """Raw text of one cell, from its header to the next cell header."""
    m = re.search(pattern, raw)
    assert m, pattern
    nxt = re.search(r"\n\s*cell\s*\(", raw[m.end():])
    return raw[m.start(): m.end() + (nxt.start() if nxt else len(raw))]


@pytest.fixture(scope="module")
def sky130(kit_file):
    path = kit_file(SKY130_TT)
    return path, path.read_text(), read(path)


@pytest.fixture(scope="module")
def sg13g2(kit_file):
    path = kit_file(SG13G2_TYP)
    return path, path.read_text(), read(path)


@pytest.mark.kit
def test_kit_sky130_tt(sky130):
    path, raw, lib = sky130
    assert lib.name == re.search(r'library\s*\(\s*"([^"]+)"', raw).group(1)
    assert len(lib.groups("cell")) == len(re.findall(r"\n\s*cell\s*\(", raw))
    # capacitive_load_unit(1.0000000000, "pf") comes back token for token.
    m = re.search(r'capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"([^"]*)"\s*\)', raw)
    cl = lib.attribute("capacitive_load_unit")
    assert [v.text for v in cl.values] == [m.group(1), m.group(2)]
    assert [v.kind for v in cl.values] == ["number", "string"]
    assert lib.get("bus_naming_style") == re.search(r'bus_naming_style\s*:\s*"([^"]*)"', raw).group(1)

    name = "sky130_fd_sc_hd__dfxtp_1"
    text = _cell_text(raw, r'cell\s*\(\s*"%s"\s*\)' % name)
    cell = lib.group("cell", name)
    area = re.search(r"\n\s*area\s*:\s*([^;\s]+)\s*;", text).group(1)
    assert cell.attribute("area").values[0].text == area
    assert cell.get("area") == float(area)

    m = re.search(r'rise_constraint\s*\(\s*"([^"]+)"\s*\)\s*\{.*?values\s*\(\s*(?:\\\s*)?"([^"]*)"',
                  text, re.S)
    rc = next(g for g in cell.walk() if g.type == "rise_constraint")
    assert rc.name == m.group(1)
    assert rc.attribute("values").values[0].text == m.group(2)
    # The table through its template's names: corner (index_1[0], index_2[0]).
    t = table(lib, rc)
    tmpl = re.search(r'lu_table_template\s*\(\s*"%s"\s*\)\s*\{\s*variable_1\s*:\s*"?(\w+)"?' % m.group(1),
                     raw).group(1)
    assert t.variables[0] == tmpl
    corner = {k: v[0] for k, v in t.axes.items()}
    assert t.at(corner) == float(m.group(2).split(",")[0])


@pytest.mark.kit
def test_kit_sg13g2(sg13g2):
    path, raw, lib = sg13g2
    assert lib.name == re.search(r"\nlibrary\s*\(\s*(\w+)\s*\)", raw).group(1)
    assert lib.args[0].kind == "word"
    assert len(lib.groups("cell")) == len(re.findall(r"\n\s*cell\s*\(", raw))
    m = re.search(r"capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)", raw)
    assert [v.text for v in lib.attribute("capacitive_load_unit").values] == [m.group(1), m.group(2)]
    # Wire-load names and the names in wire_load_from_area, exactly as read.
    assert [g.name for g in lib.groups("wire_load")] == re.findall(r'wire_load\s*\(\s*"([^"]+)"\s*\)', raw)
    wla = [[v.text for v in a.values] for a in lib.group("wire_load_selection").attributes("wire_load_from_area")]
    raw_wla = [[x.strip() for x in args.split(",")]
               for args in re.findall(r"wire_load_from_area\s*\(([^)]*)\)", raw)]
    assert wla == raw_wla

    name = "sg13g2_dfrbp_1"
    text = _cell_text(raw, r"cell\s*\(\s*%s\s*\)" % name)
    cell = lib.group("cell", name)
    assert cell.args[0].kind == "word"
    area = re.search(r"\n\s*area\s*:\s*([^;\s]+)\s*;", text).group(1)
    assert cell.attribute("area").values[0].text == area
    m = re.search(r'rise_constraint\s*\(\s*(\w+)\s*\)\s*\{.*?values\s*\(\s*(?:\\\s*)?"([^"]*)"', text, re.S)
    rc = next(g for g in cell.walk() if g.type == "rise_constraint")
    assert rc.name == m.group(1)
    assert rc.attribute("values").values[0].text == m.group(2)
    # The first 2-D constraint table of the cell, found in the raw text at the
    # line the tree recorded, looked up by the template's names (sg13g2 puts
    # constrained_pin_transition first): first row, second column.
    rc2 = next(g for g in cell.walk() if g.type == "rise_constraint" and len(table(lib, g).axes) == 2)
    at_line = raw.split("\n")[rc2.line - 1]
    assert re.match(r"\s*rise_constraint\s*\(\s*%s\s*\)" % rc2.name, at_line)
    offset = sum(len(x) + 1 for x in raw.split("\n")[: rc2.line - 1])
    row0 = re.compile(r'values\s*\(\s*(?:\\\s*)?"([^"]*)"').search(raw, offset).group(1)
    tmpl = re.search(r"lu_table_template\s*\(\s*%s\s*\)\s*\{(.*?)\}" % rc2.name, raw, re.S).group(1)
    t = table(lib, rc2)
    assert t.variables == re.findall(r"variable_\d\s*:\s*(\w+)", tmpl)
    first, second = t.variables
    point = {first: t.axes[first][0], second: t.axes[second][1]}
    assert t.at(point) == float(row0.split(",")[1])
    # A statetable string with backslash-newline continuations, kept whole.
    st = re.search(r'table\s*:\s*"((?:[^"\\]|\\.)*)"', raw, re.S).group(1)
    tables = [a.values[0].text for g in lib.walk() if g.type == "statetable" for a in g.attributes("table")]
    assert tables[0] == st


# WHERE GROUPS MAY STAND

def test_extra_brace_named_at_the_brace():
    # The extra '}' after pin D closes the cell; the library then closes one
    # '}' early and everything after it is past the end.
    text = BASE.replace("      }\n    }\n  }\n}\n", "      }\n    }\n  }\n  cell (d) {\n    area : 1;\n  }\n}\n")
    text = text.replace("    pin (D) {", "    }\n    pin (D) {")
    err = expect_error(text, line_of(text, "    }\n    pin (D)"), "extra '}'")
    assert "pin (D)" in str(err) and "cell (c)" in str(err)


def test_missing_brace_named_at_the_group_after_it():
    # Cell c loses its '}', so cell d is read inside it and the file ends
    # with the library open.
    text = BASE.replace("      }\n    }\n  }\n}\n", "      }\n    }\n  cell (d) {\n    area : 1;\n  }\n}\n")
    err = expect_error(text, line_of(text, "cell (d)"), "missing before it")
    assert "stands in cell (c)" in str(err)


def test_misplaced_group_in_a_file_that_parses():
    text = BASE.replace("    pin (D) {\n      timing () {", "    timing () {\n      pin (D) {")
    expect_error(text, line_of(text, "    timing () {"), "timing () stands in cell (c)")
