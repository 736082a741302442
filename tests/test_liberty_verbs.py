from pathlib import Path

import pytest

from bihold.cli import main
from bihold.liberty import LibertyError, dumps, parse, read
from bihold.liberty.verbs import edit, merge, read_split, resolve, split, subset, write_atomic, write_split

CASES = Path(__file__).parent / "cases" / "liberty"
INTERLEAVED = CASES / "verbs" / "interleaved.lib"
SMALL = CASES / "small.lib"


def cell_names(lib):
    return [g.name for g in lib.groups("cell")]


def kinds(lib):
    return [s.type if hasattr(s, "type") else s.name for s in lib.statements]


# SPLIT

def test_split_keeps_header_and_place_of_each_cell():
    lib = read(INTERLEAVED)
    parts = split(lib)
    assert [name for name, _ in parts] == ["bh_inv_1", "bh_buf_1", "bh_buf_2"]
    header = [s for s in lib.statements if getattr(s, "type", None) != "cell"]
    for name, part in parts:
        assert [s for s in part.statements if getattr(s, "type", None) != "cell"] == header
        assert cell_names(part) == [name]
    # bh_inv_1 stood after the template (6 header statements before it),
    # bh_buf_1 and bh_buf_2 after operating_conditions (7 before them).
    assert kinds(parts[0][1]).index("cell") == 6
    assert kinds(parts[1][1]).index("cell") == 7
    assert kinds(parts[2][1]).index("cell") == 7


def test_split_merge_restores_library_exactly(tmp_path):
    lib = read(INTERLEAVED)
    write_split(lib, tmp_path / "cells", source=str(INTERLEAVED))
    files = read_split(tmp_path / "cells")
    assert [f.name for f in files] == ["bh_inv_1.lib", "bh_buf_1.lib", "bh_buf_2.lib"]
    merged = merge([read(f) for f in files])
    assert merged == lib
    assert parse(dumps(merged)) == lib


def test_merge_follows_input_order_not_file_names(tmp_path):
    lib = read(INTERLEAVED)
    write_split(lib, tmp_path / "cells")
    files = read_split(tmp_path / "cells")
    merged = merge([read(f) for f in reversed(files)])
    # bh_buf_2 and bh_buf_1 share a place, so they keep the input order.
    assert cell_names(merged) == ["bh_inv_1", "bh_buf_2", "bh_buf_1"]


def test_split_refuses_duplicate_cell():
    text = INTERLEAVED.read_text().replace("cell (bh_buf_2)", "cell (bh_buf_1)")
    with pytest.raises(LibertyError) as info:
        split(parse(text, "dup.lib"))
    assert info.value.file == "dup.lib"
    assert info.value.line == text[: text.index("cell (bh_buf_1)", text.index("cell (bh_buf_1)") + 1)].count("\n") + 1


def test_split_refuses_non_empty_folder(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "stale.lib").write_text("")
    with pytest.raises(LibertyError, match="not empty"):
        write_split(read(INTERLEAVED), tmp_path / "cells")
    assert [p.name for p in (tmp_path / "cells").iterdir()] == ["stale.lib"]


def test_manifest_errors(tmp_path):
    write_split(read(INTERLEAVED), tmp_path / "cells")
    manifest = tmp_path / "cells" / "manifest"
    (tmp_path / "cells" / "bh_buf_1.lib").unlink()
    with pytest.raises(LibertyError) as info:
        read_split(tmp_path / "cells")
    assert info.value.file == str(manifest)
    assert info.value.line == manifest.read_text().splitlines().index("bh_buf_1.lib") + 1
    manifest.unlink()
    with pytest.raises(LibertyError, match="manifest"):
        read_split(tmp_path / "cells")


# MERGE

def _two_parts():
    lib = read(INTERLEAVED)
    return [part for _, part in split(lib)]


def test_merge_header_difference_names_first_differing_statement():
    text = INTERLEAVED.read_text()
    changed = text.replace("voltage_map (VGND, 0.0);", "voltage_map (VGND, 0.1);")
    a = subset(parse(text, "a.lib"), ["bh_inv_1"])
    b = subset(parse(changed, "b.lib"), ["bh_buf_1"])
    line = text[: text.index("voltage_map (VGND")].count("\n") + 1
    with pytest.raises(LibertyError) as info:
        merge([a, b])
    assert (info.value.file, info.value.line) == ("b.lib", line)
    assert "voltage_map (VGND, 0.1)" in info.value.message and f"a.lib:{line}" in info.value.message
    # Both orders: the second input is the one named.
    with pytest.raises(LibertyError) as info:
        merge([b, a])
    assert (info.value.file, info.value.line) == ("a.lib", line)
    assert "voltage_map (VGND, 0.0)" in info.value.message


