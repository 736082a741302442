import os
from pathlib import Path

import pytest


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "kit: reads PDK kit files from $PDK_ROOT (deselect with -m 'not kit')"
    )


def _kit_file(relative: str) -> Path:
    """$PDK_ROOT/relative; fails the test (never skips) if it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit tests read the kits in place from $PDK_ROOT")
    path = Path(root) / relative
    if not path.is_file():
        pytest.fail(f"kit file missing: {path}")
    return path


@pytest.fixture(scope="session")
def kit_file():
    """kit_file("sky130A/libs.ref/...") -> Path under $PDK_ROOT, or a failure."""
    return _kit_file


@pytest.fixture
def submitted_constraint_jobs(monkeypatch):
    """submitted_constraint_jobs(cell, corner_name, folder) -> {table name: pairs} of the constraint jobs that
    flow.run_cells hands to the runner, which is stopped before anything runs."""
    from bihold.char import flow
    from bihold.char.corner import from_kit

    class Stop(Exception):
        pass

    def run(cell, corner_name, folder):
        submitted = []

        def capture(jobs, workers=None):
            submitted.extend(jobs)
            raise Stop

        monkeypatch.setattr(flow, "run_all", capture)
        with pytest.raises(Stop):
            flow.run_cells([cell], from_kit(corner_name), "test", 1, folder)
        found = {}
        for table in cell.constraints:
            (job,) = [job for job in submitted if job.meta.get("table") == table.table and
                      job.meta.get("timing_type") == table.timing_type and job.meta.get("pin") == table.pin]
            found[table.name] = job.meta["pairs"]
        return found

    return run
