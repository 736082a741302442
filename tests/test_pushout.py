from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bihold import liberty
from bihold.char import constraint, prior
from bihold.char.cell import load_named
from bihold.char.runner import JobError
from bihold.qa import pushout

CASES = Path(__file__).parent / "cases" / "pushout"
VDD = 1.8
NODES = ["clk", "d", "q"]


def wave(points, times):
    """Piecewise-linear volts at the times, from (time, volts) corners."""
    corners = np.array(points, dtype=float)
    return np.interp(times, corners[:, 0], corners[:, 1])


def made_up(q_points, clock_mid=100e-12, data_mid=50e-12, data_rise=True, stop=1e-9, count=2001):
    """A CLK that rises through its middle at clock_mid, a D edge at data_mid and Q from its corners."""
    time = np.linspace(0, stop, count)
    clock = wave([(0, 0), (clock_mid - 5e-12, 0), (clock_mid + 5e-12, VDD), (stop, VDD)], time)
    start, end = (0, VDD) if data_rise else (VDD, 0)
    data = wave([(0, start), (data_mid - 5e-12, start), (data_mid + 5e-12, end), (stop, end)], time)
    return time, clock, data, wave(q_points, time)


def write_wave(path, time, clock, data, output, header="time v(clk) v(d) v(q)"):
    rows = [header] + [f" {t:.12e} {c:.12e} {d:.12e} {q:.12e}" for t, c, d, q in zip(time, clock, data, output)]
    Path(path).write_text("\n".join(rows) + "\n")


# WINDOW

@pytest.mark.parametrize("share, inside", [(0.079, False), (0.081, True), (0.119, True), (0.121, False)])
def test_push_out_window_edges(share, inside):
    nominal = 200e-12
    assert pushout.within(pushout.push_out(nominal * (1 + share), nominal), 0.10) is inside


@pytest.mark.parametrize("share, inside", [(0.079, False), (0.081, True), (0.119, True), (0.121, False)])
def test_excursion_window_edges(share, inside):
    time, _, _, output = made_up([(0, 0), (300e-12, 0), (320e-12, share * VDD), (340e-12, 0), (1e-9, 0)])
    assert pushout.within(pushout.excursion(time, output, VDD, 0), 0.10) is inside


def test_push_out_needs_a_nominal_clock_to_q():
    with pytest.raises(pushout.CaptureError):
        pushout.push_out(100e-12, 0.0)


# CROSSINGS AND CLOCK-TO-Q

def test_clock_to_q_from_interpolated_crossings():
    time, clock, _, output = made_up([(0, VDD), (290e-12, VDD), (320e-12, 0), (1e-9, 0)], count=1001)
    tcq = pushout.clock_to_q(time, clock, output, VDD, (1, 0))
    assert tcq == pytest.approx(205e-12, abs=1e-16)


def test_crossings_interpolate_between_samples():
    assert pushout.crossings([0, 1, 2], [0, 0.5, 1.5], 0.9) == [(pytest.approx(1.4), 1)]
    assert pushout.crossings([0, 1, 2], [1.5, 1.5, 0.3], 0.9) == [(pytest.approx(1.5), -1)]


def test_glitch_on_q_fails():
    time, clock, _, output = made_up([(0, 0), (200e-12, 0), (220e-12, VDD), (240e-12, 0), (260e-12, VDD), (1e-9, VDD)])
    with pytest.raises(pushout.CaptureError, match="3 times"):
        pushout.clock_to_q(time, clock, output, VDD, (0, 1))


def test_q_short_of_its_new_level_fails():
    time, clock, _, output = made_up([(0, 0), (200e-12, 0), (260e-12, 1.2), (1e-9, 1.2)])
    with pytest.raises(pushout.CaptureError, match="ends at"):
        pushout.clock_to_q(time, clock, output, VDD, (0, 1))
    time, clock, _, output = made_up([(0, 0), (200e-12, 0), (260e-12, 0.85), (1e-9, 0.85)])
    with pytest.raises(pushout.CaptureError, match="0 times"):
        pushout.clock_to_q(time, clock, output, VDD, (0, 1))


def test_q_the_wrong_way_or_before_the_clock_fails():
    time, clock, _, output = made_up([(0, VDD), (200e-12, VDD), (260e-12, 0), (1e-9, 0)])
    with pytest.raises(pushout.CaptureError):
        pushout.clock_to_q(time, clock, output, VDD, (0, 1))
    time, clock, _, output = made_up([(0, 0), (60e-12, 0), (80e-12, VDD), (1e-9, VDD)])
    with pytest.raises(pushout.CaptureError, match="before the clock"):
        pushout.clock_to_q(time, clock, output, VDD, (0, 1))


@pytest.mark.parametrize("above, below", [(0.20, 0.10), (0.10, 0.25)])
def test_excursion_is_the_larger_side(above, below):
    corners = [(0, 0), (300e-12, 0), (320e-12, above), (340e-12, 0), (400e-12, -below), (420e-12, 0), (1e-9, 0)]
    time, _, _, output = made_up(corners)
    assert pushout.excursion(time, output, VDD, 0) == pytest.approx(max(above, below) / VDD)
    reversed_order = [(0, 0), (300e-12, 0), (320e-12, -below), (340e-12, 0), (400e-12, above), (420e-12, 0), (1e-9, 0)]
    time, _, _, output = made_up(reversed_order)
    assert pushout.excursion(time, output, VDD, 0) == pytest.approx(max(above, below) / VDD)


def test_excursion_across_the_middle_fails():
    time, _, _, output = made_up([(0, VDD), (300e-12, VDD), (320e-12, 0.5), (340e-12, VDD), (1e-9, VDD)])
    with pytest.raises(pushout.CaptureError):
        pushout.excursion(time, output, VDD, 1)


def test_placement_error():
    time, clock, data, _ = made_up([(0, 0), (1e-9, 0)], clock_mid=100e-12, data_mid=37.5e-12)
    assert pushout.placement_error(time, clock, data, VDD, 1, -62.5e-12) == pytest.approx(0, abs=1e-17)
    with pytest.raises(pushout.WaveformError):
        pushout.placement_error(time, clock, data, VDD, -1, -62.5e-12)


