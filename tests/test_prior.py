import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from bihold import liberty
from bihold.char import constraint, deck, prior, study
from bihold.char.cell import ROOT, load_named
from bihold.char.corner import from_kit
from bihold.char.runner import Job, run
from bihold.qa import pushout

DFX = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
LIBRARIES = ["liberty/kitflops_tt_025C_1v80.lib", "liberty/cisample_tt_025C_1v80.lib"]

# A FLOP CLOCKED ONCE BEFORE THE TESTED EDGE
# CLK rises at 1.5 ns and falls at 4.5 ns while D stays at its old level, so the flop captures that level through
# the ordinary clocked path; the tested rising edge is at 9 ns. Times are 50% points, in ps.
FIRST_RISE_PS = 1500.0
FIRST_FALL_PS = 4500.0
TESTED_PS = 9000.0
AFTER_PS = 1500.0           # simulated after the tested edge
SCAN_STEP_PS = 0.5
SCAN_BELOW_PS = 4.0         # offsets scanned from the written value less this, up to the written value plus 16 ps
SCAN_ABOVE_PS = 16.0
RELAXED_PS = 1000.0


def written_value_ps(path, cell, search, data_slew, clock_slew):
    library = liberty.read(ROOT / path)
    group = library.group("cell", cell.name)
    found = liberty.table(library, pushout.constraint_group(group, cell, search))
    unit = from_kit(CORNER).time_unit
    return found.at(constrained_pin_transition=data_slew, related_pin_transition=clock_slew) * unit * 1e12


def clocked_sources(search, vdd, offset_ps, data_ramp, clock_ramp):
    """(clock PWL, data PWL, stop) in s and V for D's 50% offset_ps ahead of the tested edge's."""
    half = clock_ramp / 2
    clock = [(0.0, 0.0), (FIRST_RISE_PS - half, 0.0), (FIRST_RISE_PS + half, vdd), (FIRST_FALL_PS - half, vdd),
             (FIRST_FALL_PS + half, 0.0), (TESTED_PS - half, 0.0), (TESTED_PS + half, vdd)]
    start, end = (level * vdd for level in search.data_levels)
    middle = TESTED_PS - offset_ps
    data = [(0.0, start), (middle - data_ramp / 2, start), (middle + data_ramp / 2, end)]
    stop = TESTED_PS + half + AFTER_PS
    clock.append((stop + 1000.0, vdd))
    data.append((stop + 1000.0, end))
    return ([(time * 1e-12, volts) for time, volts in clock], [(time * 1e-12, volts) for time, volts in data],
            stop * 1e-12)


def clocked_push_out(cell, corner, search, settings, data_slew, clock_slew, offsets_ps, folder):
    """[(offset in ps, push-out share or None for no capture)] of a flop clocked once before the tested edge,
    against a relaxed run with the same history, in one ngspice session."""
    data_ramp = corner.ramp(data_slew, search.edge) * 1e12
    clock_ramp = corner.ramp(clock_slew, "rise") * 1e12
    point = pushout.Point("scan", (0, 0), data_slew, clock_slew, 0.0)
    runs = []
    for kind, offset in [("relaxed", RELAXED_PS)] + [("value", offset) for offset in offsets_ps]:
        clock, data, stop = clocked_sources(search, corner.vdd, offset, data_ramp, clock_ramp)
        runs.append(pushout.Run(point, kind, offset, -offset * 1e-12, f"run{len(runs)}.txt", stop, clock, data,
                                (FIRST_FALL_PS + clock_ramp / 2 + 1.0) * 1e-12))
    fields = pushout.common_fields(cell, search, corner, settings, f"* {cell.name} {search.name} clocked once before")
    start = search.data_levels[0] * corner.vdd
    fields.update({"supplies": constraint.supplies(cell, corner.vdd, search.side, driven=(search.pin,)),
                   "initial": constraint.initial(cell, search.q_levels[0], corner.vdd),
                   "clock_pwl": pushout.pwl_numbers([(0, 0), (1e-9, 0)]),
                   "data_pwl": pushout.pwl_numbers([(0, start), (1e-9, start)]),
                   "runs": pushout.run_blocks(runs, pushout.nodes(cell, search), settings), "run_count": len(runs)})
    finished = run(Job(name="clocked", folder=Path(folder), deck=deck.render(deck.template("pushout.sp"), fields)))
    files = pushout.log_files(finished.log, len(runs))
    figures = []
    for one, file in zip(runs, files):
        wave = pushout.read_waveform(Path(folder) / file, pushout.nodes(cell, search), one.stop).since(one.begin)
        pushout.placed(wave, cell, search, corner.vdd, one.offset)
        try:
            figures.append(pushout.figure(wave, cell, search, corner.vdd))
        except pushout.CaptureError:
            figures.append(None)
    nominal = figures[0]
    assert nominal is not None, "the relaxed run of the clocked flop did not capture"
    return [(offset, None if value is None else value / nominal - 1) for offset, value in zip(offsets_ps, figures[1:])]


