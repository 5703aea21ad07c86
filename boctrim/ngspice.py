"""ngspice in the same process, through libngspice, so that one model load serves many runs."""

import ctypes
import ctypes.util
import os
import re

import numpy as np

LIBRARY = os.environ.get("BOCTRIM_LIBNGSPICE", "libngspice.so.0")

# lines that void a run, as ngspice prints them
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|could not find a valid modelname|^\s*undefined parameter|"
    r"too (few|many) parameters for subcircuit",
    re.IGNORECASE,
)


# An operating point that ngspice finds by another method after one has failed is a solution. A
# numeric error inside the failed attempt (the kit's high-sheet poly model can overflow there)
# belongs to that attempt alone.
STEPPING_STARTS = re.compile(r"^\s*Note: Starting (dynamic gmin|true gmin|source) stepping", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"^\s*Warning: (dynamic gmin|true gmin|source) stepping failed", re.IGNORECASE)
STEPPING_COMPLETED = re.compile(r"^\s*Note: (dynamic gmin|true gmin|source) stepping completed", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def failures(lines):
    """Lines that void a run, less the errors of a stepping attempt that failed before a later one completed."""
    failed, inside, abandoned = [], None, []
    for line in lines:
        if STEPPING_STARTS.search(line):
            inside = []
        elif STEPPING_FAILED.search(line) and inside is not None:
            abandoned += inside
            inside = None
        elif STEPPING_COMPLETED.search(line) and inside is not None:
            failed += inside
            inside, abandoned = None, []
        elif FAILURE.search(line):
            (failed if inside is None else inside).append(line)
    return failed + (inside or []) + abandoned


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# vector type of a node voltage in ngspice's sim.h
_VOLTAGE = 3


def user_init():
    """The lines of the .spiceinit that batch ngspice reads and libngspice does not."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = os.path.join(folder, ".spiceinit")
    try:
        with open(path) as init:
            return [line.strip() for line in init if line.strip() and not line.startswith("*")]
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from None


class Session:
    """One circuit loaded into libngspice. Every command's output is kept and checked."""

    def __init__(self, deck_path, log_path=None, init_lines=()):
        try:
            self._library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SimulationError(f"libngspice not found: {error}") from None
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lines = []
        self._log = open(log_path, "a") if log_path else None
        self._exited = False
        # keep the callbacks alive as long as the library can call them
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        for line in init_lines:
            self.command(line)
        self.command(f"source {deck_path}")

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        return 0

    def _exit(self, status, *_):
        self._exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        self._library.ngSpice_Command(text.encode())
        new = self.lines[start:]
        failed = failures(new)
        if failed or self._exited:
            raise SimulationError(f"'{text}': " + (failed[0] if failed else "ngspice exited"))
        return new

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def voltages(self):
        """Every node voltage of the last operating point, by node name; device-internal nodes are left out."""
        plot = self._library.ngSpice_CurPlot()
        names = self._library.ngSpice_AllVecs(plot)
        found = {}
        index = 0
        while names and names[index]:
            name = names[index].decode()
            index += 1
            info = self._library.ngGet_Vec_Info(plot + b"." + name.encode())
            if "#" in name or not info or info.contents.type != _VOLTAGE:
                continue
            if info.contents.length != 1:
                raise SimulationError(f"{plot.decode()} is no operating point")
            found[name] = info.contents.real[0]
        if not found:
            raise SimulationError("no node voltages in the last plot")
        return found

    def use(self, title):
        """Make the newest loaded circuit of that title the current one."""
        for line in self.command("setcirc"):
            fields = line.strip().split("\t")
            if len(fields) >= 2 and fields[-1].strip() == title and fields[-2].isdigit():
                self.command(f"setcirc {fields[-2]}")
                return
        raise SimulationError(f"no circuit '{title}' is loaded")

    def close(self):
        if self._log:
            self._log.close()
