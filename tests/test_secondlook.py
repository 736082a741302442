from pathlib import Path
from types import SimpleNamespace

import pytest

from bihold import liberty
from bihold.char.cell import load_named
from bihold.char.runner import JobError
from bihold.qa import pushout, secondlook

from test_pushout import VDD, made_up, write_wave

CASES = Path(__file__).parent / "cases" / "secondlook"
KIT = CASES / "kit" / "models.lib.spice"
CELLS = CASES / "cells.spice"
EPSILON_OXIDE = 3.9 * 8.8541878128e-12


# LIMITS

@pytest.mark.parametrize("ratio, inside", [(0.69, False), (0.71, True), (1.39, True), (1.41, False)])
def test_capacitance_ratio_bound(ratio, inside):
    assert secondlook.ratio_verdict(ratio * 2e-15, 2e-15) is inside


def test_capacitance_ratio_needs_a_hand_value():
    with pytest.raises(secondlook.LookError):
        secondlook.ratio_verdict(1e-15, 0.0)


@pytest.mark.parametrize("safe, unsafe, verdict", [
    (0.099, 0.101, True), (0.101, 0.101, False), (0.099, 0.099, False),
    (0.099, None, True), (None, 0.101, False), (None, None, False), (0.101, 0.099, False)])
def test_offset_verdict(safe, unsafe, verdict):
    assert secondlook.offset_verdict(safe, unsafe, 0.10) is verdict


# SPICE TEXT

def test_spice_numbers():
    assert secondlook.spice_number("420000u", "here") == pytest.approx(0.42)
    assert secondlook.spice_number("1.5e-7", "here") == pytest.approx(1.5e-7)
    assert secondlook.spice_number("2meg", "here") == pytest.approx(2e6)
    with pytest.raises(secondlook.LookError):
        secondlook.spice_number("{w}", "here")


def test_kit_section_params_and_expressions():
    kit = secondlook.Kit(KIT, "tt")
    assert kit.scale == pytest.approx(1e-6)
    assert kit.param("tox_ratio") == pytest.approx(1.0)
    assert secondlook.Kit(KIT, "ss").param("tox_ratio") == pytest.approx(2.0)
    assert kit.evaluate("{2*tox_nom} + 1u", "here") == pytest.approx(8e-9 + 1e-6)


@pytest.mark.parametrize("section", ["nosection", "nofile"])
def test_kit_without_its_section_or_file_fails(section):
    with pytest.raises(secondlook.LookError):
        secondlook.Kit(KIT, section)


def test_kit_missing_param_and_garbled_expression_fail():
    kit = secondlook.Kit(KIT, "tt")
    with pytest.raises(secondlook.LookError, match="no .param no_such_param"):
        kit.param("no_such_param")
    with pytest.raises(secondlook.LookError, match="not understood"):
        kit.evaluate("{2.0e-10 +* 3}", "here")
    with pytest.raises(secondlook.LookError, match="not understood"):
        kit.evaluate("__import__('os')", "here")


# GATE AREAS

def test_gate_capacitance_formula():
    value = secondlook.gate_capacitance(1e-6, 1.5e-7, 4e-9, 3.9, 2e-10, 3e-10)
    assert value == pytest.approx(1e-6 * 1.5e-7 * EPSILON_OXIDE / 4e-9 + 1e-6 * 5e-10)


def test_hand_value_sums_every_gate_on_the_pin_in_its_bin():
    kit = secondlook.Kit(KIT, "tt")
    gates = secondlook.gates_on(kit, CELLS, "bh_gate_1", "A")
    assert [(gate.name, gate.card, gate.multiplier) for gate in gates] == [("Xa_n", "nmodel.1", 1), ("Xa_w", "nmodel.2", 2)]
    narrow = 0.5e-6 * 0.15e-6 * EPSILON_OXIDE / 4e-9 + 0.5e-6 * 5e-10
    wide = 1e-6 * 0.15e-6 * EPSILON_OXIDE / 5e-9 + 1e-6 * 2e-10
    assert sum(gate.capacitance for gate in gates) == pytest.approx(narrow + 2 * wide)


def test_overlaps_follow_the_section():
    [narrow, _] = secondlook.gates_on(secondlook.Kit(KIT, "ss"), CELLS, "bh_gate_1", "A")
    assert (narrow.cgso, narrow.cgdo) == (pytest.approx(1e-10), pytest.approx(1.5e-10))


def test_continued_instance_line_is_read():
    [gate] = secondlook.gates_on(secondlook.Kit(KIT, "tt"), CELLS, "bh_gate_1", "Y")
    assert gate.name == "Xy_n" and gate.width == pytest.approx(0.5e-6)


