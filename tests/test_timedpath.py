import shutil
import subprocess
from pathlib import Path

import numpy as np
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
PULSE_LIBRARY = CASES / "bh_pulse.lib"
STA_REPORT = CASES / "sta_report.txt"
PINS = ("CLK", "D", "Q")
SLEWS = [0.1, 1.5]
PERIOD = 10.0
THRESHOLDS = {f"{name}_{edge}": value for name, value in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                                           ("slew_lower_threshold_pct", 20.0),
                                                           ("slew_upper_threshold_pct", 80.0)) for edge in ("rise", "fall")}
CORNER = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temperature=25.0, time_unit=1e-9, capacitance_unit=1e-12,
                thresholds=THRESHOLDS, derate=1.0, models=Path("models.lib.spice"), kit_library=Path("kit.lib"))


def sta_lines():
    return STA_REPORT.read_text().splitlines()


def parsed(lines=None, status=0, slews=SLEWS):
    return timedpath.sta_paths(status, sta_lines() if lines is None else lines, slews, "bh_dff_tg_1", PINS, PERIOD)


def replaced(lines, old, new, count=1):
    text = "\n".join(lines)
    assert old in text
    return text.replace(old, new, count).splitlines()


def path(arrival=0.45, setup=0.05, high=0.2, low=0.23, slew=0.1, edge="fall"):
    return StaPath(slew, edge, arrival, (0.34, 0.04, arrival - 0.38), setup, high, low)


def measured(arrival=0.46, period=0.53, slew=0.1, edge="fall", problem=None):
    return Measured(slew, edge, arrival, (0.342, 0.045, arrival - 0.387), 0.31, period, 0.0005, "push", 14, problem)


def row(error, verdict="pass", figure="period"):
    return Row(0.1, "rise", figure, 0.5, 0.5, error, verdict)


# JUDGEMENT

@pytest.mark.parametrize("ratio, verdict", [(0.901, "pass"), (0.899, "fail"), (1.099, "pass"), (1.101, "fail")])
def test_arrival_limit_in_both_directions(ratio, verdict):
    spice = 0.460
    judged = timedpath.judge(path(arrival=spice * ratio), measured(arrival=spice))[0]
    assert judged.figure == "arrival" and judged.verdict == verdict
    assert judged.error_pct == pytest.approx((ratio - 1) * 100)


@pytest.mark.parametrize("ratio, verdict", [(0.901, "pass"), (0.899, "fail"), (1.099, "pass"), (1.101, "fail")])
def test_period_limit_in_both_directions(ratio, verdict):
    spice = 0.530
    judged = timedpath.judge(path(arrival=0.45, setup=spice * ratio - 0.45), measured(period=spice))[1]
    assert judged.figure == "period" and judged.verdict == verdict
    assert judged.error_pct == pytest.approx((ratio - 1) * 100)
    assert judged.error == pytest.approx(spice * (ratio - 1))


def test_figure_not_measured_fails_with_its_reason():
    judged = timedpath.judge(path(), Measured(0.1, "fall", steps=1, problem=timedpath.REASONS["capture"]))
    assert [one.verdict for one in judged] == ["not measured", "not measured"]
    assert all(one.reason == timedpath.REASONS["capture"] for one in judged)
    assert not timedpath.passed([row(1.0)] + judged)


def test_period_not_measured_keeps_the_arrival():
    found = Measured(0.1, "fall", 0.46, (0.342, 0.045, 0.073), 0.31, None, None, None, 40, timedpath.REASONS["steps"])
    arrival, period = timedpath.judge(path(), found)
    assert arrival.verdict == "pass"
    assert period.verdict == "not measured" and "did not close" in period.reason


def test_pairs_of_other_points_are_refused():
    with pytest.raises(GateError):
        timedpath.judge(path(slew=0.1), measured(slew=1.5))


@pytest.mark.parametrize("sta, spice", [(0.3, 0.0), (0.3, -0.1), (0.0, 0.3), (float("nan"), 0.3), (0.3, float("inf"))])
def test_unusable_figure_fails(sta, spice):
    with pytest.raises(GateError):
        timedpath.error_pct(sta, spice)


