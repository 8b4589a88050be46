"""One ngspice session in this process, through ngspice's shared library.

A deck is loaded once; `alterparam` and `reset` then change its stimulus and the transient runs
again on the same mismatch sample, without a new model load.
"""

import ctypes
import os
from pathlib import Path

from .ngspice import FAILURE, SPICEINIT, STOP
from .waves import Waves

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so")

PRINTER = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXITER = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                          ctypes.c_void_p)


class SessionError(RuntimeError):
    """ngspice reported an error, stopped a transient or quit."""


class Session:
    """The shared library can be started once a process, so a process holds one session."""

    started = False

    def __init__(self, workdir):
        if Session.started:
            raise SessionError("one ngspice session a process")
        Session.started = True
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.log = open(self.workdir / "session.log", "w")
        self.failures = []
        self.library = ctypes.CDLL(LIBRARY)
        # the callbacks must outlive every command, so they are kept on the object
        self.printer = PRINTER(self._print)
        self.status = PRINTER(lambda text, ident, user: 0)
        self.exiter = EXITER(self._exit)
        self.library.ngSpice_Init(self.printer, self.status, self.exiter, None, None, None, None)
        for line in SPICEINIT + ["set wr_singlescale", "set wr_vecnames"]:
            self.command(os.path.expandvars(line))

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        text = line.split(" ", 1)[-1]
        if STOP.search(text) or FAILURE.search(text):
            self.failures.append(line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.failures.append(f"ngspice quit with status {status}")
        return 0

    def command(self, text):
        """Runs one command, and raises if ngspice reported an error while it ran."""
        self.log.write(f"> {text}\n")
        self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if self.failures:
            raise SessionError(f"ngspice failed on '{text}': {self.failures[0]} "
                               f"(see {self.workdir / 'session.log'})")

    def load(self, deck, name):
        path = self.workdir / f"{name}.sp"
        path.write_text(os.path.expandvars(deck))
        self.command(f"source {path}")

    def alter(self, parameters):
        """New values of the deck's parameters, taken by the next transient."""
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:g}")
        self.command("reset")

    def transient(self, step_ns, stop_ns, tmax_ns, vectors, name):
        """One transient from time 0; returns the named vectors."""
        written = self.workdir / f"{name}.txt"
        self.command(f"tran {step_ns:.4g}n {stop_ns:.4g}n 0 {tmax_ns:.4g}n")
        self.command(f"wrdata {written} {' '.join(vectors)}")
        self.command("rusage all")
        self.command("destroy all")
        return Waves(written)
