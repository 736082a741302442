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
    results = {"estimated": found | {"bounds": (25.0, 10.0), "library": paths["own"], "role": "gate"}}
    text = kitmedian.report(results, "a test", path=tmp_path / "kit_median.md").read_text()
    lines = text.splitlines()
    hold = lines.index("| hold_rising | rise_constraint | all | 9 | 33.3 | -10.00 | 0 | 100 |")
    assert lines[hold + 1] == "| hold_rising | rise_constraint | kit's points | 9 | 33.3 | -10.00 | 0 | 100 |"
    assert lines[hold + 2] == "| setup_rising | rise_constraint | all | 1 | 10.0 | +10.00 | 100 | 0 |"
    assert lines[hold + 3] == "| setup_rising | rise_constraint | kit's points | 0 | none | none | none | none |"
    assert "| cell_rise | all | 1 | 0.0 | +0.00 | 0 | 0 |" in text
    assert "## Histogram of the gate's constraint errors (estimated)" in text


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
CELL = """    cell (%s) { pin (D) { timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (t) { index_1 ("%s"); index_2 ("%s"); values (%s); } } } }
"""


def flat_kit(data, clock):
    return 100.0


def sloped_kit(data, clock):
    return 100.0 + 40 * data - 60 * clock


def on_kit(data, clock):
    return data in KIT_SLEWS and clock in KIT_SLEWS


def write_case(folder, flops, kit=flat_kit, own_slews=OWN_SLEWS, order=None):
    """Our library, the kit's and signoff's table for flops {name: error in % at (data, clock)}, kit values in ps."""
    folder.mkdir(exist_ok=True)
    own_cells, kit_cells, rows = "", "", []
    for flop, error in flops.items():
        own = [[kit(data, clock) * (1 + error(data, clock) / 100) for clock in own_slews] for data in own_slews]
        values = ", ".join('"' + ", ".join(f"{value / 1000:.9f}" for value in row) + '"' for row in own)
        axis = ", ".join(f"{slew:g}" for slew in own_slews)
        own_cells += CELL % (flop, axis, axis, values)
        kit_values = ", ".join('"' + ", ".join(f"{kit(data, clock) / 1000:.9f}" for data in KIT_SLEWS) + '"' for clock in KIT_SLEWS)
        kit_axis = ", ".join(f"{slew:g}" for slew in KIT_SLEWS)
        kit_cells += CELL % (flop, kit_axis, kit_axis, kit_values)
        rows += [f"{flop},CLK-D,setup_rising,rise_constraint,{i} {j},{own[i][j]:.3f},{kit(data, clock):.3f}"
                 for i, data in enumerate(own_slews) for j, clock in enumerate(own_slews)]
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
    assert problems == [f"{DFX} setup_rising rise_constraint: 4 entries on the kit's own index points, fewer than the "
                        "9 of the kit's table"]


def test_kit_entry_missing_from_the_reference_table_fails(tmp_path):
    csv = write_case(tmp_path, {DFX: uniform(10)})
    lines = csv.read_text().splitlines()
    csv.write_text("\n".join(line for line in lines if ",rise_constraint,2 2," not in line) + "\n")
    problems, _, _ = judge(csv)
    assert problems == [f"{DFX} setup_rising rise_constraint: 8 entries on the kit's own index points, fewer than the "
                        "9 of the kit's table"]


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
def test_run_simulates_the_netlist_it_wrote(monkeypatch, tmp_path):
    from bihold.char import cellwriter, flow, prefit, prelayout

    build = tmp_path / "build"
    extracted = tmp_path / "extracted.spice"
    benches, comments = {}, {}
    monkeypatch.setattr(prefit, "extract", lambda names, folder: {names[0]: extracted})

    def run_cells(cells, corner, name, workers, folder):
        (one,) = cells
        benches[name] = one.simulated_netlist(corner.name)
        return {}

    def write_library(name, corner, cells, path, comment, root):
        comments[name] = comment

    rows = [kitmedian.Entry(("D", "CLK", "setup_rising"), "rise_constraint", {}, 0.11, 0.1, True, 10.0, 0.1)]
    monkeypatch.setattr(flow, "run_cells", run_cells)
    monkeypatch.setattr(cellwriter, "write_library", write_library)
    monkeypatch.setattr(kitmedian, "measure", lambda library, kit, cell_name: {"constraints": rows, "delays": rows})
    monkeypatch.setattr(kitmedian, "plot", lambda rows_by_label, path: None)
    found = kitmedian.run(DFX, "tt_025C_1v80", 1, build=build, report_path=tmp_path / "kit_median.md")

    written = build / "tt_025C_1v80" / f"{DFX}.spice"
    assert benches["kitdiag_estimated"] == written
    assert benches["kitdiag_extracted"] == extracted
    assert f"{DFX}={prelayout.digest_of_file(written)}" in comments["kitdiag_estimated_tt_025C_1v80"]
    assert f"{DFX}=as-drawn" in comments["kitdiag_bare_plain_tt_025C_1v80"]
    assert found["estimated"] == (pytest.approx(10), pytest.approx(10), pytest.approx(10))
    assert "for tt_025C_1v80, with no refinement" in (tmp_path / "kit_median.md").read_text()
