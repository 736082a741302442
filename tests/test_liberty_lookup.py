from pathlib import Path

import numpy as np
import pytest

from bihold.liberty import Group, LibertyError, Table, index_attribute, parse, read, table, values_attribute

CASES = Path(__file__).parent / "cases" / "liberty"

REL = "related_pin_transition"
CON = "constrained_pin_transition"

# The surface of lookup.lib (rows: related 0.1, 0.3, 0.7; columns:
# constrained 1.0, 2.0, 4.0):
#     1.0  2.0   7.0
#     1.5  3.5   8.0
#     4.0  5.0  12.0


@pytest.fixture(scope="module")
def lib():
    return read(CASES / "lookup.lib")


def timing(lib, pin):
    return lib.group("cell", "bh_dff_lookup").group("pin", pin).group("timing")


@pytest.fixture(scope="module")
def rel_first(lib):
    return table(lib, timing(lib, "D").group("rise_constraint"))


@pytest.fixture(scope="module")
def con_first(lib):
    return table(lib, timing(lib, "D").group("fall_constraint"))


def test_axes_and_values(rel_first, con_first):
    assert list(rel_first.axes) == [REL, CON]
    assert rel_first.axes[REL].tolist() == [0.1, 0.3, 0.7]  # table's own index over template's
    assert rel_first.axes[CON].tolist() == [1.0, 2.0, 4.0]
    assert rel_first.values.shape == (3, 3)
    assert rel_first.values[0].tolist() == [1.0, 2.0, 7.0]
    assert list(con_first.axes) == [CON, REL]  # from the template
    assert np.array_equal(con_first.values, rel_first.values.T)


# (related, constrained, expected, how)
CASES_2D = [
    # Grid points: the four corners all differ.
    (0.1, 1.0, 1.0, "corner"),
    (0.1, 4.0, 7.0, "corner"),
    (0.7, 1.0, 4.0, "corner"),
    (0.7, 4.0, 12.0, "corner"),
    (0.3, 2.0, 3.5, "inner grid point"),
    # Off the grid in both axes, first cell: tx = ty = 0.5,
    # 0.25 * (1.0 + 2.0 + 1.5 + 3.5) = 2.0
    (0.2, 1.5, 2.0, "inside first cell"),
    # Last interval of both axes: tx = (0.6-0.3)/0.4 = 0.75, ty = (3-2)/2 = 0.5.
    # At rel 0.3: 3.5 + 0.5*(8.0-3.5) = 5.75; at rel 0.7: 5.0 + 0.5*(12-5) = 8.5;
    # 5.75 + 0.75*(8.5-5.75) = 7.8125
    (0.6, 3.0, 7.8125, "inside last cell"),
    # Inside, off-centre, middle row / first column: tx = (0.4-0.3)/0.4 = 0.25,
    # ty = (1.25-1)/1 = 0.25.  At rel 0.3: 1.5 + 0.25*2.0 = 2.0;
    # at rel 0.7: 4.0 + 0.25*1.0 = 4.25; 2.0 + 0.25*2.25 = 2.5625
    (0.4, 1.25, 2.5625, "inside, off centre"),
    # Below related: first two rows, tx = (0.0-0.1)/0.2 = -0.5.
    # 1.0 + (-0.5)*(1.5-1.0) = 0.75
    (0.0, 1.0, 0.75, "extrapolate below related"),
    # Above related: last two rows, tx = (1.1-0.3)/0.4 = 2; at con 4.0:
    # 8.0 + 2*(12.0-8.0) = 16.0
    (1.1, 4.0, 16.0, "extrapolate above related"),
    # Below constrained: first two columns, ty = (0-1)/1 = -1; at rel 0.1:
    # 1.0 + (-1)*(2.0-1.0) = 0.0
    (0.1, 0.0, 0.0, "extrapolate below constrained"),
    # Above constrained: last two columns, ty = (6-2)/2 = 2; at rel 0.3:
    # 3.5 + 2*(8.0-3.5) = 12.5
    (0.3, 6.0, 12.5, "extrapolate above constrained"),
    # Outside on both: tx = -0.5 (rows 0.1, 0.3), ty = 2 (columns 2, 4).
    # At rel 0.1: 2.0 + 2*(7.0-2.0) = 12.0; at rel 0.3: 3.5 + 2*4.5 = 12.5;
    # 12.0 + (-0.5)*(12.5-12.0) = 11.75
    (0.0, 6.0, 11.75, "extrapolate outside both"),
    # Inside in related, outside in constrained: tx = 0.5 (rows 0.1, 0.3),
    # ty = -0.5 (columns 1, 2).  At rel 0.1: 1.0 - 0.5*1.0 = 0.5;
    # at rel 0.3: 1.5 - 0.5*2.0 = 0.5; -> 0.5
    (0.2, 0.5, 0.5, "extrapolate one axis only"),
]


