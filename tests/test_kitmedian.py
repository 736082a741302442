import dataclasses
from pathlib import Path

import pytest

from bihold import gated
from bihold.char import pulsewidth
from bihold.char.cell import CellError, load_named
from bihold.char.constraint import Settings
from bihold.char.corner import Corner
from bihold.char.runner import Finished
from bihold.liberty import Table, parse
from bihold.qa import kitmedian

FIXTURES = Path(__file__).parent / "fixtures"

HEADER = """library (%s) { time_unit : "1ns";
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
    assert row.on_kit_points is False
    assert row.difference_ps == pytest.approx(-42.5 * 1000)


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


@pytest.mark.parametrize("unit", ['time_unit : "1ps"', "", 'time_unit : "1 fortnight"'])
def test_other_or_no_time_unit_fails(unit):
    ours = parse((HEADER % ("own", "constrained_pin_transition", "related_pin_transition", "0.5", "0.25", '"170"'))
                 .replace('time_unit : "1ns";', unit))
    with pytest.raises(kitmedian.MedianError, match="time_unit"):
        kitmedian.errors(ours, KIT, "c", kitmedian.CONSTRAINTS)


# SIGNED DIFFERENCE AND THE REPORT
HOLD_LIBRARY = """library (%s) { time_unit : "1ns";
    slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80; slew_derate_from_library : 1;
    lu_table_template (t) { variable_1 : %s; variable_2 : %s; index_1 ("1, 2"); index_2 ("1, 2"); }
    lu_table_template (d) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
        index_1 ("1, 2"); index_2 ("1, 2"); }
    cell (c) {
        pin (D) { timing () { related_pin : "CLK"; timing_type : hold_rising;
            rise_constraint (t) { index_1 ("0.01, 0.5, 1.5"); index_2 ("0.01, 0.5, 1.5"); values (%s); } } }
        pin (Q) { timing () { related_pin : "CLK"; timing_type : rising_edge;
            cell_rise (d) { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.1"); values ("0.30, 0.40", "0.50, 0.60"); } } }
    }
}
"""


def hold_libraries(tmp_path):
    """A kit hold table of mostly negative values, and ours on the kit's points, every entry 10 ps smaller."""
    kit = [[-0.050, -0.030, -0.010], [-0.040, -0.020, 0.015], [-0.060, -0.045, -0.025]]
    paths = {}
    for name, first, second, rows in (
            ("kit", "related_pin_transition", "constrained_pin_transition", kit),
            ("own", "constrained_pin_transition", "related_pin_transition",
             [[kit[j][i] - 0.010 for j in range(3)] for i in range(3)])):
        values = ", ".join('"' + ", ".join(f"{value:.3f}" for value in row) + '"' for row in rows)
        paths[name] = tmp_path / f"{name}.lib"
        paths[name].write_text(HOLD_LIBRARY % (name, first, second, values))
    return paths


def test_too_small_hold_reads_as_negative(tmp_path):
    paths = hold_libraries(tmp_path)
    rows = kitmedian.measure(paths["own"], paths["kit"], "c")["constraints"]
    assert len(rows) == 9 and all(row.on_kit_points for row in rows)
    count, median, signed, above, below = kitmedian.spread(rows)
    assert signed == pytest.approx(-10.0)
    assert (above, below) == (0, 100)
    # relative to the kit's magnitude: 10 ps on the kit's median magnitude of 30 ps
    assert median == pytest.approx(100 * 10 / 30)


def test_report_from_the_rows_of_measure(tmp_path):
    paths = hold_libraries(tmp_path)
    found = kitmedian.measure(paths["own"], paths["kit"], "c")
    setup = kitmedian.Entry(("D", "CLK", "setup_rising"), "rise_constraint", {}, 0.11, 0.1, False, 10.0, 0.1)
    found["constraints"] = [setup] + found["constraints"]
    found["delays"] = [kitmedian.Entry(("Q", "CLK", "rising_edge"), "cell_rise", {}, 0.2, 0.2, True, 0.0, 0.0)]
    netlists = {"estimated": found | {"bounds": (25.0, 10.0), "library": paths["own"], "role": "gate"}}
    flops = {"c": kitmedian.FlopRun(netlists, png=Path("build/kit_median_c.png"))}
    text = kitmedian.report(flops, "a test", path=tmp_path / "kit_median.md").read_text()
    lines = text.splitlines()
    hold = lines.index("| D | hold_rising | rise_constraint | all | 9 | 33.3 | -10.00 | 0 | 100 |")
    assert lines[hold + 1] == "| D | hold_rising | rise_constraint | kit's points | 9 | 33.3 | -10.00 | 0 | 100 |"
    assert lines[hold + 2] == "| D | setup_rising | rise_constraint | all | 1 | 10.0 | +10.00 | 100 | 0 |"
    assert lines[hold + 3] == "| D | setup_rising | rise_constraint | kit's points | 0 | none | none | none | none |"
    assert "| Q | rising_edge | cell_rise | all | 1 | 0.0 | +0.00 | 0 | 0 |" in text
    assert "## c" in lines and "### Histogram of the gate's constraint errors (estimated)" in lines
    assert "build/kit_median_c.png shows the same errors for every netlist" in text


def test_medians_need_an_entry_on_the_kits_points():
    rows = [kitmedian.Entry(("D", "CLK", "setup_rising"), "rise_constraint", {}, 0.11, 0.1, False, 10.0, 0.1)]
    with pytest.raises(kitmedian.MedianError, match="kit's own index points"):
        kitmedian.medians({"constraints": rows, "delays": rows})


# SIGNOFF'S REFERENCE TABLE
DFX, EDFX = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1"
KIT_SLEWS = (0.01, 0.5, 1.5)
OWN_SLEWS = (0.01, 0.1, 0.5, 1.0, 1.5)      # 9 of the 25 entries lie on the kit's points

LIBRARY = """library (%s) { time_unit : "1ns";
    slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80; slew_derate_from_library : 1;
    lu_table_template (t) { variable_1 : %s; variable_2 : %s; index_1 ("1, 2"); index_2 ("1, 2"); }
%s}
"""
CELL = """    cell (%s) {%s}
"""
PIN = """ pin (%s) { timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (t) { index_1 ("%s"); index_2 ("%s"); values (%s); } } } """


def flat_kit(data, clock):
    return 100.0


def sloped_kit(data, clock):
    return 100.0 + 40 * data - 60 * clock


def on_kit(data, clock):
    return data in KIT_SLEWS and clock in KIT_SLEWS


def write_case(folder, flops, kit=flat_kit, own_slews=OWN_SLEWS, order=None):
    """Our library, the kit's and signoff's table for flops {name: error in % at (data, clock)}, or
    {name: {pin: error}} for a flop with more constrained pins than D; kit values in ps."""
    folder.mkdir(exist_ok=True)
    own_cells, kit_cells, rows = "", "", []
    axis = ", ".join(f"{slew:g}" for slew in own_slews)
    kit_axis = ", ".join(f"{slew:g}" for slew in KIT_SLEWS)
    kit_values = ", ".join('"' + ", ".join(f"{kit(data, clock) / 1000:.9f}" for data in KIT_SLEWS) + '"' for clock in KIT_SLEWS)
    for flop, pins in flops.items():
        own_pins, kit_pins = "", ""
        for pin, error in (pins if isinstance(pins, dict) else {"D": pins}).items():
            own = [[kit(data, clock) * (1 + error(data, clock) / 100) for clock in own_slews] for data in own_slews]
            values = ", ".join('"' + ", ".join(f"{value / 1000:.9f}" for value in row) + '"' for row in own)
            own_pins += PIN % (pin, axis, axis, values)
            kit_pins += PIN % (pin, kit_axis, kit_axis, kit_values)
            rows += [f"{flop},CLK-{pin},setup_rising,rise_constraint,{i} {j},{own[i][j]:.3f},{kit(data, clock):.3f}"
                     for i, data in enumerate(own_slews) for j, clock in enumerate(own_slews)]
        own_cells += CELL % (flop, own_pins)
        kit_cells += CELL % (flop, kit_pins)
        rows.append(f"{flop},CLK-Q,rising_edge,cell_rise,0 0,300.000,100.000")
    (folder / "own.lib").write_text(LIBRARY % ("own", "constrained_pin_transition", "related_pin_transition", own_cells))
    (folder / "kit.lib").write_text(LIBRARY % ("kit", "related_pin_transition", "constrained_pin_transition", kit_cells))
    csv = folder / "reference.tt_025C_1v80.csv"
    csv.write_text("\n".join([",".join(kitmedian.REFERENCE_COLUMNS)] + (order(rows) if order else rows)) + "\n")
    cells = folder / "cells"
    cells.mkdir(exist_ok=True)
    for flop in flops:
        (cells / f"{flop}.toml").write_text("")
    return csv


def judge(csv, flops=(DFX,), cells=None, pending=None):
    cells = cells or csv.parent / "cells"
    pending = pending or csv.parent / "pending"
    return kitmedian.reference_problems(csv, list(flops), libraries=[csv.parent / "own.lib"],
                                        kit_library=csv.parent / "kit.lib", cells_folder=cells, pending=pending)


def uniform(error):
    return lambda data, clock: error


def test_real_entries_give_both_medians(tmp_path):
    csv = write_case(tmp_path, {DFX: lambda data, clock: 10 if on_kit(data, clock) else 20}, kit=sloped_kit)
    problems, found, _ = judge(csv)
    assert problems == []
    entries = found[DFX].entries
    assert len(entries) == 25 and sum(row.on_kit_points for row in entries) == 9
    assert kitmedian.median_pct(entries) == pytest.approx(20, abs=1e-3)
    assert kitmedian.median_pct([row for row in entries if row.on_kit_points]) == pytest.approx(10, abs=1e-3)
    assert found[DFX].kit_entries == {(("D", "CLK", "setup_rising"), "rise_constraint"): 9}


def test_kit_points_miss_while_the_others_pass(tmp_path):
    # 16 entries off the kit's points at 10%, the 9 on them at 30%: 10% over all 25, 30% on the kit's points
    csv = write_case(tmp_path, {DFX: lambda data, clock: 30 if on_kit(data, clock) else 10})
    problems, _, _ = judge(csv)
    assert len(problems) == 1
    assert problems[0].startswith(f"{DFX}: constraint median 30.00% over the 9 entries on the kit's own index points, above")


def test_other_entries_miss_while_the_kit_points_pass(tmp_path):
    csv = write_case(tmp_path, {DFX: lambda data, clock: 10 if on_kit(data, clock) else 30})
    problems, _, _ = judge(csv)
    assert len(problems) == 1
    assert problems[0].startswith(f"{DFX}: constraint median 30.00% over all 25 entries, above")


def test_at_the_bound_passes_and_just_past_it_fails(tmp_path):
    assert judge(write_case(tmp_path / "at", {DFX: uniform(25.0)}))[0] == []
    (problem,) = judge(write_case(tmp_path / "past", {DFX: uniform(25.02)}))[0][:1]
    assert "25.02%" in problem and "above the specification's 25%" in problem


@pytest.mark.parametrize("rows_reversed", [False, True])
@pytest.mark.parametrize("flops", [(DFX, EDFX), (EDFX, DFX)])
def test_two_flops_are_judged_each_alone_in_both_orders(tmp_path, rows_reversed, flops):
    csv = write_case(tmp_path, {DFX: uniform(20), EDFX: uniform(28)}, order=(lambda rows: rows[::-1]) if rows_reversed else None)
    problems, found, _ = judge(csv, flops)
    assert kitmedian.median_pct(found[DFX].entries) == pytest.approx(20, abs=1e-3)
    assert kitmedian.median_pct(found[EDFX].entries) == pytest.approx(28, abs=1e-3)
    assert len(problems) == 2 and all(problem.startswith(EDFX) for problem in problems)


def test_table_with_fewer_kit_entries_than_the_kits_fails(tmp_path):
    # our index lacks the kit's 0.5 ns: 4 of the kit's 9 entries are left
    csv = write_case(tmp_path, {DFX: uniform(10)}, own_slews=(0.01, 0.1, 1.0, 1.5))
    problems, _, _ = judge(csv)
    assert problems == [f"{DFX} D setup_rising rise_constraint: 4 entries on the kit's own index points, fewer than "
                        "the 9 of the kit's table"]


def test_kit_entry_missing_from_the_reference_table_fails(tmp_path):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    lines = csv.read_text().splitlines()
    csv.write_text("\n".join(line for line in lines if ",rise_constraint,2 2," not in line) + "\n")
    problems, _, _ = judge(csv)
    assert problems == [f"{DFX} D setup_rising rise_constraint: 8 entries on the kit's own index points, fewer than "
                        "the 9 of the kit's table"]


def test_delay_rows_do_not_enter_the_constraint_median(tmp_path):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    _, found, _ = judge(csv)
    assert {row.kind for row in found[DFX].entries} == {"rise_constraint"}
    assert kitmedian.median_pct(found[DFX].entries) == pytest.approx(10, abs=1e-3)


def test_described_gated_flop_absent_from_the_table_fails(tmp_path):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    (tmp_path / "cells" / f"{EDFX}.toml").write_text("")
    problems, _, waiting = judge(csv, (DFX, EDFX))
    assert problems == [f"{EDFX}: no constraint entry in {csv}; the gated kit flop has a cell description and is absent"]
    assert waiting == []


def test_undescribed_gated_flop_must_stand_in_pending(tmp_path):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    pending = tmp_path / "pending"
    pending.write_text("plan:corner:ss_100C_1v60  not built yet\n")
    (problem,) = judge(csv, (DFX, EDFX), pending=pending)[0]
    assert problem.startswith(f"{EDFX}: no constraint entry") and f"no plan:cell:{EDFX} row" in problem
    pending.write_text(f"plan:cell:{EDFX}  not built yet\n")
    problems, _, waiting = judge(csv, (DFX, EDFX), pending=pending)
    assert problems == [] and waiting == [EDFX]


def test_undescribed_gated_flop_with_no_pending_list_fails(tmp_path):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    with pytest.raises(Exception, match="no such file"):
        judge(csv, (DFX, EDFX))


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("own_ps", "ours_ps"), "columns"),
    (lambda text: text.replace(",110.000,", ",11O.000,", 1), "unparsed value"),
    (lambda text: text.replace(",100.000\n", "\n", 1), "fields"),
    (lambda text: text.replace(",110.000,100.000\n", ",110.000,nan\n", 1), "not finite"),
    (lambda text: text.replace(",0 1,", ",0,1,", 1), "fields"),
    (lambda text: text.replace(",0 1,", ",0;1,", 1), "unparsed index"),
    (lambda text: text.replace(",0 1,", ",0.01 0.1,", 1), "unparsed index"),
    (lambda text: text.replace(",0 1,", ",-1 1,", 1), "unparsed index"),
    (lambda text: text.replace(",0 1,", ",,", 1), "unparsed index"),
    (lambda text: text.replace(",0 1,", ",0 1 0,", 1), "outside our table"),
    (lambda text: text.replace(",0 1,", ",0 5,", 1), "outside our table"),
    (lambda text: text.replace(",0 1,", ",0 0,", 1), "appears twice"),
    (lambda text: text.replace(",CLK-D,", ",CLK,", 1), "RELATED-PIN"),
    (lambda text: text.replace(",setup_rising,", ",hold_rising,", 1), "no rise_constraint"),
    (lambda text: text.replace(",0 1,110.000,", ",0 1,111.000,", 1), "not made from that library"),
    (lambda text: text.replace(",0 0,110.000,100.000", ",0 0,110.000,101.000", 1), "the kit's value"),
])
def test_garbled_reference_table_fails(tmp_path, damage, message):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    text = csv.read_text()
    assert damage(text) != text
    csv.write_text(damage(text))
    with pytest.raises(kitmedian.MedianError, match=message):
        judge(csv)
    assert kitmedian.main(["reference", str(csv), "--flops", DFX, "--library", str(tmp_path / "own.lib"),
                           "--kit-library", str(tmp_path / "kit.lib"), "--cells", str(tmp_path / "cells")]) == 1


