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
        runs.append((kind, SimpleNamespace(folder=folder, meta={"begin": 0.0}), stop, offset))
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
    # D moves from the stored 0 to 1 at 10 ps and CLK falls at 1030 ps; after 2 ns low the tested CLK ramp runs
    # from 3060 ps to 3090 ps, so D's middle is at 3075 + 12.345678 ps and its ramp starts at 3077.345678 ps.
    assert "vdat d 0 pwl(0 0 1e-11 0 3e-11 1.8 3.077345678e-09 1.8 3.097345678e-09 0 " in job.deck
    assert "vclk clk 0 pwl(0 1.8 1.03e-09 1.8 1.06e-09 0 3.06e-09 0 3.09e-09 1.8 " in job.deck
    assert job.meta["begin"] == pytest.approx(3060e-12)


# SEVERAL SENSITISING STATES

GATES = Path(__file__).parent / "cases" / "committed" / "gates.lib"


@pytest.mark.parametrize("figures, state, passes", [
    ({"A": (0.099, 0.101), "B": (0.05, 0.06)}, "A", True), ({"A": (0.05, 0.06), "B": (0.099, 0.101)}, "B", True),
    ({"A": (0.099, None), "B": (0.05, 0.06)}, "A", True), ({"A": (0.05, 0.06), "B": (0.099, None)}, "B", True),
    ({"A": (0.099, 0.099), "B": (0.05, 0.11)}, "B", True), ({"A": (0.05, 0.11), "B": (0.099, 0.099)}, "A", True),
    ({"A": (0.0012, None), "B": (0.0015, 0.0015)}, "A", True), ({"A": (0.0015, 0.0015), "B": (0.0012, None)}, "B", True),
    ({"A": (0.05, 0.06), "B": (0.04, 0.05)}, "A", False), ({"A": (0.04, 0.05), "B": (0.05, 0.06)}, "B", False),
    ({"A": (0.101, 0.2), "B": (0.05, 0.06)}, "A", False), ({"A": (0.05, 0.06), "B": (0.101, 0.2)}, "B", False)])
def test_the_state_that_set_the_value_must_fail_1_ps_tighter(figures, state, passes):
    assert secondlook.states_verdict(figures, 0.10) == (state, passes)


def test_states_verdict_needs_a_state():
    with pytest.raises(secondlook.LookError):
        secondlook.states_verdict({}, 0.10)


def state_runs(tmp_path, search, shapes):
    """Three finished fixed-offset runs of one state: relaxed, safe and unsafe Q shapes, CLK's middle at 100 ps."""
    runs, finished = [], []
    for kind, offset in (("relaxed", -60e-12), ("safe", -51e-12), ("unsafe", -49e-12)):
        folder = tmp_path / f"{search.name}_{kind}"
        folder.mkdir()
        time, clock, data, output = made_up(shapes[kind], clock_mid=100e-12, data_mid=100e-12 + offset,
                                            data_rise=search.edge == "rise")
        write_wave(folder / "wave.txt", time, clock, data, output, header=f"time v(clk) v({search.pin.lower()}) v(q)")
        runs.append((kind, SimpleNamespace(folder=folder, meta={"begin": 0.0}), 1e-9, offset))
        finished.append(SimpleNamespace(log=GOOD_LOG, code=0))
    return runs, finished


def switching(levels, middles):
    """Q shapes from its old level to its new one through its middle at each run's time (s)."""
    old, new = (level * VDD for level in levels)
    return {kind: [(0, old), (middle - 10e-12, old), (middle + 10e-12, new), (1e-9, new)] for kind, middle in middles.items()}


@pytest.mark.parametrize("order", [("D0_SI1", "D1_SI0"), ("D1_SI0", "D0_SI1")])
def test_scan_enable_look_names_the_state_that_set_the_value(tmp_path, order):
    # Nominal clock-to-Q 200 ps. The state that set the value pushes out 9% at +1 ps and 11% at -1 ps; the other
    # 4% and 5%.
    cell = load_named("bh_sdff_tg_1")
    searches = {one.state: one for one in cell.tables["SE_setup_rising_rise"]}
    middles = {order[0]: {"relaxed": 300e-12, "safe": 318e-12, "unsafe": 322e-12},
               order[1]: {"relaxed": 300e-12, "safe": 308e-12, "unsafe": 310e-12}}
    planned, finished = [], []
    for state, search in searches.items():
        runs, done = state_runs(tmp_path, search, switching(search.q_levels, middles[state]))
        planned.append((search, runs))
        finished += done
    look = secondlook.Look("setup", "here", "0.05 ns", "", "")
    secondlook.states_result(look, cell, planned, finished, VDD)
    assert look.state == order[0] and look.verdict == "pass"
    assert f"set by {order[0]}; " in look.second and f"{order[0]}: nominal clock-to-Q 200.00 ps; push-out 9.00%" in look.second