def test_merge_header_with_missing_or_extra_statement():
    text = INTERLEAVED.read_text()
    fewer = text.replace("    default_operating_conditions : tt;\n", "")
    a = subset(parse(text, "a.lib"), ["bh_inv_1"])
    b = subset(parse(fewer, "b.lib"), ["bh_buf_1"])
    with pytest.raises(LibertyError, match="default_operating_conditions : tt.*missing here"):
        merge([a, b])
    with pytest.raises(LibertyError, match="is not in its header"):
        merge([b, a])


def test_merge_header_library_name():
    text = INTERLEAVED.read_text()
    a = subset(parse(text, "a.lib"), ["bh_inv_1"])
    b = subset(parse(text.replace("library (bh_interleaved)", "library (bh_other)"), "b.lib"), ["bh_buf_1"])
    with pytest.raises(LibertyError, match="library \\(bh_other\\)"):
        merge([a, b])


def test_merge_accepts_same_header_in_other_number_format_and_quoting():
    text = INTERLEAVED.read_text()
    other = text.replace("voltage_map (VPWR, 1.8);", 'voltage_map ("VPWR", 1.80);')
    merged = merge([subset(parse(text, "a.lib"), ["bh_inv_1"]), subset(parse(other, "b.lib"), ["bh_buf_1"])])
    assert cell_names(merged) == ["bh_inv_1", "bh_buf_1"]


def test_merge_refuses_cell_in_two_inputs():
    a, b, _ = _two_parts()
    with pytest.raises(LibertyError, match="bh_inv_1 is also in"):
        merge([a, b, a])


def test_merge_needs_an_input():
    with pytest.raises(LibertyError):
        merge([])


# SUBSET

def test_subset_keeps_library_order_and_header():
    lib = read(INTERLEAVED)
    out = subset(lib, ["bh_buf_2", "bh_inv_1"])
    assert cell_names(out) == ["bh_inv_1", "bh_buf_2"]
    assert len(out.statements) == len(lib.statements) - 1
    assert cell_names(lib) == ["bh_inv_1", "bh_buf_1", "bh_buf_2"]


def test_subset_errors():
    lib = read(INTERLEAVED)
    with pytest.raises(LibertyError, match="no cell bh_nand2_1"):
        subset(lib, ["bh_inv_1", "bh_nand2_1"])
    with pytest.raises(LibertyError, match="names no cell"):
        subset(lib, [])


# EDIT

def test_edit_sets_attribute_and_leaves_input():
    lib = read(INTERLEAVED)
    before = dumps(lib)
    out = edit(lib, "cell (bh_inv_1)/pin (A)", set_attribute=("capacitance", "0.0031"))
    pin = out.group("cell", "bh_inv_1").group("pin", "A")
    assert pin.attribute("capacitance").values[0].text == "0.0031"
    assert pin.attribute("capacitance").values[0].kind == "number"
    assert dumps(lib) == before
    assert out.group("cell", "bh_buf_1") is lib.group("cell", "bh_buf_1")


def test_edit_value_kinds():
    lib = read(INTERLEAVED)
    out = edit(lib, "cell (bh_inv_1)/pin (Y)", set_attribute=("function", '"(!A)"'))
    assert out.group("cell", "bh_inv_1").group("pin", "Y").attribute("function").values[0].kind == "string"
    out = edit(lib, "", set_attribute=("capacitive_load_unit", '(1, ff)'))
    attribute = out.attribute("capacitive_load_unit")
    assert attribute.is_complex and [v.text for v in attribute.values] == ["1", "ff"]


def test_edit_selectors_second_repeated_timing_group():
    lib = read(INTERLEAVED)
    path = 'cell (bh_buf_1)/pin (X)/timing [related_pin=A] [2]/cell_rise'
    out = edit(lib, path, set_attribute=("values", '("0.052, 0.999")'))
    timings = out.group("cell", "bh_buf_1").group("pin", "X").groups("timing")
    assert timings[0].group("cell_rise").attribute("values").values[0].text == "0.051, 0.433"
    assert timings[1].group("cell_rise").attribute("values").values[0].text == "0.052, 0.999"
    by_when = resolve(lib, 'cell (bh_buf_1)/pin (X)/timing [when="!A"]')[-1]
    assert by_when is lib.group("cell", "bh_buf_1").group("pin", "X").groups("timing")[1]