def test_zero_kit_value_fails(tmp_path):
    csv = write_case(tmp_path, {DFX: uniform(10)}, kit=lambda data, clock: 0.0 if (data, clock) == (0.1, 0.1) else 100.0)
    with pytest.raises(kitmedian.MedianError, match="zero"):
        judge(csv)


def test_missing_reference_table_fails(tmp_path):
    with pytest.raises(kitmedian.MedianError, match="no reference table"):
        kitmedian.read_reference(tmp_path / "reference.tt_025C_1v80.csv")
    assert kitmedian.main(["reference", str(tmp_path / "reference.tt_025C_1v80.csv")]) == 1


def test_file_name_without_a_corner_fails(tmp_path):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    renamed = csv.rename(tmp_path / "reference.csv")
    with pytest.raises(kitmedian.MedianError, match="reference.CORNER.csv"):
        judge(renamed)


def test_reference_table_outside_a_signoff_folder_needs_the_library(tmp_path):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    with pytest.raises(kitmedian.MedianError, match="--library"):
        kitmedian.reference_problems(csv, [DFX], kit_library=tmp_path / "kit.lib", cells_folder=tmp_path / "cells")


def test_command_passes_a_flop_within_the_bound(tmp_path, capsys):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    assert kitmedian.main(["reference", str(csv), "--flops", DFX, "--library", str(tmp_path / "own.lib"),
                           "--kit-library", str(tmp_path / "kit.lib"), "--cells", str(tmp_path / "cells")]) == 0
    out = capsys.readouterr().out
    assert f"kit median {DFX}: constraints 10.00% over 25 entries" in out
    assert "10.00% over the 9 on the kit's own index points" in out and "FAIL" not in out


