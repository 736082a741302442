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