@pytest.mark.parametrize("cell, pin, message", [
    ("bh_gate_1", "B", "has no cgdo"),
    ("bh_gate_1", "C", "no_such_param"),
    ("bh_gate_1", "VGND", "no transistor gate"),
    ("bh_gate_1", "Z", "no port"),
    ("bh_gate_2", "A", "no subcircuit bh_nofet"),
    ("bh_gate_3", "A", "no subcircuit bh_gate_3"),
])
def test_hand_value_that_cannot_be_made_fails(cell, pin, message):
    with pytest.raises(secondlook.LookError, match=message):
        secondlook.gates_on(secondlook.Kit(KIT, "tt"), CELLS, cell, pin)


def test_no_model_card_in_range_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt bh_long_1 A Y VGND\nXa y A VGND VGND bh_nfet w=0.5 l=2.0\n.ends\n")
    with pytest.raises(secondlook.LookError, match="0 model cards"):
        secondlook.gates_on(secondlook.Kit(KIT, "tt"), netlist, "bh_long_1", "A")


def capacitance_setup(simulated=CELLS):
    library = liberty.read(CASES / "gate.lib")
    cell = SimpleNamespace(name="bh_gate_1", netlist=CELLS, simulated_netlist=lambda corner_name: simulated)
    corner = SimpleNamespace(models=KIT, process="tt", name="tt_025C_1v80")
    return library, library.group("cell", "bh_gate_1"), cell, corner


def test_capacitance_look_against_the_hand_value():
    library, group, cell, corner = capacitance_setup()
    look = secondlook.capacitance_look(library, group, cell, corner, pin="A")
    hand = sum(gate.capacitance for gate in look.gates)
    assert 0.7 <= 0.0033e-12 / hand <= 1.4 and look.verdict == "pass"
    assert "(wire 0.0000 fF)" in look.second


def test_wire_on_the_pin_joins_the_hand_value(tmp_path):
    # The same cell with a 1 fF wire capacitor on A, as the pre-layout estimate writes it: the hand value grows
    # by exactly 1 fF and the ratio falls with it.
    text = CELLS.read_text()
    start = text.index(".subckt bh_gate_1")
    end = text.index(".ends", start)
    wired = tmp_path / "estimated.spice"
    wired.write_text(text[start:end] + "Cwire0 A VGND 1e-15\n.ends\n")
    library, group, cell, corner = capacitance_setup(wired)
    plain = secondlook.capacitance_look(library, group, cell, corner, pin="A")
    cell.simulated_netlist = lambda corner_name: wired
    look = secondlook.capacitance_look(library, group, cell, corner, pin="A")
    plain_hand = sum(gate.capacitance for gate in plain.gates)
    assert "(wire 1.0000 fF)" in look.second
    assert float(look.second.split()[1]) == pytest.approx((plain_hand + 1e-15) * 1e15, abs=1e-4)


@pytest.mark.parametrize("pin, message", [("B", "has no cgdo"), ("C", "has no capacitance"), ("Y", "no pin group Y")])
def test_capacitance_look_that_cannot_be_taken_fails(pin, message):
    library, group, cell, corner = capacitance_setup()
    with pytest.raises(secondlook.LookError, match=message):
        secondlook.capacitance_look(library, group, cell, corner, pin=pin)


@pytest.mark.kit
def test_kit_gates_on_bh_dff_tg_1_d():
    from bihold.char.corner import from_kit

    corner = from_kit("tt_025C_1v80")
    gates = secondlook.gates_on(secondlook.Kit(corner.models, corner.process), load_named("bh_dff_tg_1").netlist, "bh_dff_tg_1", "D")
    assert sorted(gate.model for gate in gates) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert all(gate.toxe > 0 and gate.cgso > 0 and gate.cgdo > 0 for gate in gates)
    assert 0.5e-15 < sum(gate.capacitance for gate in gates) < 3e-15


# FIXED-OFFSET RUNS

GOOD_LOG = "Circuit: * bh_dff_tg_1\nWAVE file=wave.txt\n"


def test_wave_file_from_the_log():
    assert secondlook.wave_file(GOOD_LOG, 0) == "wave.txt"


@pytest.mark.parametrize("log, code", [
    (GOOD_LOG.replace("wave.txt", "wave.tx"), 0), (GOOD_LOG.replace("WAVE file=wave.txt\n", ""), 0),
    (GOOD_LOG + "WAVE file=wave.txt\n", 0), (GOOD_LOG + "Warning: singular matrix\n", 0), (GOOD_LOG, 1)])
def test_bad_fixed_offset_log_fails(log, code):
    with pytest.raises(JobError):
        secondlook.wave_file(log, code)