def test_gated_flops_come_from_one_module():
    from bihold.qa import pendinggates

    assert pendinggates.GATED_FLOPS is gated.GATED_FLOPS
    assert kitmedian.GATED_FLOPS is gated.GATED_FLOPS
    assert kitmedian.reference_problems.__defaults__[0] is gated.GATED_FLOPS


# THE HEAD OF A REAL TABLE
def test_head_of_a_signoff_table_reads():
    csv = FIXTURES / "reference_head" / "reference.tt_025C_1v80.csv"
    rows = kitmedian.read_reference(csv)
    assert len(rows) == 15 and {row.table for row in rows} == {"cell_fall"}
    assert [row.position for row in rows[:8]] == [(0, 0), (0, 1), (0, 2), (0, 3), (0, 4), (0, 5), (0, 6), (1, 0)]
    assert rows[0].own_ps == pytest.approx(247.021) and rows[0].kit_ps == pytest.approx(265.243)


def test_head_of_a_signoff_table_lacks_the_described_flop(tmp_path):
    # the head holds clock-to-Q rows only, so dfxtp_1, which has a description, has no constraint entry there
    csv = FIXTURES / "reference_head" / "reference.tt_025C_1v80.csv"
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / f"{DFX}.toml").write_text("")
    problems, found, _ = kitmedian.reference_problems(csv, [DFX], cells_folder=cells, pending=tmp_path / "pending")
    assert found == {} and len(problems) == 1 and "has a cell description and is absent" in problems[0]


# THE THREE-WAY RUN
def entries(pin, timing_type, kind, errors, on_points=True):
    return [kitmedian.Entry((pin, "CLK", timing_type), kind, {}, 0.0, 0.1, on_points, 0.0, error / 100) for error in errors]


def netlists(constraint_pct, delay_pct=5.0, on_points_pct=None):
    """A gate netlist: three constraint entries on the kit's points, and five off them where on_points_pct is given."""
    if on_points_pct is None:
        constraints = entries("D", "setup_rising", "rise_constraint", [constraint_pct] * 3)
    else:
        constraints = (entries("D", "setup_rising", "rise_constraint", [constraint_pct] * 5, on_points=False)
                       + entries("D", "setup_rising", "rise_constraint", [on_points_pct] * 3))
    delays = entries("Q", "rising_edge", "cell_rise", [delay_pct] * 3)
    return {"estimated": {"constraints": constraints, "delays": delays, "bounds": (25.0, 10.0), "library": "own.lib",
                          "role": "gate"}}


