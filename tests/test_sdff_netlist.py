import random

import pytest

from bihold.char import loops, prelayout, spice
from bihold.char.cell import ROOT

NETLIST = ROOT / "cells" / "bh_sdff_tg_1.spice"
BASE = ROOT / "cells" / "bh_dff_tg_1.spice"
PORTS = ["CLK", "D", "SE", "SI", "VGND", "VNB", "VPB", "VPWR", "Q"]
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
MUX = {"Xseb_p", "Xseb_n", "Xdb_p", "Xdb_n", "Xsib_p", "Xsib_n", "Xtgd_n", "Xtgd_p", "Xtgsi_n", "Xtgsi_p"}
ROLES = {"CLK": "clock", "D": "data", "SE": "scan_enable", "SI": "scan_in", "Q": "output",
         "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
SEEDS = (11, 29, 47)


# HELPERS
def structure_of(subcircuit, roles):
    return loops.analyse(subcircuit, prelayout.supplies_of(subcircuit, roles), roles)


def shuffled(seed):
    lines = spice.chunks(NETLIST.read_text())["bh_sdff_tg_1"].splitlines()
    head, body, tail = lines[0], lines[1:-1], lines[-1]
    elements = [line for line in body if line.strip() and not line.startswith("*")]
    order = list(elements)
    random.Random(seed).shuffle(order)
    assert order != elements
    return "\n".join([head, *order, tail]) + "\n"


def summary(structure):
    return (structure.marked, structure.kinds, structure.reach,
            {frozenset(nets) for nets in structure.loop_nets}, len(structure.loops))


@pytest.fixture(scope="module")
def cell():
    return spice.read(NETLIST, "bh_sdff_tg_1")


@pytest.fixture(scope="module")
def base():
    return spice.read(BASE, "bh_dff_tg_1")


# PORTS AND DEVICES
def test_ports_in_order(cell):
    assert cell.ports == PORTS


def test_devices_are_the_kit_models_at_minimum_length(cell):
    assert cell.transistors and not cell.capacitors
    for device in cell.transistors:
        assert device.model in MODELS, device.name
        assert device.params["l"] == "0.15", device.name


def test_cells_differ_only_in_the_mux(cell, base):
    def lines(subcircuit):
        return {(device.name, device.drain, device.gate, device.source, device.body, device.model,
                 tuple(device.params.items())) for device in subcircuit.transistors}

    own, theirs = lines(cell), lines(base)
    assert {line[0] for line in own - theirs} == MUX
    assert {line[0] for line in theirs - own} == {"Xdn_p", "Xdn_n"}


# STORAGE LOOPS
@pytest.mark.parametrize("roles", [ROLES, None], ids=["roles", "kit_names"])
def test_two_loops_and_the_clock_nets_marked_as_on_the_base_cell(cell, base, roles):
    structure = structure_of(cell, roles)
    assert len(structure.loops) == 2
    assert structure.marked == ["ckn", "ckp"]
    assert structure.kinds == structure_of(base, roles).kinds == {"ckn": "clock", "ckp": "clock"}
    assert {"slv", "slvb"} in [nets & {"slv", "slvb"} for nets in structure.loop_nets]
    assert all(structure.marks[net] < 2 for net in ("SE", "seb", "D", "SI"))


@pytest.mark.parametrize("seed", SEEDS)
def test_line_order_changes_nothing(cell, seed):
    subcircuit = spice.read_text(shuffled(seed), "bh_sdff_tg_1", f"bh_sdff_tg_1 seed {seed}")
    assert [device.name for device in subcircuit.transistors] != [device.name for device in cell.transistors]
    assert summary(structure_of(subcircuit, ROLES)) == summary(structure_of(cell, ROLES))
