import importlib.util
import tomllib
from pathlib import Path

import pytest

from bihold.cli import main
from bihold.liberty import LibertyError, read

CORPUS = Path(__file__).parent / "cases" / "liberty" / "bad"
BASE = CORPUS / "base.lib"
PARTNER = CORPUS / "partner.lib"
EXPECTED = tomllib.loads((CORPUS / "expected.toml").read_text(encoding="utf-8"))
CASES = sorted(EXPECTED)

# Each verb as run on one library: (verb, what it writes, arguments of (library, out)).
VERBS = {
    "split": ("split", "folder", lambda library, out: [library, "-o", out]),
    "merge_second": ("merge", "file", lambda library, out: [PARTNER, library, "-o", out]),
    "merge_first": ("merge", "file", lambda library, out: [library, PARTNER, "-o", out]),
    "subset": ("subset", "file", lambda library, out: [library, "--cells", "bh_inv_1", "-o", out]),
    "scale": ("scale", "file", lambda library, out: [library, "--time-unit", "1ps", "-o", out]),
    "edit": ("edit", "file", lambda library, out: [library, "--path", "cell (bh_inv_1)/pin (A)",
                                                    "--set", "capacitance=0.0025", "-o", out]),
    "clamp": ("clamp", "file", lambda library, out: [library, "--name", "bh_base_clamped", "-o", out]),
    "diff_a": ("diff", None, lambda library, out: [library, BASE]),
    "diff_b": ("diff", None, lambda library, out: [BASE, library]),
}

EARLIER_OUTPUT = b"library (earlier) {\n}\n"


def run(verb, arguments, capsys):
    """(status, stderr) of bihold liberty VERB ARGUMENTS."""
    capsys.readouterr()
    try:
        status = main(["liberty", verb, *(str(a) for a in arguments)])
    except SystemExit as stop:
        status = stop.code
    return status, capsys.readouterr().err


def snapshot(folder):
    """Every file and folder under ``folder`` with the bytes of each file."""
    return {path.relative_to(folder).as_posix(): (path.read_bytes() if path.is_file() else None)
            for path in sorted(folder.rglob("*"))}


def case_path(case):
    return CORPUS / EXPECTED[case]["file"]


def check_error(status, error, verb, path, line, words):
    assert status == 2, error
    lines = error.splitlines()
    assert len(lines) == 1, error
    assert lines[0].startswith(f"bihold liberty {verb}: {path}:{line}: "), lines[0]
    assert words in lines[0], lines[0]


# THE CORPUS

def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CORPUS / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generator_gives_the_committed_files():
    generator = load_generator()
    made = generator.files(BASE.read_text(encoding="utf-8"))
    for name, text in made.items():
        assert (CORPUS / name).read_bytes() == text.encode("utf-8"), name
    assert {name for name, _, _ in generator.CHANGES} == set(CASES)
    assert {EXPECTED[case]["file"] for case in CASES} == {f"{case}.lib" for case in CASES}
    assert {p.name for p in CORPUS.glob("*.lib")} == set(made) | {"base.lib"}


def test_base_and_partner_read():
    base = read(BASE)
    partner = read(PARTNER)
    assert [cell.name for cell in base.groups("cell")] == ["bh_inv_1", "bh_dff_1"]
    assert [cell.name for cell in partner.groups("cell")] == ["bh_inv_2", "bh_dff_2"]
    assert base.name == partner.name == "bh_base_tt_025C_1v80"


@pytest.mark.parametrize("case", CASES)
def test_reader_reports_case(case):
    path = case_path(case)
    expected = EXPECTED[case]
    with pytest.raises(LibertyError) as info:
        read(path)
    error = info.value
    assert error.file == str(path)
    assert error.line == expected["line"], str(error)
    assert str(error).startswith(f"{path}:{expected['line']}: ")
    assert expected["words"] in error.message


# EVERY CASE AND VERB

CASE_VERBS = [pytest.param(case, verb_id, id=f"{case}-{verb_id}") for case in CASES for verb_id in VERBS]


@pytest.mark.parametrize("case, verb_id", CASE_VERBS)
def test_bad_case_fails_and_writes_nothing(case, verb_id, tmp_path, monkeypatch, capsys):
    verb, output, arguments = VERBS[verb_id]
    path = case_path(case)
    line = EXPECTED[case]["line"]
    words = EXPECTED[case]["words"]
    monkeypatch.chdir(tmp_path)
    corpus = snapshot(CORPUS)

    # fresh output path
    fresh = tmp_path / ("fresh" if output == "folder" else "fresh.lib")
    before = snapshot(tmp_path)
    status, error = run(verb, arguments(path, fresh), capsys)
    check_error(status, error, verb, path, line, words)
    assert not fresh.exists()
    assert snapshot(tmp_path) == before

    # output already there
    if output is not None:
        if output == "folder":
            existing = tmp_path / "existing"
            existing.mkdir()
        else:
            existing = tmp_path / "existing.lib"
            existing.write_bytes(EARLIER_OUTPUT)
        before = snapshot(tmp_path)
        status, error = run(verb, arguments(path, existing), capsys)
        check_error(status, error, verb, path, line, words)
        assert snapshot(tmp_path) == before

    assert snapshot(CORPUS) == corpus


# BASE AND MISSING INPUT

@pytest.mark.parametrize("verb_id", VERBS)
def test_base_passes(verb_id, tmp_path, monkeypatch, capsys):
    verb, output, arguments = VERBS[verb_id]
    monkeypatch.chdir(tmp_path)
    out = tmp_path / ("out" if output == "folder" else "out.lib")
    status, error = run(verb, arguments(BASE, out), capsys)
    assert status == 0, error
    if output == "folder":
        assert sorted(p.name for p in out.iterdir() if p.suffix == ".lib") == ["bh_dff_1.lib", "bh_inv_1.lib"]
    elif output == "file":
        read(out)


def test_diff_of_base_and_partner(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status, error = run("diff", [BASE, PARTNER], capsys)
    assert status == 1, error


@pytest.mark.parametrize("verb_id", VERBS)
def test_missing_input_fails(verb_id, tmp_path, monkeypatch, capsys):
    verb, output, arguments = VERBS[verb_id]
    missing = tmp_path / "missing.lib"
    monkeypatch.chdir(tmp_path)
    out = tmp_path / ("out" if output == "folder" else "out.lib")
    before = snapshot(tmp_path)
    status, error = run(verb, arguments(missing, out), capsys)
    assert status == 2, error
    lines = error.splitlines()
    assert len(lines) == 1, error
    assert lines[0].startswith(f"bihold liberty {verb}: "), lines[0]
    assert str(missing) in lines[0], lines[0]
    assert snapshot(tmp_path) == before
