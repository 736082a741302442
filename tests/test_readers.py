import json
import os
from pathlib import Path

import pytest

from bihold.qa import readers

CASES = Path(__file__).parent / "cases" / "readers"
CLEAN = CASES / "bh_test_clean.lib"
WARN = CASES / "bh_test_warn.lib"
TRUNCATED = CASES / "bh_test_truncated.lib"
NOFLOP = CASES / "bh_test_noflop.lib"
MISSING = CASES / "bh_test_missing.lib"


def fake_tool(directory, name, body, monkeypatch):
    path = directory / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{directory}{os.pathsep}{os.environ['PATH']}")


# OPENSTA

def test_clean_library_reads_in_sta():
    assert readers.check_sta([CLEAN]) == []


def test_library_without_flop_reads_in_sta():
    assert readers.check_sta([NOFLOP]) == []


def test_kit_tt_library_reads_in_sta():
    kit = readers.kit_tt_lib()
    assert kit is not None, "PDK_ROOT is not set"
    assert readers.check_sta([kit]) == []


def test_warning_variant_fails_sta():
    problems = readers.check_sta([WARN])
    assert any("Warning" in problem and "non-increasing table index" in problem for problem in problems)


@pytest.mark.parametrize("paths", [[CLEAN, WARN], [WARN, CLEAN]])
def test_warning_is_named_with_its_file(paths):
    problems = readers.check_sta(paths)
    assert len(problems) == 1
    assert WARN.name in problems[0] and "line 142" in problems[0]


def test_truncated_library_fails_sta():
    problems = readers.check_sta([TRUNCATED])
    assert any("syntax error" in problem for problem in problems)
    assert "sta exited with status 1" in problems
    assert any("stopped before the end line" in problem for problem in problems)


def test_truncated_library_stops_the_files_after_it():
    problems = readers.check_sta([TRUNCATED, CLEAN])
    assert f"sta did not report reading {CLEAN}" in problems


def test_missing_file_fails_sta():
    assert readers.check_sta([MISSING]) == [f"missing file {MISSING}"]


def test_missing_file_fails_sta_beside_a_clean_one():
    assert readers.check_sta([CLEAN, MISSING]) == [f"missing file {MISSING}"]


def test_no_file_fails_sta():
    assert readers.check_sta([]) == ["no Liberty file given"]


def test_sta_not_on_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "sta is not on PATH" in readers.check_sta([CLEAN])


def test_silent_sta_fails(monkeypatch, tmp_path):
    fake_tool(tmp_path, "sta", "exit 0", monkeypatch)
    problems = readers.check_sta([CLEAN])
    assert f"sta did not report reading {CLEAN}" in problems
    assert any("stopped before the end line" in problem for problem in problems)


def test_hung_sta_fails(monkeypatch, tmp_path):
    fake_tool(tmp_path, "sta", "exec sleep 60", monkeypatch)
    monkeypatch.setattr(readers, "TIME_OUT_S", 1)
    assert readers.check_sta([CLEAN]) == ["sta did not finish within 1 s"]


def test_sta_output_lines():
    path = "/lib/error_cases/a.lib"
    lines = [
        f"{readers.STA_READ}{path}",
        "warning: lower-case text is flagged too",
        readers.STA_END,
    ]
    assert readers.sta_problems(0, lines, [path]) == ["sta: warning: lower-case text is flagged too"]
    assert readers.sta_problems(0, lines[:2] + lines[3:], [path]) == [
        "sta: warning: lower-case text is flagged too",
        "sta stopped before the end line of read_liberty.tcl",
    ]
    assert readers.sta_problems(0, [lines[0], lines[2]], [path]) == []
    assert readers.sta_problems(-11, [lines[0], lines[2]], [path]) == ["sta exited with status -11"]


# YOSYS

def test_clean_library_maps_every_flop_onto_bh_test_dff():
    problems, cells = readers.check_yosys(CLEAN)
    assert problems == []
    assert cells["bh_test_dff"] == 4
    kit_cells = set(cells) - {"bh_test_dff"}
    assert kit_cells and all(cell.startswith("sky130_fd_sc_hd__") for cell in kit_cells)


def test_library_without_flop_fails_yosys():
    problems, cells = readers.check_yosys(NOFLOP)
    assert f"dfflibmap found no cell in {NOFLOP} for the flip-flops of the design" in problems
    assert cells == {}