@pytest.mark.parametrize("errors", [(5.0, -8.0), (-8.0, 5.0)])
def test_worst_is_the_largest_error(errors):
    assert timedpath.worst([row(error) for error in errors]).error_pct == -8.0


@pytest.mark.parametrize("first_missing", [True, False])
def test_worst_prefers_a_figure_not_measured(first_missing):
    rows = [row(None, "not measured"), row(-12.0, "fail")]
    rows = rows if first_missing else rows[::-1]
    assert timedpath.worst(rows).verdict == "not measured"


def test_passed_needs_every_row():
    assert timedpath.passed([row(1.0), row(-9.9, figure="arrival")])
    assert not timedpath.passed([row(1.0), row(10.5, "fail")])
    assert not timedpath.passed([])


# OPENSTA'S SHORTEST PERIOD

@pytest.mark.parametrize("arrival, setup, high, low, expected, bound", [
    (0.45, 0.10, 0.20, 0.23, 0.55, "arrival"),
    (0.45, 0.10, 0.20, 0.29, 0.58, "pulse"),
    (0.62, -0.04, 1.39, 1.45, 2.90, "pulse"),
    (2.95, -0.04, 1.39, 1.45, 2.91, "arrival"),
])
def test_arrival_bound_against_pulse_bound(arrival, setup, high, low, expected, bound):
    period, found = timedpath.sta_period(arrival, setup, high, low)
    assert period == pytest.approx(expected) and found == bound


@pytest.mark.parametrize("high, low", [(0.30, 0.20), (0.20, 0.30)])
def test_larger_of_high_and_low(high, low):
    assert timedpath.sta_period(0.3, 0.05, high, low) == (pytest.approx(0.6), "pulse")
    assert path(arrival=0.3, setup=0.05, high=high, low=low).period == pytest.approx(0.6)


def test_shortest_period_by_hand_from_the_report():
    paths = parsed()
    # Slew 0.1, Q fall: the Delay column of r1/Q, u1/Y and u2/X, and the library setup time.
    by_hand = 0.342592 + 0.039123 + 0.065184 + 0.052408
    assert paths[(0.1, "fall")].period == pytest.approx(by_hand, abs=3e-6)
    assert paths[(0.1, "fall")].bound == "arrival"
    # Slew 1.5: required pulse width (low) 1.45 against (high) 1.39.
    assert paths[(1.5, "rise")].period == pytest.approx(2 * 1.45, abs=1e-9)
    assert paths[(1.5, "rise")].bound == "pulse"


# SLEWS

def test_clock_slews_of_the_case_libraries():
    cell = load_named("bh_dff_tg_1")
    index = timedpath.clock_slews(read(LIBRARY), cell)
    assert index == [0.02, 0.2, 1.0]
    assert timedpath.default_slews(index, 1e-9) == [0.1, 1.0]
    assert timedpath.slew_problems([0.1, 1.0], index, 1e-9) == []
    index = timedpath.clock_slews(read(PULSE_LIBRARY), cell)
    assert timedpath.default_slews(index, 1e-9) == SLEWS


@pytest.mark.parametrize("slews, words", [
    ([0.11, 1.0], "fast end"),
    ([0.1, 0.9], "last point"),
    ([0.01, 1.0], "outside the index"),
    ([0.1, 1.0, 1.1], "outside the index"),
    ([0.1, 1.0, 1.0], "twice"),
    ([], "no clock slew"),
])
def test_slew_plan_problems(slews, words):
    index = [0.02, 0.05, 0.2, 1.0]
    assert timedpath.slew_problems([0.1, 1.0], index, 1e-9) == []
    assert any(words in problem for problem in timedpath.slew_problems(slews, index, 1e-9))


def test_fast_slew_follows_the_time_unit():
    assert timedpath.default_slews([10.0, 200.0, 1500.0], 1e-12) == [100.0, 1500.0]