def crossing_ps(scan, limit):
    """The offset where the push-out falls through limit, by linear interpolation between scanned offsets."""
    for (low, low_push), (high, high_push) in zip(scan, scan[1:]):
        if low_push is not None and high_push is not None and low_push > limit >= high_push:
            return low + (low_push - limit) * (high - low) / (low_push - high_push)
        if low_push is None and high_push is not None and high_push <= limit:
            return high
    raise AssertionError(f"the scan {scan} does not cross a push-out of {limit:g}")


def bound_ps(direct):
    return min(3.0, max(2.0, 0.05 * abs(direct)))


@pytest.mark.kit
def test_written_setup_fall_holds_for_a_flop_clocked_once_before(tmp_path):
    # dfxtp_1's master feedback has a clocked inverter whose stack node floats while CLK is low. A flop started
    # from an operating point with CLK low has it at its leakage level, one clocked before at the level a high
    # phase leaves, and the second writes the master later at the next rising edge.
    cell, corner = load_named(DFX), from_kit(CORNER)
    settings, _ = study.load_grid()
    search = cell.constraint("D_setup_rising_fall")
    written = {path: written_value_ps(path, cell, search, 0.01, 0.01) for path in LIBRARIES}
    low = min(written.values()) - SCAN_BELOW_PS
    offsets = [low + SCAN_STEP_PS * step for step in range(int((max(written.values()) - low + SCAN_ABOVE_PS) / SCAN_STEP_PS) + 1)]
    scan = clocked_push_out(cell, corner, search, settings, 0.01, 0.01, offsets, tmp_path)
    direct = crossing_ps(scan, cell.pushout)
    misses = [f"{path}: written {value:.2f} ps, clocked once before {direct:.2f} ps, error {value - direct:+.2f} ps "
              f"(bound {bound_ps(direct):.2f} ps)" for path, value in written.items()
              if abs(value - direct) > bound_ps(direct)]
    assert not misses, "; ".join(misses)


# THE PRIOR STATE ITSELF
def test_a_setup_search_moves_no_pin_and_clk_falls_at_the_lead():
    cell = load_named(DFX)
    start = constraint.prior_of(cell, cell.constraint("D_setup_rising_fall"), constraint.Settings())
    assert start.levels == {"D": 1} and start.moves == {}
    assert start.fall_ps == 10.0
    assert start.clock_points(16.0, 1.8) == [(0.0, 1.8), (10.0, 1.8), (26.0, 0.0)]
    assert start.begin_ps(16.0) == 26.0 + prior.LOW_CLOCK_TO_Q * cell.clock_to_q_guess_ps


def test_a_hold_search_moves_d_from_the_stored_level_while_clk_is_high():
    # Hold fall keeps the old 1: Q goes 0 -> 1, so D stands at 0 in the operating point and moves to 1.
    cell = load_named(DFX)
    start = constraint.prior_of(cell, cell.constraint("D_hold_rising_fall"), constraint.Settings())
    assert start.levels == {"D": 0} and start.moves == {"D": (0, 1)}
    assert start.pin_points("D", 1.8) == [(0.0, 0.0), (10.0, 0.0), (10.0 + prior.MOVE_RAMP_PS, 1.8)]
    assert start.fall_ps == 10.0 + prior.MOVE_RAMP_PS + prior.SETTLE_CLOCK_TO_Q * cell.clock_to_q_guess_ps


