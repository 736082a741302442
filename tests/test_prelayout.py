import dataclasses
import shutil
from pathlib import Path

import numpy as np
import pytest

from bihold.char import prefit, prelayout, spice
from bihold.char.cell import ROOT, CellError, load, load_named

CASES = Path(__file__).parent / "cases" / "prelayout"
CELLS = CASES / "cells.spice"


@pytest.fixture
def estimate():
    return prelayout.load(CASES / "coefficients.toml")


def subcircuit(name):
    return spice.read(CELLS, name)


def device_line(text, name):
    (line,) = [line for line in text.splitlines() if line.startswith(name + " ")]
    return dict(word.split("=") for word in line.split() if "=" in word)


# NETLIST READER
def test_kit_sizes_read_in_microns():
    buffer = subcircuit("bh_test_buf")
    assert [device.w for device in buffer.transistors] == pytest.approx([0.42, 0.64, 0.65, 1.0])


def test_element_other_than_transistor_or_capacitor_fails():
    with pytest.raises(spice.SpiceError, match="R0"):
        subcircuit("bh_test_resistor")


def test_missing_subcircuit_and_garbled_number_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        subcircuit("bh_test_nokit")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad A VGND\nX0 A A VGND VGND sky130_fd_pr__nfet_01v8 w=0.4x2 l=0.15\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no SPICE number"):
        spice.read(bad, "bad").transistors[0].w


def test_truncated_subcircuit_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(CELLS.read_text().split(".ends", 1)[0])
    with pytest.raises(spice.SpiceError, match="no .ends"):
        spice.read(cut, "bh_test_nand2")


# TERMINAL CLASSES AND GEOMETRY
def test_classes_of_a_nand():
    nand = subcircuit("bh_test_nand2")
    supplies = prelayout.supplies_of(nand)
    classes = {(nand.transistors[at].name, side): kind for at, side, kind in prelayout.terminal_classes(nand, supplies)}
    assert classes == {("XN1", "drain"): "contacted_1", ("XN1", "source"): "series",
                       ("XN2", "drain"): "series", ("XN2", "source"): "supply",
                       ("XP1", "drain"): "contacted_2", ("XP1", "source"): "supply",
                       ("XP2", "drain"): "supply", ("XP2", "source"): "contacted_2"}


def test_geometry_of_a_contacted_end_and_a_shared_end(estimate):
    text, _ = prelayout.estimated_text(subcircuit("bh_test_nand2"), estimate)
    # XN1 drain on Y, the only n diffusion there: 0.26 x 0.42 = 0.1092 um2, 2.0 x 0.42 + 0.52 = 1.36 um
    # XN1 source on the series node: 0.15 x 0.42 = 0.063 um2, 1.0 x 0.42 + 0.4 = 0.82 um
    first = device_line(text, "XN1")
    assert float(first["ad"]) == pytest.approx(0.1092) and float(first["pd"]) == pytest.approx(1.36)
    assert float(first["as"]) == pytest.approx(0.063) and float(first["ps"]) == pytest.approx(0.82)
    # XP2 source on Y, shared with XP1: 0.16 x 0.64 = 0.1024 um2, 1.0 x 0.64 + 0.4 = 1.04 um
    # XP2 drain on VPWR: 0.21 x 0.64 = 0.1344 um2, 1.2 x 0.64 + 0.5 = 1.268 um
    second = device_line(text, "XP2")
    assert float(second["as"]) == pytest.approx(0.1024) and float(second["ps"]) == pytest.approx(1.04)
    assert float(second["ad"]) == pytest.approx(0.1344) and float(second["pd"]) == pytest.approx(1.268)


def test_kit_units_keep_their_text(estimate):
    text, _ = prelayout.estimated_text(subcircuit("bh_test_buf"), estimate)
    third = device_line(text, "X2")
    assert third["w"] == "650000u"
    # X output, one n diffusion: 0.26 x 0.65 = 0.169 um2
    assert float(third["ad"]) == pytest.approx(0.169)


