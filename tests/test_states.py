import re

import numpy as np
import pytest

from bihold.char import capacitance, cellwriter, constraint, delay, flow, logic, verilog
from bihold.char.cell import ROOT, CellError, load, load_named
from bihold.char.corner import from_kit

EDFXTP = ROOT / "cells" / "sky130_fd_sc_hd__edfxtp_1.toml"
SDFF = ROOT / "cells" / "bh_sdff_tg_1.toml"


@pytest.fixture(scope="module")
def corner():
    return from_kit("tt_025C_1v80")


def variant(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


# LIBERTY FUNCTIONS
def test_function_precedence_and_operators():
    tree = logic.parse("(D&!SE)|(SI&SE)")
    assert logic.names(tree) == {"D", "SE", "SI"}
    table = {(d, se, si): logic.evaluate(tree, {"D": d, "SE": se, "SI": si}) for d in (0, 1) for se in (0, 1) for si in (0, 1)}
    assert all(value == (si if se else d) for (d, se, si), value in table.items())
    assert logic.evaluate(logic.parse("A B + C'"), {"A": 1, "B": 0, "C": 0}) == 1
    assert logic.evaluate(logic.parse("A ^ B * C"), {"A": 1, "B": 1, "C": 0}) == 1
    assert logic.verilog(logic.parse("(D&DE)|(IQ&!DE)"), {"IQ": "Q"}) == "((D & DE) | (Q & ~DE))"


@pytest.mark.parametrize("text", ["", "(D&SE", "D&", "D $ SE", "D)"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


def test_a_name_without_a_level_fails():
    with pytest.raises(logic.LogicError, match="no level for SI"):
        logic.evaluate(logic.parse("D|SI"), {"D": 0})


# SENSITISING STATES IN DESCRIPTIONS
def test_edfxtp_states_and_outcomes():
    cell = load(EDFXTP)
    assert cell.data_pin == "D" and cell.held == {"DE": 1}
    found = {one.name: (one.side, one.q_levels, one.outcome) for one in cell.constraints}
    assert found["DE_setup_rising_rise_D1_Q0"] == ({"D": 1}, (0, 1), "switch")
    assert found["DE_setup_rising_fall_D0_Q1"] == ({"D": 0}, (1, 1), "keep")
    assert found["DE_hold_rising_rise_D1_Q0"] == ({"D": 1}, (0, 0), "keep")
    assert found["DE_hold_rising_fall_D0_Q1"] == ({"D": 0}, (1, 0), "switch")
    assert [one.state for one in cell.tables["DE_setup_rising_rise"]] == ["D1_Q0", "D0_Q1"]
    assert cell.tables["D_setup_rising_rise"][0].name == "D_setup_rising_rise"


def test_sdff_states_set_q_against_the_other_input():
    cell = load(SDFF)
    found = {one.name: (one.side, one.q_levels) for one in cell.constraints}
    assert found["SE_setup_rising_rise_D0_SI1"] == ({"D": 0, "SI": 1}, (0, 1))
    assert found["SE_setup_rising_fall_D0_SI1"] == ({"D": 0, "SI": 1}, (1, 0))
    assert found["SE_hold_rising_rise_D1_SI0"] == ({"D": 1, "SI": 0}, (0, 1))
    assert found["SI_setup_rising_rise"] == ({"SE": 1, "D": 0}, (0, 1))


def test_scan_enable_state_with_d_equal_to_si_fails_by_name(tmp_path):
    path = variant(tmp_path, SDFF, "states = [{D = 0, SI = 1}, {D = 1, SI = 0}]", "states = [{D = 0, SI = 1}, {D = 1, SI = 1}]")
    with pytest.raises(CellError, match=r"state D1_SI1 \(D=1 SI=1 SE=0\)|state D1_SI1 .* does not sensitise SE"):
        load(path)


def test_enable_state_with_d_equal_to_q_fails_by_name(tmp_path):
    path = variant(tmp_path, EDFXTP, "states = [{D = 1, Q = 0}, {D = 0, Q = 1}]", "states = [{D = 1, Q = 0}, {D = 0, Q = 0}]")
    with pytest.raises(CellError, match=r"state D0_Q0 .*Q=0\) does not sensitise DE"):
        load(path)


def test_enable_state_without_q_fails(tmp_path):
    path = variant(tmp_path, EDFXTP, "states = [{D = 1, Q = 0}, {D = 0, Q = 1}]", "states = [{D = 1}, {D = 0}]", 4)
    with pytest.raises(CellError, match="depends on the stored level"):
        load(path)


def test_outcome_that_next_state_contradicts_fails(tmp_path):
    text = EDFXTP.read_text()
    keep = 'edge = "fall"\nstates = [{D = 1, Q = 0}, {D = 0, Q = 1}]\noutcome = "keep"'
    assert text.count(keep) == 1
    path = tmp_path / EDFXTP.name
    path.write_text(text.replace(keep, keep.replace('"keep"', '"switch"')))
    with pytest.raises(CellError, match="Q goes from 0 to 0, so the outcome is keep, not switch"):
        load(path)


def test_scan_input_with_scan_enable_low_does_not_sensitise(tmp_path):
    path = variant(tmp_path, SDFF, "side = {SE = 1, D = 0}", "side = {SE = 0, D = 0}")
    with pytest.raises(CellError, match="does not sensitise SI"):
        load(path)


def test_side_pin_left_unset_fails(tmp_path):
    path = variant(tmp_path, SDFF, "side = {SE = 1, D = 0}", "side = {SE = 1}")
    with pytest.raises(CellError, match="leave D of next_state"):
        load(path)


def test_description_without_clock_to_q_data_fails(tmp_path):
    path = variant(tmp_path, EDFXTP, '[clock_to_q]\ndata = "D"\n', "")
    with pytest.raises(CellError, match="missing key clock_to_q"):
        load(path)


def test_clock_to_q_data_that_held_pins_block_fails(tmp_path):
    path = variant(tmp_path, EDFXTP, "[held]\nDE = 1", "[held]\nDE = 0")
    with pytest.raises(CellError, match=r"\[clock_to_q\]: the held pins \(DE=0\) does not sensitise D"):
        load(path)


def test_held_data_pin_fails(tmp_path):
    path = variant(tmp_path, SDFF, "[held]\nSE = 0", "[held]\nD = 0\nSE = 0")
    with pytest.raises(CellError, match=r"\[held\] D is the data pin"):
        load(path)


def test_next_state_naming_no_pin_fails(tmp_path):
    path = variant(tmp_path, SDFF, 'next_state = "(D&!SE)|(SI&SE)"', 'next_state = "(D&!SE)|(SCD&SE)"')
    with pytest.raises(CellError, match=r"next_state names \['SCD'\]"):
        load(path)


# LARGEST OF THE STATES
def records(values, state_ps):
    return [{"cell": "c", "data_slew": x, "clock_slew": y, "value_ps": value} for (x, y), value in zip(values, state_ps)]


@pytest.mark.parametrize("first,second,winner", [((10.0, -5.0), (7.0, -2.0), ["A", "B"]), ((7.0, -2.0), (10.0, -5.0), ["B", "A"])])
def test_largest_takes_the_larger_state_in_both_orders(first, second, winner):
    pairs = [(0.01, 0.01), (0.5, 0.01)]
    chosen = cellwriter.largest({"A": records(pairs, first), "B": records(pairs, second)})
    assert [record["state"] for record in chosen] == winner
    assert [record["value_ps"] for record in chosen] == [max(a, b) for a, b in zip(first, second)]
    assert chosen[0]["state_values_ps"] == {"A": first[0], "B": second[0]}


def test_largest_with_a_pair_missing_in_one_state_fails():
    pairs = [(0.01, 0.01), (0.5, 0.01)]
    with pytest.raises(cellwriter.WriterError, match="lacks states"):
        cellwriter.largest({"A": records(pairs, (1.0, 2.0)), "B": records(pairs[:1], (3.0,))})


@pytest.mark.parametrize("order", [0, 1])
def test_largest_grid_in_both_orders(order):
    low = [{"data_slew": x, "clock_slew": y, "value_ps": 1.0 + x + 2 * y} for x in (0.01, 0.5) for y in (0.01, 1.5)]
    high = [{**record, "value_ps": record["value_ps"] + (5.0 if record["data_slew"] == 0.5 else -5.0)} for record in low]
    pair = [low, high] if order == 0 else [high, low]
    xs, ys, values = flow.largest_grid(pair)
    assert xs == [0.01, 0.5] and ys == [0.01, 1.5]
    assert np.allclose(values, [[1.03, 4.01], [6.52, 9.5]])


def test_largest_grid_of_states_on_different_grids_fails():
    one = [{"data_slew": x, "clock_slew": y, "value_ps": 0.0} for x in (0.01, 0.5) for y in (0.01, 1.5)]
    other = [{"data_slew": x, "clock_slew": y, "value_ps": 0.0} for x in (0.01, 0.4) for y in (0.01, 1.5)]
    with pytest.raises(ValueError, match="different grids"):
        flow.largest_grid([one, other])


# BENCHES HOLD THE SIDE PINS
def test_clock_to_q_deck_of_a_cell_with_a_side_pin(corner, tmp_path, monkeypatch):
    cell = load(EDFXTP)
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    # D stands at Q's old level in the operating point and moves to the new one while CLK is high.
    for edge, levels in (("rise", "0 0 1e-11 0 3e-11 1.8"), ("fall", "0 1.8 1e-11 1.8 3e-11 0")):
        text = delay.job(cell, corner, edge, [(0.01, 0.0005)], tmp_path / edge).deck
        assert f"\nvd d 0 pwl({levels})\n" in text, text
        assert re.search(r"^vde de 0 1\.8$", text, re.M)
        assert "xdut clk d de vgnd vnb vpb vpwr q sky130_fd_sc_hd__edfxtp_1" in text


def test_scan_flop_clock_to_q_deck_holds_scan_pins_low(corner, tmp_path, monkeypatch):
    cell = load(SDFF)
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    text = delay.job(cell, corner, "rise", [(0.01, 0.0005)], tmp_path / "rise").deck
    assert re.search(r"^vse se 0 0$", text, re.M) and re.search(r"^vsi si 0 0$", text, re.M)
    assert "\nvd d 0 pwl(0 0 1e-11 0 3e-11 1.8)\n" in text


def test_constraint_deck_of_a_state_holds_its_side_pins(corner, tmp_path, monkeypatch):
    cell = load(EDFXTP)
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    one = cell.constraint("DE_setup_rising_fall_D0_Q1")
    text = constraint.job(cell, corner, one, [(0.01, 0.01)], tmp_path / "de").deck
    # The flop captured the old 1 through D with DE high, and D moves to 0 while CLK is high.
    assert "\nvd d 0 pwl(0 1.8 1e-11 1.8 3e-11 0)\n" in text
    assert "vdat de 0 pwl" in text and "vde " not in text
    assert "alter @vdat[pwl] = [ 0 1.8 $&tds_s $&d0" in text
    assert re.search(r"^let keep = 1$", text, re.M)
    assert "v(xdut.a_791_264#)=1.8" in text and "v(xdut.a_1591_413#)=0" in text


def test_capacitance_deck_returns_each_pin_to_its_held_level(corner, tmp_path, monkeypatch):
    cell = load(EDFXTP)
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    text = capacitance.job(cell, corner, tmp_path / "cap").deck
    assert "vde de 0 pwl(0 1.8 1e-09 1.8)" in text.replace("1e-9", "1e-09")
    assert "alter @vde[pwl] = [ 0 1.8 $&tend_s 1.8 ]" in text
    assert "alter @vd[pwl] = [ 0 0 $&tend_s 0 ]" in text


# VERILOG OF THE SCAN FLOP
def test_scan_flop_verilog_follows_next_state():
    library = ROOT / "tests" / "cases" / "yosys" / "bh_test_sdff.lib"
    text = verilog.text(library, load_named("bh_sdff_tg_1"))
    assert "Q <= (D & ~SE) | (SI & SE);" in text
    assert "input  wire SE," in text and "input  wire SI," in text
    assert len(re.findall(r"\$setuphold\(posedge CLK, (D|SI|SE),", text)) == 3
    assert "limits at D, SI, SE and CLK slews" in text
    assert "$width(posedge CLK, 0.1612);" in text and "$width(negedge CLK, 0.2355);" in text


# REFINEMENT OF A TABLE SEARCHED IN SEVERAL STATES
class Done:
    def __init__(self, job):
        self.job, self.cpu, self.wall, self.log, self.code = job, 1.0, 1.0, "", 0


def surface(state, x, y):
    """Two states whose larger value changes sides across the grid, with curvature in D slew."""
    return 100.0 + 40.0 * x + 10.0 * y if state.endswith("Q0") else 60.0 + 120.0 * x * x + 10.0 * y


def test_refinement_probes_every_state_and_writes_each_on_one_grid(corner, tmp_path, monkeypatch):
    from bihold.char import raw

    cell = load(EDFXTP)
    cell.constraints = [one for one in cell.constraints if one.table_name == "DE_setup_rising_rise"]
    cell.index = {}
    monkeypatch.setattr(type(cell), "simulated_netlist", lambda self, name: tmp_path / "cell.spice")
    monkeypatch.setattr(flow, "run_all", lambda jobs, workers=None: [Done(job) for job in jobs])

    def parse(done):
        return [{"data_slew": x, "clock_slew": y, "value_ps": surface(done.job.name.split(".")[1], x, y), "transients": 10}
                for x, y in done.job.meta["pairs"]]

    monkeypatch.setattr(flow.constraint, "parse", parse)
    monkeypatch.setattr(flow.delay, "parse", lambda done, corner: [{"clock_slew": x, "load": y} for x, y in done.job.meta["points"]])
    monkeypatch.setattr(flow.capacitance, "parse", lambda done, corner: {"CLK": {"rise": 1.0, "fall": 1.0}})
    summary = flow.run_cells([cell], corner, "test", 1, tmp_path)

    assert set(summary["probes"]) == {(cell.name, "DE_setup_rising_rise")}
    grids_found = []
    for state in ("D1_Q0", "D0_Q1"):
        records = raw.read(raw.path(corner.name, cell.name, f"constraint.DE_setup_rising_rise_{state}", tmp_path / "raw"))
        grids_found.append((sorted({r["data_slew"] for r in records}), sorted({r["clock_slew"] for r in records})))
        probes = raw.read(raw.path(corner.name, cell.name, f"probes.DE_setup_rising_rise_{state}", tmp_path / "raw"))
        assert len(probes) == summary["probes"][(cell.name, "DE_setup_rising_rise")][0]
    assert grids_found[0] == grids_found[1]
    added = summary["refined"][(cell.name, "DE_setup_rising_rise")]
    assert all(x in grids_found[0][0] for x in added["data"]) and added["data"], added


def test_states_report_names_the_state_that_set_each_entry(corner, tmp_path):
    from bihold import sample
    from bihold.char import raw

    cell = load(EDFXTP)
    cell.constraints = [one for one in cell.constraints if one.table_name in ("D_setup_rising_rise", "DE_setup_rising_rise")]
    for one in cell.constraints:
        records = [{"cell": cell.name, "data_slew": x, "clock_slew": y, "value_ps": surface(one.state or "D1_Q0", x, y)}
                   for x in (0.01, 0.5, 1.5) for y in (0.01, 1.5)]
        raw.write(records, raw.path(corner.name, cell.name, f"constraint.{one.name}", tmp_path))
    for edge in ("rise", "fall"):
        raw.write([{"clock_slew": 0.01, "load": 0.0005}], raw.path(corner.name, cell.name, f"delay.{edge}", tmp_path))
    raw.write([{"pin": "D", "edge": "rise", "value": 0.002}], raw.path(corner.name, cell.name, "capacitance", tmp_path))
    text = sample.states_text([cell], corner, tmp_path, "test")
    assert "## sky130_fd_sc_hd__edfxtp_1 DE_setup_rising_rise" in text and "D_setup_rising_rise\n" not in text
    assert "Entries set by each state: D1_Q0 4, D0_Q1 2." in text
    assert "| 1.5 | D0_Q1 330.1 (160.1) | D0_Q1 345.0 (175.0) |" in text
    assert "| 0.01 | D1_Q0 100.5 (60.1) | D1_Q0 115.4 (75.0) |" in text
