import argparse
from pathlib import Path

import pytest

from bihold.liberty import LibertyError, roundtrip

CASES = Path(__file__).parent / "cases" / "liberty"
INTERLEAVED = CASES / "verbs" / "interleaved.lib"
BAD = CASES / "bad" / "short_row.lib"

# OpenSTA warns (wireload not found) on a selection that names a wire load
# the library does not define; our reader has no such rule.
UNKNOWN_WIRE_LOAD = """    wire_load_selection (bh_area) {
        wire_load_from_area (0, 100, bh_absent);
    }
    default_operating_conditions : tt;"""


def good_result(**changes):
    result = {"file": "x.lib", "size": 1, "cells": 3, "times": {}, "error": None, "differences": 0, "shown": [],
              "sta": {"status": 0, "warnings": [], "errors": [], "cells": 3}}
    for key, value in changes.items():
        if key.startswith("sta_"):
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
    assert not roundtrip.passed(good_result(sta_warnings=["Warning 1187: x"]))
    assert not roundtrip.passed(good_result(sta_errors=["Error: x"]))
    assert not roundtrip.passed(good_result(sta_cells=None))
    assert not roundtrip.passed(good_result(sta_cells=2))
    assert not roundtrip.passed(good_result(sta_cells=4))


def test_one_passes_on_a_library_with_interleaved_cells(tmp_path):
    result = roundtrip.one(INTERLEAVED, tmp_path)
    assert result["passed"], result
    assert result["cells"] == 3 and result["sta"]["cells"] == 3
    assert set(result["times"]) == {"parse", "split", "merge", "write", "diff"}


def test_one_fails_on_opensta_warning(tmp_path):
    source = tmp_path / "warns.lib"
    source.write_text(INTERLEAVED.read_text().replace("    default_operating_conditions : tt;", UNKNOWN_WIRE_LOAD))
    result = roundtrip.one(source, tmp_path / "work")
    assert result["differences"] == 0
    assert result["sta"]["warnings"] and not result["passed"]
    assert "1 warnings" in roundtrip.table([result]) and "| FAIL |" in roundtrip.table([result])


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
