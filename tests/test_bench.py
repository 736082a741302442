import math
import re
from types import SimpleNamespace

import pytest

from bihold.char import bench, constraint
from bihold.char.cell import load_named
from bihold.char.runner import JobError, run

VDD = 1.8
SETTLED = 0.1 * VDD


def made_up_tcq(offset):
    """Clock-to-Q in ps that grows as D nears the clock edge, no capture at 20 ps and below."""
    return None if offset <= 20 else 200 + 2000 / (offset - 20)


def made_up_crossing(relaxed, pushout):
    nominal = made_up_tcq(relaxed)
    return 20 + 2000 / (pushout * nominal + 2000 / (relaxed - 20))


# EDGE PLACEMENT

def test_setup_edges_from_the_lead():
    edges = constraint.place("setup", 20, 40, 100, 10, 250)
    assert (edges.data_start, edges.data_end, edges.clock_start, edges.clock_end) == (10, 30, 100, 140)
    assert (edges.stop, edges.end) == (940, 1940)


def test_setup_edges_shift_when_d_follows_the_clock():
    edges = constraint.place("setup", 20, 40, -50, 10, 250)
    assert (edges.clock_start, edges.clock_end, edges.data_start, edges.data_end) == (10, 50, 70, 90)
    assert edges.stop == 850


def test_hold_edges_from_the_lead_and_shifted():
    edges = constraint.place("hold", 20, 40, 30, 10, 250)
    assert (edges.clock_start, edges.data_start, edges.data_end, edges.stop) == (10, 50, 70, 850)
    edges = constraint.place("hold", 20, 40, -40, 10, 250)
    assert (edges.data_start, edges.clock_start, edges.clock_end) == (10, 40, 80)


def test_stop_follows_a_late_data_edge():
    edges = constraint.place("hold", 20, 40, 500, 10, 10)
    assert edges.stop == 590 and edges.end == 1590


# CLASSIFICATION

@pytest.mark.parametrize("tcq, status", [(219.9, "PASS"), (220.1, "PUSH"), (None, "FAIL")])
def test_push_out_criterion_either_side_of_its_limit(tcq, status):
    assert bench.judge(50.0, tcq, 200.0, 0.10).status == status


@pytest.mark.parametrize("qend, qstart, cross, captured", [
    (VDD - 0.179, 0.0, 1, True),
    (VDD - 0.181, 0.0, 1, False),       # Q short of its new level
    (VDD, 0.179, 1, True),
    (VDD, 0.181, 1, False),             # Q away from its old level at the clock ramp
    (VDD, 0.0, 0, False),
    (VDD, 0.0, 2, False),               # a glitch
])
def test_capture_from_final_level_start_and_crossings(qend, qstart, cross, captured):
    tcq = bench.captured_tcq(qend, qstart, cross, 210.0, 0.0, VDD, SETTLED)
    assert (tcq == 210.0) is captured and (tcq is None) is not captured


def test_capture_with_no_clock_to_q_fails():
    with pytest.raises(JobError, match="no clock-to-Q"):
        bench.captured_tcq(VDD, 0.0, 1, None, 0.0, VDD, SETTLED)


# STEP CHOICE

def test_bisection_while_the_failing_end_has_no_clock_to_q():
    assert bench.choose(100, -1.0, 0, 0.0, False, [], 0.05) == 50


def test_regula_falsi_on_a_captured_failing_end():
    assert bench.choose(100, -1.0, 0, 3.0, True, [], 0.05) == pytest.approx(75)


def test_secant_through_the_last_two_captured_steps():
    assert bench.choose(100, -1.0, 0, 0.0, False, [(60, 1.0), (80, -1.0)], 0.05) == pytest.approx(70)


@pytest.mark.parametrize("recent", [[(60, 1.0), (70, 0.5)], [(60, 0.5), (70, 0.5)]])
def test_secant_outside_the_bracket_or_flat_is_not_taken(recent):
    assert bench.choose(75, -1.0, 0, 0.0, False, recent, 0.05) == 37.5


def test_new_offset_stays_inside_the_bracket():
    assert bench.choose(10, -1000.0, 0, 0.001, True, [], 0.05) == pytest.approx(0.02)
    assert bench.choose(10, -0.001, 0, 1000.0, True, [], 0.05) == pytest.approx(9.98)


# THE SEARCH ON A MADE-UP CURVE