def test_truncated_library_fails_yosys():
    problems, cells = readers.check_yosys(TRUNCATED)
    assert any(problem.startswith("yosys: ERROR: Syntax error in liberty file") for problem in problems)
    assert "yosys exited with status 1" in problems
    assert cells == {}


def test_missing_file_fails_yosys():
    assert readers.check_yosys(MISSING) == ([f"missing file {MISSING}"], {})


def test_missing_kit_fails_yosys(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    problems, cells = readers.check_yosys(CLEAN)
    assert problems == ["PDK_ROOT is not set, so the kit library cannot be found"]


def test_yosys_not_on_path_fails(monkeypatch, tmp_path):
    kit = readers.kit_tt_lib()
    monkeypatch.setenv("PATH", str(tmp_path))
    problems, cells = readers.check_yosys(CLEAN, kit)
    assert "yosys is not on PATH" in problems


def test_design_without_flop_fails_yosys(tmp_path):
    design = tmp_path / "gate.v"
    design.write_text("module gate (input wire a, input wire b, output wire y);\n    assign y = a ^ b;\nendmodule\n")
    problems, cells = readers.check_yosys(CLEAN, design=design)
    assert "the design has no flip-flop to map" in problems


def test_flop_counts():
    generic = {"$_DFF_P_": 4, "$_XNOR_": 1}
    ours = {"bh_test_dff"}
    assert readers.flop_problems(generic, {"bh_test_dff": 4, "sky130_fd_sc_hd__xnor2_1": 1}, ours, "our.lib") == []
    assert readers.flop_problems(generic, {"bh_test_dff": 3, "$_DFF_P_": 1}, ours, "our.lib") == [
        "flip-flops left unmapped: $_DFF_P_",
        "3 of 4 flip-flops are mapped onto cells of our.lib",
    ]
    assert readers.flop_problems(generic, {"bh_test_dff": 5}, ours, "our.lib") == [
        "5 of 4 flip-flops are mapped onto cells of our.lib",
    ]
    assert readers.flop_problems({"$_XNOR_": 1}, {}, ours, "our.lib") == ["the design has no flip-flop to map"]
    assert readers.flop_problems(generic, None, set(), "our.lib") == [
        "dfflibmap found no cell in our.lib for the flip-flops of the design",
    ]


def test_dfflibmap_mapping_lines():
    lines = [
        "  cell bh_test_dff (noninv, pins=3, area=20.00) is a direct match for cell type $_DFF_P_.",
        "  final dff/dlatch cell mappings:",
        "    unmapped dff/dlatch cell: $_DFF_N_",
        "    \\bh_test_dff _DFF_P_ (.CLK( C), .D( D), .Q( Q));",
    ]
    assert readers.dfflibmap_cells(lines) == {"bh_test_dff"}
    assert readers.dfflibmap_cells(lines[:1] + lines[2:3]) == set()


def test_garbled_stat_fails(tmp_path):
    path = tmp_path / "mapped.json"
    with pytest.raises(ValueError, match="was not written"):
        readers.stat_counts(path)
    path.write_text('{"design": {"num_cells_by_type": {"bh_test_dff": 4,')
    with pytest.raises(ValueError):
        readers.stat_counts(path)
    path.write_text(json.dumps({"design": {"num_cells_by_type": {"bh_test_dff": "4"}}}))
    with pytest.raises(ValueError, match="not integers"):
        readers.stat_counts(path)
    path.write_text(json.dumps({"modules": {}}))
    with pytest.raises(ValueError):
        readers.stat_counts(path)


# YOSYS SCAN MAPPING

SCAN_CASES = Path(__file__).parent / "cases" / "yosys"
SCAN_LIB = SCAN_CASES / "bh_test_sdff.lib"
SAMPLE_LIB = Path(__file__).parents[1] / "liberty" / "cisample_tt_025C_1v80.lib"


def scan_variant(directory, old, new):
    path = directory / "bh_test_sdff_variant.lib"
    text = SCAN_LIB.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_scan_library_reads_in_sta():
    assert readers.check_sta([SCAN_LIB]) == []


def test_scan_library_maps_every_stage_onto_bh_sdff_tg_1():
    assert readers.check_yosys_scan(SCAN_LIB) == ([], {"bh_sdff_tg_1": 4})


def test_library_without_scan_cell_fails_yosys_scan():
    problems, cells = readers.check_yosys_scan(SAMPLE_LIB)
    assert any("bh_sdff_tg_1" in problem and "is not part of the design" in problem for problem in problems)
    assert "yosys exited with status 1" in problems
    assert cells == {}


def test_scan_cell_with_other_pin_names_fails(tmp_path):
    library = scan_variant(tmp_path, "pin (SE)", "pin (SCE)")
    problems, cells = readers.check_yosys_scan(library)
    assert any("bh_sdff_tg_1" in problem and "does not have a port named 'SE'" in problem for problem in problems)


def test_scan_cell_with_swapped_select_fails(tmp_path):
    library = scan_variant(tmp_path, '"(D&!SE)|(SI&SE)"', '"(D&SE)|(SI&!SE)"')
    problems, cells = readers.check_yosys_scan(library)
    assert any(problem.startswith("yosys: ERROR: Found 8 unproven $equiv cells") for problem in problems)
    assert any("stopped before the end line" in problem for problem in problems)


def test_stage_without_scan_path_fails(tmp_path):
    design = tmp_path / "scan_chain3.v"
    design.write_text(
        "module scan_chain3 (input wire clk, input wire se, input wire si, input wire [3:0] d, output reg [3:0] q);\n"
        "    always @(posedge clk) q <= {se ? q[2:0] : d[3:1], d[0]};\n"
        "endmodule\n"
    )
    problems, cells = readers.check_yosys_scan(SCAN_LIB, design=design)
    assert problems == [
        "flip-flops left unmapped: $_DFF_P_",
        f"3 of 4 flip-flops are mapped onto bh_sdff_tg_1 of {SCAN_LIB}",
    ]
    assert cells["bh_sdff_tg_1"] == 3


def test_truncated_scan_library_fails(tmp_path):
    library = tmp_path / "bh_test_sdff_truncated.lib"
    library.write_text(SCAN_LIB.read_text()[:9000])
    problems, cells = readers.check_yosys_scan(library)
    assert any(problem.startswith("yosys: ERROR: Syntax error in liberty file") for problem in problems)
    assert "unparsed yosys stat: mapped.json was not written" in problems
    assert cells == {}


def test_missing_file_fails_yosys_scan():
    missing = SCAN_CASES / "bh_test_sdff_missing.lib"
    assert readers.check_yosys_scan(missing) == ([f"missing file {missing}"], {})


def test_yosys_not_on_path_fails_scan(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    problems, cells = readers.check_yosys_scan(SCAN_LIB)
    assert problems == ["yosys is not on PATH"]


def test_silent_yosys_fails_scan(monkeypatch, tmp_path):
    fake_tool(tmp_path, "yosys", "exit 0", monkeypatch)
    problems, cells = readers.check_yosys_scan(SCAN_LIB)
    assert "yosys stopped before the end line of map_scan_chain.tcl" in problems
    assert "unparsed yosys stat: generic.json was not written" in problems
    assert cells == {}


def test_scan_flop_counts():
    generic = {"$_DFF_P_": 4, "$_MUX_": 4}
    assert readers.scan_flop_problems(generic, {"bh_sdff_tg_1": 4}, "our.lib") == []
    assert readers.scan_flop_problems(generic, {"bh_sdff_tg_1": 3, "$_DFF_P_": 1, "$_MUX_": 1}, "our.lib") == [
        "flip-flops left unmapped: $_DFF_P_",
        "3 of 4 flip-flops are mapped onto bh_sdff_tg_1 of our.lib",
    ]
    assert readers.scan_flop_problems(generic, {"bh_dff_tg_1": 4, "$_MUX_": 4}, "our.lib") == [
        "0 of 4 flip-flops are mapped onto bh_sdff_tg_1 of our.lib",
    ]
    assert readers.scan_flop_problems({"$_XNOR_": 1}, {}, "our.lib") == ["the design has no flip-flop to map"]


# COMMAND LINE

def test_main_prints_summary_when_clean(capsys):
    assert readers.main(["sta", str(CLEAN)]) == 0
    assert capsys.readouterr().out == "sta read 1 Liberty file(s) with no warning or error\n"


def test_main_prints_each_problem(capsys):
    assert readers.main(["sta", str(WARN)]) == 1
    assert "non-increasing table index" in capsys.readouterr().out


def test_main_yosys(capsys):
    assert readers.main(["yosys", str(CLEAN)]) == 0
    assert "bh_test_dff 4" in capsys.readouterr().out
    assert readers.main(["yosys", str(NOFLOP)]) == 1
    assert "dfflibmap found no cell" in capsys.readouterr().out