# WIRING
def test_wiring_of_a_net_with_no_gate_and_of_a_series_node(estimate):
    nand = subcircuit("bh_test_nand2")
    wiring = prelayout.wiring_of(nand, prelayout.supplies_of(nand), estimate)
    # Y: no gate, three diffusions, a port, one stage: 0.1 + 0.15 + 0.3 + 0.4 = 0.95 fF
    assert wiring["Y"] == pytest.approx(0.95)
    # A: two gates, a port, one stage: 0.1 + 0.4 + 0.3 + 0.4 = 1.2 fF
    assert wiring["A"] == pytest.approx(1.2)
    assert "mid" not in wiring


def test_wiring_capacitors_go_to_ground(estimate):
    text, _ = prelayout.estimated_text(subcircuit("bh_test_buf"), estimate)
    capacitors = [line.split() for line in text.splitlines() if line.startswith("Cwire")]
    assert {words[1] for words in capacitors} == {"A", "X", "n1"}
    assert {words[2] for words in capacitors} == {"VGND"}
    # n1: two gates, two diffusions, two stages: 0.1 + 0.4 + 0.1 + 0.8 = 1.4 fF
    assert [float(words[3]) for words in capacitors if words[1] == "n1"] == [pytest.approx(1.4e-15)]


def test_netlist_with_geometry_or_capacitors_is_refused(estimate):
    for name in ("bh_test_drawn", "bh_test_wired"):
        with pytest.raises(prelayout.PrelayoutError, match="already carries"):
            prelayout.estimated_text(subcircuit(name), estimate)


def test_netlist_used_as_drawn_is_left_as_it_is(tmp_path):
    from bihold.qa.kitmedian import diagnosis_cells

    cells = diagnosis_cells(load_named("sky130_fd_sc_hd__dfxtp_1"), tmp_path / "drawn.spice")
    assert cells["extracted"].simulated_netlist("tt_025C_1v80") == tmp_path / "drawn.spice"
    assert cells["extracted"].storage == {"a_634_159": "IQ", "a_466_413": "!IQ", "a_891_413": "IQ", "a_1059_315": "!IQ"}
    assert cells["bare plain"].simulated_netlist("tt_025C_1v80") == cells["estimated"].netlist


def test_plain_cell_without_its_estimate_fails(tmp_path):
    cell = load_named("bh_dff_tg_1")
    with pytest.raises(CellError, match="no estimated netlist"):
        cell.simulated_netlist("tt_025C_1v80", build=tmp_path)


# THE FIT
def net(gates, diffusions, port=False, stages=1):
    return prelayout.Net(name="n", port=port, gates=gates, diffusions=diffusions, stages=set(range(stages)))


def test_fit_on_a_tiny_set_against_a_hand_least_squares():
    # C = a + b x gates on three nets: gates 1, 2, 3 and C 1.0, 1.5, 2.5 fF.
    # Normal equations: 3a + 6b = 5, 6a + 14b = 11.5, so b = 0.75 and a = 1/6.
    rows = [("c1", "x", net(1, 0), 1.0), ("c1", "y", net(2, 0), 1.5), ("c2", "z", net(3, 0), 2.5)]
    constant, slope = prefit.fit_wiring(rows, ["constant", "gates"])
    assert slope == pytest.approx(0.75) and constant == pytest.approx(1 / 6)


def test_fit_with_too_few_nets_fails():
    with pytest.raises(prefit.FitError):
        prefit.fit_wiring([("c1", "x", net(1, 0), 1.0)], ["constant", "gates"])


def test_leave_one_cell_out_leaves_the_cell_out():
    # Leaving c2 out, the fit through (1, 1.0), (2, 1.5) and (4, 2.5) is exact: C = 0.5 + 0.5 gates, so z is 2.0
    # against 2.5.
    rows = [("c1", "x", net(1, 0), 1.0), ("c1", "y", net(2, 0), 1.5), ("c2", "z", net(3, 0), 2.5),
            ("c3", "w", net(2, 0), 1.5), ("c3", "v", net(4, 0), 2.5)]
    errors = prefit.leave_one_cell_out(rows, ["constant", "gates"])
    assert len(errors) == 5
    assert errors[2] == pytest.approx(-0.5)


