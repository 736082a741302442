from pathlib import Path

import pytest

from bihold.char import deck
from bihold.char.cell import load_named
from bihold.char.constraint import Settings
from bihold.char.corner import Corner
from bihold.liberty import parse, read, table
from bihold.qa import timedpath
from bihold.qa.timedpath import GateError, Measured, Row, StaPath

CASES = Path(__file__).parent / "cases" / "timedpath"
LIBRARY = CASES / "bh_timed.lib"
STA_REPORT = CASES / "sta_report.txt"
PINS = ("CLK", "D", "Q")
THRESHOLDS = {f"{name}_{edge}": value for name, value in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                                           ("slew_lower_threshold_pct", 20.0),
                                                           ("slew_upper_threshold_pct", 80.0)) for edge in ("rise", "fall")}
CORNER = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temperature=25.0, time_unit=1e-9, capacitance_unit=1e-12,
                thresholds=THRESHOLDS, derate=1.0, models=Path("models.lib.spice"), kit_library=Path("kit.lib"))


def sta_lines():
    return STA_REPORT.read_text().splitlines()


def replaced(lines, old, new, count=1):
    text = "\n".join(lines)
    assert old in text
    return text.replace(old, new, count).splitlines()


def row(error, verdict="pass"):
    return Row(0.1, "rise", 0.001, 0.3, 0.3, error, verdict)


# JUDGEMENT

@pytest.mark.parametrize("ratio, verdict", [(0.901, "pass"), (0.899, "fail"), (1.099, "pass"), (1.101, "fail")])
def test_limit_in_both_directions(ratio, verdict):
    spice = 0.250
    path = StaPath(0.1, "fall", 0.1, 0.0011, spice * ratio)
    judged = timedpath.judge(path, Measured(0.1, "fall", True, spice, 0.0, 1))
    assert judged.verdict == verdict
    assert judged.error_pct == pytest.approx((ratio - 1) * 100)


def test_failed_switch_fails():
    path = StaPath(1.5, "rise", 1.5, 0.0011, 0.29)
    judged = timedpath.judge(path, Measured(1.5, "rise", False, None, 0.9, 3))
    assert judged.verdict == "no switch"
    assert not timedpath.passed([row(1.0), judged])


def test_pairs_of_other_points_are_refused():
    with pytest.raises(GateError):
        timedpath.judge(StaPath(0.1, "rise", 0.1, 0.001, 0.3), Measured(0.2, "rise", True, 0.3, 1.8, 1))


@pytest.mark.parametrize("sta, spice", [(0.3, 0.0), (0.3, -0.1), (0.0, 0.3), (float("nan"), 0.3)])
def test_unusable_arrival_fails(sta, spice):
    with pytest.raises(GateError):
        timedpath.error_pct(sta, spice)


@pytest.mark.parametrize("errors", [(5.0, -8.0), (-8.0, 5.0)])
def test_worst_is_the_largest_error(errors):
    assert timedpath.worst([row(error) for error in errors]).error_pct == -8.0


@pytest.mark.parametrize("first_missing", [True, False])
def test_worst_prefers_a_failed_switch(first_missing):
    rows = [row(None, "no switch"), row(-12.0, "fail")]
    rows = rows if first_missing else rows[::-1]
    assert timedpath.worst(rows).verdict == "no switch"


def test_passed_needs_every_row():
    assert timedpath.passed([row(1.0), row(-9.9)])
    assert not timedpath.passed([row(1.0), row(10.5, "fail")])
    assert not timedpath.passed([])


# SLEWS

def test_clock_slews_of_the_case_library():
    index = timedpath.clock_slews(read(LIBRARY), load_named("bh_dff_tg_1"))
    assert index == [0.02, 0.2, 1.0]
    slews = timedpath.default_slews(index)
    assert slews == [0.02, 0.11, 0.6, 1.0]
    assert timedpath.slew_problems(slews, index) == []


@pytest.mark.parametrize("slews, words", [
    ([0.02, 1.0], "on the grid"),
    ([0.06, 0.6], "fast end"),
    ([0.02, 0.15], "slow end"),
    ([0.01, 0.6], "outside the index"),
    ([0.02, 0.6, 1.1], "outside the index"),
    ([0.02, 0.6, 0.6], "twice"),
    ([], "no clock slew"),
])
def test_slew_plan_problems(slews, words):
    index = [0.02, 0.05, 0.2, 1.0]
    assert timedpath.slew_problems([0.02, 0.6], index) == []
    assert any(words in problem for problem in timedpath.slew_problems(slews, index))


