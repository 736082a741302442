import os
from pathlib import Path

import pytest

from bihold.char import cell, constraint, study
from bihold.char.runner import Finished, Job, JobError, run

GOOD = """Circuit: * bh_dff_tg_1 D_setup_rising_rise tt_025C_1v80
STEP p=0 phase=0 x=516.667 status=pass tcq=164.637 excursion=1 cross=1 qend=1.8 qstart=4.6E-09
STEP p=0 phase=2 x=-258.3 status=fail tcq=-1E+30 excursion=0.001 cross=0 qend=1E-08 qstart=1E-05
STEP p=0 phase=3 x=38.9 status=pass tcq=181.0 excursion=1 cross=1 qend=1.8 qstart=1E-05
STEP p=0 phase=3 x=38.87 status=push tcq=181.2 excursion=1 cross=1 qend=1.8 qstart=1E-05
PAIR p=0 push=38.9 pushwidth=0.03 capture=27.5 capwidth=0.9 tcqnom=164.637 excursion=0 steps=4 order=0
DONE pairs=1
"""


def finished(log, code=0, pairs=((0.01, 0.01),)):
    job = Job("test", Path("."), "", {"cell": "c", "corner": "k", "pin": "D", "timing_type": "setup_rising", "edge": "rise",
                                      "table": "rise_constraint", "outcome": "switch", "pairs": [list(p) for p in pairs],
                                      "settings": constraint.Settings().__dict__})
    return Finished(job, log, 1.0, 1.0, code)


def test_good_log_parses():
    (result,) = constraint.parse(finished(GOOD))
    assert result["value_ps"] == 38.9 and result["capture_ps"] == 27.5 and result["transients"] == 4
    assert [step["status"] for step in result["steps"]] == ["PASS", "FAIL", "PASS", "PUSH"]


@pytest.mark.parametrize("change", [
    ("status=push", "status=maybe"),                       # unknown status word
    ("PAIR p=0 push=38.9", "PAIR p=0 push=3x.9"),           # garbled number
    ("steps=4", "steps=5"),                                 # step count disagrees
    ("order=0", "order=1"),                                 # capture not monotonic
    ("pushwidth=0.03", "pushwidth=0.2"),                    # bracket wider than the resolution
    ("DONE pairs=1\n", ""),                                 # no end line
    ("PAIR p=0", "PAIR p=1"),                               # pair out of order
    ("tcq=181.0 ", "tcq=181.0 extra=1 "),                   # garbled step line
    ("DONE pairs=1", "Warning: vector tcq is not available\nDONE pairs=1"),
    ("DONE pairs=1", "Error: measure tcqm failed\nDONE pairs=1"),
    ("DONE pairs=1", "ABORT p=0 x=1 stopped at 10 of 20\nDONE pairs=1"),
    ("DONE pairs=1", "FATAL p=0 the tight end x=-5 passes\nDONE pairs=1"),
])
def test_faulty_log_fails(change):
    with pytest.raises(JobError):
        constraint.parse(finished(GOOD.replace(*change)))


def test_exit_status_fails():
    with pytest.raises(JobError, match="exit status"):
        constraint.parse(finished(GOOD, code=1))


def test_missing_pair_fails():
    with pytest.raises(JobError, match="1 of 2 pairs"):
        constraint.parse(finished(GOOD, pairs=((0.01, 0.01), (0.5, 0.01))))


# NGSPICE RUNS

@pytest.fixture(scope="module")
def corner():
    from bihold.char.corner import from_kit
    return from_kit("tt_025C_1v80")


@pytest.fixture(scope="module")
def settings():
    return study.load_grid()[0]


def test_one_pair_searches_with_failed_captures_and_no_error(tmp_path, corner, settings):
    one = cell.load_named("bh_dff_tg_1")
    job = constraint.job(one, corner, one.constraint("D_setup_rising_rise"), [(0.01, 0.01)], tmp_path, settings)
    done = run(job)
    (result,) = constraint.parse(done)
    statuses = {step["status"] for step in result["steps"]}
    assert "FAIL" in statuses and "PASS" in statuses
    assert 20 < result["value_ps"] < 80 and result["capture_ps"] < result["value_ps"]
    assert done.cpu < 1.2 * done.wall


def test_keep_value_table_searches_on_the_excursion(tmp_path, corner, settings):
    one = cell.load(cell.ROOT / "tests/cases/keep/bh_dff_tg_1_keep.toml")
    job = constraint.job(one, corner, one.constraint("D_hold_rising_rise"), [(0.01, 0.01)], tmp_path, settings)
    (result,) = constraint.parse(run(job))
    assert all(step["tcq_ps"] is None for step in result["steps"])
    assert result["capture_ps"] <= result["value_ps"]


def test_failed_measure_after_a_switch_fails_the_job(tmp_path, corner, settings):
    one = cell.load_named("bh_dff_tg_1")
    job = constraint.job(one, corner, one.constraint("D_setup_rising_rise"), [(0.01, 0.01)], tmp_path, settings)
    job.deck = job.deck.replace("targ v(q) val=$&vmid", "targ v(q) val=5")
    with pytest.raises(JobError):
        constraint.parse(run(job))


@pytest.mark.parametrize("plant, says", [
    ("tran $&tstep_s 1e-10 0 $&tmax_s", "stopped at"),     # a transient that ends short of its window
    ("echo no analysis", "no new plot"),                    # a transient that makes no plot
])
def test_cut_or_missing_transient_fails_the_job(tmp_path, corner, settings, plant, says):
    one = cell.load_named("bh_dff_tg_1")
    job = constraint.job(one, corner, one.constraint("D_setup_rising_rise"), [(0.01, 0.01)], tmp_path, settings)
    assert "tran $&tstep_s $&tstop_s 0 $&tmax_s" in job.deck
    job.deck = job.deck.replace("tran $&tstep_s $&tstop_s 0 $&tmax_s", plant)
    with pytest.raises(JobError, match=says):
        constraint.parse(run(job))


def test_pwl_going_back_in_time_is_refused_before_the_deck_is_written(tmp_path, corner, settings):
    one = cell.load_named("bh_dff_tg_1")
    with pytest.raises(Exception, match="does not follow"):
        constraint.job(one, corner, one.constraint("D_setup_rising_rise"), [(0.01, 0.01)], tmp_path,
                       constraint.Settings(lead_ps=-1e6))
