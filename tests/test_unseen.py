from pathlib import Path
from types import SimpleNamespace

import pytest

from bihold.qa import unseen
from bihold.char.cell import load_named


@pytest.mark.parametrize("direct, bound", [(10, 2.0), (-10, 2.0), (40, 2.0), (50, 2.5), (-50, 2.5), (60, 3.0), (100, 3.0), (-100, 3.0)])
def test_bound_is_the_smaller_of_3_ps_and_the_larger_of_2_ps_and_5_percent(direct, bound):
    assert unseen.bound_ps(direct) == pytest.approx(bound)


@pytest.mark.parametrize("direct, error, passes", [
    (10, 1.99, True), (10, 2.01, False), (10, -1.99, True), (10, -2.01, False),         # 2 ps floor
    (-10, 1.99, True), (-10, -2.01, False),
    (50, 2.49, True), (50, 2.51, False), (-50, -2.49, True), (-50, 2.51, False),        # 5% between
    (100, 2.99, True), (100, 3.01, False), (-100, -2.99, True), (-100, -3.01, False),   # 3 ps ceiling
])
def test_judge_just_inside_and_outside(direct, error, passes):
    assert unseen.judge(direct, direct + error)[2] is passes


def _row(error, bound):
    return {"error_ps": error, "bound_ps": bound}


def test_worst_is_furthest_over_its_bound_in_either_order():
    near, far = _row(1.9, 2.0), _row(-2.2, 3.0)
    assert unseen.worst([near, far]) is near and unseen.worst([far, near]) is near
    small, big = _row(0.5, 2.0), _row(2.5, 2.0)
    assert unseen.worst([small, big]) is big and unseen.worst([big, small]) is big


def test_missing_library_fails(tmp_path):
    with pytest.raises(unseen.GateError, match="no library"):
        unseen.check(tmp_path / "none.lib", ["bh_dff_tg_1"], None, tmp_path)


def test_cell_missing_from_the_library_fails():
    from bihold.liberty import read
    library = read("tests/cases/liberty/lookup.lib")
    with pytest.raises(unseen.GateError, match="not in the library"):
        unseen.tables_of(library, load_named("bh_dff_tg_1"))


def test_table_missing_from_the_library_fails(tmp_path):
    from bihold.liberty import parse
    text = """library (x) {
    lu_table_template (t) { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
        index_1 ("1, 2"); index_2 ("1, 2"); }
    cell (bh_dff_tg_1) { pin (D) { timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (t) { values ("1, 2", "3, 4"); } } } }
}
"""
    with pytest.raises(unseen.GateError, match="fall_constraint|hold_rising"):
        unseen.tables_of(parse(text), load_named("bh_dff_tg_1"))


# SEVERAL SENSITISING STATES

GATES = Path(__file__).parent / "cases" / "committed" / "gates.lib"
POINTS = [(0.04, 0.0733333), (1.16667, 1.16667)]


def finished_search(values, points=POINTS, garble=None):
    """A finished direct search that found values (ps) at the points, as constraint.parse reads it."""
    lines = []
    for at, value in enumerate(values):
        lines += [f"STEP p={at} phase=1 x={value + 20:.4f} status=PASS tcq=250 excursion=0 cross=1 qend=1.8 qstart=0",
                  f"STEP p={at} phase=1 x={value:.4f} status=PUSH tcq=275 excursion=0 cross=1 qend=1.8 qstart=0",
                  f"PAIR p={at} push={value:.4f} pushwidth=0.04 capture={value - 5:.4f} capwidth=0.9 tcqnom=250 "
                  f"excursion=0 steps=2 order=0"]
    lines.append(f"DONE pairs={len(values)}")
    log = "\n".join(lines) + "\n"
    if garble:
        log = log.replace(*garble)
    meta = {"cell": "bh_sdff_tg_1", "corner": "tt_025C_1v80", "pin": "SE", "timing_type": "setup_rising", "edge": "rise",
            "outcome": "switch", "table": "rise_constraint", "pairs": [list(pair) for pair in points],
            "settings": {"resolution_ps": 0.05}}
    job = SimpleNamespace(name="search", folder=Path("."), meta=meta)
    return SimpleNamespace(job=job, log=log, code=0, cpu=1.0, wall=1.0)


def planned_table(written=(30.0, 60.0)):
    return unseen.Planned(load_named("bh_sdff_tg_1"), "SE_setup_rising_rise", POINTS, list(written))


@pytest.mark.parametrize("first, second, state", [((30.0, 61.0), (28.0, 59.0), "D0_SI1"), ((28.0, 59.0), (30.0, 61.0), "D1_SI0")])
def test_the_largest_state_is_the_reference_in_both_orders(first, second, state):
    rows = unseen.rows_of(planned_table(), {"D0_SI1": finished_search(first), "D1_SI0": finished_search(second)})
    assert [row["state"] for row in rows] == [state, state]
    assert [row["direct_ps"] for row in rows] == [30.0, 61.0]
    assert rows[0]["states"] == {"D0_SI1": first[0], "D1_SI0": second[0]}
    assert [row["error_ps"] for row in rows] == [pytest.approx(0.0), pytest.approx(-1.0)]


@pytest.mark.parametrize("order", [("D0_SI1", "D1_SI0"), ("D1_SI0", "D0_SI1")])
def test_a_value_written_from_the_smaller_state_misses(order):
    direct = {order[0]: [40.0, 70.0], order[1]: [30.0, 60.0]}
    rows = unseen.judge_states("bh_sdff_tg_1", "SE_setup_rising_rise", POINTS, [30.0, 60.0], direct)
    assert all(not row["passes"] and row["state"] == order[0] and row["error_ps"] == pytest.approx(-10.0) for row in rows)


