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


# RECORDED INDEX
KIT_FLOP = cell.ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml"
SETUP_RISE_DATA = "data_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5]"


def _kit_flop(tmp_path, *changes, extra=""):
    text = KIT_FLOP.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_1.toml"
    path.write_text(text + extra)
    return path


def test_recorded_index_is_kept_per_corner():
    one = cell.load_named("sky130_fd_sc_hd__dfxtp_1")
    assert set(one.index) == {"tt_025C_1v80"}
    assert set(one.index["tt_025C_1v80"]) == {table.name for table in one.constraints}
    assert one.index["tt_025C_1v80"]["D_hold_rising_fall"] == (
        (0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5), (0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5))


@pytest.mark.parametrize("change, message", [
    ((SETUP_RISE_DATA, "data_slews = [0.01, 0.1, 0.2, 0.35, 0.75, 1, 1.5]"),
     r"\[index.tt_025C_1v80.D_setup_rising_rise\]: data_slews lacks the kit's point 0.5 \(constrained_pin_transition"),
    (("clock_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5]", "clock_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25]"),
     r"\[index.tt_025C_1v80.D_hold_rising_fall\]: clock_slews lacks the kit's point 1.5 \(related_pin_transition"),
    ((SETUP_RISE_DATA, "data_slews = [0.02, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5]"), "data_slews lacks the kit's point 0.01"),
])
def test_recorded_index_without_a_kit_point_fails(tmp_path, change, message):
    with pytest.raises(cell.CellError, match=message):
        cell.load(_kit_flop(tmp_path, change))


def test_recorded_index_of_a_table_form_without_a_corner_fails(tmp_path):
    path = _kit_flop(tmp_path, ("[index.tt_025C_1v80.D_setup_rising_rise]", "[index.D_setup_rising_rise]"))
    with pytest.raises(cell.CellError, match=r"\[index.D_setup_rising_rise\]: a recorded index is kept per corner"):
        cell.load(path)


def test_recorded_index_at_an_unknown_corner_fails(tmp_path):
    path = _kit_flop(tmp_path, ("[index.tt_025C_1v80.D_setup_rising_rise]", "[index.nokit_025C_1v80.D_setup_rising_rise]"))
    with pytest.raises(cell.CellError, match="nokit"):
        cell.load(path)


def test_recorded_index_at_a_corner_with_other_kit_points(tmp_path):
    # The kit's constraint index at ss_100C_1v60 is 0.01, 2.5 and 5 ns, so the tt index misses it.
    path = _kit_flop(tmp_path, ("[index.tt_025C_1v80.D_setup_rising_rise]", "[index.ss_100C_1v60.D_setup_rising_rise]"))
    with pytest.raises(cell.CellError, match=r"ss_100C_1v60.D_setup_rising_rise\]: data_slews lacks the kit's point 2.5"):
        cell.load(path)
    extra = "\n[index.ss_100C_1v60.D_setup_rising_rise]\ndata_slews = [0.01, 1, 2.5, 5]\nclock_slews = [0.01, 2.5, 3.5, 5]\n"
    assert cell.load(_kit_flop(tmp_path, extra=extra)).index["ss_100C_1v60"]["D_setup_rising_rise"] == (
        (0.01, 1.0, 2.5, 5.0), (0.01, 2.5, 3.5, 5.0))


FF_INDEX = """
[index.ff_n40C_1v95.D_setup_rising_rise]
data_slews = [0.01, 0.3, 0.5, 1.5]
clock_slews = [0.01, 0.5, 0.9, 1.5]
"""


@pytest.mark.parametrize("corner_name, recorded", [
    ("ff_n40C_1v95", ((0.01, 0.3, 0.5, 1.5), (0.01, 0.5, 0.9, 1.5))),
    ("tt_025C_1v80", ((0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5), (0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5))),
    ("tt_100C_1v80", None),
])
def test_flow_runs_on_the_recorded_index_of_its_corner(submitted_constraint_jobs, tmp_path, corner_name, recorded):
    import dataclasses

    from bihold.char import constraint, flow, study

    # Run as drawn, so the test needs no estimated netlist of the corner; the index does not depend on it.
    one = dataclasses.replace(cell.load(_kit_flop(tmp_path, extra=FF_INDEX)), estimate=False)
    table = one.constraint("D_setup_rising_rise")
    _, method = study.load_grid()
    indices = method["constraint"]["tables"]
    kind = indices["setup_rising_rise"]
    expected = recorded or (tuple(kind["data_slews"]), tuple(kind["clock_slews"]))
    assert flow.starting_index(one, table, corner_name, indices) == expected

    pairs = submitted_constraint_jobs(one, corner_name, tmp_path / "build")
    assert pairs[table.name] == [list(pair) for pair in constraint.order_pairs(list(expected[0]), list(expected[1]))]
