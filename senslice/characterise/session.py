"""One ngspice session through the shared library: a circuit is loaded once,
and its parameters are stepped with alterparam and reset between runs."""

import ctypes
import ctypes.util
import math
from pathlib import Path

import numpy as np

from senslice.characterise.ngspice import OSDI, SimulationError, model_lines
from senslice.kit import check_kit
from senslice.slice import KIT

LIBRARY_NAMES = ("ngspice", "libngspice.so.0", "/usr/local/lib/libngspice.so")


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_library = None
_used = False


def _load():
    global _library
    if _library is not None:
        return _library
    for name in LIBRARY_NAMES:
        path = ctypes.util.find_library(name) if "/" not in name and "." not in name else name
        if not path:
            continue
        try:
            _library = ctypes.CDLL(path)
            break
        except OSError:
            continue
    if _library is None:
        raise SimulationError("libngspice is not installed: the characteriser needs ngspice's shared library")
    _library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    _library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    _library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    _library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    return _library


class Session:
    """A circuit in ngspice's shared library. Only one can live in a process."""

    def __init__(self, deck: str, folder: Path):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = []
        self.exited = False
        library = _load()
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *a: 0), _EXIT(self._exit),
                           _SEND_DATA(lambda *a: 0), _SEND_INIT(lambda *a: 0), _BG_RUNNING(lambda *a: 0))
        library.ngSpice_Init(*self._callbacks, None)
        self.library = library
        # a second circuit in one process loses the kit's PSP models, so every
        # session runs in a process of its own
        global _used
        if _used:
            raise SimulationError("a process runs one ngspice session only; start the job in a new process")
        _used = True
        for command in ("set ngbehavior=hsa", "set num_threads=1", f"osdi '{check_kit(KIT) / OSDI}'"):
            library.ngSpice_Command(command.encode())
        self.log.clear()
        (self.folder / "deck.sp").write_text(deck)
        lines = [line.encode() for line in deck.splitlines()] + [b".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        library.ngSpice_Circ(array)
        self._check("loading the circuit")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _check(self, what):
        errors = [line for line in self.log if line.lower().startswith(("error", "fatal"))
                  or "could not find a valid modelname" in line.lower() or "timestep too small" in line.lower()]
        if errors or self.exited:
            (self.folder / "session.log").write_text("\n".join(self.log) + "\n")
            raise SimulationError(f"{self.folder}: ngspice failed while {what}: "
                                  f"{errors[0] if errors else 'ngspice exited'}")

    def command(self, text: str):
        self.log.clear()
        self.library.ngSpice_Command(text.encode())
        self._check(text)

    def alter(self, **parameters):
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.6g}")
        self.command("reset")

    def pwl(self, source: str, points):
        """New (time, level) points for a PWL source, in seconds and volts. Unlike alter,
        which resets the circuit, this keeps the loaded circuit."""
        times = [time for time, _ in points]
        if len(points) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
            raise SimulationError(f"{self.folder}: the points of {source} do not run forward in time: {points}")
        words = " ".join(f"{float(value)!r}" for point in points for value in point)
        self.command(f"alter @{source}[pwl] = [ {words} ]")

    def set(self, device: str, value: float):
        """A new value for a capacitor or resistor, without a reset."""
        self.command(f"alter {device} = {float(value)!r}")

    def tran(self, step_ps: float, stop_ns: float, max_step_ps: float):
        # The stop time goes to ngspice in whole femtoseconds, rounded down and then one
        # added, so that a reader of the time asked for always finds it inside the run.
        stop_fs = math.floor(stop_ns * 1e6) + 1
        self.command(f"tran {step_ps:g}p {stop_fs}f 0 {max_step_ps:g}p")
        time = self.vector("time")
        # ngspice can stop a run short of its end without an error line, and every
        # reader of the waveforms would clamp at the last point
        if time[-1] < stop_ns * 1e-9:
            (self.folder / "session.log").write_text("\n".join(self.log) + "\n")
            raise SimulationError(f"{self.folder}: the transient stopped at {time[-1] * 1e9:.6g} ns, "
                                  f"short of its stop time of {stop_ns:.10g} ns")
        return time

    def op(self):
        self.command("op")

    def vector(self, name: str) -> np.ndarray:
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SimulationError(f"{self.folder}: no vector {name} after the run")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()


def header(corner, netlists) -> list:
    """The models, the temperature and the cells' netlists."""
    return model_lines(corner) + [f".include {Path(path).resolve()}" for path in netlists]


def crossing(time: np.ndarray, wave: np.ndarray, level: float, rising: bool, after: float = 0.0):
    """The first time after 'after' at which wave crosses level in the given sense, or None."""
    above = wave >= level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and not above[index] and above[index - 1]:
            break
    else:
        return None
    t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def integral(time: np.ndarray, wave: np.ndarray, start: float, stop: float) -> float:
    """The integral of wave from start to stop, by the trapezoid rule on the solver's points."""
    if len(time) < 2 or len(time) != len(wave):
        raise SimulationError("an integral over empty or unequal waveforms")
    if start < time[0] or stop > time[-1] or stop < start:
        raise SimulationError(f"an integral from {start:.4g} to {stop:.4g} s lies outside the run, "
                              f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.interp(t, time, wave)
    return float(np.sum((w[1:] + w[:-1]) * np.diff(t)) / 2)