def test_geometry_fit_through_the_origin():
    # Perimeter 2 w + 0.5 and area 0.26 w at widths 0.5, 1.0 and 1.5, in every class of both polarities.
    rows = [(polarity, kind, width, 0.26 * width, 2 * width + 0.5) for polarity in prelayout.POLARITIES
            for kind in prelayout.CLASSES for width in (0.5, 1.0, 1.5)]
    # One more n series terminal of width 1 and area 0.36: length = sum(w a) / sum(w w) = (0.91 + 0.36) / 4.5
    rows.append(("n", "series", 1.0, 0.36, 2.5))
    fitted = prefit.fit_geometry(rows)
    assert fitted[("p", "supply")] == pytest.approx((0.26, 2.0, 0.5))
    assert fitted[("n", "series")][0] == pytest.approx(1.27 / 4.5)


def test_geometry_class_with_too_few_terminals_fails():
    rows = [("n", kind, 0.5, 0.13, 1.5) for kind in prelayout.CLASSES] * 3
    with pytest.raises(prefit.FitError, match="p supply"):
        prefit.fit_geometry(rows)


def test_matching_learns_a_renamed_series_node():
    plain = subcircuit("bh_test_nand2")
    extracted = spice.read_text(CELLS.read_text().replace("mid", "net_1_425_0_235").replace(
        "w=0.42 l=0.15", "w=0.42 l=0.15 ad=0.1 as=0.2 pd=1 ps=2").replace(
        "w=0.64 l=0.15", "w=0.64 l=0.15 ad=0.3 as=0.4 pd=3 ps=4"), "bh_test_nand2")
    terminals, totals = prefit.match(plain, extracted, prelayout.supplies_of(plain))
    assert terminals[(0, "source")] == (0.2, 2.0)
    assert set(totals) == {"A", "B", "Y", "mid"}


def test_matching_refuses_a_device_with_no_twin():
    plain = subcircuit("bh_test_nand2")
    extracted = spice.read_text(CELLS.read_text().replace("XP2 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.64",
                                                          "XP2 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.84"), "bh_test_nand2")
    with pytest.raises(prefit.FitError, match="XP2"):
        prefit.match(plain, extracted, prelayout.supplies_of(plain))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        prefit.pairs(["inv_1"], {prefit.full("inv_1"): tmp_path / "sky130_fd_sc_hd__inv_1.spice"})


# COEFFICIENTS FILE
GARBLES = [
    ("coefficients_ff = [0.1, 0.2, 0.05, 0.3, 0.4]", "coefficients_ff = [0.1, 0.2, 0.05, 0.3]", "one length"),
    ("coefficients_ff = [0.1, 0.2, 0.05, 0.3, 0.4]", "coefficients_ff = [0.1, 0.2, nan, 0.3, 0.4]", "finite"),
    ('"stages"]', '"wires"]', "unknown wiring term"),
    ("[geometry.p.contacted_many]\nlength = 0.17", "[geometry.p.contacted_lots]\nlength = 0.17", "unknown classes"),
    ("[geometry.n.series]\nlength = 0.15", "[geometry.n.series]\nlength = -0.15", "no positive"),
    ("[wiring]", "[wiring", "Expected"),
]


@pytest.mark.parametrize("old, new, message", GARBLES)
def test_garbled_coefficients_fail(tmp_path, old, new, message):
    text = (CASES / "coefficients.toml").read_text()
    assert old in text
    path = tmp_path / "prelayout.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(prelayout.PrelayoutError, match=message):
        prelayout.load(path)


def test_missing_coefficients_fail(tmp_path):
    with pytest.raises(prelayout.PrelayoutError, match="no coefficients file"):
        prelayout.load(tmp_path / "prelayout.toml")


