import random
import re
import tomllib
from pathlib import Path

import pytest

from bihold import gated
from bihold.char import loops, prelayout, spice
from bihold.char.cell import ROOT

CASES = Path(__file__).parent / "cases" / "loops"
CELLS = CASES / "cells.spice"
HAND = tomllib.loads((CASES / "hand.toml").read_text())
NAMES = list(HAND)
SEEDS = (11, 29, 47)

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FLOP_FAMILY = re.compile(r"(d|ed|sd|sed)f[a-z]+")

# Kit cells the reader refuses: a resistor (conb), a diode, instances of other cells (macro_sparecell), and ports
# that no device touches (fill and tap cells, the bleeder, and the KAPWR cells, whose VPWR is unused).
REFUSED = {
    "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__macro_sparecell",
    "sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__fill_4", "sky130_fd_sc_hd__fill_8",
    "sky130_fd_sc_hd__tap_1", "sky130_fd_sc_hd__tap_2", "sky130_fd_sc_hd__tapvgnd_1",
    "sky130_fd_sc_hd__tapvgnd2_1", "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__lpflow_bleeder_1",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_16", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "sky130_fd_sc_hd__lpflow_clkinvkapwr_16",
    "sky130_fd_sc_hd__lpflow_decapkapwr_3", "sky130_fd_sc_hd__lpflow_decapkapwr_4",
    "sky130_fd_sc_hd__lpflow_decapkapwr_6", "sky130_fd_sc_hd__lpflow_decapkapwr_8",
    "sky130_fd_sc_hd__lpflow_decapkapwr_12",
}


# HELPERS
def netlist_of(name):
    return ROOT / HAND[name]["netlist"] if "netlist" in HAND[name] else CELLS


def roles_of(name):
    if "description" not in HAND[name]:
        return None
    return tomllib.loads((ROOT / HAND[name]["description"]).read_text())["pins"]


def structure_of(subcircuit, roles=None):
    return loops.analyse(subcircuit, prelayout.supplies_of(subcircuit, roles), roles)


def read_case(name):
    return spice.read(netlist_of(name), name)


def analysed(name):
    subcircuit = read_case(name)
    return subcircuit, structure_of(subcircuit, roles_of(name))


def loop_outputs(structure):
    return [frozenset(structure.stages[a].outputs | structure.stages[b].outputs) for a, b in structure.loops]


def stage_of(subcircuit, structure, names):
    wanted = {at for at, device in enumerate(subcircuit.transistors) if device.name in names}
    assert len(wanted) == len(names)
    (stage,) = [stage for stage in structure.stages if wanted <= set(stage.devices)]
    assert set(stage.devices) == wanted
    return stage


def shuffled(name, seed):
    """The case's subcircuit with its element lines in another order, names and nets as written."""
    lines = spice.chunks(netlist_of(name).read_text())[name].splitlines()
    head, body, tail = lines[0], lines[1:-1], lines[-1]
    elements = [line for line in body if line.strip() and not line.startswith("*")]
    order = list(elements)
    random.Random(seed).shuffle(order)
    assert order != elements
    return "\n".join([head, *order, tail]) + "\n"


def summary(structure):
    return (structure.marked, structure.kinds, structure.reach,
            {frozenset(nets) for nets in structure.loop_nets}, len(structure.loops))


# HAND MARKINGS
@pytest.mark.parametrize("name", NAMES)
def test_loops_against_the_hand_marking(name):
    _, structure = analysed(name)
    hand = [frozenset(loop["outputs"]) for loop in HAND[name]["loop"]]
    assert sorted(map(sorted, loop_outputs(structure))) == sorted(map(sorted, hand))


@pytest.mark.parametrize("name", NAMES)
def test_access_devices_against_the_hand_marking(name):
    subcircuit, structure = analysed(name)
    found = {outputs: {subcircuit.transistors[at].name for at in access}
             for outputs, access in zip(loop_outputs(structure), structure.access)}
    hand = {frozenset(loop["outputs"]): set(loop["access"]) for loop in HAND[name]["loop"]}
    assert found == hand


@pytest.mark.parametrize("name", NAMES)
def test_marked_nets_and_kinds_against_the_hand_marking(name):
    _, structure = analysed(name)
    assert structure.marked == sorted(HAND[name]["marked"])
    assert structure.kinds == HAND[name]["marked"]


@pytest.mark.parametrize("name", NAMES)
def test_marks_against_the_hand_marking(name):
    _, structure = analysed(name)
    assert structure.marks == HAND[name]["marks"]


@pytest.mark.parametrize("name", [name for name in NAMES if "reach" in HAND[name]])
def test_reach_against_the_hand_marking(name):
    _, structure = analysed(name)
    assert structure.reach == HAND[name]["reach"]


@pytest.mark.parametrize("name", [name for name in NAMES if "undirected" in HAND[name]])
def test_gate_driven_on_both_sides_stays_undirected(name):
    subcircuit, structure = analysed(name)
    for names in HAND[name]["undirected"]:
        stage = stage_of(subcircuit, structure, names)
        assert stage.passing
        assert stage.pass_input is None and not stage.outputs


