"""Fixtures shared by the bench tests"""

import shutil

# Import hoist before numpy so that its BLAS setting takes effect
import hoist  # noqa: F401
import pytest

from test_xschem_benches import copy_project, make_benches


@pytest.fixture(scope="session")
def decks(tmp_path_factory):
    """The benches netlisted by make benches from a copy of the committed schematics."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    folder = tmp_path_factory.mktemp("project")
    copy_project(folder)
    print(f"make benches in {folder}")
    result = make_benches(folder)
    print(result.stdout)
    assert result.returncode == 0, f"make benches failed:\n{result.stdout}{result.stderr}"
    return folder / "build" / "benches"