# DIGESTS
def test_changed_coefficient_fails_the_digest_check(tmp_path, estimate):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(ROOT / "cells" / "bh_dff_tg_1.toml", cells)
    cell = load(cells / "bh_dff_tg_1.toml")
    _, digest = prelayout.estimate_cell(cell, estimate)
    library = tmp_path / "test.lib"
    library.write_text(f"/* Generated for the test; pre-layout estimate test {estimate.digest}; netlist digests "
                       f"bh_dff_tg_1={digest}. Do not edit. */\nlibrary (test) {{\n  cell (bh_dff_tg_1) {{\n  }}\n}}\n")
    assert prelayout.check_libraries([library], estimate, cells) == []

    text = (CASES / "coefficients.toml").read_text().replace("coefficients_ff = [0.1,", "coefficients_ff = [0.11,")
    changed = tmp_path / "changed.toml"
    changed.write_text(text)
    (problem,) = prelayout.check_libraries([library], prelayout.load(changed), cells)
    assert "bh_dff_tg_1 was characterised on estimate" in problem


def test_library_without_digests_fails(tmp_path, estimate):
    library = tmp_path / "test.lib"
    library.write_text("/* Generated for the test. */\nlibrary (test) {\n  cell (bh_dff_tg_1) {\n  }\n}\n")
    (problem,) = prelayout.check_libraries([library], estimate)
    assert "records no netlist digests" in problem


def test_estimated_file_states_its_digest(tmp_path, estimate):
    cell = load_named("bh_dff_tg_1")
    path, digest = prelayout.write_cell(cell, "tt_025C_1v80", estimate, tmp_path)
    assert prelayout.digest_of_file(path) == digest
    path.write_text(path.read_text().replace("Cwire0", "Cwire99"))
    with pytest.raises(prelayout.PrelayoutError, match="does not match"):
        prelayout.digest_of_file(path)


def test_configured_cells_of_the_sample():
    assert set(prelayout.configured([ROOT / "signoff" / "cisample.toml"])) == {
        ("tt_025C_1v80", "bh_dff_tg_1"), ("tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_1")}


# CORES, STORAGE NODES AND THE BENCH COMPARISON
def kit_subcircuit(name):
    kit = prefit.kit_netlist()
    return spice.read_text(spice.chunks(kit.read_text())[prefit.full(name)], prefit.full(name), str(kit))


@pytest.mark.parametrize("name, core", [("dfrtp_1", "dfr"), ("dfrtn_1", "dfr"), ("dfstp_2", "dfs"), ("dfbbn_1", "dfbb"),
                                        ("sdfrbp_1", "sdfr"), ("sdfsbp_1", "sdfs"), ("sdfbbp_1", "sdfbb")])
def test_core_rule_on_a_name_of_each_core(name, core):
    assert prefit.core_of(kit_subcircuit(name)) == core


def test_core_rule_refuses_a_latch():
    with pytest.raises(prefit.FitError, match="no flip-flop"):
        prefit.core_of(kit_subcircuit("dlxtp_1"))


@pytest.mark.parametrize("name, refused", [("dfxtp_1", True), ("dfrtp_1", False), ("sedfxtp_4", True), ("dfrbp_2", False)])
def test_family_exclusion_just_inside_and_outside(name, refused):
    pair = prefit.Pair(prefit.full(name), kit_subcircuit(name), None, prelayout.KIT_SUPPLIES.keys(), {}, {})
    if refused:
        with pytest.raises(prefit.FitError, match="gated flop's core"):
            prefit.cores({pair.name: pair})
    else:
        assert prefit.cores({pair.name: pair}) == {pair.name: "dfr"}


def test_cell_sets_hold_no_gated_core_and_every_allowed_flop():
    from bihold import gated

    prefit.check_sets()
    kit = spice.chunks(prefit.kit_netlist().read_text())
    allowed = {name[len(prefit.PREFIX):] for name in kit if gated.allowed_flop(name)}
    assert set(prefit.FLOPS_1 + prefit.FLOPS_WIDE) == allowed
    assert not any(gated.on_gated_core(name) for names in prefit.TRAINING_SETS.values() for name in names)


def test_leave_one_core_out_fits_without_the_core_it_estimates(monkeypatch):
    fitted = []
    monkeypatch.setattr(prefit, "fit_pairs", lambda found, terms, name: fitted.append(sorted(found)) or name)
    monkeypatch.setattr(prefit, "per_net_errors", lambda estimate, found, kinds: [(cell, estimate) for cell in found])
    found = {"inv": None, "r1": None, "r2": None, "s1": None}
    rows = prefit.leave_one_core_out(found, {"r1": "dfr", "r2": "dfr", "s1": "dfs"}, ["constant"])
    assert fitted == [["inv", "s1"], ["inv", "r1", "r2"]]
    assert rows == [("r1", "without_dfr"), ("r2", "without_dfr"), ("s1", "without_dfs")]


