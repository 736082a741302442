import pytest

from bihold.liberty import parse
from bihold.qa import kitmedian

HEADER = """library (%s) {
    slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80; slew_derate_from_library : 1;
    lu_table_template (t) { variable_1 : %s; variable_2 : %s; index_1 ("1, 2"); index_2 ("1, 2"); }
    cell (c) { pin (D) { timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (t) { index_1 ("%s"); index_2 ("%s"); values (%s); } } } }
}
"""


def library(name, first, second, index_1, index_2, values):
    return parse(HEADER % (name, first, second, index_1, index_2, values))


# The kit writes the CLK slew first; ours writes the D slew first. Kit corners all differ.
KIT = library("kit", "related_pin_transition", "constrained_pin_transition", "0.0, 1.0", "0.0, 1.0", '"100, 200", "300, 500"')


def test_lookup_by_name_across_the_kits_order():
    # ours at D 0.5, CLK 0.25: kit bilinear = 100 + 0.25*200 + 0.5*100 + 0.125*100 = 212.5 (CLK first in the kit)
    ours = library("own", "constrained_pin_transition", "related_pin_transition", "0.5", "0.25", '"170"')
    (row,) = kitmedian.errors(ours, KIT, "c", kitmedian.CONSTRAINTS)
    assert row[4] == pytest.approx(212.5)
    assert row[-1] == pytest.approx(42.5 / 212.5)
    assert row[5] is False


def test_entries_outside_the_kit_range_are_left_out():
    ours = library("own", "constrained_pin_transition", "related_pin_transition", "0.5, 2.0", "0.25", '"170", "1"')
    assert len(kitmedian.errors(ours, KIT, "c", kitmedian.CONSTRAINTS)) == 1


def test_no_entry_inside_fails():
    ours = library("own", "constrained_pin_transition", "related_pin_transition", "2.0", "2.0", '"1"')
    with pytest.raises(kitmedian.MedianError):
        kitmedian.errors(ours, KIT, "c", kitmedian.CONSTRAINTS)


def test_other_slew_thresholds_fail():
    ours = parse(HEADER.replace("slew_derate_from_library : 1", "slew_derate_from_library : 0.6") % (
        "own", "constrained_pin_transition", "related_pin_transition", "0.5", "0.25", '"170"'))
    with pytest.raises(kitmedian.MedianError, match="slew_derate"):
        kitmedian.errors(ours, KIT, "c", kitmedian.CONSTRAINTS)


def test_median_and_histogram():
    rows = [(None, None, None, 0, 0, False, error) for error in (0.30, 0.10, 0.249, 0.251, 0.20)]
    assert kitmedian.median_pct(rows) == pytest.approx(24.9)
    assert kitmedian.median_pct(rows[::-1]) == pytest.approx(24.9)
    counts = {low: count for low, high, count in kitmedian.histogram(rows)}
    assert counts[10] == 1 and counts[20] == 2 and counts[25] == 1 and counts[30] == 1


def test_missing_kit_arc_fails():
    ours = parse((HEADER % ("own", "constrained_pin_transition", "related_pin_transition", "0.5", "0.25", '"170"'))
                 .replace("setup_rising", "hold_rising"))
    with pytest.raises(kitmedian.MedianError, match="no single"):
        kitmedian.errors(ours, KIT, "c", kitmedian.CONSTRAINTS)


# SIGNOFF'S REFERENCE TABLE
def reference_table(path, rows):
    lines = [",".join(kitmedian.REFERENCE_COLUMNS)]
    lines += [f"{cell},CLK-D,setup_rising,{kind},{at} 0,{own:.6f},{kit}" for at, (cell, kind, own, kit) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def flop_rows(cell, errors_pct):
    # own = kit x (1 + error), kit 100 ps: each entry's error is exactly the one given
    return [(cell, "rise_constraint", 100 * (1 + error / 100), 100) for error in errors_pct]


DFX, EDFX = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1"


@pytest.mark.parametrize("order", [0, 1])
def test_each_flop_is_judged_alone_in_both_orders(tmp_path, order):
    # dfxtp_1 at 20% and edfxtp_1 at 28%: pooled, the median of all six entries would be 24%, and pass.
    groups = [flop_rows(DFX, [10, 20, 30]), flop_rows(EDFX, [27, 28, 29])]
    path = reference_table(tmp_path / "reference.csv", groups[order] + groups[1 - order])
    problems, medians = kitmedian.reference_problems(path, [DFX, EDFX])
    assert medians[DFX][0] == pytest.approx(20) and medians[EDFX][0] == pytest.approx(28)
    assert len(problems) == 1 and problems[0].startswith(EDFX)


def test_just_past_the_bound_fails_and_at_it_passes(tmp_path):
    at = reference_table(tmp_path / "at.csv", flop_rows(DFX, [24.0, 25.0, 26.0]))
    assert kitmedian.reference_problems(at, [DFX])[0] == []
    past = reference_table(tmp_path / "past.csv", flop_rows(DFX, [24.0, 25.02, 26.0]))
    assert "above the specification's 25%" in kitmedian.reference_problems(past, [DFX])[0][0]


def test_delay_rows_do_not_enter_the_constraint_median(tmp_path):
    rows = flop_rows(DFX, [10]) + [(DFX, "cell_rise", 300, 100)] * 3
    path = reference_table(tmp_path / "reference.csv", rows)
    assert kitmedian.reference_medians(path)[DFX] == (pytest.approx(10), 1)


def test_absent_gated_flop_fails(tmp_path):
    path = reference_table(tmp_path / "reference.csv", flop_rows(DFX, [10]))
    problems, _ = kitmedian.reference_problems(path, [DFX, EDFX])
    assert problems == [f"{EDFX}: no constraint entry in {path}; the gated kit flop is absent"]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("own_ps", "ours_ps"), "columns"),
    (lambda text: text.replace("110.000000", "11O.000000"), "unparsed"),
    (lambda text: text.replace(",100\n", "\n", 1), "fields"),
    (lambda text: text.replace(",100\n", ",0\n", 1), "zero"),
    (lambda text: text.replace("110.000000", "nan"), "not finite"),
])
def test_garbled_reference_table_fails(tmp_path, damage, message):
    path = reference_table(tmp_path / "reference.csv", flop_rows(DFX, [10, 20]))
    path.write_text(damage(path.read_text()))
    with pytest.raises(kitmedian.MedianError, match=message):
        kitmedian.reference_medians(path)


def test_missing_reference_table_fails(tmp_path):
    with pytest.raises(kitmedian.MedianError, match="no reference table"):
        kitmedian.reference_medians(tmp_path / "reference.tt_025C_1v80.csv")
    assert kitmedian.main(["reference", str(tmp_path / "none.csv"), "--flops", DFX]) == 1