def test_equal_states_go_to_the_state_listed_first():
    assert unseen.largest({"D1_SI0": 5.0, "D0_SI1": 5.0}) == ("D1_SI0", 5.0)


def test_a_missing_state_result_fails():
    with pytest.raises(unseen.GateError, match="results of states"):
        unseen.rows_of(planned_table(), {"D0_SI1": finished_search((30.0, 60.0))})


@pytest.mark.parametrize("garble", [("push=30.0000", "push=3O.0000"), ("DONE pairs=2", "DONE pairs=1"),
                                    ("PAIR p=1", "PAIR p=2")])
def test_a_garbled_search_of_one_state_fails(garble):
    with pytest.raises(unseen.GateError, match="D1_SI0: the direct search failed"):
        unseen.rows_of(planned_table(), {"D0_SI1": finished_search((30.0, 60.0)),
                                         "D1_SI0": finished_search((30.0, 60.0), garble=garble)})


def test_a_search_at_other_points_fails():
    other = [(0.04, 0.0733333), (1.0, 1.0)]
    with pytest.raises(unseen.GateError, match="asked for"):
        unseen.rows_of(planned_table(), {"D0_SI1": finished_search((30.0, 60.0)),
                                         "D1_SI0": finished_search((30.0, 60.0), points=other)})


def test_tables_are_read_once_for_all_their_states():
    from bihold.liberty import read
    found = unseen.tables_of(read(GATES), load_named("bh_sdff_tg_1"))
    assert len(found) == 12 and "SE_setup_rising_rise" in found and "SE_setup_rising_rise_D0_SI1" not in found


def test_every_state_is_searched_at_the_listed_points_from_the_written_value(tmp_path):
    from bihold.char import study
    from bihold.char.corner import from_kit
    from bihold.liberty import read

    settings, _ = study.load_grid()
    planned = unseen.plan(read(GATES), ["sky130_fd_sc_hd__edfxtp_1"], from_kit("tt_025C_1v80"), settings, tmp_path,
                          points={("sky130_fd_sc_hd__edfxtp_1", "DE_setup_rising_fall"): POINTS})
    [(table, jobs)] = [(table, jobs) for table, jobs in planned if table.table == "DE_setup_rising_fall"]
    assert list(jobs) == ["D1_Q0", "D0_Q1"] and table.points == POINTS
    found = unseen.tables_of(read(GATES), load_named("sky130_fd_sc_hd__edfxtp_1"))["DE_setup_rising_fall"]
    assert table.written == pytest.approx([1000 * found.at(constrained_pin_transition=x, related_pin_transition=y) for x, y in POINTS])
    assert all(job.meta["pairs"] == [list(pair) for pair in POINTS] for job in jobs.values())
    assert [table.table for table, _ in planned] == ["DE_setup_rising_fall"]
    every = unseen.plan(read(GATES), ["sky130_fd_sc_hd__edfxtp_1"], from_kit("tt_025C_1v80"), settings, tmp_path)
    assert len(every) == 8 and all(len(table.points) == 5 and len(jobs) == len(table.cell.tables[table.table])
                                   for table, jobs in every)


def test_a_listed_table_the_description_lacks_fails(tmp_path):
    from bihold.char import study
    from bihold.char.corner import from_kit
    from bihold.liberty import read

    settings, _ = study.load_grid()
    with pytest.raises(unseen.GateError, match="lists no table DE_setup_rising_up"):
        unseen.plan(read(GATES), ["sky130_fd_sc_hd__edfxtp_1"], from_kit("tt_025C_1v80"), settings, tmp_path,
                    points={("sky130_fd_sc_hd__edfxtp_1", "DE_setup_rising_up"): POINTS})


def test_report_names_the_state_that_set_each_entry(tmp_path):
    rows = unseen.rows_of(planned_table(), {"D0_SI1": finished_search((29.5, 58.0)), "D1_SI0": finished_search((29.0, 62.0))})
    text = unseen.report(rows, "a test", tmp_path / "unseen.md").read_text()
    assert "| bh_sdff_tg_1 | SE_setup_rising_rise | 2 | -2.00 | 1.16667, 1.16667 | 3.00 | D1_SI0 | pass |" in text
    assert "| 0.04, 0.0733333 | 30.00 | D0_SI1 29.50, D1_SI0 29.00 | D0_SI1 | +0.50 | 2.00 |" in text
    assert "set by D1_SI0 (D0_SI1 58.00, D1_SI0 62.00 ps)" in unseen.miss_line({**rows[1], "passes": False})


def test_table_lines_give_each_table_its_count_and_worst_point_in_both_orders():
    def row(table, error, bound, data=0.1):
        return {"cell": "c", "table": table, "data_slew": data, "clock_slew": 0.2, "error_ps": error, "bound_ps": bound,
                "passes": abs(error) <= bound}

    near, far = row("T", 1.9, 2.0), row("T", -2.2, 3.0)
    pulse = row("CLK_min_pulse_width_rise", 3.1, 3.0, data=None)
    for rows in ([near, far, pulse], [pulse, far, near]):
        assert unseen.table_lines(rows) == [
            "unseen points c CLK_min_pulse_width_rise: 0 of 1 within the bound, worst +3.10 ps at D, CLK -, 0.2 ns "
            "(bound 3.00 ps)",
            "unseen points c T: 2 of 2 within the bound, worst +1.90 ps at D, CLK 0.1, 0.2 ns (bound 2.00 ps)"]