# WAVEFORM FILES AND LOGS

def test_waveform_file_reads(tmp_path):
    time, clock, data, output = made_up([(0, 0), (1e-9, 0)])
    write_wave(tmp_path / "run0.txt", time, clock, data, output)
    read = pushout.read_waveform(tmp_path / "run0.txt", NODES, 1e-9)
    assert np.allclose(read.volts["clk"], clock) and len(read.time) == len(time)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(pushout.WaveformError, match="no waveform file"):
        pushout.read_waveform(tmp_path / "run0.txt", NODES, 1e-9)


def test_garbled_waveform_file_fails(tmp_path):
    time, clock, data, output = made_up([(0, 0), (1e-9, 0)])
    write_wave(tmp_path / "run0.txt", time, clock, data, output)
    lines = (tmp_path / "run0.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "run0.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(pushout.WaveformError, match="garbled"):
        pushout.read_waveform(tmp_path / "run0.txt", NODES, 1e-9)
    lines[40] = " ".join(lines[41].split()[:3])
    (tmp_path / "run0.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(pushout.WaveformError, match="garbled"):
        pushout.read_waveform(tmp_path / "run0.txt", NODES, 1e-9)


def test_waveform_file_with_other_columns_fails(tmp_path):
    time, clock, data, output = made_up([(0, 0), (1e-9, 0)])
    write_wave(tmp_path / "run0.txt", time, clock, data, output, header="time v(clk) v(q) v(d)")
    with pytest.raises(pushout.WaveformError, match="header"):
        pushout.read_waveform(tmp_path / "run0.txt", NODES, 1e-9)


def test_short_waveform_file_fails(tmp_path):
    time, clock, data, output = made_up([(0, 0), (1e-9, 0)])
    write_wave(tmp_path / "run0.txt", time[:1500], clock[:1500], data[:1500], output[:1500])
    with pytest.raises(pushout.WaveformError, match="ends at"):
        pushout.read_waveform(tmp_path / "run0.txt", NODES, 1e-9)
    write_wave(tmp_path / "run0.txt", time[:5], clock[:5], data[:5], output[:5])
    with pytest.raises(pushout.WaveformError, match="rows"):
        pushout.read_waveform(tmp_path / "run0.txt", NODES, time[4])
    (tmp_path / "run0.txt").write_text("")
    with pytest.raises(pushout.WaveformError):
        pushout.read_waveform(tmp_path / "run0.txt", NODES, 1e-9)


GOOD_LOG = "Circuit: * bh_dff_tg_1\nRUN k=0 file=run0.txt\nRUN k=1 file=run1.txt\nDONE runs=2\n"


def test_log_names_the_files():
    assert pushout.log_files(GOOD_LOG, 2) == ["run0.txt", "run1.txt"]


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("RUN k=1 file=run1.txt", "RUN k=1 file="),
    GOOD_LOG.replace("RUN k=1", "RUN k=2"),
    GOOD_LOG.replace("file=run1.txt", "file=run0.txt"),
    GOOD_LOG.replace("DONE runs=2", "DONE runs=two"),
    GOOD_LOG.replace("DONE runs=2\n", ""),
    GOOD_LOG.replace("RUN k=1 file=run1.txt\n", ""),
    GOOD_LOG + "Warning: singular matrix\n",
    GOOD_LOG + "Error: no such vector v(q)\n",
])
def test_bad_log_fails(log):
    with pytest.raises(JobError):
        pushout.log_files(log, 2)


# GRID POINTS AND THE LIBRARY

@pytest.mark.parametrize("axis, index", [([0, 1, 6, 10], 2), ([0, 4, 9, 10], 1), ([0, 4, 6, 10], 1), ([0, 5, 10], 1)])
def test_inner_index_is_nearest_the_middle(axis, index):
    assert pushout.inner_index(axis) == index


def test_inner_index_needs_three_points():
    with pytest.raises(pushout.PushoutError):
        pushout.inner_index([0.01, 1.5])


def test_plan_reads_corners_and_inner_point_by_name():
    library = liberty.read(CASES / "small.lib")
    planned, failed = pushout.plan(library, ["bh_dff_tg_1"])
    tables = {one.constraint.name: one.points for one in planned}
    assert sorted(tables) == ["D_hold_rising_rise", "D_setup_rising_fall", "D_setup_rising_rise"]
    rise = [(point.label, point.data_slew, point.clock_slew, point.value) for point in tables["D_setup_rising_rise"]]
    assert rise == [("corner", 0.01, 0.01, 0.041), ("corner", 0.01, 1.5, 0.044), ("corner", 1.5, 0.01, 0.061),
                    ("corner", 1.5, 1.5, 0.064), ("inner", 0.4, 0.9, pytest.approx(0.053))]
    fall = [(point.data_slew, point.clock_slew, point.value) for point in tables["D_setup_rising_fall"]]
    assert fall[1] == (0.01, 1.5, 0.14) and fall[2] == (1.5, 0.01, 0.31)


def test_missing_table_and_unlisted_table_fail():
    library = liberty.read(CASES / "small.lib")
    _, failed = pushout.plan(library, ["bh_dff_tg_1"])
    notes = {row.table: row for row in failed}
    assert set(notes) == {"D hold_rising fall_constraint", "D setup_falling rise_constraint",
                          "CLK min_pulse_width rise_constraint", "CLK min_pulse_width fall_constraint"}
    assert all(row.verdict == "fail" for row in failed)
    assert "no fall_constraint" in notes["D hold_rising fall_constraint"].note
    assert "no min_pulse_width timing group related to CLK on CLK" in notes["CLK min_pulse_width fall_constraint"].note


def test_missing_cell_and_missing_description_fail():
    library = liberty.read(CASES / "small.lib")
    planned, failed = pushout.plan(library, ["sky130_fd_sc_hd__dfxtp_1", "bh_nodesc_1"])
    assert planned == []
    assert [(row.cell, row.verdict) for row in failed] == [("sky130_fd_sc_hd__dfxtp_1", "fail"), ("bh_nodesc_1", "fail")]
    assert "no cell group" in failed[0].note and "no cell description" in failed[1].note


