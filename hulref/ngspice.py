"""Thin ctypes wrapper around the ngspice shared library."""

import ctypes
import ctypes.util
import re

import numpy as np

FALLBACK_LIBRARY = "/usr/local/lib/libngspice.so"

# Settings shared with the sign-off tool's own .spiceinit
SETTINGS = (
    "set ngbehavior=hsa",
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
)

# A missing command or vector is only a note or a warning in ngspice, so we
# treat both as errors to avoid reading on after a typo in a deck.
ERROR_LINE = re.compile(
    r"^\s*(Error|error)|simulation\(s\) aborted|no such command available|Warning from checkvalid"
)


class NgspiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(_Complex)),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def is_error_line(line):
    return bool(ERROR_LINE.search(line))


class _Library:
    """The loaded library and its callbacks.

    The library holds one global simulator, so it is loaded and initialised
    once per process and every Session shares it.
    """

    def __init__(self):
        path = ctypes.util.find_library("ngspice") or FALLBACK_LIBRARY
        try:
            self.dll = ctypes.CDLL(path)
        except OSError as error:
            raise NgspiceError(f"cannot load the ngspice library {path}: {error}") from error

        self.dll.ngSpice_Init.argtypes = [
            _SendChar, _SendStat, _ControlledExit, _SendData, _SendInitData, _BGThreadRunning,
            ctypes.c_void_p,
        ]
        self.dll.ngSpice_Init.restype = ctypes.c_int
        self.dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.dll.ngSpice_Command.restype = ctypes.c_int
        self.dll.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.dll.ngSpice_Circ.restype = ctypes.c_int
        self.dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        self.lines = []
        self.exited = None

        # Keep the callback objects alive for as long as the library is loaded
        self._callbacks = (
            _SendChar(self._send_char),
            _SendStat(self._send_stat),
            _ControlledExit(self._controlled_exit),
            _SendData(0),
            _SendInitData(0),
            _BGThreadRunning(self._background),
        )
        self.dll.ngSpice_Init(*self._callbacks, None)

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace") if text else ""
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _controlled_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def _background(self, running, ident, user):
        return 0


_library = None


def _shared_library():
    global _library
    if _library is None:
        _library = _Library()
    return _library


class Session:
    def __init__(self):
        self._lib = _shared_library()
        self.output = []
        for setting in SETTINGS:
            self.command(setting)

    def _check(self, what, status, start):
        lines = self._lib.lines[start:]
        self.output.extend(lines)
        errors = [line for line in lines if is_error_line(line)]
        if self._lib.exited is not None:
            status_text = self._lib.exited
            self._lib.exited = None
            raise NgspiceError(f"ngspice exited (status {status_text}) during {what}")
        if errors:
            raise NgspiceError(f"{what}: " + " | ".join(line.strip() for line in errors))
        if status != 0:
            raise NgspiceError(f"{what}: ngspice returned {status}")
        return lines

    def command(self, text):
        """Run one command and return the lines it printed."""
        start = len(self._lib.lines)
        status = self._lib.dll.ngSpice_Command(text.encode())
        return self._check(f"command '{text}'", status, start)

    def circuit(self, lines):
        """Load a circuit given as a list of netlist lines, title first."""
        lines = [str(line) for line in lines]
        if not lines:
            raise NgspiceError("empty circuit")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        encoded = [line.encode() for line in lines]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        start = len(self._lib.lines)
        status = self._lib.dll.ngSpice_Circ(array)
        return self._check("circuit load", status, start)

    def vector(self, name):
        """A vector of the current plot as a numpy array (float or complex)."""
        info = self._lib.dll.ngGet_Vec_Info(name.encode())
        if not info:
            match = re.fullmatch(r"\s*v\((.+)\)\s*", name, re.IGNORECASE)
            if match:
                info = self._lib.dll.ngGet_Vec_Info(match.group(1).encode())
        if not info:
            raise NgspiceError(f"no vector {name}")
        vector = info.contents
        length = vector.v_length
        if vector.v_realdata:
            return np.array(vector.v_realdata[:length], dtype=float)
        if vector.v_compdata:
            data = vector.v_compdata[:length]
            return np.array([complex(point.real, point.imag) for point in data])
        raise NgspiceError(f"vector {name} holds no data")