def offset_runs(tmp_path, unsafe_q, unsafe_stop=1e-9):
    """Three finished fixed-offset runs of D_setup_rising_rise: nominal 200 ps, safe 209 ps, and unsafe_q."""
    cell = load_named("bh_dff_tg_1")
    one = cell.constraint("D_setup_rising_rise")
    shapes = {"relaxed": [(0, 0), (290e-12, 0), (310e-12, VDD), (1e-9, VDD)],
              "safe": [(0, 0), (299e-12, 0), (319e-12, VDD), (1e-9, VDD)], "unsafe": unsafe_q}
    runs, finished = [], []
    for kind, offset in (("relaxed", -60e-12), ("safe", -51e-12), ("unsafe", -49e-12)):
        folder = tmp_path / kind
        folder.mkdir()
        time, clock, data, output = made_up(shapes[kind], clock_mid=100e-12, data_mid=100e-12 + offset)
        write_wave(folder / "wave.txt", time, clock, data, output)
        stop = unsafe_stop if kind == "unsafe" else 1e-9
        runs.append((kind, SimpleNamespace(folder=folder), stop, offset))
        finished.append(SimpleNamespace(log=GOOD_LOG, code=0))
    look = secondlook.Look("setup", "here", "0.05 ns", "", "")
    return look, cell, one, runs, finished


def test_unsafe_side_over_the_limit_passes(tmp_path):
    look, cell, one, runs, finished = offset_runs(tmp_path, [(0, 0), (301e-12, 0), (321e-12, VDD), (1e-9, VDD)])
    cell.pushout = 0.05
    secondlook.offset_result(look, cell, one, runs, finished, VDD)
    assert look.verdict == "pass" and "push-out 4.50% at +1 ps" in look.second and "5.50%" in look.second


def test_unsafe_side_within_the_limit_misses(tmp_path):
    look, cell, one, runs, finished = offset_runs(tmp_path, [(0, 0), (299.8e-12, 0), (319.8e-12, VDD), (1e-9, VDD)])
    cell.pushout = 0.05
    secondlook.offset_result(look, cell, one, runs, finished, VDD)
    assert look.verdict == "miss"


def test_unsafe_side_that_fails_to_capture_passes(tmp_path):
    look, cell, one, runs, finished = offset_runs(tmp_path, [(0, 0), (1e-9, 0)])
    secondlook.offset_result(look, cell, one, runs, finished, VDD)
    assert look.verdict == "pass" and "no capture" in look.second


def test_short_unsafe_waveform_is_no_failed_capture(tmp_path):
    look, cell, one, runs, finished = offset_runs(tmp_path, [(0, 0), (1e-9, 0)], unsafe_stop=2e-9)
    with pytest.raises(pushout.WaveformError):
        secondlook.offset_result(look, cell, one, runs, finished, VDD)


def test_safe_side_that_fails_to_capture_misses(tmp_path):
    look, cell, one, runs, finished = offset_runs(tmp_path, [(0, 0), (1e-9, 0)])
    write_wave(runs[1][1].folder / "wave.txt", *made_up([(0, 0), (1e-9, 0)], clock_mid=100e-12, data_mid=49e-12))
    with pytest.raises(secondlook.LookError, match="safe run"):
        secondlook.offset_result(look, cell, one, runs, finished, VDD)


# COMMAND LINE

@pytest.mark.kit
def test_command_fails_on_a_library_without_the_cell(tmp_path):
    report = tmp_path / "second_look.md"
    assert secondlook.main([str(CASES / "gate.lib"), "--report", str(report), "--build", str(tmp_path)]) == 1
    assert "could not run" in report.read_text()


def test_missing_table_fails_the_look():
    library = liberty.read(Path(__file__).parent / "cases" / "pushout" / "small.lib")
    cell = load_named("bh_dff_tg_1")
    with pytest.raises(pushout.PushoutError, match="no fall_constraint"):
        secondlook.offset_plan(library, library.group("cell", "bh_dff_tg_1"), cell, "hold_rising", "fall", None, None, None)


def test_fixed_offset_deck_has_plain_sources(tmp_path):
    from bihold.char.constraint import Settings

    cell = load_named("bh_dff_tg_1")
    corner = SimpleNamespace(name="tt_025C_1v80", models=KIT, process="tt", temperature=25.0, vdd=VDD, capacitance_unit=1e-12)
    job, stop, offset = secondlook.offset_job(cell, cell.constraint("D_hold_rising_fall"), corner, Settings(), 12.345678,
                                              20.0, 30.0, tmp_path)
    assert "alter @" not in job.deck and job.deck.count("\ntran ") == 1 and "set num_threads=1" in job.deck
    assert offset == pytest.approx(12.345678e-12)
    # CLK from 10 ps to 40 ps, so D's middle at 25 + 12.345678 ps and its ramp from 27.345678 ps.
    assert "vdat d 0 pwl(0 1.8 2.7345678e-11 1.8 4.7345678e-11 0 " in job.deck