def test_header_must_match_the_corner():
    top = read(LIBRARY)
    assert timedpath.header_problems(top, CORNER) == []
    text = LIBRARY.read_text().replace("slew_upper_threshold_pct_rise : 80.0", "slew_upper_threshold_pct_rise : 70.0")
    problems = timedpath.header_problems(parse(text), CORNER)
    assert problems == ["the library's slew_upper_threshold_pct_rise is 70, the corner's 80"]


# OPENSTA OUTPUT

def test_sta_report_parses():
    paths = parsed()
    rise = paths[(0.1, "rise")]
    assert rise.arrival == 0.431275
    assert rise.stages == pytest.approx((0.330453, 0.031238, 0.069584), abs=1e-9)
    assert rise.setup == 0.105727
    assert (rise.high, rise.low) == (0.205, 0.235)
    assert paths[(1.5, "fall")].setup == pytest.approx(-0.010845)
    assert (paths[(1.5, "fall")].high, paths[(1.5, "fall")].low) == (1.39, 1.45)


def test_stages_follow_the_edges():
    lines = replaced(sta_lines(), "0.031238    0.361691 v u1/Y", "0.031238    0.361691 ^ u1/Y")
    with pytest.raises(GateError, match="u1/Y is not a fall"):
        parsed(lines)


@pytest.mark.parametrize("old, new, count", [
    ("   0.002390    0.044826    0.330453    0.330453 ^ r1/Q", "   0.002390    0.044826    0.330453 ^ r1/Q", 1),
    ("0.069584    0.431275 v u2/X", "0.069584    0.43l275 v u2/X", 1),
    ("0.431275 v r2/D (bh_dff_tg_1)", "0.431275 v r2/D (bh_dff_tg_2)", 1),
    ("                                       0.431275   data arrival time", "   data arrival time", 1),
    ("Startpoint: r1 (rising", "Startpoint: d (input", 1),
    ("-0.105727    9.894273   library setup time", "-0.105727    9.994273   library setup time", 1),
    ("-0.105727    9.894273   library setup time", "-0.1O5727    9.894273   library setup time", 1),
    ("10.000000 ^ r2/CLK (bh_dff_tg_1)", "5.000000 ^ r2/CLK (bh_dff_tg_1)", 1),
    ("0.235000   required pulse width (low)", "0.235OOO   required pulse width (low)", -1),
    ("0.205000   required pulse width (high)", "0.205000   required pulse width", -1),
    ("Check: sequential_clock_pulse_width", "Check: other", -1),
    ("Pin: r1/CLK", "Pin r1/CLK", 1),
])
def test_garbled_sta_line_fails(old, new, count):
    with pytest.raises(GateError):
        parsed(replaced(sta_lines(), old, new, count))


@pytest.mark.parametrize("name", ["r1/CLK", "r1/Q", "u1/Y", "u2/X", "r2/D", "library setup time",
                                  "bihold timed_path: slew 1.5 fall", "bihold timed_path: slew 0.1 pulse width",
                                  "bihold timed_path: end"])
def test_missing_sta_line_fails(name):
    lines = sta_lines()
    at = next(number for number, line in enumerate(lines) if name in line)
    with pytest.raises(GateError):
        parsed(lines[:at] + lines[at + 1:])


def pulse_block(lines, pin, level):
    """The line numbers of one pin's check block in the first pulse-width section."""
    start = next(at for at, line in enumerate(lines) if line == "bihold timed_path: slew 0.1 pulse width")
    stop = next(at for at in range(start + 1, len(lines)) if lines[at].startswith("bihold"))
    heads = [at for at in range(start + 1, stop) if lines[at].startswith("Pin: ")]
    for head, end in zip(heads, heads[1:] + [stop]):
        if lines[head] == f"Pin: {pin}" and any(f"({level})" in line for line in lines[head:end]):
            return head, end
    raise AssertionError(f"no {level} block for {pin}")


@pytest.mark.parametrize("level", ["high", "low"])
def test_missing_pulse_width_check_of_r2_fails_by_name(level):
    lines = sta_lines()
    head, end = pulse_block(lines, "r2/CLK", level)
    with pytest.raises(GateError, match=f"no {level} pulse-width check on r2/CLK, so bh_dff_tg_1 has no min_pulse_width"):
        parsed(lines[:head] + lines[end:])


