import numpy as np
import pytest

from novolt.spice.cache import Cache, CacheError, key
from novolt.spice.session import SpiceError

DECK = "vin a 0 0.7\nr1 a b 1k\nc1 b 0 1f\n"
COMMANDS = ["tran 1p 10p"]
SAVE = ["v(b)"]


class CountingSession:
    def __init__(self):
        self.calls = 0

    def run(self, deck, commands, save):
        self.calls += 1
        return {"v(b)": np.array([0.0, 0.31, 0.52, 0.66]), "time": np.array([0.0, 3e-12, 7e-12, 1e-11])}


class FailingSession:
    def __init__(self):
        self.calls = 0

    def run(self, deck, commands, save):
        self.calls += 1
        raise SpiceError("ngspice failed while running tran: timestep too small")


def stored(folder):
    return sorted(folder.rglob("*.npz"))


# hits and misses

def test_hit_returns_stored_vectors_without_running(tmp_path):
    cache, session = Cache(tmp_path), CountingSession()
    first = cache.run(session, DECK, COMMANDS, SAVE)
    second = cache.run(session, DECK, COMMANDS, SAVE)
    assert session.calls == 1
    assert sorted(second) == ["time", "v(b)"]
    for name in first:
        assert np.array_equal(first[name], second[name])
    assert len(stored(tmp_path)) == 1


def test_key_depends_on_deck_commands_and_save():
    base = key(DECK, COMMANDS, SAVE)
    assert key(DECK, COMMANDS, SAVE) == base
    assert key(DECK.replace("1k", "2k"), COMMANDS, SAVE) != base
    assert key(DECK, ["tran 1p 20p"], SAVE) != base
    assert key(DECK, ["alter c1=2f", *COMMANDS], SAVE) != base
    assert key(DECK, COMMANDS, ["v(a)"]) != base


def test_different_deck_runs_again(tmp_path):
    cache, session = Cache(tmp_path), CountingSession()
    cache.run(session, DECK, COMMANDS, SAVE)
    cache.run(session, DECK.replace("1k", "2k"), COMMANDS, SAVE)
    cache.run(session, DECK, ["tran 1p 20p"], SAVE)
    assert session.calls == 3
    assert len(stored(tmp_path)) == 3


# failed and damaged entries

def test_failed_run_stores_nothing(tmp_path):
    cache, session = Cache(tmp_path), FailingSession()
    for _ in range(2):
        with pytest.raises(SpiceError, match="timestep too small"):
            cache.run(session, DECK, COMMANDS, SAVE)
    assert session.calls == 2
    assert stored(tmp_path) == []
    assert cache.get(key(DECK, COMMANDS, SAVE)) is None


def test_overwritten_bytes_are_refused(tmp_path):
    cache = Cache(tmp_path)
    cache.run(CountingSession(), DECK, COMMANDS, SAVE)
    path = cache.path(key(DECK, COMMANDS, SAVE))
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 16] = bytes(16)
    path.write_bytes(bytes(data))
    with pytest.raises(CacheError, match="remove it"):
        cache.run(CountingSession(), DECK, COMMANDS, SAVE)


def test_changed_value_under_old_digest_is_refused(tmp_path):
    cache = Cache(tmp_path)
    cache.run(CountingSession(), DECK, COMMANDS, SAVE)
    path = cache.path(key(DECK, COMMANDS, SAVE))
    with np.load(path) as entry:
        contents = {name: entry[name] for name in entry.files}
    contents["v(b)"] = contents["v(b)"].copy()
    contents["v(b)"][2] = 0.53
    np.savez(path, **contents)
    with pytest.raises(CacheError, match="does not match its checksum"):
        cache.run(CountingSession(), DECK, COMMANDS, SAVE)


def test_truncated_entry_is_refused(tmp_path):
    cache = Cache(tmp_path)
    cache.run(CountingSession(), DECK, COMMANDS, SAVE)
    path = cache.path(key(DECK, COMMANDS, SAVE))
    path.write_bytes(path.read_bytes()[:40])
    with pytest.raises(CacheError, match="cannot be read"):
        cache.get(key(DECK, COMMANDS, SAVE))
