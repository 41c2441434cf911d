# ------------------------------------------------------------------------------
# engine.py: one ngspice process through libngspice
# ------------------------------------------------------------------------------

import ctypes
import ctypes.util
import os

import numpy as np

LIBRARY_PATHS = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")

# simulator options of every run, as sign-off's own runs use them
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=8e-14"



class SpiceError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p),
                ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _find_library():
    for path in LIBRARY_PATHS:
        if os.path.exists(path):
            return path
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise SpiceError("libngspice is not installed")


class Spice:
    """A single libngspice instance; only one may exist in a process."""

    _taken = False

    def __init__(self, folder, log_name="ngspice.log"):
        if Spice._taken:
            raise SpiceError("libngspice holds one circuit per process")
        Spice._taken = True
        self.folder = folder
        os.makedirs(folder, exist_ok=True)
        self.log = open(os.path.join(folder, log_name), "w")
        self.lines = []
        self.exited = None
        self.runs = 0

        # callbacks are kept on the instance so they outlive this call
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *a: 0),
                           _EXIT(self._exit), _RUNNING(lambda *a: 0))
        self.lib = ctypes.CDLL(_find_library())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, self._callbacks[3], None)

    # --------------------------------------------------------------------------
    # callbacks
    # --------------------------------------------------------------------------

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        self.log.write(f"ngspice exit {status}\n")
        return 0

    # --------------------------------------------------------------------------
    # commands
    # --------------------------------------------------------------------------

    def command(self, text):
        mark = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.exited is not None:
            raise SpiceError(f"ngspice failed on '{text}'")
        # a clean load and run print nothing on stderr, and ngspice drops a bad line with
        # only a warning there, so every stderr line voids the command
        for line in self.lines[mark:]:
            if line.startswith("stderr"):
                raise SpiceError(f"ngspice on '{text}': {line}")

    def load(self, deck_path):
        for setting in ("set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck"):
            self.command(setting)
        self.command(f"source {deck_path}")

    def _vector_info(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SpiceError(f"no vector {name}")
        info = pointer.contents
        if not info.v_realdata:
            raise SpiceError(f"vector {name} holds no real data")
        return info

    def vector(self, name):
        info = self._vector_info(name)
        if info.v_length < 2:
            raise SpiceError(f"vector {name} holds fewer than two points")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def vector_scalar(self, name):
        info = self._vector_info(name)
        if info.v_length != 1:
            raise SpiceError(f"vector {name} is not a single value")
        return float(info.v_realdata[0])

    def tran(self, step, stop, vectors, max_step=None):
        """One transient run; returns time and the named vectors."""
        max_step = max_step if max_step is not None else 10 * step
        self.runs += 1
        self.command(f"tran {step:.6g} {stop:.6g} 0 {max_step:.6g}")
        result = {"time": self.vector("time")}
        for name in vectors:
            result[name] = self.vector(name)
        if result["time"][-1] < stop * (1 - 1e-9):
            raise SpiceError(f"run ended at {result['time'][-1]:.4g} s, before {stop:.4g} s")
        self.command("destroy all")
        return result

    def operating_point(self, vectors):
        self.runs += 1
        self.command("op")
        result = {name: self.vector_scalar(name) for name in vectors}
        self.command("destroy all")
        return result

    def close(self):
        self.log.close()