def test_pulse_width_checks_of_r1_alone_fail():
    lines = sta_lines()
    for level in ("high", "low"):
        head, end = pulse_block(lines, "r2/CLK", level)
        lines = lines[:head] + lines[end:]
    with pytest.raises(GateError, match="no high pulse-width check on r2/CLK"):
        parsed(lines)


def test_ideal_clock_without_its_slew_fails():
    lines = replaced(sta_lines(), "0.100000    0.000000    0.000000 ^ r1/CLK", "0.000000    0.000000    0.000000 ^ r1/CLK")
    with pytest.raises(GateError, match="slew 0"):
        parsed(lines)


def test_sta_warning_fails():
    lines = ["Warning 1111: sky130_fd_sc_hd__tt_025C_1v80.lib line 3, cell sky130_fd_sc_hd__dfxtp_1 already exists."]
    with pytest.raises(GateError, match="Warning"):
        parsed(lines + sta_lines())


def test_sta_exit_status_fails():
    with pytest.raises(GateError, match="status 1"):
        parsed(status=1)


def test_sta_without_a_requested_slew_fails():
    with pytest.raises(GateError, match="no rise section for slew 0.5"):
        parsed(slews=[0.1, 0.5, 1.5])


# NGSPICE OUTPUT

FIRST = ["STEP p=0 phase=0 period=10000 status=pass tcq=326.09 cross=1 qend=4.61929E-09",
         "LONG p=0 status=1 period=10000 arrival=436.796 launch=329.856 inverter=29.822 buffer=77.118 capture=326.09",
         "STEP p=0 phase=1 period=218.398 status=fail tcq=-1E+30 cross=0 qend=1.79997",
         "STEP p=0 phase=2 period=555.638 status=pass tcq=357.958 cross=1 qend=1.99092E-05",
         "STEP p=0 phase=2 period=555.091 status=push tcq=359.241 cross=1 qend=1.83762E-05",
         "PERIOD p=0 status=1 period=555.638 width=0.546755 failing=push tcq=357.958 nominal=326.09 steps=4"]
SECOND = ["STEP p=1 phase=0 period=10000 status=pass tcq=507.9 cross=1 qend=4.62954E-09",
          "LONG p=1 status=1 period=10000 arrival=622.036 launch=515.09 inverter=29.823 buffer=77.123 capture=507.9",
          "STEP p=1 phase=1 period=311.018 status=fail tcq=-1E+30 cross=0 qend=1.8",
          "STEP p=1 phase=2 period=2901.21 status=pass tcq=496.472 cross=1 qend=-9.12661E-08",
          "STEP p=1 phase=2 period=2900.62 status=fail tcq=-1E+30 cross=0 qend=1.8",
          "PERIOD p=1 status=1 period=2901.21 width=0.591369 failing=fail tcq=496.472 nominal=507.9 steps=4"]


def spice_log(first=FIRST, second=SECOND, done="DONE slews=2"):
    return "\n".join(["Circuit: * bh_dff_tg_1 timed path through sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_1",
                      "Doing analysis at TEMP = 25.000000", "tclock              =  1.0083e-08",
                      *first, *second, done, "ngspice-45 done"])


def results(log, code=0):
    return timedpath.spice_results(log, code, SLEWS, "rise", 1e-9)


def test_spice_log_parses():
    found = results(spice_log())
    assert [one.arrival for one in found] == pytest.approx([0.436796, 0.622036])
    assert found[0].stages == pytest.approx((0.329856, 0.029822, 0.077118))
    assert [one.period for one in found] == pytest.approx([0.555638, 2.90121])
    assert [one.failing for one in found] == ["push", "fail"]
    assert found[1].capture == pytest.approx(0.5079) and found[1].steps == 4
    assert all(one.problem is None for one in found)


