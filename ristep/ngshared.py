"""ngspice as a shared library, so one loaded deck can be run many times with altered sources."""

import ctypes
import ctypes.util

import numpy as np

LIBRARY = "libngspice.so.0"


class SharedError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One ngspice instance in this process. Errors that ngspice prints raise SharedError."""

    def __init__(self, log_path=None):
        try:
            self.lib = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SharedError(f"cannot load {LIBRARY} ({error})") from None
        self.lines = []
        self.errors = []
        self.exited = None
        self.log = open(log_path, "w") if log_path else None
        # keep the callbacks referenced for the library's lifetime
        self._callbacks = (SEND_CHAR(self._char), SEND_STAT(self._stat), CONTROLLED_EXIT(self._exit),
                           BG_RUNNING(self._running))
        self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p,
                                          ctypes.c_void_p, BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                              self._callbacks[3], None)

    def _char(self, text, ident, user):
        line = text.decode(errors="replace")
        if line.startswith("stdout "):
            line = line[7:]
        elif line.startswith("stderr "):
            line = line[7:]
            if "error" in line.lower() and "warning" not in line.lower():
                self.errors.append(line)
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _running(self, running, ident, user):
        return 0

    def command(self, text: str):
        self.errors = []
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0 or self.errors or self.exited is not None:
            detail = "; ".join(self.errors) or f"status {status}"
            raise SharedError(f"ngspice: '{text}' failed: {detail}")

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name: str) -> np.ndarray:
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SharedError(f"ngspice has no real vector {name}")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(info.contents.v_length,)).copy()

    def close(self):
        if self.log:
            self.log.close()