def test_library_at_another_corner_fails():
    library = liberty.read(CASES / "small.lib")
    corner = SimpleNamespace(name="tt_025C_1v80", time_unit=1e-9, vdd=1.8, temperature=25.0)
    pushout.check_corner(library, corner)
    for change in (dict(vdd=1.6), dict(temperature=100.0), dict(time_unit=1e-12)):
        with pytest.raises(pushout.PushoutError):
            pushout.check_corner(library, SimpleNamespace(**{**vars(corner), **change}))


# ONE TABLE FROM ITS FILES

def fake_table(tmp_path, runs, q_value):
    """A finished job whose two waveform files show a nominal clock-to-Q of 200 ps and q_value's."""
    cell = load_named("bh_dff_tg_1")
    one = cell.constraint("D_setup_rising_rise")
    point = pushout.Point("inner", (1, 1), 0.1, 0.1, 0.05)
    planned = pushout.Planned(cell, one, [point])
    stop = 1e-9
    made = []
    for at, (kind, offset) in enumerate(runs):
        data_mid = 100e-12 + offset
        corners = q_value if kind == "value" else [(0, 0), (290e-12, 0), (310e-12, VDD), (1e-9, VDD)]
        time, clock, data, output = made_up(corners, clock_mid=100e-12, data_mid=data_mid)
        write_wave(tmp_path / f"run{at}.txt", time, clock, data, output)
        made.append(pushout.Run(point, kind, -offset * 1e12, offset, f"run{at}.txt", stop, [], []))
    log = "".join(f"RUN k={at} file=run{at}.txt\n" for at in range(len(runs))) + f"DONE runs={len(runs)}\n"
    finished = SimpleNamespace(job=SimpleNamespace(folder=tmp_path), log=log, code=0)
    return planned, made, finished


def test_measure_a_table_from_its_files(tmp_path):
    q_value = [(0, 0), (310e-12, 0), (330e-12, VDD), (1e-9, VDD)]
    planned, runs, finished = fake_table(tmp_path, [("relaxed", -60e-12), ("value", -50e-12)], q_value)
    corner = SimpleNamespace(vdd=VDD)
    [row] = pushout.measure(planned, runs, finished, corner)
    assert row.nominal_ps == pytest.approx(200) and row.at_value_ps == pytest.approx(220)
    assert row.measure == pytest.approx(0.10) and row.verdict == "pass"


def test_measure_fails_a_point_with_a_short_file_or_a_misplaced_edge(tmp_path):
    q_value = [(0, 0), (310e-12, 0), (330e-12, VDD), (1e-9, VDD)]
    planned, runs, finished = fake_table(tmp_path, [("relaxed", -60e-12), ("value", -50e-12)], q_value)
    runs[1].stop = 2e-9
    [row] = pushout.measure(planned, runs, finished, SimpleNamespace(vdd=VDD))
    assert row.verdict == "fail" and "ends at" in row.note
    runs[1].stop, runs[1].offset = 1e-9, -50.02e-12
    [row] = pushout.measure(planned, runs, finished, SimpleNamespace(vdd=VDD))
    assert row.verdict == "fail" and "placed" in row.note


def test_measure_fails_every_point_of_a_job_with_trouble(tmp_path):
    q_value = [(0, 0), (310e-12, 0), (330e-12, VDD), (1e-9, VDD)]
    planned, runs, finished = fake_table(tmp_path, [("relaxed", -60e-12), ("value", -50e-12)], q_value)
    finished.log += "Warning: timestep too small\n"
    [row] = pushout.measure(planned, runs, finished, SimpleNamespace(vdd=VDD))
    assert row.verdict == "fail" and "timestep too small" in row.note
    finished.log, finished.code = finished.log.replace("Warning: timestep too small\n", ""), 1
    [row] = pushout.measure(planned, runs, finished, SimpleNamespace(vdd=VDD))
    assert row.verdict == "fail" and "exit status" in row.note


# COMMAND LINE

@pytest.mark.kit
def test_command_fails_on_a_garbled_library_and_a_missing_cell(tmp_path):
    report = tmp_path / "pushout.md"
    assert pushout.main([str(CASES / "garbled.lib"), "bh_dff_tg_1", "--report", str(report), "--build", str(tmp_path)]) == 1
    assert "could not run" in report.read_text()
    assert pushout.main([str(CASES / "small.lib"), "sky130_fd_sc_hd__dfxtp_1", "--report", str(report),
                         "--build", str(tmp_path)]) == 1
    assert "| fail |" in report.read_text() and "Made by `python -m bihold.qa.pushout" in report.read_text()


# ONE SMALL NGSPICE JOB

@pytest.mark.kit
def test_one_table_job_in_ngspice(tmp_path):
    from bihold.char import runner, study
    from bihold.char.corner import from_kit

    settings, _ = study.load_grid()
    corner = from_kit("tt_025C_1v80")
    cell = load_named("bh_dff_tg_1")
    point = pushout.Point("inner", (1, 1), 0.01, 0.01, 0.3)
    planned = pushout.Planned(cell, cell.constraint("D_setup_rising_rise"), [point])
    job, runs = pushout.table_job(planned, corner, settings, tmp_path / "job")
    assert "set num_threads=1" in job.deck and f".option {settings.options}" in job.deck
    assert job.deck.count("destroy all") == 2 and job.deck.count("alter @vdat[pwl]") == 2
    [row] = pushout.measure(planned, runs, runner.run(job), corner)

    # D 300 ps ahead of the clock is far on the safe side: a good nominal, and no push-out to speak of.
    assert row.note == "" and 100 < row.nominal_ps < 400
    assert abs(row.measure) < 0.01 and row.verdict == "fail"


# SEVERAL SENSITISING STATES

GATES = Path(__file__).parent / "cases" / "committed" / "gates.lib"


def keep_q(stored, share):
    """Q held at its stored level with one bump of share of the swing towards the other level."""
    level = stored * VDD
    peak = level + share * VDD if stored == 0 else level - share * VDD
    return [(0, level), (300e-12, level), (320e-12, peak), (340e-12, level), (1e-9, level)]


