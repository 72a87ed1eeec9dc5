import pytest

from novolt.elogic.engine import Engine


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