def test_search_closes_the_bracket_on_the_crossing():
    calls = []

    def simulate(offset, window):
        calls.append((offset, window))
        return made_up_tcq(offset)

    outcome = bench.search(simulate, 600, -300, 0.10, 0.05, 40, 250)
    nominal = made_up_tcq(600)
    assert outcome.nominal == nominal
    assert calls[0] == (600, 250) and calls[1] == (-300, nominal)
    assert all(window == nominal for _, window in calls[1:])
    assert [step.status for step in outcome.steps[:2]] == ["PASS", "FAIL"]

    assert 0 < outcome.bracket <= 0.05
    assert outcome.value - outcome.bracket < made_up_crossing(600, 0.10) <= outcome.value
    assert outcome.steps[-1].status == "PASS" or outcome.steps[-1].offset == outcome.value - outcome.bracket

    # every step inside the bracket of its time
    passing, failing = 600, -300
    for step in outcome.steps[2:]:
        assert failing < step.offset < passing
        if step.status == "PASS":
            passing = step.offset
        else:
            failing = step.offset
    assert (passing, passing - failing) == (outcome.value, outcome.bracket)
    assert len(outcome.steps) < 20


# Push-out steps of the control script on bh_dff_tg_1 D_setup_rising_rise at 0.1 ns and 0.1 ns (make bench).
SESSION_STEPS = """\
STEP p=0 phase=0 x=666.667 status=pass tcq=194.469
STEP p=0 phase=2 x=-333.333 status=fail tcq=-1E+30
STEP p=0 phase=3 x=166.667 status=pass tcq=194.158
STEP p=0 phase=3 x=-83.3333 status=fail tcq=-1E+30
STEP p=0 phase=3 x=41.6667 status=push tcq=220.056
STEP p=0 phase=3 x=45.046 status=pass tcq=210.797
STEP p=0 phase=3 x=43.7309 status=pass tcq=213.432
STEP p=0 phase=3 x=43.5094 status=push tcq=213.957
STEP p=0 phase=3 x=43.5294 status=pass tcq=213.905
"""


def test_search_takes_the_steps_of_the_control_script():
    recorded = [(float(x), float(tcq), status.upper())
                for x, status, tcq in re.findall(r"x=(\S+) status=(\w+) tcq=(\S+)", SESSION_STEPS)]
    taken = []

    def simulate(offset, window):
        x, tcq, _ = recorded[len(taken)]
        assert offset == pytest.approx(x, abs=1e-3)
        taken.append(offset)
        return None if tcq == bench.SENTINEL else tcq

    outcome = bench.search(simulate, 2000 / 3, -1000 / 3, 0.10, 0.05, 40, 250)
    assert [step.status for step in outcome.steps] == [status for _, _, status in recorded]
    assert outcome.value == pytest.approx(43.5294, abs=1e-4)


def test_relaxed_end_that_fails_stops_the_search():
    with pytest.raises(bench.BenchError, match="relaxed end"):
        bench.search(lambda offset, window: None, 600, -300, 0.10, 0.05, 40, 250)


def test_tight_end_that_passes_stops_the_search():
    with pytest.raises(bench.BenchError, match="tight end"):
        bench.search(lambda offset, window: 200.0, 600, -300, 0.10, 0.05, 40, 250)


def test_search_past_its_step_limit_fails():
    with pytest.raises(bench.BenchError, match="did not reach"):
        bench.search(lambda offset, window: made_up_tcq(offset), 600, -300, 0.10, 0.05, 3, 250)


# AGREEMENT

@pytest.mark.parametrize("first, second, agreed", [
    (43.5, 43.599, True), (43.599, 43.5, True),
    (43.5, 43.601, False), (43.601, 43.5, False),
])
def test_agreement_just_inside_and_outside_the_limit(first, second, agreed):
    assert bench.agree(first, second) is agreed


# STEP LOGS

GOOD = """\
No. of Data Rows : 375
qstart              =  4.648468e-09
tcqm                =  1.944692e-10 targ=  9.544692e-10 trig=  7.600000e-10
MEASURE qend=1.8 qstart=4.64847E-09 cross=1 tcq=194.469 tend=1643.33
ngspice-45 done
"""


def test_good_step_log_parses():
    assert bench.measurement(GOOD, 0, 1643.33) == (1.8, 4.64847e-09, 1, 194.469)
    failed = GOOD.replace("cross=1 tcq=194.469", "cross=0 tcq=-1E+30")
    assert bench.measurement(failed, 0, 1643.33) == (1.8, 4.64847e-09, 0, None)


