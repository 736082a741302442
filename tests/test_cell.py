import pytest

from bihold.char import cell


def test_our_flop_and_the_kit_flop_load():
    for name in ("bh_dff_tg_1", "sky130_fd_sc_hd__dfxtp_1"):
        one = cell.load_named(name)
        assert one.clock == "CLK" and one.output == "Q" and one.inputs == ["CLK", "D"]
        assert one.netlist.is_file()
        assert {table.name for table in one.constraints} == {
            "D_setup_rising_rise", "D_setup_rising_fall", "D_hold_rising_rise", "D_hold_rising_fall"}


@pytest.mark.parametrize("name, before, after", [
    ("D_setup_rising_rise", 0, 1), ("D_setup_rising_fall", 1, 0),
    ("D_hold_rising_rise", 1, 0), ("D_hold_rising_fall", 0, 1)])
def test_switching_tables_start_from_the_other_level(name, before, after):
    assert cell.load_named("bh_dff_tg_1").constraint(name).q_levels == (before, after)


def test_keep_table_starts_at_the_stored_level(tmp_path):
    one = cell.load("tests/cases/keep/bh_dff_tg_1_keep.toml").constraint("D_hold_rising_rise")
    assert one.outcome == "keep" and one.q_levels == (0, 0)


def _description(tmp_path, text):
    source = cell.ROOT / "cells" / "bh_dff_tg_1.toml"
    path = tmp_path / "bad.toml"
    path.write_text(source.read_text().replace(*text))
    return path


@pytest.mark.parametrize("change, message", [
    (('CLK = "clock"', 'CLK = "clok"'), "unknown role"),
    (('timing_type = "setup_rising"', 'timing_type = "setup_falling"'), "unknown timing_type"),
    (('edge = "rise"', 'edge = "up"'), "unknown edge"),
    (('outcome = "switch"', 'outcome = "hold"'), "unknown outcome"),
    (('pushout = 0.10', 'pushout = 10'), "no fraction"),
    (('slv = "IQ"', 'slv = "Q"'), "IQ or !IQ"),
    (('name = "bh_dff_tg_1"', 'title = "bh_dff_tg_1"'), "missing key name"),
    (('netlist = "cells/bh_dff_tg_1.spice"', 'netlist = "$NOKIT_ROOT/x.spice"'), "unset variable"),
])
def test_bad_description_fails(tmp_path, change, message):
    with pytest.raises(cell.CellError, match=message):
        cell.load(_description(tmp_path, change))


def test_garbled_description_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('name = "x\n')
    with pytest.raises(cell.CellError):
        cell.load(path)


def test_missing_description_fails():
    with pytest.raises(cell.CellError):
        cell.load_named("nokit_dff_1")
