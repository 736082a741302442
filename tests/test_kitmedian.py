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
    assert row[5] == pytest.approx(42.5 / 212.5)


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
    rows = [(None, None, None, 0, 0, error) for error in (0.30, 0.10, 0.249, 0.251, 0.20)]
    assert kitmedian.median_pct(rows) == pytest.approx(24.9)
    assert kitmedian.median_pct(rows[::-1]) == pytest.approx(24.9)
    counts = {low: count for low, high, count in kitmedian.histogram(rows)}
    assert counts[10] == 1 and counts[20] == 2 and counts[25] == 1 and counts[30] == 1


def test_missing_kit_arc_fails():
    ours = parse((HEADER % ("own", "constrained_pin_transition", "related_pin_transition", "0.5", "0.25", '"170"'))
                 .replace("setup_rising", "hold_rising"))
    with pytest.raises(kitmedian.MedianError, match="no single"):
        kitmedian.errors(ours, KIT, "c", kitmedian.CONSTRAINTS)
