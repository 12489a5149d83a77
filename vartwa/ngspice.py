# ------------------------------------------------------------------------------
# ngspice.py    One shared-library ngspice session for a bench
# ------------------------------------------------------------------------------

import ctypes
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("VARTWA_LIBNGSPICE", "/usr/local/lib/libngspice.so")

# The shared library copies a command into a buffer of 1024 bytes, and a longer one
# arrives cut short with stray bytes after it, so it is refused here.
COMMAND_CHARS = 1023

# Lines that void a run. ngspice keeps going after most of them. Singular-matrix and
# gmin-stepping warnings alone are not among them: the kit's rppd model gives them where a
# resistor carries no DC, and gmin or source stepping then converges.
FAULT = re.compile(r"(?i)^(stderr )?(error|fatal)|timestep too small|"
                   r"no convergence|could not find a valid modelname|unknown (subckt|model)|"
                   r"source stepping failed|transient op")


class SimulationError(RuntimeError):
    pass


def start_up():
    """The lines of the start-up file that signoff names, else the kit's OSDI models.

    The shared library reads .spiceinit only from the working folder and HOME, never from
    SPICE_USERINIT_DIR, so those lines are sent as commands here.
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder:
        path = Path(folder, ".spiceinit")
        if not path.is_file():
            raise SimulationError(f"SPICE_USERINIT_DIR names {folder}, which has no .spiceinit")
        return [line.strip() for line in path.read_text().split("\n") if line.strip() and line.strip()[0] not in "*#"]
    models = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise SimulationError("no OSDI models under $PDK_ROOT/ihp-sg13g2")
    return [f"osdi {path}" for path in models]


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """ngspice in this process, so that every analysis of a bench shares one netlist and one mismatch draw."""

    _library = None
    _active = None

    def __init__(self, log=None):
        self.lines = []
        self.log = log
        Session._active = self
        if Session._library is None:
            # ngspice can be initialised once in a process, and the OSDI models loaded once.
            library = ctypes.CDLL(LIBRARY)
            Session._callbacks = (_SEND_CHAR(Session._output), _SEND_STAT(lambda *_: 0), _EXIT(Session._exit))
            library.ngSpice_Init(*Session._callbacks, None, None, None)
            library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
            library.ngSpice_CurPlot.restype = ctypes.c_char_p
            Session._library = library
            for line in start_up():
                self.command(line)
        self.command("set num_threads=1")

    @staticmethod
    def _output(text, _id, _user):
        self = Session._active
        line = text.decode(errors="replace")
        line = line[7:] if line.startswith("stdout ") else line
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    @staticmethod
    def _exit(status, *_):
        Session._active.lines.append(f"Error: ngspice exited with status {status}")
        return 0

    def command(self, text):
        if len(text.encode()) > COMMAND_CHARS:
            raise SimulationError(f"'{text[:40]}...' is longer than the {COMMAND_CHARS} characters ngspice takes")
        mark = len(self.lines)
        if self._library.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        faults = [line for line in self.lines[mark:] if FAULT.search(line)]
        if faults:
            raise SimulationError(f"'{text}': {faults[0].strip()}")
        return self.lines[mark:]

    def load(self, deck):
        """Load a netlist given as text; its first line is the title."""
        rows = [line for line in deck.split("\n")] + [".end"]
        array = (ctypes.c_char_p * (len(rows) + 1))(*[row.encode() for row in rows], None)
        mark = len(self.lines)
        if self._library.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice refused the netlist")
        faults = [index for index, line in enumerate(self.lines[mark:], mark) if FAULT.search(line)]
        if faults:
            raise SimulationError("netlist: " + " ".join(line.strip() for line in self.lines[faults[0]:faults[0] + 3]))

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name} in plot {self.plot()}")
        vector = info.contents
        if vector.length <= 0:
            raise SimulationError(f"vector {name} is empty")
        if vector.real:
            values = np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
        else:
            pairs = np.ctypeslib.as_array(vector.complex, shape=(vector.length * 2,)).copy()
            values = pairs[0::2] + 1j * pairs[1::2]
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"vector {name} holds a value that is not finite")
        return values

    def plot(self):
        return self._library.ngSpice_CurPlot().decode()

    def noise_spectrum_plot(self):
        """ngspice leaves the integrated noise as the current plot, one after the spectrum."""
        match = re.fullmatch(r"noise(\d+)", self.plot())
        if not match:
            raise SimulationError(f"the noise analysis left plot {self.plot()}")
        return f"noise{int(match[1]) - 1}"

    def value(self, name):
        return float(np.real(self.vector(name)[-1]))