def test_chained_gates_are_directed_round_by_round():
    subcircuit, structure = analysed("bh_test_tgchain")
    for gate in HAND["bh_test_tgchain"]["directed"]:
        stage = stage_of(subcircuit, structure, gate["devices"])
        assert stage.passing
        assert (stage.pass_input, stage.outputs) == (gate["from"], {gate["to"]})


def test_enable_flop_is_one_strongly_connected_group():
    _, structure = analysed("bh_test_edff")
    edges = loops.leads(structure.stages)
    nets = HAND["bh_test_edff"]["strongly_connected"]
    group = {at for at, stage in enumerate(structure.stages) if stage.outputs & set(nets)}
    assert set().union(*(structure.stages[at].outputs for at in group)) == set(nets)
    for start in group:
        seen, todo = {start}, [start]
        while todo:
            for after in edges[todo.pop()] - seen:
                seen.add(after)
                todo.append(after)
        assert group <= seen
    assert len(structure.loops) == 2


# LINE ORDER
@pytest.mark.parametrize("seed", SEEDS)
@pytest.mark.parametrize("name", NAMES)
def test_line_order_changes_nothing(name, seed):
    _, structure = analysed(name)
    subcircuit = spice.read_text(shuffled(name, seed), name, f"{name} seed {seed}")
    assert [device.name for device in subcircuit.transistors] != [device.name for device in read_case(name).transistors]
    assert summary(structure_of(subcircuit, roles_of(name))) == summary(structure)


# BAD INPUT
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        spice.read(tmp_path / "bh_test_latch_p.spice", "bh_test_latch_p")


def test_missing_subcircuit_fails():
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        spice.read(CELLS, "bh_test_nokit")


@pytest.mark.parametrize("old, new, message", [
    ("Xlb_n lb lat VGND VNB", "Xlb_n lb lat VGND", "four nets and a model"),
    ("Xfb_p fb lb", ".param fb=1\nXfb_p fb lb", "is not read"),
    ("Xq_n Q lat", "Rq_n Q lat", "neither a transistor nor a capacitor"),
    (".ends", "", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = spice.chunks(CELLS.read_text())["bh_test_latch_p"]
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(spice.SpiceError, match=message):
        spice.read(path, "bh_test_latch_p")


def test_netlist_with_no_ground_fails():
    subcircuit = read_case("bh_test_latch_p")
    with pytest.raises(prelayout.PrelayoutError, match="no ground"):
        structure_of(subcircuit, {"VPWR": "power", "VPB": "nwell", "VNB": "pwell"})


# KIT CELLS
def kit_cells(kit_file):
    """{name: subcircuit} for the kit cells that read, and {name: reason} for those refused."""
    read, refused = {}, {}
    for name, text in spice.chunks(kit_file(KIT).read_text()).items():
        try:
            subcircuit = spice.read_text(text, name, KIT)
            prelayout.supplies_of(subcircuit)
        except (spice.SpiceError, prelayout.PrelayoutError) as error:
            refused[name] = str(error)
            continue
        read[name] = subcircuit
    return read, refused


def is_flop(name):
    return FLOP_FAMILY.fullmatch(gated.family(name)) is not None


@pytest.mark.kit
def test_kit_flop_families_are_the_known_ones(kit_file):
    families = {gated.family(name) for name in spice.chunks(kit_file(KIT).read_text()) if is_flop(name)}
    assert families == set(gated.GATED_FAMILIES + gated.ALLOWED_FAMILIES)


@pytest.mark.kit
def test_kit_flops_have_two_loops_and_two_clock_nets(kit_file):
    read, refused = kit_cells(kit_file)
    flops = sorted(name for name in read | refused if is_flop(name))
    assert flops and not set(flops) & set(refused)
    misses = {}
    for name in flops:
        structure = structure_of(read[name])
        clocks = [net for net, kind in structure.kinds.items() if kind == "clock"]
        if len(structure.loops) != 2 or len(clocks) < 2:
            misses[name] = (len(structure.loops), structure.kinds)
    assert misses == {}


@pytest.mark.kit
def test_kit_cells_other_than_flops_have_no_marked_net(kit_file):
    read, refused = kit_cells(kit_file)
    assert set(refused) == REFUSED, refused
    misses = {}
    for name, subcircuit in read.items():
        structure = structure_of(subcircuit)
        if not is_flop(name) and structure.marked:
            misses[name] = structure.kinds
    assert misses == {}


# LISTED MISSES (signoff/pending, plan:prelayout:loops_*)
MISSES = CASES / "misses.spice"


@pytest.mark.xfail(strict=True, reason="listed miss: the rule finds no loop when the output reads the feedback node")
def test_latch_with_its_output_on_the_feedback_node_has_one_loop():
    structure = structure_of(spice.read(MISSES, "bh_test_latch_qfb"))
    assert len(structure.loops) == 1


@pytest.mark.xfail(strict=True, reason="listed miss: clock devices next to the rails read as the set/reset kind")
def test_clock_devices_next_to_the_rails_are_of_the_clock_kind():
    structure = structure_of(spice.read(MISSES, "bh_test_dff_ckrail"))
    assert structure.marked == ["ck", "ckb"]
    assert structure.kinds == {"ck": "clock", "ckb": "clock"}