def test_header_must_match_the_corner():
    top = read(LIBRARY)
    assert timedpath.header_problems(top, CORNER) == []
    text = LIBRARY.read_text().replace("slew_upper_threshold_pct_rise : 80.0", "slew_upper_threshold_pct_rise : 70.0")
    problems = timedpath.header_problems(parse(text), CORNER)
    assert problems == ["the library's slew_upper_threshold_pct_rise is 70, the corner's 80"]


# OPENSTA OUTPUT

def test_sta_report_parses():
    paths = timedpath.sta_paths(0, sta_lines(), [0.02, 0.6], "bh_dff_tg_1", PINS)
    assert paths[(0.02, "rise")] == StaPath(0.02, "rise", 0.02, 0.0016, 0.306667)
    assert paths[(0.6, "fall")].load == 0.0014
    assert paths[(0.6, "fall")].arrival == 0.378556


@pytest.mark.parametrize("old, new", [
    ("   0.001600    0.054667    0.306667    0.306667 ^ r1/Q", "   0.001600    0.054667    0.306667 ^ r1/Q"),
    ("0.306667 ^ r2/D (bh_dff_tg_1)", "0.3O6667 ^ r2/D (bh_dff_tg_1)"),
    ("                                       0.306667   data arrival time", "   data arrival time"),
    ("Startpoint: r1 (rising", "Startpoint: d (input"),
])
def test_garbled_sta_line_fails(old, new):
    with pytest.raises(GateError):
        timedpath.sta_paths(0, replaced(sta_lines(), old, new), [0.02, 0.6], "bh_dff_tg_1", PINS)


@pytest.mark.parametrize("name", ["r1/CLK", "r1/Q", "r2/D", "bihold timed_path: slew 0.6 fall", "bihold timed_path: end"])
def test_missing_sta_line_fails(name):
    lines = sta_lines()
    at = next(number for number, line in enumerate(lines) if name in line)
    with pytest.raises(GateError):
        timedpath.sta_paths(0, lines[:at] + lines[at + 1:], [0.02, 0.6], "bh_dff_tg_1", PINS)


def test_ideal_clock_without_its_slew_fails():
    lines = replaced(sta_lines(), "0.020000    0.000000    0.000000 ^ r1/CLK", "0.000000    0.000000    0.000000 ^ r1/CLK")
    with pytest.raises(GateError, match="slew 0"):
        timedpath.sta_paths(0, lines, [0.02, 0.6], "bh_dff_tg_1", PINS)


def test_sta_warning_fails():
    lines = ["Warning: bh_timed.lib line 3, unknown attribute."] + sta_lines()
    with pytest.raises(GateError, match="Warning"):
        timedpath.sta_paths(0, lines, [0.02, 0.6], "bh_dff_tg_1", PINS)


def test_sta_exit_status_fails():
    with pytest.raises(GateError, match="status 1"):
        timedpath.sta_paths(1, sta_lines(), [0.02, 0.6], "bh_dff_tg_1", PINS)


def test_sta_without_a_requested_slew_fails():
    with pytest.raises(GateError, match="no path for slew 1"):
        timedpath.sta_paths(0, sta_lines(), [0.02, 0.6, 1.0], "bh_dff_tg_1", PINS)


# NGSPICE OUTPUT

def spice_log(second="ARRIVAL p=1 switched=1 arrival=290.21 qend=1.8 cross=1", done="DONE slews=2"):
    return "\n".join(["Circuit: * bh_dff_tg_1 timed path, Q rise, tt_025C_1v80", "Doing analysis at TEMP = 25.000000",
                      "tarrival            =  1.684260e-10 targ=  1.851e-10 trig=  1.683e-11",
                      "ARRIVAL p=0 switched=1 arrival=168.426 qend=1.8 cross=1", second, done, "ngspice-45 done"])


def test_spice_log_parses():
    results = timedpath.spice_results(spice_log(), 0, [0.01, 1.5], "rise", 1e-9)
    assert [result.arrival for result in results] == pytest.approx([0.168426, 0.29021])
    assert all(result.switched for result in results)


