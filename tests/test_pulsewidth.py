import re

import numpy as np
import pytest

from bihold.char import cellwriter, flow, pulsewidth, raw
from bihold.char.cell import ROOT, CellError, load, load_named
from bihold.char.constraint import Settings
from bihold.char.corner import from_kit
from bihold.liberty import parse, table, write
from bihold.qa import unseen

DFF = ROOT / "cells" / "bh_dff_tg_1.toml"


@pytest.fixture(scope="module")
def corner():
    return from_kit("tt_025C_1v80")


def variant(tmp_path, old, new):
    text = DFF.read_text()
    assert old in text
    path = tmp_path / DFF.name
    path.write_text(text.replace(old, new))
    return path


# DESCRIPTION
def test_both_pulses_are_searched_at_both_data_levels():
    cell = load_named("bh_dff_tg_1")
    assert [one.name for one in cell.pulses] == ["CLK_min_pulse_width_rise_D1", "CLK_min_pulse_width_rise_D0",
                                                 "CLK_min_pulse_width_fall_D1", "CLK_min_pulse_width_fall_D0"]
    assert list(cell.pulse_tables) == ["CLK_min_pulse_width_rise", "CLK_min_pulse_width_fall"]
    high_d0, low_d1 = cell.pulses[1], cell.pulses[2]
    assert high_d0.table == "rise_constraint" and high_d0.q_levels == (1, 0) and high_d0.data_levels == (0, 0)
    assert low_d1.table == "fall_constraint" and low_d1.q_levels == (0, 1) and low_d1.data_levels == (1, 1)


@pytest.mark.parametrize("text, message", [
    ('pulses = ["high", "mid"]', "pulses must list"),
    ('pulses = ["high", "high"]', "each once"),
    ('pulses = "high"', "pulses must list"),
    ('pulses = ["low"]\nwidth = 1', "nothing else"),
])
def test_a_garbled_pulse_list_fails(tmp_path, text, message):
    path = variant(tmp_path, 'pulses = ["high", "low"]', text)
    with pytest.raises(CellError, match=message):
        load(path)


def test_a_cell_without_the_section_has_no_pulses():
    assert load_named("sky130_fd_sc_hd__dfxtp_1").pulses == []


# DECK
def test_the_deck_places_a_pulse_and_times_clock_to_q_from_the_capturing_edge(corner, tmp_path, monkeypatch):
    cell = load_named("bh_dff_tg_1")
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    slews = [0.01, 0.5, 1.5]
    high, low = cell.pulses[0], cell.pulses[3]
    text = pulsewidth.job(cell, corner, high, slews, tmp_path / "high").deck
    assert "let high = 1" in text and "meas tran tcqm trig at=$&tcap_s targ v(q) val=$&vmid rise=1" in text
    assert "vdat d 0 pwl(0 1.8 1e-09 1.8)" in text.replace("1e-9", "1e-09")
    assert "let d0 = 1.8" in text and "let d1 = 1.8" in text
    assert "alter @vdat[pwl] = [ 0 0 1e-11 0 3e-11 1.8 $&tend_s $&d1 ]" in text
    assert "let tps = tfall + rc + low" in text and "let tfall = 1030" in text
    ramps = [corner.ramp(slew, "rise") * 1e12 for slew in slews]
    relaxed = re.search(r"compose xrelaxv values (.*)", text)[1]
    tight = re.search(r"compose xtightv values (.*)", text)[1]
    assert [float(value) for value in re.findall(r"\(([^)]*)\)", relaxed)] == pytest.approx([ramp + 500 for ramp in ramps])
    assert [float(value) for value in re.findall(r"\(([^)]*)\)", tight)] == pytest.approx([ramp / 4 for ramp in ramps])

    text = pulsewidth.job(cell, corner, low, slews, tmp_path / "low").deck
    assert "let high = 0" in text and "let d0 = 0" in text and "let d1 = 0" in text
    assert "alter @vdat[pwl] = [ 0 1.8 1e-11 1.8 3e-11 0 $&tend_s $&d1 ]" in text
    assert ".ic v(xdut.mstb)=1.8 v(xdut.mst)=0 v(xdut.slv)=1.8 v(xdut.slvb)=0" in text
    assert "<<" not in text and ">>" not in text