@pytest.mark.parametrize("flops", [(DFX, EDFX), (EDFX, DFX)])
@pytest.mark.parametrize("missing", [DFX, EDFX])
def test_two_flops_at_unequal_medians_fail_by_name_in_both_orders(flops, missing):
    found = {flop: kitmedian.FlopRun(netlists(28.0 if flop == missing else 20.0)) for flop in flops}
    problems = kitmedian.run_problems(found, flops)
    assert len(problems) == 2
    assert problems[0] == (f"kit median of {missing}, estimated netlist: constraints over all 3 entries 28.00%, above "
                           "the specification's 25%")
    assert problems[1].startswith(f"kit median of {missing}, estimated netlist: constraints over the 3 entries on the kit's")


@pytest.mark.parametrize("gate, figure", [
    (netlists(25.02, on_points_pct=10.0), "constraints over all 8 entries 25.02%"),
    (netlists(10.0, on_points_pct=25.02), "constraints over the 3 entries on the kit's own index points 25.02%"),
    (netlists(10.0, delay_pct=10.02), "delays and slews over all 3 entries 10.02%"),
])
def test_gate_just_past_each_bound_fails(gate, figure):
    assert kitmedian.run_problems({DFX: kitmedian.FlopRun(netlists(25.0, delay_pct=10.0))}, [DFX]) == []
    (problem,) = kitmedian.run_problems({DFX: kitmedian.FlopRun(gate)}, [DFX])
    assert problem.startswith(f"kit median of {DFX}, estimated netlist: {figure}, above")


def test_gate_with_no_entry_on_the_kits_points_fails():
    gate = netlists(10.0)
    gate["estimated"]["constraints"] = [row._replace(on_kit_points=False) for row in gate["estimated"]["constraints"]]
    (problem,) = kitmedian.run_problems({DFX: kitmedian.FlopRun(gate)}, [DFX])
    assert "no entry for constraints over the 0 entries on the kit's own index points" in problem


@pytest.mark.parametrize("flops", [(DFX, EDFX), (EDFX, DFX)])
def test_flop_missing_from_the_run_fails(flops):
    found = {DFX: kitmedian.FlopRun(netlists(10.0))}
    assert kitmedian.run_problems(found, flops) == [f"kit median of {EDFX}: no result from the run"]
    found[EDFX] = kitmedian.FlopRun(error="JobError: a search did not close its bracket")
    assert kitmedian.run_problems(found, flops) == [
        f"kit median of {EDFX}: the run did not finish (JobError: a search did not close its bracket)"]
    found[EDFX] = kitmedian.FlopRun({"bare plain": netlists(10.0)["estimated"]})
    assert kitmedian.run_problems(found, flops) == [f"kit median of {EDFX}: no estimated netlist in the run"]


def test_command_fails_on_a_flop_missing_from_the_run(monkeypatch, capsys):
    monkeypatch.setattr(kitmedian, "run", lambda cells, corner, workers, command: {DFX: kitmedian.FlopRun(netlists(10.0))})
    assert kitmedian.main(["run", "--workers", "1"]) == 1
    out = capsys.readouterr().out
    assert f"kit median {DFX} estimated: constraints 10.00% (10.00% on the kit's own index points)" in out
    assert f"FAIL kit median of {EDFX}: no result from the run" in out
    assert kitmedian.main(["run", "--cells", DFX]) == 0


def test_data_and_enable_tables_stay_apart_hold_first():
    rows = (entries("DE", "setup_rising", "rise_constraint", [30, 30, 30]) + entries("D", "setup_rising", "rise_constraint", [5])
            + entries("Q", "rising_edge", "cell_rise", [1]) + entries("DE", "hold_rising", "fall_constraint", [2])
            + entries("D", "hold_rising", "fall_constraint", [3]))
    tables = kitmedian.by_table(rows)
    assert list(tables) == [("D", "hold_rising", "fall_constraint"), ("DE", "hold_rising", "fall_constraint"),
                            ("D", "setup_rising", "rise_constraint"), ("DE", "setup_rising", "rise_constraint"),
                            ("Q", "rising_edge", "cell_rise")]
    assert kitmedian.median_pct(tables[("D", "setup_rising", "rise_constraint")]) == pytest.approx(5)
    assert kitmedian.median_pct(tables[("DE", "setup_rising", "rise_constraint")]) == pytest.approx(30)
    assert list(kitmedian.by_table(rows[::-1])) == list(tables)


def test_enable_rows_of_the_reference_table_are_judged_apart(tmp_path, capsys):
    csv = write_case(tmp_path, {DFX: uniform(10), EDFX: {"D": uniform(5), "DE": uniform(20)}})
    problems, found, _ = judge(csv, (DFX, EDFX))
    assert problems == []
    tables = kitmedian.by_table(found[EDFX].entries)
    assert list(tables) == [("D", "setup_rising", "rise_constraint"), ("DE", "setup_rising", "rise_constraint")]
    assert kitmedian.median_pct(tables[("DE", "setup_rising", "rise_constraint")]) == pytest.approx(20, abs=1e-3)
    assert set(found[EDFX].kit_entries) == {(("D", "CLK", "setup_rising"), "rise_constraint"),
                                            (("DE", "CLK", "setup_rising"), "rise_constraint")}
    assert kitmedian.main(["reference", str(csv), "--library", str(tmp_path / "own.lib"), "--kit-library",
                           str(tmp_path / "kit.lib"), "--cells", str(tmp_path / "cells")]) == 0
    out = capsys.readouterr().out
    assert "  DE setup_rising rise_constraint: all 20.00% over 25 entries" in out
    assert "  D setup_rising rise_constraint: all 5.00% over 25 entries" in out


def test_enable_table_short_of_kit_entries_fails_by_pin(tmp_path):
    csv = write_case(tmp_path, {EDFX: {"D": uniform(5), "DE": uniform(5)}})
    lines = csv.read_text().splitlines()
    csv.write_text("\n".join(line for line in lines if ",CLK-DE,setup_rising,rise_constraint,2 2," not in line) + "\n")
    problems, _, _ = judge(csv, (EDFX,))
    assert problems == [f"{EDFX} DE setup_rising rise_constraint: 8 entries on the kit's own index points, fewer than "
                        "the 9 of the kit's table"]


def test_one_flop_named_on_a_table_that_holds_only_it(tmp_path, capsys):
    # the CI sample's table holds dfxtp_1 alone, while both gated flops have a description
    csv = write_case(tmp_path, {DFX: uniform(10)})
    (tmp_path / "cells" / f"{EDFX}.toml").write_text("")
    arguments = ["reference", str(csv), "--library", str(tmp_path / "own.lib"), "--kit-library", str(tmp_path / "kit.lib"),
                 "--cells", str(tmp_path / "cells")]
    assert kitmedian.main(arguments + ["--flops", DFX]) == 0
    assert EDFX not in capsys.readouterr().out
    assert kitmedian.main(arguments) == 1
    assert f"FAIL {EDFX}: no constraint entry in {csv}; the gated kit flop has a cell description and is absent" in \
        capsys.readouterr().out