def test_spice_failed_switch_is_reported():
    results = timedpath.spice_results(spice_log("ARRIVAL p=1 switched=0 arrival=-1e+30 qend=0.912 cross=2"), 0,
                                      [0.01, 1.5], "rise", 1e-9)
    assert not results[1].switched and results[1].arrival is None


@pytest.mark.parametrize("log, code", [
    (spice_log("ARRIVAL p=1 switched=1 arrival=2x0.21 qend=1.8 cross=1"), 0),
    (spice_log("ARRIVAL p=1 switched=1 qend=1.8 cross=1"), 0),
    (spice_log("ARRIVAL p=2 switched=1 arrival=290.21 qend=1.8 cross=1"), 0),
    (spice_log(done=""), 0),
    (spice_log("Warning: v(q1) not found"), 0),
    (spice_log("ABORT p=1 stopped at 800 of 2510"), 0),
    (spice_log(), 1),
])
def test_spice_fault_fails(log, code):
    with pytest.raises(GateError):
        timedpath.spice_results(log, code, [0.01, 1.5], "rise", 1e-9)


def test_deck_holds_both_flops_and_their_states():
    cell = load_named("bh_dff_tg_1")
    text = timedpath.job(cell, CORNER, "fall", [0.02, 0.6], "unused", Settings()).deck
    assert "xr1 clk d vgnd vnb vpb vpwr q1 bh_dff_tg_1" in text
    assert "xr2 clk q1 vgnd vnb vpb vpwr q2 bh_dff_tg_1" in text
    assert ".ic v(xr1.slv)=1.8 v(xr1.slvb)=0 v(xr2.slv)=1.8 v(xr2.slvb)=0" in text
    assert "vd d 0 0\n" in text and "v(q1) val=$&vout fall=1" in text
    assert not deck.fields(text)


# THE GATE

def test_missing_library_fails(tmp_path):
    with pytest.raises(GateError, match="no Liberty file"):
        timedpath.check(tmp_path / "none.lib", "bh_dff_tg_1", CORNER, folder=tmp_path)


def test_cell_missing_from_the_library_fails(tmp_path):
    with pytest.raises(GateError, match="no cell sky130_fd_sc_hd__dfxtp_1"):
        timedpath.check(LIBRARY, "sky130_fd_sc_hd__dfxtp_1", CORNER, folder=tmp_path)


def test_cell_without_a_description_fails(tmp_path):
    with pytest.raises(GateError, match="no cell description"):
        timedpath.check(LIBRARY, "bh_nocell", CORNER, folder=tmp_path)


@pytest.mark.kit
def test_command_fails_on_a_missing_library(tmp_path, capsys):
    report = tmp_path / "timed_path.md"
    assert timedpath.main([str(tmp_path / "none.lib"), "bh_dff_tg_1", "--report", str(report)]) == 1
    assert "no Liberty file" in capsys.readouterr().out
    assert "fails because it could not be measured" in report.read_text()


def test_report_names_the_worst_row():
    rows = [Row(0.02, "rise", 0.0011, 0.33, 0.30, 10.0, "pass"), Row(0.6, "fall", 0.0011, 0.26, 0.30, -13.3, "fail")]
    text = timedpath.report_text("`bihold` at abc", LIBRARY, "bh_dff_tg_1", "tt_025C_1v80", rows)
    assert "| 0.6 | fall | 0.001100 | 0.26000 | 0.30000 | -13.30 | fail |" in text
    assert text.rstrip().endswith("The worst case is -13.30% at clock slew 0.6 ns, Q fall, so the gate fails.")


# OPENSTA RUN

def test_sta_arrival_is_the_library_lookup(tmp_path):
    cell = load_named("bh_dff_tg_1")
    slews = [0.02, 0.6]
    paths = timedpath.sta_paths(*timedpath.run_sta(LIBRARY, cell, slews, tmp_path), slews, cell.name, PINS)
    top = read(LIBRARY)
    timing = timedpath.clock_to_q(top, cell)
    loads = {"rise": 0.0016, "fall": 0.0014}
    for (slew, edge), path in paths.items():
        expected = table(top, timing.group(f"cell_{edge}")).at(input_net_transition=slew,
                                                               total_output_net_capacitance=loads[edge])
        assert path.load == loads[edge]
        assert path.arrival == pytest.approx(expected, abs=1e-6)