@pytest.mark.parametrize("rel,con,expected,how", CASES_2D, ids=[c[3] for c in CASES_2D])
def test_2d_hand_calculations(rel_first, rel, con, expected, how):
    assert rel_first.at(related_pin_transition=rel, constrained_pin_transition=con) == pytest.approx(
        expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("rel,con,expected,how", CASES_2D, ids=[c[3] for c in CASES_2D])
def test_swapped_template_gives_same_answer(rel_first, con_first, rel, con, expected, how):
    # Same names, same point: the table written the sg13g2 way answers the same.
    point = {REL: rel, CON: con}
    assert con_first.at(point) == pytest.approx(expected, rel=1e-12, abs=1e-12)
    assert con_first.at(point) == pytest.approx(rel_first.at(point), rel=1e-12, abs=1e-12)


def test_surface_is_not_bilinear(rel_first):
    # The centre grid value differs from the bilinear patch through the corners,
    # so the tests above exercise the choice of interval.
    corners = rel_first.values[[0, 0, -1, -1], [0, -1, 0, -1]]
    tx = (0.3 - 0.1) / (0.7 - 0.1)
    ty = (2.0 - 1.0) / (4.0 - 1.0)
    patch = ((1 - tx) * (1 - ty) * corners[0] + (1 - tx) * ty * corners[1]
             + tx * (1 - ty) * corners[2] + tx * ty * corners[3])
    assert len(set(corners.tolist())) == 4
    assert abs(patch - rel_first.values[1, 1]) > 0.1


def test_one_dimensional(lib):
    t = table(lib, timing(lib, "Q").group("rise_transition"))  # index from template
    assert list(t.axes) == ["input_transition_time"] and t.values.shape == (3,)
    at = lambda x: t.at(input_transition_time=x)
    assert at(0.5) == 2.0
    assert at(0.3) == pytest.approx(1.5)        # 1 + (0.2/0.4)*1
    assert at(0.75) == pytest.approx(3.0)       # 2 + (0.25/0.5)*2
    assert at(0.0) == pytest.approx(0.75)       # 1 + (-0.1/0.4)*1
    assert at(2.0) == pytest.approx(8.0)        # 2 + (1.5/0.5)*2
    p = table(lib, lib.group("cell").group("pin", "D").group("internal_power").group("rise_power"))
    assert p.template == "pwr_1d" and p.at(input_transition_time=0.3) == pytest.approx(1.5)


def test_scalar(lib):
    t = table(lib, lib.group("cell").group("pin", "D").group("internal_power").group("fall_power"))
    assert t.axes == {} and t.at() == 0.25


def test_names_are_checked(rel_first):
    with pytest.raises(LibertyError, match="missing variable constrained_pin_transition"):
        rel_first.at(related_pin_transition=0.1)
    with pytest.raises(LibertyError, match="unknown variable input_net_transition"):
        rel_first.at(related_pin_transition=0.1, constrained_pin_transition=1.0, input_net_transition=0.1)
    with pytest.raises(LibertyError, match="given twice"):
        rel_first.at({REL: 0.1, CON: 1.0}, related_pin_transition=0.2)


def test_missing_template(lib):
    # The reader refuses such a file; build the table group in Python.
    g = Group("fall_transition", ["no_such_template"], [
        index_attribute(1, [0.1, 0.5, 1.0]), values_attribute([1.0, 2.0, 4.0])], line=7, file="x.lib")
    with pytest.raises(LibertyError, match="no_such_template") as info:
        table(lib, g)
    assert info.value.line == 7 and info.value.file == "x.lib"


def test_table_index_beyond_template():
    text = """library (x) {
  lu_table_template (one) {
    variable_1 : input_net_transition;
    index_1 ("1, 2");
  }
  cell (c) {
    pin (Y) {
      timing () {
        cell_rise (one) {
          index_2 ("1, 2");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""
    lib = parse(text)
    with pytest.raises(LibertyError, match="index_2"):
        table(lib, lib.group("cell").group("pin").group("timing").group("cell_rise"))


def test_table_constructor_checks():
    with pytest.raises(LibertyError):
        Table({"a": [0.1, 0.1]}, [1.0, 2.0])  # not increasing
    with pytest.raises(LibertyError):
        Table({"a": [0.1, 0.2], "b": [1.0]}, [1.0, 2.0])  # shape
    t = Table({"a": [0.1, 0.2], "b": [1.0]}, [[1.0], [3.0]])  # one-point axis: constant along b
    assert t.at(a=0.15, b=99.0) == pytest.approx(2.0)