@pytest.mark.parametrize("safe, verdict", [(0.09, "pass"), (0.11, "miss")])
def test_enable_keep_look_judges_the_excursion(tmp_path, safe, verdict):
    cell = load_named("sky130_fd_sc_hd__edfxtp_1")
    planned, finished = [], []
    for search, shares in zip(cell.tables["DE_setup_rising_fall"], ((0.01, safe, 0.3), (0.01, 0.03, 0.04))):
        stored = search.q_levels[0]
        shapes = {kind: keep_q(stored, share) for kind, share in zip(("relaxed", "safe", "unsafe"), shares)}
        runs, done = state_runs(tmp_path, search, shapes)
        planned.append((search, runs))
        finished += done
    look = secondlook.Look("setup", "here", "0.05 ns", "", "")
    secondlook.states_result(look, cell, planned, finished, VDD)
    assert (look.state, look.verdict) == ("D1_Q0", verdict)
    assert f"D1_Q0: excursion {100 * safe:.2f}% at +1 ps, excursion 30.00% at -1 ps" in look.second


def keep_q(stored, share):
    level = stored * VDD
    peak = level + share * VDD if stored == 0 else level - share * VDD
    return [(0, level), (300e-12, level), (320e-12, peak), (340e-12, level), (1e-9, level)]


def test_a_missing_state_result_fails_the_look(tmp_path):
    cell = load_named("sky130_fd_sc_hd__edfxtp_1")
    planned, finished = [], []
    for search in cell.tables["DE_setup_rising_fall"]:
        shapes = {kind: keep_q(search.q_levels[0], 0.02) for kind in ("relaxed", "safe", "unsafe")}
        runs, done = state_runs(tmp_path, search, shapes)
        planned.append((search, runs))
        finished += done
    with pytest.raises(secondlook.LookError, match="D0_Q1"):
        secondlook.states_result(secondlook.Look("setup", "here", "-", "", ""), cell, planned, finished[:-1], VDD)


def test_a_garbled_waveform_of_one_state_fails_the_look(tmp_path):
    cell = load_named("sky130_fd_sc_hd__edfxtp_1")
    planned, finished = [], []
    for search in cell.tables["DE_setup_rising_fall"]:
        shapes = {kind: keep_q(search.q_levels[0], 0.02) for kind in ("relaxed", "safe", "unsafe")}
        runs, done = state_runs(tmp_path, search, shapes)
        planned.append((search, runs))
        finished += done
    wave = planned[1][1][1][1].folder / "wave.txt"
    wave.write_text(wave.read_text().replace("e", "x", 40))
    with pytest.raises(pushout.WaveformError, match="garbled"):
        secondlook.states_result(secondlook.Look("setup", "here", "-", "", ""), cell, planned, finished, VDD)


def test_every_state_runs_at_the_written_value(tmp_path):
    from bihold.char import study
    from bihold.char.corner import from_kit

    settings, _ = study.load_grid()
    library = liberty.read(GATES)
    cell = load_named("sky130_fd_sc_hd__edfxtp_1")
    look, planned = secondlook.offset_plan(library, library.group("cell", cell.name), cell, "hold_rising", "rise",
                                           from_kit("tt_025C_1v80"), settings, tmp_path, pin="DE")
    assert [search.state for search, _ in planned] == ["D1_Q0", "D0_Q1"]
    assert look.where == "sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint at D 0.5 ns, CLK 0.5 ns"
    assert look.written == "-0.04500 ns" and "every state's excursion at most 10%" in look.limit
    offsets = [[offset for _, _, _, offset in runs] for _, runs in planned]
    assert offsets[0][1:] == offsets[1][1:] == [pytest.approx(-44e-12), pytest.approx(-46e-12)]


def test_a_named_cell_absent_from_the_library_fails_plainly():
    with pytest.raises(secondlook.LookError, match="no cell group bh_dff_tg_1"):
        secondlook.check(GATES, "tt_025C_1v80", cells=["sky130_fd_sc_hd__edfxtp_1", "bh_dff_tg_1"])
    with pytest.raises(secondlook.LookError, match="no second look is set for sky130_fd_sc_hd__dfxtp_1"):
        secondlook.check(GATES, "tt_025C_1v80", cells=["sky130_fd_sc_hd__dfxtp_1"])
    with pytest.raises(secondlook.LookError, match="no cell to look at"):
        secondlook.check(GATES, "tt_025C_1v80", cells=[])


def test_report_names_the_state(tmp_path):
    looks = [secondlook.Look("setup", "bh_sdff_tg_1 SE setup_rising rise_constraint at D 0.1 ns, CLK 0.2 ns", "0.05 ns",
                             "set by D1_SI0; ...", "limit", "pass", state="D1_SI0")]
    text = secondlook.write_report(looks, "a test", GATES, "tt_025C_1v80", path=tmp_path / "look.md").read_text()
    assert "| 0.05 ns | D1_SI0 | set by D1_SI0; ... |" in text
