from pathlib import Path

import pytest

from bihold import gated
from bihold.qa import pendinggates
from bihold.qa.pendinggates import PendingError

CASES = Path(__file__).parent / "cases" / "pending"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
EDFXTP = "sky130_fd_sc_hd__edfxtp_1"


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    return folder


def pending(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("# open items\n\n" + "\n".join(lines) + "\n")
    return path


# GATE ROWS

@pytest.mark.parametrize("key, words", [
    ("cisample:goals:kit_median_error_tt_025C_1v80_constraints_pct", "kit-median goal"),
    ("*:goals:kit_median_error_x", "kit-median goal"),
    ("kitflops:goals", "kit-median goal"),
    ("cisample:reference", "reference check"),
    ("cisample:reference:sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80", "reference check"),
    ("plan:qa:unseen_points", "unseen-point figure"),
    ("plan:gates:Timed_Path", "timed-path figure"),
    ("plan:gates:timedpath", "timed-path figure"),
    ("plan:pushout:committed", "push-out figure"),
    ("cisample:goals:push_out_pct", "push-out figure"),
    ("plan:kitmedian", "kit median"),
    (f"cisample:liberty:{DFXTP}/tt_025C_1v80/present", f"presence of the gated kit flop {DFXTP}"),
    ("kitflops:liberty:*edfxtp_1/*/present", f"presence of the gated kit flop {EDFXTP}"),
    ("kitflops:liberty", f"presence of the gated kit flop {DFXTP}"),
    ("cisample:*", "kit-median goal"),
    (f"plan:char:{DFXTP}", f"names the gated kit flop {DFXTP}"),
    ("plan:kitflop:edfxtp_1", f"names the gated kit flop {EDFXTP}"),
])
def test_gate_row_fails(tmp_path, cells, key, words):
    (problem,) = pendinggates.problems(pending(tmp_path, f"{key}  left out for now"), cells)
    assert problem.startswith(f"line 3: {key}: ")
    assert words in problem


def test_planned_flop_with_a_description_fails(tmp_path, cells):
    (cells / f"{DFXTP}.toml").write_text("")
    (problem,) = pendinggates.problems(pending(tmp_path, f"plan:cell:{DFXTP}  not built yet"), cells)
    assert "line 3" in problem and "description" in problem


def test_only_edfxtp_is_named(tmp_path, cells):
    (problem,) = pendinggates.problems(pending(tmp_path, f"plan:char:{EDFXTP}  not built yet"), cells)
    assert EDFXTP in problem and f"{DFXTP} " not in problem


# ORDINARY ROWS

@pytest.mark.parametrize("row", [
    "plan:corner:ss_100C_1v60  not built yet",
    f"plan:cell:{EDFXTP}  not built yet",
    "cisample:liberty:tt_025C_1v80/present  no library at this corner",
    "cisample:goals:core_area_um2  12% over",
    f"kitflops:logic:{DFXTP}  a signoff item of a check that is no accuracy gate",
    "plan:liberty:roundtrip  not built yet",
])
def test_ordinary_row_passes(tmp_path, cells, row):
    assert pendinggates.problems(pending(tmp_path, row), cells) == []


def test_plan_file_passes(cells, capsys):
    assert pendinggates.main(["--pending", str(CASES / "plan_only"), "--cells", str(cells)]) == 0
    assert capsys.readouterr().out == "pending gates: none of 5 rows names an accuracy gate\n"


# UNREADABLE INPUT

@pytest.mark.parametrize("line", [
    "plan:corner:ss_100C_1v60",
    "plancorner  no colon in the key",
    "plan:corner:ss_100C,1v60  comma in the key",
    "plan:corner:[ss]  bracket in the key",
])
def test_garbled_line_fails_with_its_number(tmp_path, cells, line):
    path = pending(tmp_path, "plan:corner:ff_n40C_1v95  not built yet", line)
    (problem,) = pendinggates.problems(path, cells)
    assert problem.startswith("line 4: garbled")


def test_missing_file_fails(tmp_path, cells, capsys):
    with pytest.raises(PendingError):
        pendinggates.problems(tmp_path / "pending", cells)
    assert pendinggates.main(["--pending", str(tmp_path / "pending"), "--cells", str(cells)]) == 1
    assert "cannot run" in capsys.readouterr().out


def test_missing_cells_folder_fails(tmp_path):
    with pytest.raises(PendingError):
        pendinggates.problems(CASES / "plan_only", tmp_path / "cells")


def test_undecodable_file_fails(tmp_path, cells):
    path = tmp_path / "pending"
    path.write_bytes(b"plan:corner:x  \xff\xfe\n")
    assert pendinggates.main(["--pending", str(path), "--cells", str(cells)]) == 1


# COMMAND

def test_cli_counts_the_gate_rows(tmp_path, cells, capsys):
    path = pending(tmp_path, "plan:corner:ss_100C_1v60  not built yet", "cisample:reference  missed", "plan:qa:unseen  missed")
    assert pendinggates.main(["--pending", str(path), "--cells", str(cells)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines[:2]] == ["line 4", "line 5"]
    assert lines[-1] == "pending gates: 2 rows name an accuracy gate"


def test_committed_list_runs():
    assert isinstance(pendinggates.problems(), list)


# GATED FLOPS

@pytest.mark.parametrize("flop", gated.GATED_FLOPS)
def test_every_gated_flop_is_named_by_its_short_name(tmp_path, cells, flop):
    short = flop.removeprefix(gated.KIT_PREFIX)
    (problem,) = pendinggates.problems(pending(tmp_path, f"plan:char:{short}  left out for now"), cells)
    assert f"names the gated kit flop {flop}" in problem


def test_gated_flops_come_from_one_module():
    assert pendinggates.GATED_FLOPS is gated.GATED_FLOPS
