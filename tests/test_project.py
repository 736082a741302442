import subprocess
import tomllib
from pathlib import Path

import pytest

from bihold import sample
from bihold.char import study
from bihold.char.cell import ROOT, load_named

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIGURATION = ROOT / "signoff" / "cisample.toml"


def test_every_patch_is_a_planted_fault():
    """The sample's three faults of the plan, and the committed-library gate's 5 ps entry in the configuration
    of the library it patches."""
    configurations = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    entries = {path.stem: tomllib.loads(path.read_text()).get("fault", []) for path in configurations}
    names = [entry["patch"] for found in entries.values() for entry in found]
    assert sorted(names) == sorted(str(path.relative_to(ROOT)) for path in PATCHES)
    assert len(entries["cisample"]) == 3
    assert [entry["name"] for entry in entries["bihold"]] == ["committed_entry_5ps"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_fault_patch_says_so_and_applies(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent"], cwd=ROOT, stdin=open(patch), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_signoff_simulates_with_the_characterisation_settings():
    settings, _ = study.load_grid()
    assert tomllib.loads(CONFIGURATION.read_text())["spice"]["options"] == settings.options


@pytest.mark.parametrize("cell_name, library_name", [("bh_dff_tg_1", "cisample"), ("bh_sdff_tg_1", "bihold")])
def test_committed_verilog_comes_from_the_committed_library(cell_name, library_name):
    from bihold.char import verilog
    library = ROOT / "liberty" / f"{library_name}_tt_025C_1v80.lib"
    cell = load_named(cell_name)
    assert (ROOT / "verilog" / f"{cell_name}.v").read_text() == verilog.text(library, cell)


def test_left_out_cells_come_from_the_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\ncisample:liberty:nokit_dff_1/tt_025C_1v80/present  left out\n"
                       "cisample:liberty:other_1/ss_100C_1v60/present  other corner\nplan:cell:x  not built\n")
    assert sample.left_out("tt_025C_1v80", pending=pending) == {"nokit_dff_1"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(sample.SampleError):
        sample.left_out("tt_025C_1v80", pending=tmp_path / "none")


@pytest.mark.parametrize("argv, command", [
    (["lib"], "bihold lib"),
    (["lib", "--libraries", "bihold"], "bihold lib --libraries bihold"),
    (["lib", "--from-raw"], "bihold lib --from-raw"),
])
def test_a_library_run_is_named_as_it_was_called(monkeypatch, argv, command):
    from bihold import cli

    called = {}

    def run_libraries(libraries, corner, build, workers, name, reports, characterise=True):
        called.update(libraries=sorted(libraries), name=name, characterise=characterise)
        return {"failures": []}

    monkeypatch.setattr(sample, "run_libraries", run_libraries)
    assert cli.main(argv) == 0
    assert called["name"] == command and called["characterise"] == ("--from-raw" not in argv)
    assert called["libraries"] == (["bihold_tt_025C_1v80"] if "bihold" in argv else
                                   ["bihold_tt_025C_1v80", "kitflops_tt_025C_1v80"])