def test_spice_failed_capture_at_the_long_period_is_reported():
    second = ["STEP p=1 phase=0 period=10000 status=fail tcq=-1E+30 cross=2 qend=0.9",
              "LONG p=1 status=0 period=10000 arrival=-1e30 launch=-1e30 inverter=-1e30 buffer=-1e30 capture=-1E+30",
              "PERIOD p=1 status=0 reason=capture steps=1"]
    found = results(spice_log(second=second))[1]
    assert found.arrival is None and found.period is None
    assert found.problem == timedpath.REASONS["capture"]


def test_spice_open_search_is_reported():
    second = SECOND[:3] + ["PERIOD p=1 status=0 reason=tight steps=2"]
    found = results(spice_log(second=second))[1]
    assert found.arrival == pytest.approx(0.622036) and found.period is None
    assert found.problem == timedpath.REASONS["tight"]


@pytest.mark.parametrize("log, code", [
    (spice_log(second=replaced(SECOND, "arrival=622.036", "arrival=62x.036")), 0),
    (spice_log(second=replaced(SECOND, "arrival=622.036 ", "")), 0),
    (spice_log(second=replaced(SECOND, "period=2901.21 width", "period=2901.21 wide")), 0),
    (spice_log(second=replaced(SECOND, "width=0.591369", "width=3.5")), 0),
    (spice_log(second=replaced(SECOND, "status=fail tcq=-1E+30 cross=0 qend=1.8", "status=maybe tcq=0 cross=0 qend=1.8")), 0),
    (spice_log(second=replaced(SECOND, "steps=4", "steps=5")), 0),
    (spice_log(second=[line for line in SECOND if not line.startswith("LONG")]), 0),
    (spice_log(second=[line for line in SECOND if not line.startswith("PERIOD")]), 0),
    (spice_log(second=SECOND[:3] + ["PERIOD p=1 status=0 reason=capture steps=2"]), 0),
    (spice_log(second=SECOND[:3] + ["PERIOD p=1 status=0 reason=weather steps=2"]), 0),
    (spice_log(first=SECOND, second=FIRST), 0),
    (spice_log(done=""), 0),
    (spice_log(done="DONE slews=2\nSTEP p=1 phase=2 period=2900 status=pass tcq=496 cross=1 qend=0"), 0),
    (spice_log(second=SECOND + ["Warning: v(q2) not found"]), 0),
    (spice_log(second=SECOND[:2] + ["ABORT p=1 period=2900 stopped at 800 of 5510"]), 0),
    (spice_log(), 1),
])
def test_spice_fault_fails(log, code):
    with pytest.raises(GateError):
        results(log, code)


# DECK

GATE_TEXT = """* the kit gates' port order, for the instance lines
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
"""


def test_deck_holds_the_path_and_its_states(tmp_path):
    cell = load_named("bh_dff_tg_1")
    gates = tmp_path / "gates.spice"
    gates.write_text(GATE_TEXT)
    text = timedpath.job(cell, CORNER, "fall", SLEWS, tmp_path / "fall", Settings(), gates).deck
    assert "xr1 clk d vgnd vnb vpb vpwr q1 bh_dff_tg_1" in text
    assert "xu1 q1 vgnd vnb vpb vpwr n2 sky130_fd_sc_hd__inv_1" in text
    assert "xu2 n2 vgnd vnb vpb vpwr n3 sky130_fd_sc_hd__buf_1" in text
    assert "xr2 clk n3 vgnd vnb vpb vpwr q2 bh_dff_tg_1" in text
    assert (".ic v(xr1.mstb)=1.8 v(xr1.mst)=0 v(xr1.slv)=1.8 v(xr1.slvb)=0 "
            "v(xr2.mstb)=0 v(xr2.mst)=1.8 v(xr2.slv)=0 v(xr2.slvb)=1.8") in text
    assert "vd d 0 pwl(0 1.8 1e-11 1.8 3e-11 0)\n" in text and f'.include "{gates}"' in text
    assert "let tprior = 1030\n" in text and "let lead = tprior + rc + low\n" in text
    assert "v(q1)=$&vlaunch fall=1" in text and "v(q2)=$&vcapture rise=1 td=$&tcap_s" in text
    assert "let longperiod = 10000\n" in text and "let q2new = 1.8\n" in text
    assert not deck.fields(text)