def switch_q(levels, middle):
    """Q from its old level to its new one, through its middle at middle (s)."""
    old, new = (level * VDD for level in levels)
    return [(0, old), (middle - 10e-12, old), (middle + 10e-12, new), (1e-9, new)]


def lost_q(stored):
    """Q that flips from its stored level to the other one and stays there."""
    level, other = stored * VDD, (1 - stored) * VDD
    return [(0, level), (300e-12, level), (320e-12, other), (1e-9, other)]


def state_rows(tmp_path, search, point, relaxed_q, value_q, tighter_q=None):
    """(planned, rows) of one state's search from its waveform files: relaxed, at the written value, and for a
    keep-value search 1 ps tighter."""
    cell = load_named(search_cell(search))
    folder = tmp_path / search.name
    folder.mkdir()
    runs = []
    shapes = [("relaxed", -60e-12, relaxed_q), ("value", -50e-12, value_q)]
    if search.outcome == "keep":
        shapes.append(("tighter", -49e-12, tighter_q))
    for at, (kind, offset, output) in enumerate(shapes):
        time, clock, data, q = made_up(output, clock_mid=100e-12, data_mid=100e-12 + offset, data_rise=search.edge == "rise")
        write_wave(folder / f"run{at}.txt", time, clock, data, q, header=f"time v(clk) v({search.pin.lower()}) v(q)")
        runs.append(pushout.Run(point, kind, -offset * 1e12, offset, f"run{at}.txt", 1e-9, [], []))
    log = "".join(f"RUN k={at} file=run{at}.txt\n" for at in range(len(runs))) + f"DONE runs={len(runs)}\n"
    planned = pushout.Planned(cell, search, [point])
    return planned, pushout.measure(planned, runs, SimpleNamespace(job=SimpleNamespace(folder=folder), log=log, code=0),
                                    SimpleNamespace(vdd=VDD))


def search_cell(search):
    return "bh_sdff_tg_1" if search.pin == "SE" else "sky130_fd_sc_hd__edfxtp_1"


def merged(tmp_path, table_name, shapes):
    """The merged rows of a table whose states' waveforms are shapes ({state: (relaxed Q, Q at the value)})."""
    searches = load_named(search_cell(SimpleNamespace(pin=table_name.split("_")[0]))).tables[table_name]
    point = pushout.Point("grid", (1, 1), 0.1, 0.2, 0.05)
    planned, measured = [], []
    for search in searches:
        one, rows = state_rows(tmp_path, search, point, *shapes[search.state])
        planned.append(one)
        measured.append(rows)
    return pushout.merge(planned, measured)


@pytest.mark.parametrize("figures, state, passes", [
    ({"A": 0.10, "B": 0.05}, "A", True), ({"A": 0.05, "B": 0.10}, "B", True),
    ({"A": 0.119, "B": 0.118}, "A", True), ({"A": 0.118, "B": 0.119}, "B", True),
    ({"A": 0.121, "B": 0.05}, "A", False), ({"A": 0.05, "B": 0.121}, "B", False),
    ({"A": 0.079, "B": 0.05}, "A", False), ({"A": 0.05, "B": 0.079}, "B", False),
    ({"A": 0.10, "B": None}, None, False), ({"A": None, "B": 0.10}, None, False)])
def test_the_state_with_the_largest_figure_sets_the_entry(figures, state, passes):
    assert pushout.states_verdict(figures, 0.10) == (state, passes)


def test_states_verdict_needs_a_state():
    with pytest.raises(pushout.PushoutError):
        pushout.states_verdict({}, 0.10)


@pytest.mark.parametrize("first, second, state, verdict", [
    ((0.002, None), (0.003, 0.004), "D1_Q0", "pass"), ((0.003, 0.004), (0.002, None), "D0_Q1", "pass"),
    ((0.002, 0.081), (0.003, 0.004), "D1_Q0", "pass"), ((0.003, 0.004), (0.002, 0.081), "D0_Q1", "pass"),
    ((0.002, 0.079), (0.003, 0.004), "D1_Q0", "fail"), ((0.003, 0.004), (0.002, 0.079), "D0_Q1", "fail"),
    ((0.121, None), (0.003, 0.004), "D1_Q0", "fail"), ((0.003, 0.004), (0.121, None), "D0_Q1", "fail"),
    ((0.002, None), (0.121, 0.2), "D1_Q0", "fail"), ((0.121, 0.2), (0.002, None), "D0_Q1", "fail")])
def test_keep_table_in_two_states_is_set_by_the_state_that_loses_its_level(tmp_path, first, second, state, verdict):
    # Each state: (excursion at the value, excursion 1 ps tighter, None where Q flips there).
    def shapes_of(stored, value, tighter):
        return keep_q(stored, 0.01), keep_q(stored, value), lost_q(stored) if tighter is None else keep_q(stored, tighter)

    shapes = {"D1_Q0": shapes_of(0, *first), "D0_Q1": shapes_of(1, *second)}
    [row] = merged(tmp_path, "DE_setup_rising_fall", shapes)
    assert row.table == "DE setup_rising fall_constraint" and row.point == "grid (1,1)"
    assert (row.state, row.verdict) == (state, verdict)
    assert row.states == {"D1_Q0": pytest.approx(first[0], abs=1e-6), "D0_Q1": pytest.approx(second[0], abs=1e-6)}


@pytest.mark.parametrize("value, tighter, passes", [(0.119, 0.5, True), (0.121, 0.5, False), (0.002, 0.081, True),
                                                    (0.002, 0.079, False)])
def test_keep_value_point_edges(value, tighter, passes):
    assert pushout.keep_verdict(value, tighter, 0.10) is passes


@pytest.mark.parametrize("middles, state", [((330e-12, 320e-12), "D0_SI1"), ((320e-12, 330e-12), "D1_SI0")])
def test_switch_table_in_two_states_takes_the_largest_push_out(tmp_path, middles, state):
    # Nominal clock-to-Q 200 ps in both states; at the value 230 ps (15%) or 220 ps (10%).
    levels = {"D0_SI1": (0, 1), "D1_SI0": (1, 0)}
    shapes = {name: (switch_q(levels[name], 300e-12), switch_q(levels[name], middle)) for name, middle in zip(levels, middles)}
    [row] = merged(tmp_path, "SE_setup_rising_rise", shapes)
    assert row.state == state and row.measure == pytest.approx(0.15) and row.verdict == "fail"
    assert row.nominal_ps == pytest.approx(200) and row.at_value_ps == pytest.approx(230)
    assert sorted(row.states.values()) == [pytest.approx(0.10), pytest.approx(0.15)]