def described_cells(folder, index=True):
    """Copies of the gated flops' descriptions; edfxtp_1's recorded index is replaced by one of the kit's own
    points at tt, or left out with index=False."""
    from bihold.char.cell import ROOT

    folder.mkdir()
    for flop in (DFX, EDFX):
        (folder / f"{flop}.toml").write_text((ROOT / "cells" / f"{flop}.toml").read_text())
    text = (folder / f"{EDFX}.toml").read_text()
    start = text.find("# The constraint index at tt_025C_1v80")
    if start < 0:
        start = text.find("[index.tt_025C_1v80.")
    (folder / f"{EDFX}.toml").write_text(text[:start] if start >= 0 else text)
    if index:
        with open(folder / f"{EDFX}.toml", "a") as stream:
            for name in ("D", "DE"):
                for timing_type in ("setup_rising", "hold_rising"):
                    for edge in ("rise", "fall"):
                        stream.write(f"\n[index.tt_025C_1v80.{name}_{timing_type}_{edge}]\n"
                                     "data_slews = [0.01, 0.5, 1.5]\nclock_slews = [0.01, 0.5, 1.5]\n")
    return folder


def fake_benches(monkeypatch, tmp_path, medians, failing=()):
    """Replaces extraction, the benches, the writer and measure(); medians: {flop: constraint error in %}, and
    failing: {(flop, bench name)} whose run raises."""
    from bihold.char import cellwriter, flow, prefit

    benches, comments = {}, {}
    monkeypatch.setattr(prefit, "extract", lambda names, folder: {names[0]: tmp_path / f"{names[0]}.extracted.spice"})

    def run_cells(cells, corner, name, workers, folder):
        (one,) = cells
        if (one.name, name) in failing:
            raise RuntimeError(f"{one.name} {name}: a planted job failure")
        benches[(one.name, name)] = (one.simulated_netlist(corner.name), one.storage, folder)
        return {}

    def write_library(name, corner, cells, path, comment, root):
        comments[(cells[0].name, name)] = comment

    def measure(library, kit, cell_name):
        rows = entries("D", "setup_rising", "rise_constraint", [medians[cell_name]] * 3)
        return {"constraints": rows, "delays": entries("Q", "rising_edge", "cell_rise", [4.0])}

    monkeypatch.setattr(flow, "run_cells", run_cells)
    monkeypatch.setattr(cellwriter, "write_library", write_library)
    monkeypatch.setattr(kitmedian, "measure", measure)
    monkeypatch.setattr(kitmedian, "plot", lambda rows_by_label, path, title=None: None)
    return benches, comments


def test_run_simulates_the_netlist_it_wrote(monkeypatch, tmp_path):
    from bihold.char import prelayout

    build = tmp_path / "build"
    benches, comments = fake_benches(monkeypatch, tmp_path, {DFX: 10.0})
    found = kitmedian.run([DFX], "tt_025C_1v80", 1, build=build, report_path=tmp_path / "kit_median.md",
                          png_folder=build)

    written = build / "tt_025C_1v80" / f"{DFX}.spice"
    assert benches[(DFX, "kitdiag_estimated")][0] == written
    assert benches[(DFX, "kitdiag_extracted")][0] == tmp_path / f"{DFX}.extracted.spice"
    assert f"{DFX}={prelayout.digest_of_file(written)}" in comments[(DFX, "kitdiag_estimated_tt_025C_1v80")]
    assert f"{DFX}=as-drawn" in comments[(DFX, "kitdiag_bare_plain_tt_025C_1v80")]
    assert kitmedian.medians(found[DFX].netlists["estimated"]) == (pytest.approx(10), pytest.approx(10), pytest.approx(4))
    assert "for tt_025C_1v80, with no refinement" in (tmp_path / "kit_median.md").read_text()


@pytest.mark.parametrize("names", [(DFX, EDFX), (EDFX, DFX)])
def test_run_writes_a_section_a_flop(monkeypatch, tmp_path, names):
    build = tmp_path / "build"
    benches, _ = fake_benches(monkeypatch, tmp_path, {DFX: 20.0, EDFX: 28.0})
    found = kitmedian.run(list(names), "tt_025C_1v80", 1, build=build, report_path=tmp_path / "kit_median.md",
                          png_folder=build, command="a test", cells_folder=described_cells(tmp_path / "cells"))
    assert list(found) == list(names)
    assert kitmedian.run_problems(found, names) == [
        f"kit median of {EDFX}, estimated netlist: constraints over all 3 entries 28.00%, above the specification's 25%",
        f"kit median of {EDFX}, estimated netlist: constraints over the 3 entries on the kit's own index points 28.00%, "
        "above the specification's 25%"]

    # each flop in its own folders, the extracted one with its storage nodes under their extracted names
    assert benches[(EDFX, "kitdiag_extracted")][1] == {"a_1150_159": "IQ", "a_986_413": "!IQ", "a_791_264": "IQ",
                                                       "a_1591_413": "!IQ"}
    assert len({folder for _, _, folder in benches.values()}) == 6

    lines = (tmp_path / "kit_median.md").read_text().splitlines()
    sections = [line for line in lines if line.startswith("## ")]
    assert sections == [f"## {name}" for name in names]
    note = next(line for line in lines if line.startswith("The constraint tables run") and "DE_setup_rising_rise" in line)
    assert "DE_setup_rising_rise DE 0.01, 0.5, 1.5 by CLK 0.01, 0.5, 1.5" in note
    assert "DE_hold_rising_fall in D1_Q0 and D0_Q1" in note
    assert f"Entries by error against the kit's table; {build / f'kit_median_{EDFX}.png'} shows the same errors for every " \
        "netlist." in lines


def test_failed_diagnosis_keeps_the_gates_figures_and_fails(monkeypatch, tmp_path):
    build = tmp_path / "build"
    fake_benches(monkeypatch, tmp_path, {DFX: 10.0, EDFX: 10.0}, failing={(EDFX, "kitdiag_extracted")})
    found = kitmedian.run([EDFX, DFX], "tt_025C_1v80", 1, build=build, report_path=tmp_path / "kit_median.md",
                          png_folder=build, command="a test", cells_folder=described_cells(tmp_path / "cells"))
    assert list(found[EDFX].netlists) == ["estimated", "bare plain"] and len(found[DFX].netlists) == 3
    assert kitmedian.run_problems(found, [DFX, EDFX]) == [
        f"kit median of {EDFX}: the extracted netlist's run did not finish (RuntimeError: {EDFX} kitdiag_extracted: a "
        "planted job failure)"]
    text = (tmp_path / "kit_median.md").read_text()
    assert "The extracted netlist's run did not finish, so it has no figures and the check fails: RuntimeError" in text
    assert text.count("#### Estimated netlist") == 2