def test_long_period_must_hold_the_slowest_ramp(tmp_path):
    gates = tmp_path / "gates.spice"
    gates.write_text(GATE_TEXT)
    with pytest.raises(GateError, match="long period"):
        timedpath.job(load_named("bh_dff_tg_1"), CORNER, "rise", [0.1, 3.0], tmp_path / "rise", Settings(), gates)


PRIOR_FALL = 10.0           # the prior state's clock fall, ahead of the launch edge at its lead
LOW = 1000.0


def sum_of_ramps(times, lead, period, ramp, vdd):
    """The clock as a 50% duty square wave from the launch edge, averaged over the ramp: the sum of its ramps, after
    the prior state's fall from high."""
    def integral(x):
        x = np.maximum(x, 0.0)
        cycles = np.floor(x / period)
        return cycles * period / 2 + np.minimum(x - cycles * period, period / 2)

    u = np.asarray(times) - lead
    prior = 1 - np.clip((np.asarray(times) - PRIOR_FALL) / ramp, 0.0, 1.0)
    return vdd * (prior + (integral(u) - integral(u - ramp)) / ramp)


def clock_points(tmp_path, ramp, period):
    """The clock PWL that the deck's own control script builds, echoed by ngspice."""
    text = deck.template("timed_path.sp")
    section = text[text.index("* CLOCK PWL AT THIS PERIOD"):text.index("* ONE TRANSIENT")]
    lines = ["* the clock PWL of decks/timed_path.sp", "vclk clk 0 pwl(0 0 1n 0)", "rclk clk 0 1meg", ".control",
             "set num_threads=1", "let p = 0", "let vdd = 1.8", f"let rc = {ramp}", f"let period = {period}",
             f"let tprior = {PRIOR_FALL}", f"let lead = {PRIOR_FALL + ramp + LOW}", "let window = 1000", "let merge = 0.5", section, 'echo "POINTS $&clockpoints"',
             "quit 0", ".endc", ".end", ""]
    (tmp_path / "clock.sp").write_text("\n".join(lines))
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    found = [line.strip().strip('"') for line in done.stdout.splitlines() if "POINTS " in line]
    assert len(found) == 1
    values = [float(word) for word in found[0].split()[1:]]
    return np.array(values[0::2]) * 1e12, np.array(values[1::2])


@pytest.mark.parametrize("ramp, period", [(166.667, 1000.0), (2500.0, 2900.0), (2500.0, 1000.0)])
def test_clock_pwl_is_the_sum_of_ramps(tmp_path, ramp, period):
    times, volts = clock_points(tmp_path, ramp, period)
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    lead = PRIOR_FALL + ramp + LOW
    stop = lead + period + ramp + 1000 + 1000
    assert times[-1] == pytest.approx(stop, abs=0.5)
    probes = np.concatenate([np.linspace(0, stop, 97), lead + np.array([0.5, 0.25, 1.0, 1.5, 2.0]) * period + ramp / 3,
                             PRIOR_FALL + np.array([0.0, 0.5, 1.0]) * ramp])
    assert np.interp(probes, times, volts) == pytest.approx(sum_of_ramps(probes, lead, period, ramp, 1.8), abs=1e-3)
    if period / 2 < ramp:
        assert volts[times > lead].max() < 1.8 - 0.1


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
def test_library_without_min_pulse_width_fails_by_name(tmp_path):
    from bihold.char.corner import from_kit

    with pytest.raises(GateError, match="no high pulse-width check on r2/CLK, so bh_dff_tg_1 has no min_pulse_width"):
        timedpath.check(LIBRARY, "bh_dff_tg_1", from_kit("tt_025C_1v80"), folder=tmp_path)


@pytest.mark.kit
def test_command_fails_on_a_missing_library(tmp_path, capsys):
    report = tmp_path / "timed_path.md"
    assert timedpath.main([str(tmp_path / "none.lib"), "bh_dff_tg_1", "--report", str(report)]) == 1
    assert "no Liberty file" in capsys.readouterr().out
    assert "fails because it could not be measured" in report.read_text()