@pytest.mark.parametrize("table, levels, moves", [
    # DE hold fall with D=1: the flop captures 0 through D with DE high, then D moves to 1.
    ("DE_hold_rising_fall_D1_Q0", {"D": 0, "DE": 1}, {"D": (0, 1)}),
    # DE setup rise with D=0: DE high and D at the old 1 at the capture, then both move.
    ("DE_setup_rising_rise_D0_Q1", {"D": 1, "DE": 1}, {"D": (1, 0), "DE": (1, 0)}),
    ("D_setup_rising_rise", {"D": 0, "DE": 1}, {}),
])
def test_an_enable_flop_captures_the_old_level_through_d_with_de_high(table, levels, moves):
    cell = load_named("sky130_fd_sc_hd__edfxtp_1")
    start = constraint.prior_of(cell, cell.constraint(table), constraint.Settings())
    assert start.levels == levels and start.moves == moves


def test_the_scan_flop_captures_through_d_in_functional_mode():
    cell = load_named("bh_sdff_tg_1")
    search = next(one for one in cell.constraints if one.pin == "SE" and one.state)
    start = constraint.prior_of(cell, search, constraint.Settings())
    assert start.levels["SE"] == 0 and start.levels["SI"] == 0 and start.levels["D"] == search.q_levels[0]
    assert set(start.moves) == {pin for pin, level in {**search.side, "SE": search.data_levels[0]}.items()
                                if level != start.levels[pin]}


def test_a_side_pin_that_moves_gets_a_pwl_and_the_others_a_level():
    cell = load_named("sky130_fd_sc_hd__edfxtp_1")
    search = cell.constraint("DE_hold_rising_fall_D1_Q0")
    start = constraint.prior_of(cell, search, constraint.Settings())
    lines = constraint.supplies(cell, 1.8, search.side, driven=(search.pin,), start=start).splitlines()
    assert "vd d 0 pwl(0 0 1e-11 0 3e-11 1.8)" in lines
    assert not any(line.startswith("vde ") for line in lines)


def test_a_state_whose_data_path_does_not_show_the_stored_level_fails():
    # Held in scan mode, the scan flop would capture SI, not D at the stored level.
    cell = dataclasses.replace(load_named("bh_sdff_tg_1"), held={"SE": 1})
    with pytest.raises(prior.PriorError, match="next_state gives 1, not the stored level 0"):
        prior.of(cell, 0, {"D": 0, "SE": 0, "SI": 1}, 10.0)


def test_an_input_that_is_no_data_input_fails():
    cell = load_named(DFX)
    with pytest.raises(prior.PriorError, match="CLK"):
        prior.of(cell, 0, {"D": 0, "CLK": 0}, 10.0)


def test_the_search_deck_starts_with_clk_high_and_both_latches_set(tmp_path):
    cell, corner = load_named(DFX), from_kit(CORNER)
    search = cell.constraint("D_setup_rising_fall")
    text = constraint.job(cell, corner, search, [(0.01, 0.01)], tmp_path).deck
    assert "alter @vclk[pwl] = [ 0 $&vdd $&tfs_s $&vdd $&tfe_s 0 $&tcs_s 0" in text
    ic = next(line for line in text.splitlines() if line.startswith(".ic "))
    assert ic == ".ic v(xdut.a_634_159#)=1.8 v(xdut.a_466_413#)=0 v(xdut.a_891_413#)=1.8 v(xdut.a_1059_315#)=0"
    assert math.isclose(float(next(line.split()[-1] for line in text.splitlines() if line.startswith("let low ="))),
                        prior.LOW_CLOCK_TO_Q * cell.clock_to_q_guess_ps)


def test_a_prior_state_that_leaves_a_pin_of_next_state_unset_fails():
    with pytest.raises(prior.PriorError, match="leaves DE of next_state unset"):
        prior.of(load_named("sky130_fd_sc_hd__edfxtp_1"), 0, {"D": 1}, 10.0)
