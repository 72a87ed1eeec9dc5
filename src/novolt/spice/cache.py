"""Results of ngspice runs, stored under the SHA-256 of the deck text and the point's commands."""

import hashlib
import io
import json
import os
from pathlib import Path

import numpy as np


class CacheError(Exception):
    pass


def key(deck, commands, save):
    text = json.dumps({"deck": deck, "commands": list(commands), "save": list(save)}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def _digest(vectors):
    digest = hashlib.sha256()
    for name in sorted(vectors):
        digest.update(name.encode())
        digest.update(np.ascontiguousarray(vectors[name], dtype=np.float64).tobytes())
    return digest.hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, digest):
        return self.folder / digest[:2] / f"{digest}.npz"

    def get(self, digest):
        """The stored vectors, or None. An entry whose contents do not match its checksum is refused."""
        path = self.path(digest)
        if not path.is_file():
            return None
        try:
            with np.load(path, allow_pickle=False) as stored:
                vectors = {name: stored[name] for name in stored.files if name != "__digest__"}
                written = str(stored["__digest__"])
        except Exception as error:
            raise CacheError(f"the cache entry {path} cannot be read ({error}); remove it") from None
        if written != _digest(vectors):
            raise CacheError(f"the cache entry {path} does not match its checksum; remove it")
        return vectors

    def put(self, digest, vectors):
        path = self.path(digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        buffer = io.BytesIO()
        np.savez(buffer, __digest__=np.array(_digest(vectors)), **vectors)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_bytes(buffer.getvalue())
        temporary.replace(path)

    def run(self, session, deck, commands, save):
        """A stored result where there is one; otherwise ngspice runs, and only a run that succeeded is stored."""
        digest = key(deck, commands, save)
        found = self.get(digest)
        if found is not None:
            return found
        vectors = session.run(deck, commands, save)
        self.put(digest, vectors)
        return vectors