def test_report_names_the_worst_figure():
    rows = (timedpath.judge(path(arrival=0.45, setup=0.05), measured(arrival=0.46, period=0.53)) +
            timedpath.judge(path(arrival=0.62, setup=-0.01, high=1.39, low=1.45, slew=1.5),
                            measured(arrival=0.64, period=3.3, slew=1.5)))
    text = timedpath.report_text("`bihold` at abc", PULSE_LIBRARY, "bh_dff_tg_1", "tt_025C_1v80", rows, trained=[])
    assert "| 1.5 | fall | period | 2.90000 | 3.30000 | -12.12 | -400.0 | fail |" in text
    assert "| 1.5 | fall | 0.61000 | -0.01000 | 1.39000 | 1.45000 | 2.90000 | pulse width |" in text
    assert "| 0.1 | fall | u1 inv_1 A to Y | 0.04000 | 0.04500 | -11.1% (-5.0 ps) |" in text
    assert text.rstrip().endswith("The worst figure is the period at -12.12%, clock slew 1.5 ns, Q fall, so the gate fails.")


def test_report_names_a_figure_not_measured():
    rows = timedpath.judge(path(), Measured(0.1, "fall", steps=1, problem=timedpath.REASONS["path"]))
    text = timedpath.report_text("`bihold` at abc", PULSE_LIBRARY, "bh_dff_tg_1", "tt_025C_1v80", rows, trained=[])
    assert "| 0.1 | fall | arrival | 0.45000 | none | none | none | not measured: a node of the path" in text
    assert "could not be measured (a node of the path did not switch" in text


def test_report_notes_the_estimate_training(tmp_path):
    coefficients = tmp_path / "prelayout.toml"
    coefficients.write_text('training = ["sky130_fd_sc_hd__dlrtp_1", "sky130_fd_sc_hd__buf_1"]\n')
    assert timedpath.training_note(coefficients) == ["sky130_fd_sc_hd__buf_1"]
    with pytest.raises(GateError):
        timedpath.training_note(tmp_path / "none.toml")
    trained = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]
    text = timedpath.report_text("`bihold` at abc", PULSE_LIBRARY, "bh_dff_tg_1", "tt_025C_1v80", problem="none",
                                 trained=trained)
    assert "sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_1 are in the training list" in text


# OPENSTA RUN

@pytest.mark.kit
def test_sta_pulse_widths_are_the_library_lookups(tmp_path):
    from bihold.char.corner import from_kit

    cell = load_named("bh_dff_tg_1")
    corner = from_kit("tt_025C_1v80")
    top = read(PULSE_LIBRARY)
    status, lines = timedpath.run_sta(top, PULSE_LIBRARY, cell, corner, SLEWS, tmp_path)
    paths = timedpath.sta_paths(status, lines, SLEWS, cell.name, PINS, PERIOD)
    clock = next(pin for pin in top.group("cell", cell.name).groups("pin") if pin.name == "CLK")
    timing = next(group for group in clock.groups("timing") if group.get("timing_type") == "min_pulse_width")
    for (slew, edge), found in paths.items():
        high = table(top, timing.group("rise_constraint")).at(related_pin_transition=slew)
        low = table(top, timing.group("fall_constraint")).at(related_pin_transition=slew)
        assert (found.high, found.low) == (pytest.approx(high, abs=1e-6), pytest.approx(low, abs=1e-6))
        assert sum(found.stages) == pytest.approx(found.arrival, abs=5e-6)


def test_row_line_gives_both_tools_and_the_verdict():
    assert timedpath.row_line(Row(1.5, "fall", "period", 2.90108, 2.89290, 0.28, "pass")) == (
        "slew 1.5 Q fall period: OpenSTA 2.90108, ngspice 2.89290, error +0.28%, pass")
    assert timedpath.row_line(Row(0.1, "rise", "arrival", 0.43128, None, None, "not measured", "no capture")) == (
        "slew 0.1 Q rise arrival: OpenSTA 0.43128, ngspice none, error none, not measured: no capture")
