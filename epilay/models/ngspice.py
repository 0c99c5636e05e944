"""ngspice sessions through libngspice."""

from __future__ import annotations

import concurrent.futures
import ctypes
import multiprocessing
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = Path("/usr/local/lib/libngspice.so")
MODEL_FILE = "sky130A/libs.tech/combined/sky130.lib.spice"
START = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

# log lines that make a run worthless
ERROR = re.compile(r"^\s*(?:stderr\s+)?(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"Undefined parameter|Unable to open input file|Could not find (?:include|library) file|"
                   r"Too (?:few|many) parameters for subcircuit|unknown subckt|no circuit loaded|"
                   r"measure .* failed|failed!$", re.IGNORECASE)


class SpiceError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_opened: list[Session] = []


def model_file() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root) / MODEL_FILE


class Session:
    """One circuit in this process. libngspice loads the kit's models more slowly each time a
    circuit is loaded again in the same process, so a second load is refused."""

    def __init__(self, folder: Path, label: str, library: Path = LIBRARY):
        if _opened:
            raise SpiceError(f"{label}: this process already ran {_opened[0].label}; one session per process")
        self.folder, self.label = Path(folder), label
        self.folder.mkdir(parents=True, exist_ok=True)
        self.lines: list[str] = []
        self.exited = False
        self.loaded = False

        # load the library in this folder, with one thread per run
        if not Path(library).exists():
            raise SpiceError(f"{label}: no ngspice library at {library}")
        os.environ["OMP_NUM_THREADS"] = "1"
        (self.folder / ".spiceinit").write_text("\n".join(START) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(self.folder)
        self.library = ctypes.CDLL(str(library))
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]

        # keep the callbacks alive as long as the session
        self._callbacks = (_SEND_CHAR(self._output), _SEND_STAT(lambda *_: 0), _EXIT(self._exit),
                           _SEND_DATA(lambda *_: 0), _SEND_INIT(lambda *_: 0), _BACKGROUND(lambda *_: 0))
        self.library.ngSpice_Init(*self._callbacks, None)
        _opened.append(self)
        for line in START:
            self.command(line, "start")

    def _output(self, text, _id, _user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_, _id, _user):
        self.exited = True
        self.lines.append(f"stderr ngspice asked to exit with status {status}")
        return 0

    def _errors(self, since: int) -> list[str]:
        return [line.strip() for line in self.lines[since:] if ERROR.search(line.removeprefix("stdout ").removeprefix("stderr "))]

    def _fail(self, bench: str, what: str):
        self.save_log()
        raise SpiceError(f"{self.label}: {bench}: {what}; see {self.folder / 'ngspice.log'}")

    def load(self, lines: list[str], bench: str = "circuit"):
        """Load the circuit, title line first."""
        if self.loaded:
            self._fail(bench, "a second circuit in one session")
        for line in lines:
            for word in re.findall(r"^\s*\.(?:lib|include)\s+\"?([^\s\"]+)", line, re.IGNORECASE):
                if not Path(word).exists():
                    self._fail(bench, f"no model or netlist file {word}")
        since = len(self.lines)
        text = [line.encode() for line in [*lines, ".end"]]
        array = (ctypes.c_char_p * (len(text) + 1))(*text, None)
        status = self.library.ngSpice_Circ(array)
        found = self._errors(since)
        if status or found or self.exited:
            self._fail(bench, "ngspice refused the circuit: " + "; ".join(found[:3] or [f"status {status}"]))
        self.loaded = True

    def command(self, text: str, bench: str) -> list[str]:
        """Run one command and give its output lines."""
        since = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        found = self._errors(since)
        if status or found or self.exited:
            self._fail(bench, f"{text.split()[0] if text.split() else text!r} failed: "
                       + "; ".join(found[:3] or [f"status {status}"]))
        return [line.removeprefix("stdout ") for line in self.lines[since:]]

    def vector(self, name: str, bench: str) -> np.ndarray:
        """A real vector of the current plot, copied out."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            self._fail(bench, f"no vector {name}")
        values = np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
        if not np.isfinite(values).all():
            self._fail(bench, f"vector {name} holds a value that is not finite")
        return values

    def measure(self, text: str, bench: str) -> float:
        """The value of one meas command, such as 'meas tran delay trig ... targ ...'."""
        words = text.split()
        if len(words) < 3 or words[0].lower() not in ("meas", "measure"):
            self._fail(bench, f"not a measure: {text!r}")
        name = words[2].lower()
        output = self.command(text, bench)
        for line in output:
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                try:
                    return float(match.group(1))
                except ValueError:
                    break
        self._fail(bench, f"measure {name} gave no value")

    def save_log(self):
        (self.folder / "ngspice.log").write_text("\n".join(self.lines) + "\n")


def cores() -> int:
    """The cores that this process may run on."""
    return len(os.sched_getaffinity(0))


def pool(function, tasks: list, jobs: int | None = None):
    """Run function(task) for each task, each in a fresh process, and yield (task, result) as
    they finish. The pool size is a count; no run has a time limit."""
    workers = max(1, min(jobs or cores(), len(tasks) or 1))
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context,
                                                max_tasks_per_child=1) as executor:
        futures = {executor.submit(function, task): task for task in tasks}
        try:
            for future in concurrent.futures.as_completed(futures):
                yield futures[future], future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
