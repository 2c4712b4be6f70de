# ----------------------------------------------------------------------------
# conftest.py   shared fixtures of the safesize tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from safesize import cells

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def relaxed():
    return cells.activate()


@pytest.fixture(scope="session")
def built(tmp_path_factory, relaxed):
    """Every cell drawn once into a temporary build folder."""
    from safesize.cli import build_cells

    root = tmp_path_factory.mktemp("build")
    rows = build_cells([], root / "gds", root / "lef")
    return root, {row[0]: row for row in rows}