def test_edit_delete():
    lib = read(INTERLEAVED)
    out = edit(lib, "cell (bh_buf_2)", delete="area")
    assert out.group("cell", "bh_buf_2").attribute("area") is None
    with pytest.raises(LibertyError, match="no attribute area"):
        edit(out, "cell (bh_buf_2)", delete="area")


def test_edit_path_errors():
    lib = read(INTERLEAVED)
    with pytest.raises(LibertyError, match="matches no group"):
        edit(lib, "cell (bh_nand2_1)", set_attribute=("area", "1"))
    with pytest.raises(LibertyError, match="matches 2 groups"):
        edit(lib, "cell (bh_buf_1)/pin (X)/timing", set_attribute=("when", '"A"'))
    with pytest.raises(LibertyError, match="but 2 groups match"):
        edit(lib, "cell (bh_buf_1)/pin (X)/timing [3]", set_attribute=("when", '"A"'))
    with pytest.raises(LibertyError, match="bad path step"):
        edit(lib, "cell (bh_buf_1)/pin (X))", set_attribute=("when", '"A"'))


def test_edit_refuses_repeated_attribute_and_bad_value():
    lib = read(INTERLEAVED)
    with pytest.raises(LibertyError, match="appears 2 times"):
        edit(lib, "", set_attribute=("voltage_map", "(VPWR, 1.9)"))
    with pytest.raises(LibertyError, match="bad value"):
        edit(lib, "cell (bh_inv_1)", set_attribute=("area", "3.75;"))


def test_edit_table_checked_again():
    lib = read(INTERLEAVED)
    with pytest.raises(LibertyError, match="values row has 3 entries"):
        edit(lib, "cell (bh_inv_1)/pin (Y)/timing/cell_rise", set_attribute=("values", '("1, 2, 3")'))
    with pytest.raises(LibertyError, match="bad number"):
        edit(lib, "cell (bh_inv_1)/pin (Y)/timing/cell_rise", set_attribute=("values", '("1, 2_0")'))


def test_edit_template_checks_every_table_that_uses_it():
    lib = read(INTERLEAVED)
    with pytest.raises(LibertyError, match="values row has 2 entries, index_1 of cell_rise \\(bh_del_2\\) has 3"):
        edit(lib, "lu_table_template (bh_del_2)", set_attribute=("index_1", '("0.01, 0.1, 0.5")'))


# OUTPUT

def test_write_atomic_keeps_old_file_on_failure(tmp_path):
    out = tmp_path / "out.lib"
    out.write_text("old\n")
    lib = read(INTERLEAVED)
    lib.group("cell", "bh_inv_1").attribute("area").values[0].text = "3.75;"
    with pytest.raises(LibertyError):
        write_atomic(lib, out)
    assert out.read_text() == "old\n"
    assert [p.name for p in tmp_path.iterdir()] == ["out.lib"]


# COMMAND

def test_command_split_merge_subset_edit(tmp_path, capsys):
    assert main(["liberty", "split", str(INTERLEAVED), "-o", str(tmp_path / "cells")]) == 0
    assert main(["liberty", "merge", str(tmp_path / "cells"), "-o", str(tmp_path / "merged.lib")]) == 0
    assert read(tmp_path / "merged.lib") == read(INTERLEAVED)
    assert main(["liberty", "subset", str(SMALL), "--cells", "bh_latch_1", "-o", str(tmp_path / "sub.lib")]) == 0
    assert cell_names(read(tmp_path / "sub.lib")) == ["bh_latch_1"]
    assert main(["liberty", "edit", str(SMALL), "--path", "cell (bh_latch_1)", "--set", "area=9",
                 "-o", str(tmp_path / "edit.lib")]) == 0
    assert read(tmp_path / "edit.lib").group("cell", "bh_latch_1").get("area") == 9.0


def test_command_error_is_status_2_with_file_and_line(tmp_path, capsys):
    out = tmp_path / "sub.lib"
    status = main(["liberty", "subset", str(INTERLEAVED), "--cells", "bh_nand2_1", "-o", str(out)])
    assert status == 2
    line = INTERLEAVED.read_text()[: INTERLEAVED.read_text().index("library (")].count("\n") + 1
    assert f"bihold liberty subset: {INTERLEAVED}:{line}: no cell bh_nand2_1" in capsys.readouterr().err
    assert not out.exists()
    assert main(["liberty", "merge", str(tmp_path / "absent.lib"), "-o", str(out)]) == 2
    assert "absent.lib" in capsys.readouterr().err