def test_a_state_that_fails_at_the_value_fails_the_entry(tmp_path):
    shapes = {"D1_Q0": (keep_q(0, 0.01), keep_q(0, 0.002), lost_q(0)), "D0_Q1": (keep_q(1, 0.01), keep_q(1, 0.6), lost_q(1))}
    [row] = merged(tmp_path, "DE_setup_rising_fall", shapes)
    assert row.verdict == "fail" and row.state == "" and row.states["D0_Q1"] is None
    assert "D0_Q1: run at the value: Q crosses its middle" in row.note


def test_a_missing_state_result_fails(tmp_path):
    searches = load_named("sky130_fd_sc_hd__edfxtp_1").tables["DE_setup_rising_fall"]
    point = pushout.Point("grid", (1, 1), 0.1, 0.2, 0.05)
    planned, rows = state_rows(tmp_path, searches[0], point, keep_q(0, 0.01), keep_q(0, 0.002), lost_q(0))
    [row] = pushout.merge([planned], [rows])
    assert row.verdict == "fail" and "results of states ['D1_Q0']" in row.note


def test_states_of_a_table_are_planned_as_one_written_table():
    library = liberty.read(GATES)
    planned, failed = pushout.plan(library, ["sky130_fd_sc_hd__edfxtp_1"])
    assert failed == [] and len(planned) == 12
    enable = [one for one in planned if one.constraint.table_name == "DE_hold_rising_rise"]
    assert [one.constraint.state for one in enable] == ["D1_Q0", "D0_Q1"] and enable[0].points is enable[1].points


def test_listed_points_must_lie_on_the_grid():
    library = liberty.read(GATES)
    planned, failed = pushout.plan(library, ["sky130_fd_sc_hd__edfxtp_1"],
                                   points={("sky130_fd_sc_hd__edfxtp_1", "DE_hold_rising_rise"): [(0.1, 0.5)],
                                           ("sky130_fd_sc_hd__edfxtp_1", "D_hold_rising_rise"): [(0.1, 0.4)]})
    assert [one.constraint.name for one in planned] == ["DE_hold_rising_rise_D1_Q0", "DE_hold_rising_rise_D0_Q1"]
    assert [(point.label, point.index, point.value) for point in planned[0].points] == [("grid", (1, 2), pytest.approx(-0.061))]
    assert [(row.table, row.verdict) for row in failed] == [("D hold_rising rise_constraint", "fail")]
    assert "no grid point" in failed[0].note


def test_report_names_the_state_that_sets_each_entry(tmp_path):
    shapes = {"D1_Q0": (keep_q(0, 0.01), keep_q(0, 0.05), keep_q(0, 0.06)), "D0_Q1": (keep_q(1, 0.01), keep_q(1, 0.002), lost_q(1))}
    (tmp_path / "runs").mkdir()
    rows = merged(tmp_path / "runs", "DE_setup_rising_fall", shapes)
    text = pushout.write_report(rows, "a test", GATES, "tt_025C_1v80", path=tmp_path / "pushout.md").read_text()
    assert "| 0.20 | D0_Q1 | D1_Q0 5.00, D0_Q1 0.20 | pass |" in text


# PULSE WIDTHS

PULSE_CORNER = SimpleNamespace(vdd=VDD, time_unit=1e-9, ramp=lambda slew, edge: slew * 1e-9 / 0.6)
HIGH, LOW = "CLK_min_pulse_width_rise", "CLK_min_pulse_width_fall"
PULSES = Path(__file__).parent / "cases" / "pushout" / "pulse.lib"


# D at the stored 0 in the operating point, moved to 1 from 10 to 30 ps; CLK falls at 280 ps.
STARTED = prior.Prior(levels={"D": 0}, moves={"D": (0, 1)}, lead_ps=10.0, settle_ps=250.0, low_ps=1000.0)


def pulse_search(table_name, level):
    return next(one for one in load_named("bh_dff_tg_1").pulse_tables[table_name] if one.level == level)


def pulse_level(folder, pulse, clock_to_q, point=None):
    """(planned, runs, finished) of one data level whose runs show Q through its middle clock_to_q[kind] ps after
    the capture time, or holding its old level where that is None."""
    cell = load_named("bh_dff_tg_1")
    point = point or pushout.Point("inner", (2,), None, 0.1, 0.2)
    planned = pushout.Planned(cell, pulse, [point])
    runs = pushout.pulse_runs(planned, PULSE_CORNER, constraint.Settings())
    folder.mkdir()
    old, new = (level * VDD for level in pulse.q_levels)
    for run in runs:
        time = np.linspace(0, run.stop, 4001)
        delay = clock_to_q[run.kind]
        if delay is None:
            output = [(0, old), (run.stop, old)]
        else:
            middle = run.capture + delay * 1e-12
            output = [(0, old), (middle - 10e-12, old), (middle + 10e-12, new), (run.stop, new)]
        write_wave(folder / run.file, time, wave(run.clock_pwl, time), wave(run.data_pwl, time), wave(output, time),
                   header=f"time v(clk) v({pulse.data.lower()}) v(q)")
    log = "".join(f"RUN k={at} file={run.file}\n" for at, run in enumerate(runs)) + f"DONE runs={len(runs)}\n"
    return planned, runs, SimpleNamespace(job=SimpleNamespace(folder=folder), log=log, code=0)


def pulse_rows(folder, pulse, clock_to_q):
    planned, runs, finished = pulse_level(folder, pulse, clock_to_q)
    return planned, pushout.measure(planned, runs, finished, PULSE_CORNER)


