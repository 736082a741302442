from pathlib import Path

import pytest

from bihold import gated
from bihold.liberty import parse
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
    assert benches[(EDFX, "kitdiag_extracted")][1] == {"a_791_264": "IQ", "a_1591_413": "!IQ"}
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
