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