@pytest.mark.parametrize("width, ramp", [(300.0, 100.0), (40.0, 100.0), (100.0, 100.0)])
def test_high_pulse_puts_its_ramps_a_width_apart(width, ramp):
    # CLK falls from the prior state at 280 ps (D moved at 10 ps), and the pulse follows the low phase.
    clock, data, start, capture, stop = pushout.pulse_sources(pulse_search(HIGH, 1), STARTED, VDD, width, ramp, 250.0)
    begin = 280 + ramp + 1000
    times = np.linspace(0, stop, 200001)
    fall = 1 - np.clip((times - 280e-12) / (ramp * 1e-12), 0, 1)
    up = np.clip((times - begin * 1e-12) / (ramp * 1e-12), 0, 1)
    down = np.clip((times - (begin + width) * 1e-12) / (ramp * 1e-12), 0, 1)
    assert np.allclose(wave(clock, times), VDD * (fall + up - down), atol=1e-9)
    assert max(volts for time, volts in clock if time > 1e-9) == pytest.approx(VDD * min(width / ramp, 1))
    assert (start, capture) == (pytest.approx(begin * 1e-12), pytest.approx((begin + ramp / 2) * 1e-12))
    assert data == [(0.0, 0.0), (pytest.approx(10e-12), 0.0), (pytest.approx(30e-12), VDD),
                    (pytest.approx((stop * 1e12 + 1000) * 1e-12), VDD)]


def test_low_pulse_is_the_prior_fall_and_captures_on_its_trailing_edge():
    ramp, width, guess = 100.0, 40.0, 250.0
    clock, data, start, capture, stop = pushout.pulse_sources(pulse_search(LOW, 1), STARTED, VDD, width, ramp, guess)
    begin = 280
    assert clock[:2] == [(0.0, VDD), (pytest.approx(begin * 1e-12), VDD)]
    assert min(volts for _, volts in clock) == pytest.approx(VDD * (1 - width / ramp))
    assert start == pytest.approx((begin + width) * 1e-12) and capture == pytest.approx((begin + width + ramp / 2) * 1e-12)
    assert data[:3] == [(0.0, 0.0), (pytest.approx(10e-12), 0.0), (pytest.approx(30e-12), VDD)]
    assert stop * 1e12 == pytest.approx(begin + width + ramp + 4 * guess)


def test_a_pulse_of_no_width_is_not_run():
    with pytest.raises(pushout.PushoutError):
        pushout.pulse_sources(pulse_search(HIGH, 1), STARTED, VDD, 0.0, 100.0, 250.0)


@pytest.mark.parametrize("at_value, narrower, verdict", [
    (223.8, None, "pass"), (224.2, None, "fail"),       # 11.9% and 12.1% at the width
    (205.0, 216.2, "pass"), (205.0, 215.8, "fail"),     # 8.1% and 7.9% 1 ps narrower
    (None, 230.0, "fail")])                             # no capture at the width
def test_pulse_point_edges(tmp_path, at_value, narrower, verdict):
    _, [row] = pulse_rows(tmp_path / "run", pulse_search(HIGH, 1), {"relaxed": 200.0, "value": at_value, "narrower": narrower})
    assert row.table == "CLK min_pulse_width rise_constraint" and row.point == "inner (2)" and row.verdict == verdict
    assert row.nominal_ps == pytest.approx(200)
    if at_value is None:
        assert row.measure is None and "pulse of the written width: Q crosses its middle 0 times" in row.note
        return
    assert row.measure == pytest.approx(at_value / 200 - 1)
    if narrower is None:
        assert row.tighter == pushout.NO_CAPTURE and "no capture 1 ps narrower" in row.note
    else:
        assert row.tighter == pytest.approx(narrower / 200 - 1) and row.note == ""


@pytest.mark.parametrize("figures, level, passes", [
    ({"D1": (0.05, pushout.NO_CAPTURE), "D0": (0.02, 0.03)}, "D1", True),
    ({"D1": (0.02, 0.03), "D0": (0.05, pushout.NO_CAPTURE)}, "D0", True),
    ({"D1": (0.05, 0.09), "D0": (0.02, 0.03)}, "D1", True), ({"D1": (0.02, 0.03), "D0": (0.05, 0.09)}, "D0", True),
    ({"D1": (0.05, 0.079), "D0": (0.02, 0.03)}, "D1", False), ({"D1": (0.02, 0.03), "D0": (0.05, 0.079)}, "D0", False),
    ({"D1": (0.05, pushout.NO_CAPTURE), "D0": (0.121, 0.13)}, "D1", False),
    ({"D1": (0.121, 0.13), "D0": (0.05, pushout.NO_CAPTURE)}, "D0", False),
    ({"D1": (0.09, pushout.NO_CAPTURE), "D0": (0.04, pushout.NO_CAPTURE)}, "D1", True),
    ({"D1": (0.04, pushout.NO_CAPTURE), "D0": (0.09, pushout.NO_CAPTURE)}, "D0", True),
    ({"D1": (0.05, None), "D0": (0.02, 0.03)}, None, False), ({"D1": (None, 0.2), "D0": (0.02, 0.03)}, None, False)])
def test_the_level_that_fails_soonest_sets_a_pulse_width(figures, level, passes):
    assert pushout.pulse_levels_verdict(figures, 0.10) == (level, passes)


def test_pulse_levels_verdict_needs_a_level():
    with pytest.raises(pushout.PushoutError):
        pushout.pulse_levels_verdict({}, 0.10)


@pytest.mark.parametrize("first, second, level, verdict", [
    ((210.0, None), (204.0, 206.0), "D1", "pass"), ((204.0, 206.0), (210.0, None), "D0", "pass"),
    ((210.0, 218.0), (204.0, 206.0), "D1", "pass"), ((204.0, 206.0), (210.0, 218.0), "D0", "pass"),
    ((210.0, 215.8), (204.0, 206.0), "D1", "fail"), ((204.0, 206.0), (210.0, 215.8), "D0", "fail"),
    ((210.0, None), (224.2, 226.0), "D1", "fail"), ((224.2, 226.0), (210.0, None), "D0", "fail")])