def test_failed_flop_is_reported_and_the_other_still_runs(monkeypatch, tmp_path):
    from bihold.char import prelayout

    build = tmp_path / "build"
    fake_benches(monkeypatch, tmp_path, {DFX: 10.0, EDFX: 10.0})
    write_cell = prelayout.write_cell

    def estimate(cell, corner_name, coefficients, folder):
        if cell.name == DFX:
            raise prelayout.PrelayoutError("a planted estimate failure")
        return write_cell(cell, corner_name, coefficients, folder)

    monkeypatch.setattr(prelayout, "write_cell", estimate)
    found = kitmedian.run([DFX, EDFX], "tt_025C_1v80", 1, build=build, report_path=tmp_path / "kit_median.md",
                          png_folder=build, command="a test", cells_folder=described_cells(tmp_path / "cells"))
    assert kitmedian.run_problems(found, [DFX, EDFX]) == [
        f"kit median of {DFX}: the run did not finish (PrelayoutError: a planted estimate failure)"]
    text = (tmp_path / "kit_median.md").read_text()
    assert "The run did not finish, so this flop has no figures and the check fails: PrelayoutError" in text
    assert f"## {EDFX}" in text


def test_flop_with_no_recorded_index_stops_the_run_before_any_bench(monkeypatch, tmp_path):
    benches, _ = fake_benches(monkeypatch, tmp_path, {DFX: 10.0, EDFX: 10.0})
    with pytest.raises(kitmedian.MedianError, match=f"{EDFX}: its cell description records no index at tt_025C_1v80 "
                                                    "for D_setup_rising_rise"):
        kitmedian.run([DFX, EDFX], "tt_025C_1v80", 1, build=tmp_path / "build", report_path=tmp_path / "kit_median.md",
                      command="a test", cells_folder=described_cells(tmp_path / "cells", index=False))
    assert benches == {} and not (tmp_path / "kit_median.md").exists()


def test_flop_named_twice_fails():
    with pytest.raises(kitmedian.MedianError, match="each once"):
        kitmedian.run([DFX, DFX], "tt_025C_1v80", 1)


# MINIMUM PULSE WIDTH OF DFXTP_1 (DIAGNOSIS)
PULSE_CASES = Path(__file__).parent / "cases" / "kitmedian"
PULSE_KIT = PULSE_CASES / "kit_pulse.lib"
PULSE_REPORT = PULSE_CASES / "kit_median.md"
HEADING = kitmedian.pulse_heading(DFX)
THRESHOLDS = {f"slew_{kind}_threshold_pct_{edge}": value for kind, value in (("lower", 20.0), ("upper", 80.0))
              for edge in ("rise", "fall")}
CORNER = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temperature=25.0, time_unit=1e-9, capacitance_unit=1e-12,
                thresholds=THRESHOLDS, derate=1.0, models=Path("models.lib"), kit_library=PULSE_KIT)
SECTION = [HEADING, "", "Made by a test.", "", "| Pulse | Kit table |", "|---|---|", "| high | rise_constraint |"]


def widths(high, low, slews=pulsewidth.CLOCK_SLEWS):
    """Parsed results of each pulse: high and low are our widths in ps (D at 1, D at 0), the same at every slew."""
    return {name: {state: [{"clock_slew": slew, "value_ps": value} for slew in slews]
                   for state, value in zip(("D1", "D0"), levels)}
            for name, levels in (("high", high), ("low", low))}


def kit_variant(tmp_path, old, new):
    text = PULSE_KIT.read_text()
    assert old in text
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new))
    return path


def kit_of(high, low):
    """KitPulses typed in, values in ns at the kit's 0.01, 0.5 and 1.5 ns."""
    axes = {kitmedian.PULSE_VARIABLE: [0.01, 0.5, 1.5]}
    return kitmedian.KitPulses({"high": Table(axes, high), "low": Table(axes, low)}, 1000.0, None)


def by_point(rows):
    return {(row.pulse, row.slew): row for row in rows}


def test_the_kits_pulse_tables_are_read_by_name():
    kit = kitmedian.kit_pulses(PULSE_KIT, DFX, "CLK")
    assert list(kit.tables) == ["high", "low"]
    assert kit.tables["high"].values.tolist() == [0.15, 0.8333333, 2.5]
    assert kit.tables["low"].values.tolist() == [0.2, 0.8333333, 2.5]
    assert kit.unit_ps == 1000.0 and kit.degrade_pct == 10.0


def test_ours_above_and_below_the_kit_read_with_their_signs():
    kit = kitmedian.kit_pulses(PULSE_KIT, DFX, "CLK")
    rows = by_point(kitmedian.compare_pulses(widths(high=(200.0, 190.0), low=(150.0, 140.0)), kit, CORNER))
    assert len(rows) == 6
    high, low = rows[("high", 0.01)], rows[("low", 0.01)]
    assert (high.kind, high.kit_ps, high.own_ps) == ("rise_constraint", pytest.approx(150.0), 200.0)
    assert high.difference_ps == pytest.approx(50.0) and high.difference_pct == pytest.approx(100 * 50 / 150)
    assert (low.kind, low.kit_ps, low.own_ps) == ("fall_constraint", pytest.approx(200.0), 150.0)
    assert low.difference_ps == pytest.approx(-50.0) and low.difference_pct == pytest.approx(-25.0)
    assert rows[("high", 1.5)].difference_ps == pytest.approx(200.0 - 2500.0)


def test_a_negative_kit_value_gives_the_error_over_its_magnitude():
    (row, *_) = kitmedian.compare_pulses(widths(high=(10.0, 5.0), low=(10.0, 5.0)),
                                         kit_of([-0.02, 0.8, 2.4], [0.1, 0.8, 2.4]), CORNER)
    assert row.difference_ps == pytest.approx(30.0) and row.difference_pct == pytest.approx(150.0)


@pytest.mark.parametrize("high, low, states", [((120.0, 100.0), (100.0, 120.0), ("D1", "D0")),
                                                ((100.0, 120.0), (120.0, 100.0), ("D0", "D1"))])
def test_the_larger_data_level_is_ours_in_both_orders(high, low, states):
    kit = kitmedian.kit_pulses(PULSE_KIT, DFX, "CLK")
    for row in kitmedian.compare_pulses(widths(high=high, low=low), kit, CORNER):
        levels = high if row.pulse == "high" else low
        assert row.levels == {"D1": levels[0], "D0": levels[1]}
        assert (row.own_ps, row.state) == (120.0, states[0] if row.pulse == "high" else states[1])


def test_the_kits_full_ramp_is_recognised_where_it_holds():
    kit = kitmedian.kit_pulses(PULSE_KIT, DFX, "CLK")
    rows = by_point(kitmedian.compare_pulses(widths(high=(100.0, 90.0), low=(100.0, 90.0)), kit, CORNER))
    assert rows[("high", 0.5)].ramp_ps == pytest.approx(500 / 0.6)
    assert rows[("low", 1.5)].ramp_ps == pytest.approx(1500 / 0.6)
    assert {point: row.kit_is_ramp for point, row in rows.items()} == {
        ("high", 0.01): False, ("high", 0.5): True, ("high", 1.5): True,
        ("low", 0.01): False, ("low", 0.5): True, ("low", 1.5): True}


