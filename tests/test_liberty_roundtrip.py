import argparse
from pathlib import Path

import pytest

from bihold.liberty import LibertyError, roundtrip
from bihold.liberty.verbs import write_atomic

CASES = Path(__file__).parent / "cases" / "liberty"
INTERLEAVED = CASES / "verbs" / "interleaved.lib"
BAD = CASES / "bad" / "short_row.lib"
FANOUT_WARNING = CASES / "repairs" / "fanout_warning.lib"
CRLF = CASES / "repairs" / "crlf_continuation.lib"
NO_CELL = CASES / "repairs" / "no_cell.lib"
NO_SEMICOLON = CASES / "repairs" / "values_without_semicolon.lib"

# OpenSTA warns (wireload not found) on a selection that names a wire load
# the library does not define; our reader has no such rule.
UNKNOWN_WIRE_LOAD = """    wire_load_selection (bh_area) {
        wire_load_from_area (0, 100, bh_absent);
    }
    default_operating_conditions : tt;"""


def good_result(**changes):
    result = {"file": "x.lib", "size": 1, "cells": 3, "times": {}, "error": None, "differences": 0, "shown": [],
              "sta": {"status": 0, "warnings": [], "errors": [], "cells": 3},
              "sta_original": {"status": 0, "warnings": [], "errors": [], "cells": 3}, "new_warnings": []}
    for key, value in changes.items():
        if key in result:
            result[key] = value
        elif key.startswith("original_"):
            result["sta_original"][key[9:]] = value
        elif key.startswith("sta_"):
            result["sta"][key[4:]] = value
        else:
            result[key] = value
    return result


def test_passed_needs_every_step():
    assert roundtrip.passed(good_result())
    assert not roundtrip.passed(good_result(differences=1))
    assert not roundtrip.passed(good_result(differences=None))
    assert not roundtrip.passed(good_result(error="LibertyError: x"))
    assert not roundtrip.passed(good_result(sta=None))
    assert not roundtrip.passed(good_result(sta_status=1))
    assert not roundtrip.passed(good_result(new_warnings=["Warning 1187: x"]))
    assert not roundtrip.passed(good_result(new_warnings=None))
    assert roundtrip.passed(good_result(sta_warnings=["Warning 1171: x"], original_warnings=["Warning 1171: x"]))
    assert not roundtrip.passed(good_result(sta_original=None))
    assert not roundtrip.passed(good_result(original_status=1))
    assert not roundtrip.passed(good_result(original_errors=["Error: x"]))
    assert not roundtrip.passed(good_result(sta_errors=["Error: x"]))
    assert not roundtrip.passed(good_result(sta_cells=None))
    assert not roundtrip.passed(good_result(sta_cells=2))
    assert not roundtrip.passed(good_result(sta_cells=4))


def test_one_passes_on_a_library_with_interleaved_cells(tmp_path):
    result = roundtrip.one(INTERLEAVED, tmp_path)
    assert result["passed"], result
    assert result["cells"] == 3 and result["sta"]["cells"] == 3
    assert set(result["times"]) == {"parse", "split", "merge", "write", "diff"}


def test_one_fails_on_a_warning_the_original_does_not_give(tmp_path, monkeypatch):
    def write_with_unknown_wire_load(lib, path, comment=None):
        write_atomic(lib, path, comment)
        path.write_text(path.read_text().replace("    default_operating_conditions : tt;", UNKNOWN_WIRE_LOAD))

    monkeypatch.setattr(roundtrip, "write_atomic", write_with_unknown_wire_load)
    result = roundtrip.one(INTERLEAVED, tmp_path / "work")
    assert result["sta_original"]["warnings"] == []
    assert len(result["new_warnings"]) == 1 and "wireload bh_absent not found" in result["new_warnings"][0]
    assert not result["passed"]
    assert "1 warnings (1 not given on the original)" in roundtrip.table([result])
    assert "| FAIL |" in roundtrip.table([result])


@pytest.mark.parametrize("case", [FANOUT_WARNING, "unknown wire load"])
def test_one_passes_on_a_warning_of_the_original(tmp_path, case):
    if case == "unknown wire load":
        case = tmp_path / "warns.lib"
        case.write_text(INTERLEAVED.read_text().replace("    default_operating_conditions : tt;", UNKNOWN_WIRE_LOAD))
    result = roundtrip.one(case, tmp_path / "work")
    assert len(result["sta_original"]["warnings"]) == len(result["sta"]["warnings"]) == 1
    assert result["new_warnings"] == [] and result["passed"], result
    lists = roundtrip.warning_lists([result])
    assert "1 on the original, 1 on the written file, 0 not given on the original" in lists
    assert lists.count("original: `Warning") == lists.count("written: `Warning") == 1