def test_neighbours_run_along_the_clock_axis(corner, tmp_path, monkeypatch):
    cell = load_named("bh_dff_tg_1")
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    text = pulsewidth.job(cell, corner, cell.pulses[0], [0.01, 0.05, 0.2], tmp_path / "high").deck
    assert "compose nb1v values (-1) (0) (1)" in text
    assert "compose nb2v values (-1) (-1) (0)" in text
    assert "compose fxv values (0) (0) (1.500000)" in text      # (0.2 - 0.05) / (0.05 - 0.01), held at 1.5


def test_no_slews_and_a_wrong_guess_count_fail(corner, tmp_path, monkeypatch):
    cell = load_named("bh_dff_tg_1")
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    with pytest.raises(Exception, match="no clock slews"):
        pulsewidth.job(cell, corner, cell.pulses[0], [], tmp_path)
    with pytest.raises(Exception, match="1 guesses for 2 pairs"):
        pulsewidth.job(cell, corner, cell.pulses[0], [0.01, 0.5], tmp_path, guesses=[100.0])


# LARGEST OF THE DATA LEVELS
def records(values, slews=(0.01, 0.5, 1.5)):
    return [{"cell": "c", "data_slew": None, "clock_slew": slew, "value_ps": value} for slew, value in zip(slews, values)]


def test_largest_line_takes_each_slew_from_either_level_in_both_orders():
    first, second = records([100.0, 520.0, 1400.0]), records([130.0, 510.0, 1450.0])
    for order in ((first, second), (second, first)):
        index, values = flow.largest_line(order)
        assert index == [0.01, 0.5, 1.5] and values == [130.0, 520.0, 1450.0]


def test_levels_on_different_slews_or_a_slew_twice_fail():
    with pytest.raises(ValueError, match="different CLK slews"):
        flow.largest_line([records([1, 2, 3]), records([1, 2, 3], slews=(0.01, 0.6, 1.5))])
    with pytest.raises(ValueError, match="twice"):
        flow.largest_line([records([1, 2, 3], slews=(0.01, 0.01, 1.5))])


# REFINEMENT
class Done:
    def __init__(self, job):
        self.job, self.cpu, self.wall, self.log, self.code = job, 1.0, 1.0, "", 0


def width(name, slew):
    """Two levels whose larger one changes sides, with a knee between 0.1 and 0.2 ns that a straight line misses."""
    knee = 160.0 + 1000.0 * max(slew - 0.15, 0.0)
    return knee + 5.0 if name.endswith("D0") and slew < 0.3 else knee - 3.0 if name.endswith("D0") else knee


def test_refinement_adds_the_midpoint_where_the_line_misses(corner, tmp_path, monkeypatch):
    cell = load(DFF)
    cell.constraints = []
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    monkeypatch.setattr(flow, "run_all", lambda jobs, workers=None: [Done(job) for job in jobs])

    def parse(done):
        name = done.job.name.split(".")[1]
        return [{"cell": cell.name, "data_slew": None, "clock_slew": slew, "value_ps": width(name, slew), "transients": 10}
                for _, slew in done.job.meta["pairs"]]

    monkeypatch.setattr(flow.constraint, "parse", parse)
    monkeypatch.setattr(flow.delay, "parse", lambda done, corner: [{"clock_slew": x, "load": y} for x, y in done.job.meta["points"]])
    monkeypatch.setattr(flow.capacitance, "parse", lambda done, corner: {"CLK": {"rise": 1.0, "fall": 1.0}})
    summary = flow.run_cells([cell], corner, "test", 1, tmp_path)

    added = summary["refined"][(cell.name, "CLK_min_pulse_width_rise")]["clock"]
    assert added == [0.15]
    lines = [[r["clock_slew"] for r in raw.read(raw.path(corner.name, cell.name, f"pulse.CLK_min_pulse_width_rise_{level}",
                                                        tmp_path / "raw"))] for level in ("D1", "D0")]
    assert lines[0] == lines[1] == sorted(set(pulsewidth.CLOCK_SLEWS) | {0.15})
    assert summary["widths"] == 4 * (len(pulsewidth.CLOCK_SLEWS) + 1)


# WRITER
def write_pulses(corner, root, values):
    cell = load_named("bh_dff_tg_1")
    slews = (0.01, 0.5, 1.5)
    for one in cell.pulses:
        raw.write(records(values[one.name], slews), raw.path(corner.name, cell.name, f"pulse.{one.name}", root))
    return cell