@pytest.mark.parametrize("off_ps, holds", [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_the_full_ramp_match_just_inside_and_just_past_1_fs(off_ps, holds):
    value = (500 / 0.6 + off_ps) / 1000
    rows = by_point(kitmedian.compare_pulses(widths(high=(100.0, 90.0), low=(100.0, 90.0)),
                                             kit_of([0.1, value, 2.5], [0.1, 0.8, 2.5]), CORNER))
    assert rows[("high", 0.5)].kit_is_ramp is holds
    assert rows[("low", 0.5)].kit_is_ramp is False


def section_text(kit):
    rows = kitmedian.compare_pulses(widths(high=(300.0, 280.0), low=(250.0, 260.0)), kit, CORNER)
    cell = load_named(DFX)
    return "\n".join(kitmedian.pulse_section(cell, rows, "a test", CORNER, kit, Path("build/cell.spice")))


def test_the_section_states_the_full_ramp_only_where_it_holds():
    text = section_text(kitmedian.kit_pulses(PULSE_KIT, DFX, "CLK"))
    assert text.startswith(HEADING + "\n\nMade by a test.\n")
    assert ("At 0.5 and 1.5 ns the kit's value is the full ramp (the slew / 0.6 with the kit's 20% and 80% slew "
            "thresholds) within 1 fs") in text
    assert "At 0.01 ns the kit's value is not the full ramp" in text
    assert "violation_delay_degrade_pct 10" in text
    assert "| high | rise_constraint | 0.01 | 300.0 | 280.0 | 300.0 (D1) | 150.0 | +150.0 | +100.0 | 16.7 | no |" in text
    assert "| low | fall_constraint | 1.5 | 250.0 | 260.0 | 260.0 (D0) | 2500.0 | -2240.0 | -89.6 | 2500.0 | yes |" in text


def test_the_section_refuses_the_full_ramp_where_it_does_not_hold():
    text = section_text(kit_of([0.15, 0.8333333, 2.4], [0.2, 0.8333333, 2.5]))
    assert "At 0.5 ns and 1.5 ns (low pulse only) the kit's value is the full ramp" in text
    assert "At 0.01 ns and 1.5 ns (high pulse only) the kit's value is not the full ramp" in text
    text = section_text(kit_of([0.15, 0.9, 2.4], [0.2, 0.9, 2.4]))
    assert "No kit value is the full ramp" in text and "by definition" not in text


def test_the_section_replaces_the_earlier_copy_and_keeps_the_rest():
    text = PULSE_REPORT.read_text()
    written = kitmedian.put_section(text, HEADING, SECTION)
    assert written.startswith(text[:text.index(HEADING)])
    assert written.endswith("\n".join(SECTION) + "\n\n" + text[text.index("## sky130_fd_sc_hd__edfxtp_1"):])
    assert "An earlier paragraph that must go." not in written
    assert kitmedian.put_section(written, HEADING, SECTION) == written


def test_a_report_without_the_section_gets_it_at_the_end():
    text = PULSE_REPORT.read_text()
    text = text[:text.index(HEADING)] + text[text.index("## sky130_fd_sc_hd__edfxtp_1"):]
    assert kitmedian.put_section(text, HEADING, SECTION) == text + "\n" + "\n".join(SECTION) + "\n"


GARBLED = [
    ("Made by an earlier run.", "Made by an earlier run.\n\n" + HEADING + "\n\nMade by a run.\n\n| Pulse |", "2 times"),
    (HEADING, HEADING.replace(" (diagnosis)", ""), "garbled heading"),
    ("| Pulse | Kit table | CLK slew (ns) |\n|---|---|---|\n| high | rise_constraint | 0.01 |", "", "no run line or no table"),
    ("Made by an earlier run.", "", "no run line or no table"),
]


def garbled_report(tmp_path, old, new):
    text = PULSE_REPORT.read_text()
    assert old in text
    path = tmp_path / "kit_median.md"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", GARBLED)
def test_a_garbled_section_fails(tmp_path, old, new, message):
    path = garbled_report(tmp_path, old, new)
    with pytest.raises(kitmedian.MedianError, match=message):
        kitmedian.put_section(path.read_text(), HEADING, SECTION)
    with pytest.raises(kitmedian.MedianError, match=message):
        kitmedian.kept_section(path, HEADING)


def refuse_to_run(jobs, workers=None):
    raise AssertionError("no search may start")


@pytest.mark.parametrize("old, new, message", GARBLED[:1])
def test_the_command_checks_the_report_before_it_simulates(tmp_path, old, new, message):
    with pytest.raises(kitmedian.MedianError, match=message):
        kitmedian.pulses(report_path=garbled_report(tmp_path, old, new), build=tmp_path, runner=refuse_to_run)
    with pytest.raises(kitmedian.MedianError, match="no report"):
        kitmedian.pulses(report_path=tmp_path / "absent.md", build=tmp_path, runner=refuse_to_run)


def test_run_puts_the_kept_section_back(tmp_path):
    kept = kitmedian.kept_section(PULSE_REPORT, HEADING)
    assert kept[0] == HEADING and kept[-1] == "| high | rise_constraint | 0.01 |"
    path = kitmedian.report({}, "a test", tmp_path / "kit_median.md", kept)
    assert path.read_text().endswith("\n\n" + "\n".join(kept) + "\n")
    assert kitmedian.kept_section(path, HEADING) == kept
    assert kitmedian.kept_section(tmp_path / "absent.md", HEADING) is None
    assert kitmedian.kept_section(kitmedian.report({}, "a test", tmp_path / "bare.md"), HEADING) is None


@pytest.mark.kit
def test_run_rewrites_the_report_with_the_section_it_found(tmp_path, monkeypatch):
    path = tmp_path / "kit_median.md"
    path.write_text(PULSE_REPORT.read_text())
    kept = kitmedian.kept_section(path, HEADING)
    monkeypatch.setattr(kitmedian, "three_ways", lambda *arguments: ({}, {"estimated": "a stub netlist run"}))
    kitmedian.run([DFX], "tt_025C_1v80", 1, build=tmp_path, report_path=path, png_folder=tmp_path, command="a test")
    text = path.read_text()
    assert text.startswith("# Gated kit flops against the kit's tables\n\nMade by a test.\n")
    assert "An opening paragraph that must stay as it is." not in text
    assert text.endswith("\n\n" + "\n".join(kept) + "\n")


def test_run_fails_on_a_garbled_section_before_it_simulates(tmp_path):
    path = garbled_report(tmp_path, *GARBLED[1][:2])
    with pytest.raises(kitmedian.MedianError, match="garbled heading"):
        kitmedian.run([DFX], "tt_025C_1v80", 1, build=tmp_path, report_path=path)


@pytest.mark.parametrize("old, new, message", [
    ("""                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2000000000, 0.8333333000, 2.5000000000");
                }
""", "", "0 fall_constraint tables, not one"),
    ('timing_type : "min_pulse_width";', 'timing_type : "setup_rising";', "0 min_pulse_width groups on CLK, not one"),
    ('variable_1 : "related_pin_transition";', 'variable_1 : "input_net_transition";',
     "against input_net_transition, not related_pin_transition alone"),
    ('cell ("sky130_fd_sc_hd__dfxtp_1")', 'cell ("sky130_fd_sc_hd__dfxtp_2")', "no cell sky130_fd_sc_hd__dfxtp_1"),
])
def test_a_missing_or_other_kit_table_fails(tmp_path, old, new, message):
    with pytest.raises((kitmedian.MedianError, CellError), match=message):
        kitmedian.kit_pulses(kit_variant(tmp_path, old, new), DFX, "CLK")


def test_a_kit_point_missing_from_our_index_fails(tmp_path):
    kit = kitmedian.kit_pulses(kit_variant(tmp_path, 'index_1("0.0100000000, 0.5000000000',
                                           'index_1("0.0100000000, 0.3000000000'), DFX, "CLK")
    with pytest.raises(kitmedian.MedianError, match="high pulse point at CLK slew 0.3 is missing from our index"):
        kitmedian.check_kit_points(kit, pulsewidth.CLOCK_SLEWS)
    kitmedian.check_kit_points(kitmedian.kit_pulses(PULSE_KIT, DFX, "CLK"), pulsewidth.CLOCK_SLEWS)


def test_our_results_without_a_kit_point_or_a_level_fail():
    kit = kitmedian.kit_pulses(PULSE_KIT, DFX, "CLK")
    short = widths(high=(100.0, 90.0), low=(100.0, 90.0), slews=[slew for slew in pulsewidth.CLOCK_SLEWS if slew != 0.5])
    with pytest.raises(kitmedian.MedianError, match="point at CLK slew 0.5 is missing from our index"):
        kitmedian.compare_pulses(short, kit, CORNER)
    alone = widths(high=(100.0, 90.0), low=(100.0, 90.0))
    del alone["low"]["D0"]
    with pytest.raises(kitmedian.MedianError, match=r"low pulse: widths at data levels \['D1'\], not two"):
        kitmedian.compare_pulses(alone, kit, CORNER)


# STUB SEARCHES, NO NGSPICE
def search_log(values_ps):
    lines = []
    for at, value in enumerate(values_ps):
        lines += [f"STEP p={at} phase=0 x={value + 100:g} status=PASS tcq=300 excursion=0 cross=1 qend=1.8 qstart=0",
                  f"STEP p={at} phase=3 x={value:g} status=PASS tcq=329 excursion=0 cross=1 qend=1.8 qstart=0",
                  f"PAIR p={at} push={value:g} pushwidth=0.04 capture={value - 20:g} capwidth=0.9 tcqnom=300 "
                  f"excursion=0 steps=2 order=0"]
    return "\n".join(lines + [f"DONE pairs={len(values_ps)}"]) + "\n"


def stub_runner(submitted, fail=()):
    """A runner that answers each search with widths of 100 ps plus 10 ps a CLK slew, or a FATAL line for the
    searches named in fail."""
    def run(jobs, workers=None):
        submitted.extend(jobs)
        done = []
        for job in jobs:
            if job.name.split(".")[1] in fail:
                done.append(Finished(job, "FATAL p=0 the relaxed end x=500 fails (status 3)\n", 0.0, 0.0, 1))
            else:
                done.append(Finished(job, search_log([100 + 10 * k for k in range(len(job.meta["pairs"]))]), 0.0, 0.0, 0))
        return done
    return run


def stub_cell(tmp_path):
    return dataclasses.replace(load_named(DFX), netlist=tmp_path / "cell.spice", estimate=False)


def test_each_pulse_and_level_is_one_search_on_the_clock_slews(tmp_path):
    submitted = []
    found = kitmedian.search_pulses(stub_cell(tmp_path), CORNER, 2, tmp_path / "runs", Settings(), stub_runner(submitted))
    assert [job.name.split(".")[1] for job in submitted] == [
        "CLK_min_pulse_width_rise_D1", "CLK_min_pulse_width_rise_D0", "CLK_min_pulse_width_fall_D1",
        "CLK_min_pulse_width_fall_D0"]
    assert len({job.folder for job in submitted}) == 4
    assert all([slew for _, slew in job.meta["pairs"]] == list(pulsewidth.CLOCK_SLEWS) for job in submitted)
    assert {name: sorted(levels) for name, levels in found.items()} == {"high": ["D0", "D1"], "low": ["D0", "D1"]}
    assert [record["value_ps"] for record in found["low"]["D0"]] == [100 + 10 * k for k in range(9)]


def test_a_failed_search_fails_by_name(tmp_path):
    runner = stub_runner([], fail=("CLK_min_pulse_width_fall_D0",))
    with pytest.raises(kitmedian.MedianError, match="1 of 4 pulse-width searches failed: CLK_min_pulse_width_fall_D0: "
                                                     ".*FATAL p=0 the relaxed end"):
        kitmedian.search_pulses(stub_cell(tmp_path), CORNER, 2, tmp_path / "runs", Settings(), runner)


@pytest.mark.kit
def test_the_command_writes_its_section_from_the_kits_own_tables(tmp_path):
    report = tmp_path / "kit_median.md"
    report.write_text(PULSE_REPORT.read_text())
    submitted = []
    rows = kitmedian.pulses(workers=1, build=tmp_path / "build", report_path=report, command="a test",
                            runner=stub_runner(submitted))
    assert len(submitted) == 4 and all(job.folder.is_relative_to(tmp_path / "build") for job in submitted)
    assert all(str(tmp_path / "build" / "tt_025C_1v80") in job.deck for job in submitted)
    assert [(row.pulse, row.slew) for row in rows] == [(pulse, slew) for pulse in ("high", "low") for slew in (0.01, 0.5, 1.5)]
    text = report.read_text()
    assert "Made by a test." in text and "An earlier paragraph that must go." not in text
    assert "At 0.5 and 1.5 ns the kit's value is the full ramp" in text
    assert text.endswith("## sky130_fd_sc_hd__edfxtp_1\n\nA last section that must stay as it is.\n")
    assert load_named(DFX).pulses == []


def test_the_command_exits_1_with_the_reason(monkeypatch, capsys):
    def fail(**_):
        raise kitmedian.MedianError("the kit has no table")

    monkeypatch.setattr(kitmedian, "pulses", fail)
    assert kitmedian.main(["pulses", "--workers", "2"]) == 1
    assert "kit median pulses: cannot run: MedianError: the kit has no table" in capsys.readouterr().out
