from pathlib import Path

import pytest

BUILD = Path(__file__).resolve().parents[1] / "build"


@pytest.fixture(scope="session")
def ci_build():
    # The CI sample is built here into the project's build folder, so that a change of the
    # fit or of the tables shows in the tests; CI's own `acxpi run ci` afterwards takes
    # the drive decks and fits from the cache.
    from acxpi.cli import main
    assert main(["run", "ci", "--root", str(BUILD)]) == 0
    return BUILD