def test_the_writer_puts_the_larger_level_on_the_clock_pin(corner, tmp_path):
    values = {"CLK_min_pulse_width_rise_D1": [161.0, 517.0, 1393.0], "CLK_min_pulse_width_rise_D0": [129.0, 520.0, 1378.0],
              "CLK_min_pulse_width_fall_D1": [192.0, 563.0, 1446.0], "CLK_min_pulse_width_fall_D0": [235.0, 569.0, 1440.0]}
    cell = write_pulses(corner, tmp_path, values)
    pulse = {name: cellwriter.largest({one.state: raw.read(raw.path(corner.name, cell.name, f"pulse.{one.name}", tmp_path))
                                       for one in searches})
             for name, searches in cell.pulse_tables.items()}
    templates = {}
    timing = cellwriter.pulse_timing(cell, corner, {"pulse": pulse}, templates)
    library = parse("library (t) {\n  time_unit : \"1ns\";\n}\n")
    for template in templates.values():
        library.add(template)
    cell_group = parse(f"library (x) {{ cell ({cell.name}) {{ pin (CLK) {{ }} }} }}\n").group("cell", cell.name)
    cell_group.group("pin", "CLK").add(timing)
    library.add(cell_group)
    path = tmp_path / "pulse.lib"
    write(library, path)
    text = path.read_text()
    assert text.index("rise_constraint") < text.index("fall_constraint")
    assert 'timing_type : "min_pulse_width"' in text or "timing_type : min_pulse_width" in text
    read_back = parse(text)
    group = read_back.group("cell", cell.name).group("pin", "CLK").groups("timing")[0]
    high = table(read_back, group.groups("rise_constraint")[0])
    low = table(read_back, group.groups("fall_constraint")[0])
    assert list(high.axes) == ["related_pin_transition"]
    assert list(high.values) == pytest.approx([0.161, 0.520, 1.393])
    assert list(low.values) == pytest.approx([0.235, 0.569, 1.446])
    # off the grid in the last interval, on a line whose points all differ
    assert high.at(related_pin_transition=1.2) == pytest.approx(0.520 + (1.393 - 0.520) * 0.7)
    assert low.at(related_pin_transition=0.2) == pytest.approx(0.235 + (0.569 - 0.235) * 0.19 / 0.49)


def test_the_writer_fails_on_missing_results(corner, tmp_path):
    cell = load_named("bh_dff_tg_1")
    with pytest.raises(cellwriter.WriterError, match="no raw results for CLK_min_pulse_width_rise"):
        cellwriter.pulse_timing(cell, corner, {"pulse": {}}, {})
    with pytest.raises(raw.RawError):
        cellwriter.records_of(cell, corner, tmp_path)


# UNSEEN POINTS
def test_unseen_points_lie_one_third_into_each_clock_interval(corner, tmp_path, monkeypatch):
    values = {"CLK_min_pulse_width_rise_D1": [161.0, 517.0, 1393.0], "CLK_min_pulse_width_rise_D0": [129.0, 520.0, 1378.0],
              "CLK_min_pulse_width_fall_D1": [192.0, 563.0, 1446.0], "CLK_min_pulse_width_fall_D0": [235.0, 569.0, 1440.0]}
    cell = write_pulses(corner, tmp_path, values)
    cell.constraints = []
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    library = parse(f"library (x) {{ time_unit : \"1ns\"; cell ({cell.name}) {{ pin (CLK) {{ }} }} }}\n")
    pulse = {name: cellwriter.largest({one.state: raw.read(raw.path(corner.name, cell.name, f"pulse.{one.name}", tmp_path))
                                       for one in searches})
             for name, searches in cell.pulse_tables.items()}
    templates = {}
    library.group("cell", cell.name).group("pin", "CLK").add(cellwriter.pulse_timing(cell, corner, {"pulse": pulse}, templates))
    for template in templates.values():
        library.add(template)
    planned = unseen.plan(library, [cell.name], corner, Settings(), tmp_path / "unseen", loader=lambda name: cell)
    found = {one.table: (one.points, one.written, sorted(jobs)) for one, jobs in planned}
    points, written, states = found["CLK_min_pulse_width_rise"]
    assert points == [(None, 0.173333), (None, 0.833333)]
    assert written == pytest.approx([161.0 + (520.0 - 161.0) * 0.163333 / 0.49, 520.0 + (1393.0 - 520.0) / 3], rel=1e-5)
    assert states == ["D0", "D1"]
    text = planned[0][1]["D1"].deck
    assert "compose knownv values (1) (1)" in text