def test_pulse_table_in_two_levels_is_set_by_the_level_lost_soonest(tmp_path, first, second, level, verdict):
    # Each level: (clock-to-Q at the width, 1 ps narrower, None where Q is not captured), nominal 200 ps.
    planned, measured = [], []
    for pulse, (at_value, narrower) in zip(load_named("bh_dff_tg_1").pulse_tables[LOW], (first, second)):
        one, rows = pulse_rows(tmp_path / pulse.name, pulse, {"relaxed": 200.0, "value": at_value, "narrower": narrower})
        planned.append(one)
        measured.append(rows)
    [row] = pushout.merge(planned, measured)
    assert row.table == "CLK min_pulse_width fall_constraint" and (row.state, row.verdict) == (level, verdict)
    assert row.states == {"D1": pytest.approx(first[0] / 200 - 1), "D0": pytest.approx(second[0] / 200 - 1)}
    chosen = dict(zip(("D1", "D0"), (first, second)))[level]
    assert row.at_value_ps == pytest.approx(chosen[0])
    expected = [pushout.NO_CAPTURE if narrower is None else pytest.approx(narrower / 200 - 1) for _, narrower in (first, second)]
    assert list(row.tighter_states.values()) == expected


def test_a_missing_level_result_fails_the_pulse_table(tmp_path):
    pulse = pulse_search(HIGH, 1)
    planned, rows = pulse_rows(tmp_path / "run", pulse, {"relaxed": 200.0, "value": 210.0, "narrower": None})
    [row] = pushout.merge([planned], [rows])
    assert row.verdict == "fail" and "results of states ['D1']" in row.note


@pytest.mark.parametrize("kind", ["relaxed", "value", "narrower"])
def test_a_missing_pulse_waveform_fails_the_point(tmp_path, kind):
    planned, runs, finished = pulse_level(tmp_path / "run", pulse_search(HIGH, 1), {"relaxed": 200.0, "value": 210.0, "narrower": None})
    (tmp_path / "run" / next(run.file for run in runs if run.kind == kind)).unlink()
    [row] = pushout.measure(planned, runs, finished, PULSE_CORNER)
    assert row.verdict == "fail" and "no waveform file" in row.note


def test_a_garbled_pulse_waveform_fails_the_point(tmp_path):
    planned, runs, finished = pulse_level(tmp_path / "run", pulse_search(HIGH, 1), {"relaxed": 200.0, "value": 210.0, "narrower": None})
    path = tmp_path / "run" / runs[2].file
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    [row] = pushout.measure(planned, runs, finished, PULSE_CORNER)
    assert row.verdict == "fail" and row.tighter is None and "garbled" in row.note


def test_a_clock_off_the_asked_pulse_fails_the_point(tmp_path):
    pulse = pulse_search(HIGH, 1)
    planned, runs, finished = pulse_level(tmp_path / "run", pulse, {"relaxed": 200.0, "value": 210.0, "narrower": None})
    runs[2].clock_pwl = [(time + 0.02e-12 if 0 < time < runs[2].stop else time, volts) for time, volts in runs[2].clock_pwl]
    [row] = pushout.measure(planned, runs, finished, PULSE_CORNER)
    assert row.verdict == "fail" and "clk is" in row.note and "off the pulse asked for" in row.note


@pytest.mark.parametrize("change", [
    lambda finished: setattr(finished, "log", finished.log.replace("RUN k=2", "RUN k=two")),
    lambda finished: setattr(finished, "log", finished.log.replace("DONE runs=3\n", "")),
    lambda finished: setattr(finished, "log", finished.log + "Error: no such vector v(q)\n"),
    lambda finished: setattr(finished, "code", 1)])
def test_a_garbled_pulse_log_fails_every_point(tmp_path, change):
    planned, runs, finished = pulse_level(tmp_path / "run", pulse_search(LOW, 0), {"relaxed": 200.0, "value": 210.0, "narrower": None})
    change(finished)
    [row] = pushout.measure(planned, runs, finished, PULSE_CORNER)
    assert row.verdict == "fail" and row.measure is None and str(tmp_path / "run") in row.note


def test_runs_too_short_for_the_nominal_clock_to_q_fail(tmp_path):
    # The runs end about 1083 ps after the capture time at CLK slew 0.1 ns, under two nominal clock-to-Q of 600 ps.
    _, [row] = pulse_rows(tmp_path / "run", pulse_search(HIGH, 1), {"relaxed": 600.0, "value": 610.0, "narrower": None})
    assert row.verdict == "fail" and "under 2 nominal clock-to-Q" in row.note


def test_plan_reads_the_ends_and_inner_point_of_each_pulse_width_table():
    planned, failed = pushout.plan(liberty.read(PULSES), ["bh_dff_tg_1"])
    assert failed == []
    pulses = {one.constraint.name: one.points for one in planned if one.constraint.kind == "pulse"}
    assert sorted(pulses) == ["CLK_min_pulse_width_fall_D0", "CLK_min_pulse_width_fall_D1",
                              "CLK_min_pulse_width_rise_D0", "CLK_min_pulse_width_rise_D1"]
    high = [(point.label, point.index, point.data_slew, point.clock_slew, point.value) for point in pulses["CLK_min_pulse_width_rise_D1"]]
    assert high == [("end", (0,), None, 0.01, 0.16), ("end", (4,), None, 1.5, 1.39), ("inner", (3,), None, 1.0, 0.95)]
    assert pulses["CLK_min_pulse_width_fall_D0"][2].value == pytest.approx(0.94)
    assert pulses["CLK_min_pulse_width_rise_D1"] is pulses["CLK_min_pulse_width_rise_D0"]


def test_an_unlisted_pulse_width_table_fails_by_name():
    _, failed = pushout.plan(liberty.read(PULSES), ["sky130_fd_sc_hd__dfxtp_1"])
    unlisted = [row for row in failed if row.table == "CLK min_pulse_width fall_constraint"]
    assert [(row.verdict, row.note) for row in unlisted] == [("fail", "written, but not in the cell description")]


