import os
import stat
from pathlib import Path

import pytest

from bihold.cli import main
from bihold.liberty import LibertyError, dumps, parse, read
from bihold.liberty.diff import diff
from bihold.liberty.verbs import merge, read_inputs, read_split, split, write_atomic, write_split

CASES = Path(__file__).parent / "cases" / "liberty"
REPAIRS = CASES / "repairs"
CRLF = REPAIRS / "crlf_continuation.lib"
NO_CELL = REPAIRS / "no_cell.lib"
NO_SEMICOLON = REPAIRS / "values_without_semicolon.lib"
INTERLEAVED = CASES / "verbs" / "interleaved.lib"


def run(arguments, capsys):
    capsys.readouterr()
    status = main(["liberty", *(str(a) for a in arguments)])
    return status, capsys.readouterr().err


@pytest.fixture
def umask():
    def set_mask(mask):
        previous.append(os.umask(mask))
    previous = []
    yield set_mask
    if previous:
        os.umask(previous[0])


def mode(path):
    return stat.S_IMODE(path.stat().st_mode)


# OUTPUT MODES

@pytest.mark.parametrize("mask, file_mode, folder_mode", [(0o022, 0o644, 0o755), (0o077, 0o600, 0o700),
                                                          (0o002, 0o664, 0o775)])
def test_outputs_follow_the_umask(tmp_path, capsys, umask, mask, file_mode, folder_mode):
    umask(mask)
    status, error = run(["subset", INTERLEAVED, "--cells", "bh_inv_1", "-o", tmp_path / "subset.lib"], capsys)
    assert status == 0, error
    assert mode(tmp_path / "subset.lib") == file_mode
    status, error = run(["split", INTERLEAVED, "-o", tmp_path / "cells"], capsys)
    assert status == 0, error
    assert mode(tmp_path / "cells") == folder_mode
    assert {mode(p) for p in (tmp_path / "cells").iterdir()} == {file_mode}


def test_a_replaced_file_or_empty_folder_keeps_its_mode(tmp_path, umask):
    umask(0o022)
    out = tmp_path / "out.lib"
    out.write_text("library (earlier) {\n}\n")
    out.chmod(0o640)
    write_atomic(read(INTERLEAVED), out)
    assert mode(out) == 0o640 and read(out).name == "bh_interleaved"
    folder = tmp_path / "cells"
    folder.mkdir()
    folder.chmod(0o750)
    write_split(read(INTERLEAVED), folder)
    assert mode(folder) == 0o750


# CRLF AND CONTINUATIONS IN QUOTED STRINGS

def test_crlf_continuation_inside_quoted_strings_reads_and_writes_back(tmp_path, capsys):
    assert b"\\\r\n" in CRLF.read_bytes()
    lib = read(CRLF)
    comment = lib.attribute("comment").values[0]
    assert comment.text == "a \\\r\n b"
    rise = lib.groups("cell")[0].groups("pin")[1].groups("timing")[0].groups("cell_rise")[0]
    assert len(rise.attribute("values").values) == 2
    table = lib.groups("cell")[1].groups("statetable")[0].attribute("table").values[0].text
    assert table.count("\\\r\n") == 2
    out = tmp_path / "out.lib"
    status, error = run(["subset", CRLF, "--cells", "bh_inv_1", "bh_latch_1", "-o", out], capsys)
    assert status == 0, error
    assert "a \\\r\n b" in out.read_bytes().decode()
    assert diff(lib, read(out)) == []
    assert run(["diff", CRLF, out], capsys)[0] == 0


def test_a_bare_carriage_return_before_the_newline_still_needs_its_backslash():
    with pytest.raises(LibertyError, match="unterminated quoted string") as info:
        parse('library (x) {\r\n  comment : "a \r\n b";\r\n}\r\n', "bare.lib")
    assert info.value.line == 2


def test_lf_continuation_is_unchanged():
    lib = parse('library (x) {\n  comment : "a \\\n b";\n}\n')
    assert lib.attribute("comment").values[0].text == "a \\\n b"


# LEADING PLUS IN NUMBER LISTS

@pytest.mark.parametrize("row, bad", [('"0.010, +0.020"', "+0.020"), ('"+0.010, 0.020"', "+0.010")])
def test_a_leading_plus_in_a_values_row_is_refused_at_its_line(row, bad):
    text = ("library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n"
            "    index_1 (\"0.01, 0.02\");\n  }\n  cell (c) {\n    pin (Y) {\n      direction : output;\n"
            "      timing () {\n        related_pin : \"A\";\n        cell_rise (t) {\n"
            f"          values ({row});\n        }}\n      }}\n    }}\n  }}\n}}\n")
    with pytest.raises(LibertyError, match=rf"bad number '\{bad}'.*leading '\+'") as info:
        parse(text, "plus.lib")
    assert (info.value.file, info.value.line) == ("plus.lib", 12)


