"""libngspice through ctypes, one session per worker process."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

from novolt.kit import Kit
from novolt.spice.numbers import spice_number

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|\berror:|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"no such command|unable to open|unable to find|could not find|is not a valid|undefined parameter|"
    r"too (few|many) parameters|unknown (model|subckt|device)|gmin stepping failed|source stepping failed",
    re.I,
)
TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.I)


class SpiceError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_LIBRARY = None
_OUTPUT = []
_EXITED = []
_CALLBACKS = []


def _library():
    """libngspice is loaded once per process, since it cannot be loaded twice."""
    global _LIBRARY
    if _LIBRARY is not None:
        return _LIBRARY
    name = os.environ.get("NOVOLT_LIBNGSPICE") or ctypes.util.find_library("ngspice") or "libngspice.so.0"
    try:
        library = ctypes.CDLL(name)
    except OSError as error:
        raise SpiceError(f"cannot load libngspice ({name}): {error}") from None

    # output, status and exit callbacks
    def send_char(text, ident, user):
        _OUTPUT.append(text.decode(errors="replace"))
        return 0

    def send_status(text, ident, user):
        return 0

    def controlled_exit(status, unload, quit_, ident, user):
        _EXITED.append(status)
        return 0

    _CALLBACKS[:] = [_SEND_CHAR(send_char), _SEND_STATUS(send_status), _EXIT(controlled_exit)]
    library.ngSpice_Init(*_CALLBACKS, None, None, None, None)
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    _LIBRARY = library
    return library


class Session:
    """One libngspice instance with one circuit loaded at a time; every point ends with destroy all."""

    def __init__(self, folder, kit=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.kit = kit or Kit()
        self.library = _library()
        self.loaded = None
        self.points = 0

        # session options
        self._command("set num_threads=1")
        self._command("set norefvalue")
        self._command("set ng_nomodcheck")
        # OSDI model, once per process
        if not getattr(Session, "_osdi_loaded", False):
            self._command(f"osdi {self.kit.osdi}")
            self._raise_on_errors("loading the OSDI model")
            Session._osdi_loaded = True

    def _command(self, text):
        if _EXITED:
            raise SpiceError(f"libngspice asked to exit with status {_EXITED[0]}; the session cannot go on")
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"ngspice refused the command {text!r}")

    def _raise_on_errors(self, what, start=0, tolerated=None):
        found = [line for line in _OUTPUT[start:] if ERROR.search(line.removeprefix("stderr ").removeprefix("stdout "))
                 and not (tolerated and tolerated.search(line))]
        if found or _EXITED:
            detail = "; ".join(line.strip() for line in found[:3]) or f"exit status {_EXITED[0]}"
            raise SpiceError(f"ngspice failed while {what}: {detail}")

    def load(self, deck):
        """Load the circuit, unless this very text is loaded already."""
        if deck == self.loaded:
            return

        # drop the previous circuit
        if self.loaded is not None:
            self._command("remcirc")
            self.loaded = None
        start = len(_OUTPUT)
        lines = deck.strip().split("\n")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        loaded = self.library.ngSpice_Circ(array) == 0
        try:
            if not loaded:
                raise SpiceError("ngspice could not load the circuit")
            self._raise_on_errors("loading the circuit", start)
            if "circuit not parsed" in "".join(_OUTPUT[start:]).lower():
                raise SpiceError("ngspice could not parse the circuit")
        except SpiceError:
            # Remove a circuit that failed to load, or it stays in ngspice's list.
            if loaded:
                self.library.ngSpice_Command(b"remcirc")
            raise
        self.loaded = deck

    def analyse(self, commands, save, tolerated=None):
        """Run the commands on the loaded circuit and return the saved vectors by their requested names. A line that
        the pattern tolerated matches is no failure, though it matches ERROR."""
        if self.loaded is None:
            raise SpiceError("no circuit is loaded")
        if len(_OUTPUT) > 4000:
            del _OUTPUT[:-1000]
        start = len(_OUTPUT)
        # Save names in lower case, since ngspice saves nothing for a node named in upper case.
        self._command("save " + " ".join(name.lower() for name in save))
        for command in commands:
            self._command(command)
        self._raise_on_errors(f"running {'; '.join(commands)[:120]}", start, tolerated)

        # saved vectors, then destroy all
        try:
            found = self._vectors(save)
            for command in commands:
                if match := TRAN.match(command):
                    stop, end = spice_number(match[2]), found.get("time")
                    if end is None or not len(end) or end[-1] < stop * (1 - 1e-9):
                        raise SpiceError(f"the transient stopped short of {stop:g} s")
        finally:
            self._command("destroy all")
            self.points += 1
        return found

    def run(self, deck, commands, save, tolerated=None):
        self.load(deck)
        return self.analyse(commands, save, tolerated)

    def _vectors(self, save):
        plot = self.library.ngSpice_CurPlot()
        if not plot:
            raise SpiceError("ngspice produced no plot")
        names, at = [], 0
        listing = self.library.ngSpice_AllVecs(plot)
        while listing[at]:
            names.append(listing[at].decode())
            at += 1
        available = {name.lower(): name for name in names}
        found = {}
        for wanted in [*save, "time"]:
            key = wanted.lower()
            candidates = [key]
            if match := re.fullmatch(r"v\((\S+)\)", key):
                candidates.append(match[1])
            if match := re.fullmatch(r"i\((\S+)\)", key):
                candidates.append(f"{match[1]}#branch")
            name = next((available[each] for each in candidates if each in available), None)
            if name is None:
                if wanted == "time":
                    continue
                raise SpiceError(f"ngspice saved no vector {wanted}; the plot holds {', '.join(names[:12])}")
            info = self.library.ngGet_Vec_Info(f"{plot.decode()}.{name}".encode())
            if not info or not info.contents.realdata:
                raise SpiceError(f"vector {wanted} has no real data")
            length = info.contents.length
            values = np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()
            if not np.isfinite(values).all():
                raise SpiceError(f"vector {wanted} holds values that are not finite")
            found[wanted] = values
        return found

    def output(self, last=40):
        return "".join(line + "\n" for line in _OUTPUT[-last:])


def header(kit, corner="tt", temperature=25.0):
    return f".include {kit.models(corner)}\n.temp {temperature:g}\n"