def test_new_warnings_compare_number_and_text_with_the_file_and_line_left_out():
    original = {"warnings": ["Warning 1171: a.lib line 5, default_fanout_load is 0.0.",
                             "Warning 1187: a.lib line 9, wireload x not found."]}
    moved = {"warnings": ["Warning 1187: out/a.lib line 12, wireload x not found.",
                          "Warning 1171: out/a.lib line 7, default_fanout_load is 0.0."]}
    assert roundtrip.new_warnings(original, "a.lib", moved, "out/a.lib") == []
    twice = {"warnings": moved["warnings"] + ["Warning 1171: out/a.lib line 8, default_fanout_load is 0.0."]}
    assert roundtrip.new_warnings(original, "a.lib", twice, "out/a.lib") == [twice["warnings"][2]]
    assert roundtrip.new_warnings(twice, "out/a.lib", original, "a.lib") == []
    other_number = {"warnings": ["Warning 1172: out/a.lib line 5, default_fanout_load is 0.0."]}
    assert roundtrip.new_warnings(original, "a.lib", other_number, "out/a.lib") == other_number["warnings"]
    other_text = {"warnings": ["Warning 1171: out/a.lib line 5, default_fanout_load is 0.5."]}
    assert roundtrip.new_warnings(original, "a.lib", other_text, "out/a.lib") == other_text["warnings"]
    assert roundtrip.new_warnings({"warnings": []}, "a.lib", original, "a.lib") == original["warnings"]
    assert roundtrip.warning_key("Warning 9: no file here.", "a.lib") == ("9", "no file here.")


@pytest.mark.parametrize("case", [CRLF, NO_CELL, NO_SEMICOLON])
def test_one_passes_on_the_repaired_cases(tmp_path, case):
    result = roundtrip.one(case, tmp_path / "work")
    assert result["passed"], result
    assert result["sta"]["warnings"] == result["sta_original"]["warnings"] == []


def test_one_records_bad_input_as_failure(tmp_path):
    result = roundtrip.one(BAD, tmp_path)
    assert not result["passed"]
    assert f"{BAD}:330:" in result["error"]


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = roundtrip.one(INTERLEAVED, tmp_path / "work")
    assert result["sta"]["errors"] == ["sta is not on PATH"]
    assert not result["passed"]


def test_kit_file_counts(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LibertyError, match="PDK_ROOT"):
        roundtrip.kit_files()
    folder = tmp_path / roundtrip.SKY130
    folder.mkdir(parents=True)
    (tmp_path / roundtrip.SG13G2).mkdir(parents=True)
    for index in range(17):
        (folder / f"sky130_fd_sc_hd__c{index}.lib").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LibertyError, match="17 files .* expected 18"):
        roundtrip.kit_files()
    with pytest.raises(LibertyError, match="kit file missing"):
        roundtrip.sample_files()


def test_main_fails_and_reports_a_failed_file(tmp_path, capsys):
    report = tmp_path / "roundtrip.md"
    args = argparse.Namespace(files=[str(INTERLEAVED), str(BAD)], all=False, workers=2, work=str(tmp_path / "w"),
                              report=str(report), peer=False, peer_repeats=1)
    assert roundtrip.main(args) == 1
    text = report.read_text()
    assert "| interleaved.lib |" in text and "| pass |" in text
    assert "1 of 2 files failed" in text and "short_row.lib" in text
    args.files = [str(tmp_path / "absent.lib")]
    with pytest.raises(LibertyError, match="no such file"):
        roundtrip.main(args)


def test_sta_failure_names_the_first_error_or_the_exit():
    read = {"status": 0, "warnings": ["Warning 1171: x"], "errors": [], "cells": 3}
    assert roundtrip.sta_failure(read) is None
    assert roundtrip.sta_failure({**read, "errors": ["Error: a", "Error: b"]}) == "Error: a"
    assert roundtrip.sta_failure({**read, "status": 1}) == "exit 1, no cell count"
    assert roundtrip.sta_failure({**read, "cells": None}) == "exit 0, no cell count"
