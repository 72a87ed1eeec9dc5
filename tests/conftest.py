import shutil
from pathlib import Path

import pytest

from novolt.characterise import Context
from novolt.elogic.engine import Engine

# the written R library, which the path, OpenSTA and SPEF tests read
LIBRARY = Path("build/lib/tt/novolt_R_tt.lib")


@pytest.fixture
def engine_calls(monkeypatch):
    """engine_calls(name) wraps that Engine method and gives the list of engines that call it, in order."""

    def watch(name):
        calls = []
        method = getattr(Engine, name)

        def counted(self, *args, **options):
            calls.append(self)
            return method(self, *args, **options)

        monkeypatch.setattr(Engine, name, counted)
        return calls

    return watch


@pytest.fixture(scope="module")
def libraries():
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) must be on PATH")
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; novolt build writes it")
    return [LIBRARY]


@pytest.fixture(scope="module")
def context():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; run the tests from the repository root after novolt build")
    return Context("build")