def test_storage_nodes_of_a_reset_flop():
    # Worked by hand on the kit netlist: Q is an inverter of a_1283_21#, which a NAND of a_1108_47# and RESET_B drives.
    plain = kit_subcircuit("dfrtp_1")
    supplies = prelayout.supplies_of(plain)
    from bihold.char import loops

    found = prefit.storage_of(plain, supplies, loops.analyse(plain, supplies))
    assert found == {"a_1283_21#": "!IQ", "a_1108_47#": "IQ"}


def bench_values(hold, setup, delay):
    values = {}
    for table in prefit.TABLE_ORDER:
        base = hold if "hold" in table else setup if "setup" in table else delay
        for at, value in enumerate(base):
            values[(table, 0.01 * (at + 1), 0.01)] = value
    return values


def test_compare_gives_signed_medians_and_shares():
    extracted = bench_values([-100.0, -50.0, -20.0], [100.0, 200.0, 300.0], [300.0, 300.0, 300.0])
    estimated = bench_values([-110.0, -60.0, -30.0], [110.0, 180.0, 300.0], [330.0, 300.0, 300.0])
    found = prefit.compare(estimated, extracted)
    median, above, below, relative, count = found["tables"]["D_hold_rising_rise"]
    # A uniform 10 ps smaller hold on negative values reads as -10 ps, every entry below.
    assert (median, above, below, count) == (-10.0, 0.0, 1.0, 3)
    assert relative == pytest.approx(20.0)
    assert found["tables"]["D_setup_rising_fall"][:3] == (0.0, pytest.approx(1 / 3), pytest.approx(1 / 3))
    assert found["delays"] == pytest.approx(0.0)
    with pytest.raises(prefit.FitError, match="different points"):
        prefit.compare({**estimated, ("cell_fall", 9.0, 0.001): 1.0}, extracted)
    with pytest.raises(prefit.FitError, match="zero"):
        prefit.compare(estimated, {**extracted, ("cell_rise", 0.01, 0.01): 0.0})


# RECORDED INDEX OF A KIT FLOP
def test_kit_flop_runs_on_its_recorded_index(submitted_constraint_jobs, tmp_path):
    from bihold.char import constraint, flow, study

    cell = load_named("sky130_fd_sc_hd__dfxtp_1")
    recorded = cell.index["tt_025C_1v80"]
    assert set(recorded) == {table.name for table in cell.constraints}
    _, method = study.load_grid()
    indices = method["constraint"]["tables"]
    for table in cell.constraints:
        assert flow.starting_index(cell, table, "tt_025C_1v80", indices) == recorded[table.name]
    kind = indices["hold_rising_fall"]
    assert recorded["D_hold_rising_fall"] != (tuple(kind["data_slews"]), tuple(kind["clock_slews"]))

    pairs = submitted_constraint_jobs(cell, "tt_025C_1v80", tmp_path)
    for table in cell.constraints:
        data, clock = recorded[table.name]
        assert pairs[table.name] == [list(pair) for pair in constraint.order_pairs(list(data), list(clock))]


def test_index_of_a_table_the_cell_lacks_fails(tmp_path):
    text = (ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml").read_text().replace("[index.tt_025C_1v80.D_hold_rising_fall]",
                                                                                 "[index.tt_025C_1v80.D_hold_rising_sideways]")
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_1.toml"
    path.write_text(text)
    with pytest.raises(CellError, match="no such constraint table"):
        load(path)


def test_index_that_does_not_rise_fails(tmp_path):
    text = (ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml").read_text().replace(
        "data_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5]", "data_slews = [0.01, 0.2, 0.1, 0.35, 0.5, 0.75, 1, 1.5]", 1)
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_1.toml"
    path.write_text(text)
    with pytest.raises(CellError, match="rising positive"):
        load(path)