def test_a_plus_in_an_exponent_and_a_leading_minus_stay_numbers():
    text = ('library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n'
            '    index_1 ("1e-02, 2.0E+01");\n  }\n  cell (c) {\n    pin (Y) {\n      direction : output;\n'
            '      timing () {\n        related_pin : "A";\n        cell_rise (t) {\n'
            '          values ("-0.010, 1.5e+00");\n        }\n      }\n    }\n  }\n}\n')
    parse(text)


def test_a_leading_plus_in_an_index_is_refused():
    text = 'library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n' \
           '    index_1 ("0.01, +2");\n  }\n}\n'
    with pytest.raises(LibertyError, match=r"bad number '\+2'") as info:
        parse(text, "index.lib")
    assert info.value.line == 4


# OUTPUT THAT IS A FOLDER

@pytest.mark.parametrize("verb", [["merge", INTERLEAVED], ["subset", INTERLEAVED, "--cells", "bh_inv_1"],
                                  ["scale", INTERLEAVED, "--time-unit", "1ps"]])
def test_output_that_is_an_existing_folder_is_a_plain_error(tmp_path, capsys, verb):
    out = tmp_path / "out"
    out.mkdir()
    (out / "kept").write_text("kept\n")
    status, error = run([*verb, "-o", out], capsys)
    assert status == 2
    assert error == f"bihold liberty {verb[0]}: output {out} is a folder; give a file name\n"
    assert [p.name for p in tmp_path.iterdir()] == ["out"] and (out / "kept").read_text() == "kept\n"


def test_split_into_a_file_is_a_plain_error(tmp_path, capsys):
    out = tmp_path / "out"
    out.write_text("kept\n")
    status, error = run(["split", INTERLEAVED, "-o", out], capsys)
    assert status == 2 and error == f"bihold liberty split: split folder {out} exists and is a file\n"
    assert out.read_text() == "kept\n"


def test_an_unwritable_output_is_a_plain_error(tmp_path, capsys):
    parent = tmp_path / "file"
    parent.write_text("")
    status, error = run(["merge", INTERLEAVED, "-o", parent / "out.lib"], capsys)
    assert status == 2 and error.startswith(f"bihold liberty merge: cannot write {parent / 'out.lib'}: ")


# A LIBRARY WITH NO CELL

def test_split_and_merge_of_a_library_with_no_cell(tmp_path, capsys):
    lib = read(NO_CELL)
    assert split(lib) == []
    status, error = run(["split", NO_CELL, "-o", tmp_path / "parts"], capsys)
    assert status == 0, error
    assert [p.name for p in read_split(tmp_path / "parts")] == ["header.lib"]
    assert merge(read_inputs([tmp_path / "parts"])) == lib
    status, error = run(["merge", tmp_path / "parts", "-o", tmp_path / "merged.lib"], capsys)
    assert status == 0, error
    assert read(tmp_path / "merged.lib") == lib
    status, error = run(["merge", NO_CELL, "-o", tmp_path / "direct.lib"], capsys)
    assert status == 0, error
    assert parse(dumps(lib)) == read(tmp_path / "direct.lib")


def test_a_cell_less_library_merges_with_one_that_has_cells():
    with_cells = read(INTERLEAVED)
    header_only = parse(dumps(with_cells), "same.lib")
    header_only.statements = [s for s in header_only.statements if getattr(s, "type", None) != "cell"]
    merged = merge([header_only, with_cells])
    assert merged == with_cells


# COMPLEX ATTRIBUTES WITHOUT ';' AT THE END OF A LINE

def test_a_complex_attribute_may_leave_out_its_semicolon_at_a_line_end(tmp_path, capsys):
    lib = read(NO_SEMICOLON)
    clock = lib.groups("cell")[0].groups("pin")[0]
    rise = clock.groups("internal_power")[0].groups("rise_power")[0]
    assert [v.text for v in rise.attribute("values").values] == ["1.345, 1.401"]
    assert lib.attribute("capacitive_load_unit").is_complex
    out = tmp_path / "out.lib"
    status, error = run(["subset", NO_SEMICOLON, "--cells", "bh_mem_1", "-o", out], capsys)
    assert status == 0, error
    assert 'values ("1.345, 1.401");' in out.read_text()
    assert diff(lib, read(out)) == []


def test_a_complex_attribute_without_semicolon_inside_a_line_is_refused():
    with pytest.raises(LibertyError, match=r"missing ';' after index_1 \(\.\.\.\)") as info:
        parse('library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n'
              '    index_1 ("0.01, 0.02") variable_2 : total_output_net_capacitance;\n  }\n}\n', "mid.lib")
    assert info.value.line == 4