@pytest.mark.parametrize("change", [
    ("MEASURE qend=1.8 qstart=4.64847E-09 cross=1 tcq=194.469 tend=1643.33\n", ""),    # no measurement line
    ("tcq=194.469", "tcq=19x.469"),                                                     # garbled number
    ("tcq=194.469", "tcq=nan"),
    ("tcq=194.469 ", ""),                                                               # a field missing
    ("tend=1643.33", "tend=1643.33 extra=1"),                                           # an extra field
    ("cross=1", "cross=1.5"),
    ("cross=1", "cross=-1"),
    ("ngspice-45 done", "MEASURE qend=1.8 qstart=0 cross=1 tcq=194.469 tend=1643.33\nngspice-45 done"),
    ("ngspice-45 done", "Warning: vector tcqm is not available\nngspice-45 done"),
    ("ngspice-45 done", "Error: measure  tcqm  (TRIG/TARG) : out of interval\nngspice-45 done"),
])
def test_faulty_step_log_fails(change):
    assert change[0] in GOOD
    with pytest.raises(JobError):
        bench.measurement(GOOD.replace(*change), 0, 1643.33)


def test_exit_status_fails():
    with pytest.raises(JobError, match="exit status"):
        bench.measurement(GOOD, 1, 1643.33)


def test_transient_short_of_its_stop_fails():
    assert bench.measurement(GOOD, 0, 1643.33 / (1 - 0.9e-5))
    with pytest.raises(JobError, match="stopped at"):
        bench.measurement(GOOD, 0, 1643.33 / (1 - 1.1e-5))


# COMMAND LINE, WITH BOTH WAYS MADE UP

def fake_run(monkeypatch, session_value, steps_value):
    step = bench.Step(steps_value, "PASS", 210.0, -0.5)
    monkeypatch.setattr(bench, "from_kit", lambda name: SimpleNamespace(name=name))
    monkeypatch.setattr(bench, "in_session", lambda *args: (
        {"value_ps": session_value, "transients": 3},
        SimpleNamespace(cpu=2.0),
        [{"x_ps": session_value, "status": "PASS"}]))
    monkeypatch.setattr(bench, "one_process_a_step", lambda *args: (
        bench.Outcome(steps_value, 0.04, 200.0, [step]),
        [SimpleNamespace(cpu=7.0)]))


@pytest.mark.parametrize("steps_value, status", [(43.599, 0), (43.601, 1), (43.401, 0), (43.399, 1)])
def test_command_fails_when_the_values_disagree(tmp_path, monkeypatch, capsys, steps_value, status):
    fake_run(monkeypatch, 43.5, steps_value)
    report = tmp_path / "bench.md"
    assert bench.main(["--report", str(report), "--build", str(tmp_path)]) == status
    text = report.read_text()
    assert ("do not agree" in text) is bool(status)
    assert "Made by `python -m bihold.char.bench --report" in text and "| CPU (s) | 2.0 | 7.0 |" in text
    assert "3.50" in capsys.readouterr().out


def test_command_that_cannot_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "from_kit", lambda name: SimpleNamespace(name=name))
    report = tmp_path / "bench.md"
    assert bench.main(["--cell", "nocell", "--report", str(report), "--build", str(tmp_path)]) == 1
    assert "could not run" in report.read_text() and "nocell" in report.read_text()


# TWO STEPS IN NGSPICE

@pytest.mark.kit
def test_steps_at_both_ends_in_ngspice(tmp_path):
    from bihold.char import constraint, study
    from bihold.char.corner import from_kit

    settings, _ = study.load_grid()
    corner = from_kit("tt_025C_1v80")
    cell = load_named("bh_dff_tg_1")
    table = cell.constraint("D_setup_rising_rise")
    data_ramp = corner.ramp(0.1, "rise") * 1e12
    clock_ramp = corner.ramp(0.1, "rise") * 1e12
    relaxed, tight = constraint.bounds(table, data_ramp, clock_ramp, cell.clock_to_q_guess_ps)
    found = []
    for at, offset in enumerate((relaxed, tight)):
        job, edges = bench.step_job(cell, corner, table, settings, data_ramp, clock_ramp, offset, 250, tmp_path / f"step{at}")
        control = job.deck[job.deck.index(".control"):]
        assert 0 <= control.index("set num_threads=1") < control.index("tran ")
        assert f".option {settings.options}\n" in job.deck
        done = run(job)
        found.append(bench.captured_tcq(*bench.measurement(done.log, done.code, edges.stop), 0.0, corner.vdd,
                                        settings.settled * corner.vdd))
    assert 100 < found[0] < 400 and math.isfinite(found[0])
    assert found[1] is None