def test_device_of_no_known_polarity_fails_the_estimate(estimate, tmp_path):
    odd = tmp_path / "odd.spice"
    odd.write_text(".subckt bh_test_odd A VGND Y\nX0 Y A VGND VGND bh_oddfet w=0.42 l=0.15\n.ends\n")
    with pytest.raises(spice.SpiceError, match="neither an nfet nor a pfet"):
        prelayout.estimated_text(spice.read(odd, "bh_test_odd"), estimate)


def test_committed_libraries_match_the_committed_estimate():
    libraries = sorted((ROOT / "liberty").glob("*.lib"))
    assert libraries
    assert prelayout.check_libraries(libraries) == []


# THE CHOICE OF A VARIANT
def variant(name, loco_rms, hold, setup=5.0, constraints=6.0, delays=1.0):
    found = prefit.Variant(name=name, training="drive1", terms=["constant"])
    found.loco = [("c", "n", loco_rms, 0.0, "")]
    tables = {"D_hold_rising_rise": (hold - 1.0, 0, 1, 5.0, 9), "D_hold_rising_fall": (-hold, 0, 1, 5.0, 9),
              "D_setup_rising_rise": (setup, 1, 0, 5.0, 9)}
    found.bench = {"flop a": {"tables": tables, "constraints": constraints, "delays": delays},
                   "flop b": {"tables": {key: (value[0] / 2,) + value[1:] for key, value in tables.items()},
                              "constraints": constraints, "delays": delays}}
    return found


@pytest.mark.parametrize("order", [0, 1])
def test_choice_takes_the_smaller_worst_hold_median_in_both_orders(order):
    pair = [variant("first", 0.20, hold=8.0, setup=1.0), variant("second", 0.21, hold=7.0, setup=9.0)]
    assert prefit.choose(pair if order == 0 else pair[::-1]).name == "second"


def test_choice_leaves_out_a_variant_just_past_the_per_net_margin():
    # 0.2 x 1.2 = 0.24: a flop rms of 0.2401 is out, however good its hold.
    best = variant("best bench", 0.2401, hold=1.0)
    assert prefit.choose([variant("lowest rms", 0.2, hold=9.0), best]).name == "lowest rms"
    best.loco = [("c", "n", 0.2399, 0.0, "")]
    assert prefit.choose([variant("lowest rms", 0.2, hold=9.0), best]).name == "best bench"


@pytest.mark.parametrize("order", [0, 1])
def test_choice_breaks_a_hold_tie_on_setup_then_on_the_medians(order):
    pair = [variant("worse setup", 0.2, hold=6.0, setup=4.0), variant("better setup", 0.2, hold=6.0, setup=3.0)]
    assert prefit.choose(pair if order == 0 else pair[::-1]).name == "better setup"
    pair = [variant("slow", 0.2, hold=6.0, delays=1.5), variant("fast", 0.2, hold=6.0, delays=1.2)]
    assert prefit.choose(pair if order == 0 else pair[::-1]).name == "fast"


# THE SAMPLE'S KIT-MEDIAN BOUNDS
def test_estimated_kit_flop_is_held_to_the_extracted_bound_on_delays():
    from bihold import sample

    cell = load_named("sky130_fd_sc_hd__dfxtp_1")
    assert sample.median_bounds(cell) == (25.0, 25.0, 10.0)
    assert sample.median_bounds(dataclasses.replace(cell, estimate=False)) == (25.0, 25.0, 25.0)


@pytest.mark.parametrize("medians, missed", [((25.0, 25.0, 10.0), False), ((25.01, 9.0, 9.0), True),
                                             ((24.0, 25.01, 9.0), True), ((24.0, 24.0, 10.01), True),
                                             ((10.01, 10.02, 9.99), False)])
def test_kit_median_just_past_each_bound(medians, missed):
    from bihold import sample

    assert sample.misses_median(medians, (25.0, 25.0, 10.0)) is missed