def test_a_listed_pulse_width_table_missing_from_the_library_fails(tmp_path):
    text = PULSES.read_text()
    start = text.index("                fall_constraint (pulse_width_5)")
    end = text.index("}", start) + 1
    (tmp_path / "one.lib").write_text(text[:start] + text[end:])
    planned, failed = pushout.plan(liberty.read(tmp_path / "one.lib"), ["bh_dff_tg_1"])
    assert [(row.table, row.verdict) for row in failed] == [("CLK min_pulse_width fall_constraint", "fail")]
    assert "no fall_constraint group" in failed[0].note
    assert HIGH + "_D1" in [one.constraint.name for one in planned]


def test_listed_pulse_width_points_must_lie_on_the_index():
    planned, failed = pushout.plan(liberty.read(PULSES), ["bh_dff_tg_1"],
                                   points={("bh_dff_tg_1", HIGH): [(None, 0.5)], ("bh_dff_tg_1", LOW): [(None, 0.3)]})
    assert [one.constraint.name for one in planned] == [HIGH + "_D1", HIGH + "_D0"]
    assert [(point.label, point.index, point.value) for point in planned[0].points] == [("grid", (2,), 0.52)]
    assert [(row.table, row.verdict) for row in failed] == [("CLK min_pulse_width fall_constraint", "fail")]
    assert "no index point" in failed[0].note


def test_report_lists_pulse_widths_with_both_figures(tmp_path):
    planned, measured = [], []
    for pulse, delays in zip(load_named("bh_dff_tg_1").pulse_tables[HIGH], ((210.0, None), (204.0, 206.0))):
        one, rows = pulse_rows(tmp_path / pulse.name, pulse, {"relaxed": 200.0, "value": delays[0], "narrower": delays[1]})
        planned.append(one)
        measured.append(rows)
    rows = pushout.merge(planned, measured)
    text = pushout.write_report(rows, "a test", PULSES, "tt_025C_1v80", path=tmp_path / "pushout.md").read_text()
    assert "## Pulse widths" in text and "1 ps narrower, Q is not captured or pushes out at least" in text
    assert ("| bh_dff_tg_1 | CLK min_pulse_width rise_constraint | inner (2) | 0.1 | 0.20000 | 200.00 | 210.00 | 5.00 | "
            "no capture | D1 | D1 5.00 / no capture, D0 2.00 / 3.00 | pass |") in text


# ONE SEARCHED PULSE WIDTH IN A SECOND SIMULATION

@pytest.mark.kit
def test_a_searched_pulse_width_holds_in_a_second_simulation(tmp_path, monkeypatch):
    from bihold.char import prelayout, pulsewidth, runner, study
    from bihold.char.corner import from_kit

    settings, _ = study.load_grid()
    corner = from_kit("tt_025C_1v80")
    cell = load_named("bh_dff_tg_1")
    netlist, _ = prelayout.write_cell(cell, corner.name, prelayout.load(), build=tmp_path)
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: netlist)
    pulse = next(one for one in cell.pulses if one.name == HIGH + "_D1")
    [found] = constraint.parse(runner.run(pulsewidth.job(cell, corner, pulse, [0.1], tmp_path / "search", settings)))

    point = pushout.Point("end", (0,), None, 0.1, found["value_ps"] * 1e-12 / corner.time_unit)
    planned = pushout.Planned(cell, pulse, [point])
    job, runs = pushout.pulse_job(planned, corner, settings, tmp_path / "check")
    assert "set num_threads=1" in job.deck and f".option {settings.options}" in job.deck
    assert str(netlist) in job.deck and job.deck.count("alter @vclk[pwl]") == 3
    [row] = pushout.measure(planned, runs, runner.run(job), corner)

    # Both benches take the nominal clock-to-Q from a wide pulse of the same width.
    assert row.nominal_ps == pytest.approx(found["clock_to_q_ps"], rel=0.01)
    assert row.measure <= cell.pushout + pushout.TOLERANCE
    assert row.tighter >= cell.pushout - pushout.TOLERANCE
    assert row.verdict == "pass"


# THE PRIOR STATE IN A WAVEFORM

def prior_wave(clock_corners, q_corners, stop=2e-9):
    time = np.linspace(0, stop, 4001)
    data = wave([(0, 0), (stop, 0)], time)
    return pushout.Wave(time, {"clk": wave(clock_corners, time), "d": data, "q": wave(q_corners, time)})


def test_the_tested_edges_are_read_after_the_prior_fall():
    # CLK falls at 100 ps and rises again at 1 ns: only the second edge is CLK's edge after the low phase begins.
    found = prior_wave([(0, VDD), (100e-12, VDD), (110e-12, 0), (995e-12, 0), (1005e-12, VDD), (2e-9, VDD)],
                       [(0, 0), (2e-9, 0)])
    search = load_named("bh_dff_tg_1").constraint("D_setup_rising_rise")
    pushout.held(found, load_named("bh_dff_tg_1"), search, VDD, 500e-12)
    later = found.since(500e-12)
    assert later.time[0] >= 500e-12 and pushout.single_edge(later.time, later.volts["clk"], VDD / 2, 1, "CLK") == \
        pytest.approx(1e-9)
    with pytest.raises(pushout.WaveformError, match="crosses its middle 2 times"):
        pushout.single_edge(found.time, found.volts["clk"], VDD / 2, 1, "CLK")


@pytest.mark.parametrize("clock, q, message", [
    ([(0, VDD), (2e-9, VDD)], [(0, 0), (2e-9, 0)], "CLK is at 1.800 V"),                      # CLK never fell
    ([(0, VDD), (100e-12, VDD), (110e-12, 0), (2e-9, 0)], [(0, 0), (300e-12, 0), (310e-12, VDD), (2e-9, VDD)],
     "Q is at 1.800 V after the prior state"),                                               # Q lost its level
])
def test_a_prior_state_that_did_not_hold_fails(clock, q, message):
    cell = load_named("bh_dff_tg_1")
    with pytest.raises(pushout.MeasureError, match=message):
        pushout.held(prior_wave(clock, q), cell, cell.constraint("D_setup_rising_rise"), VDD, 500e-12)


def test_a_wave_that_ends_before_the_tested_edges_fails():
    with pytest.raises(pushout.WaveformError, match="no sample after"):
        prior_wave([(0, 0), (2e-9, 0)], [(0, 0), (2e-9, 0)]).since(3e-9)