# OUR FLOPS BEFORE AND AFTER
def test_before_and_after_gives_the_change_in_ps(tmp_path):
    from bihold.liberty import read, write
    from bihold.liberty.scale import scale_tables

    before = ROOT / "liberty" / "cisample_tt_025C_1v80.lib"
    after = tmp_path / "after.lib"
    write(scale_tables(read(before), "2", ["rise_constraint", "fall_constraint"]), after)
    report = tmp_path / "prelayout.md"
    report.write_text("# Pre-layout estimate\n\nbody\n")
    prefit.before_after(before, after, ["bh_dff_tg_1"], "test run", report)
    prefit.before_after(before, after, ["bh_dff_tg_1"], "test run", report,
                        estimates=(CASES / "coefficients.toml", prelayout.COEFFICIENTS))
    text = report.read_text()
    wires = {line.split(" | ")[1]: line.split(" | ")[3:5] for line in text.splitlines()
             if line.startswith("| bh_dff_tg_1 | ck")}
    assert set(wires) == {"ckn", "ckp"}
    assert all(float(old) != float(new.rstrip(" |")) for old, new in wires.values())
    assert text.count(prefit.BEFORE_AFTER) == 1 and text.startswith("# Pre-layout estimate\n\nbody\n")
    rows = [line.split(" | ") for line in text.splitlines() if line.startswith("| bh_dff_tg_1 | ") and " | ck" not in line]
    assert len(rows) == 24     # two pulse-width, four constraint and two delay tables, three points each
    assert sum(row[2] == "min_pulse_width" for row in rows) == 6
    for row in rows:
        old, new, change = float(row[5]), float(row[6]), float(row[7].rstrip(" |"))
        assert change == pytest.approx(new - old, abs=0.11)
        assert new == pytest.approx(2 * old if "constraint" in row[3] else old, abs=0.11)


def test_before_and_after_refuses_other_time_units(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text((ROOT / "liberty" / "cisample_tt_025C_1v80.lib").read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    report = tmp_path / "prelayout.md"
    report.write_text("# Pre-layout estimate\n")
    with pytest.raises(prefit.FitError, match="time units"):
        prefit.before_after(ROOT / "liberty" / "cisample_tt_025C_1v80.lib", other, ["bh_dff_tg_1"], "test", report)


def test_diagnosis_of_a_gated_flop_without_a_description_fails_with_its_name(monkeypatch):
    from bihold.char.corner import from_kit

    real = Path.is_file
    monkeypatch.setattr(Path, "is_file", lambda path: False if path.name == "sky130_fd_sc_hd__edfxtp_1.toml" else real(path))
    monkeypatch.setattr(prefit, "extract", lambda *args: pytest.fail("the diagnosis went on to extract"))
    with pytest.raises(prefit.FitError, match="sky130_fd_sc_hd__edfxtp_1"):
        prefit.diagnose_flops(from_kit("tt_025C_1v80"))
    with pytest.raises(prefit.FitError, match="not a gated kit flop"):
        prefit.diagnose_flops(from_kit("tt_025C_1v80"), names=["dfrtp_1"])


def test_both_latches_of_a_reset_flop():
    # Worked by hand on the kit netlist: the slave's a_1108_47# is written through a transmission gate from
    # a_761_289#, an inverter of a_543_47# in the master.
    plain = kit_subcircuit("dfrtp_1")
    supplies = prelayout.supplies_of(plain)
    from bihold.char import loops

    found = prefit.latches_of(plain, supplies, loops.analyse(plain, supplies))
    assert found == {"a_761_289#": "IQ", "a_543_47#": "!IQ", "a_1283_21#": "!IQ", "a_1108_47#": "IQ"}


@pytest.mark.parametrize("name", ["bh_dff_tg_1", "bh_sdff_tg_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1"])
def test_the_structural_latches_match_the_description(name):
    from bihold.char import loops

    cell = load_named(name)
    subcircuit = spice.read(cell.netlist, name)
    supplies = prelayout.supplies_of(subcircuit, cell.pins)
    assert prefit.latches_of(subcircuit, supplies, loops.analyse(subcircuit, supplies, cell.pins)) == cell.storage


def test_a_latch_has_no_master_to_find():
    from bihold.char import loops

    plain = kit_subcircuit("dlxtp_1")
    supplies = prelayout.supplies_of(plain)
    with pytest.raises(prefit.FitError, match="not from one master net"):
        prefit.latches_of(plain, supplies, loops.analyse(plain, supplies))
