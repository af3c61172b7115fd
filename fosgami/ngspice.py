import ctypes
import math
import os
import re
from pathlib import Path

LIBRARY = "libngspice.so"
SEARCH = ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu")

OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

FAILURE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|could not find a valid modelname|unknown subckt",
    re.I,
)


class SimulationError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def spiceinit_lines(pdk_root):
    osdi = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return lines + [f"osdi {osdi / name}" for name in OSDI_FILES]


def write_spiceinit(folder, pdk_root):
    path = Path(folder, ".spiceinit")
    path.write_text("\n".join(spiceinit_lines(pdk_root)) + "\n")
    return path


def start_file(folder, pdk_root=None):
    """Put in the run folder a copy of the .spiceinit that signoff wrote, or a new one."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    told = os.environ.get("SPICE_USERINIT_DIR")
    if told and Path(told, ".spiceinit").exists():
        path = Path(folder, ".spiceinit")
        path.write_text(Path(told, ".spiceinit").read_text())
        return path
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the OSDI models can't be found")
    return write_spiceinit(folder, root)


def _find_library():
    for folder in SEARCH:
        path = Path(folder, LIBRARY)
        if path.exists():
            return str(path)
    raise SimulationError(f"{LIBRARY} not found in {', '.join(SEARCH)}")


class Session:
    """One shared-library ngspice session, started with the .spiceinit of its folder. Its output goes to a log."""

    _loaded = False

    def __init__(self, folder, log_name="ngspice.log"):
        if Session._loaded:
            raise SimulationError("libngspice holds global state, so only one session can run in a process")
        self.folder = Path(folder)
        if not any(line.startswith("osdi ") for line in Path(self.folder, ".spiceinit").read_text().splitlines()):
            raise SimulationError(f"{self.folder}/.spiceinit loads no OSDI model")
        self.log = open(self.folder / log_name, "w")
        self.lines = []
        self.exited = None

        self.library = ctypes.CDLL(_find_library())
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.library.ngSpice_SetBkpt.restype = ctypes.c_bool

        self._callbacks = (
            SEND_CHAR(self._on_text),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self._on_exit),
            SEND_DATA(lambda data, count, ident, user: 0),
            SEND_INIT_DATA(lambda data, ident, user: 0),
            BACKGROUND(lambda running, ident, user: 0),
        )

        # the shared library reads .spiceinit from the working folder only (SPICE_USERINIT_DIR is ignored)
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            self.library.ngSpice_Init(*self._callbacks, None)
        finally:
            os.chdir(here)
        Session._loaded = True

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, immediate, quit_request, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command; raise with the offending lines if ngspice reports a failure."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        failures = [line for line in self.lines[start:] if FAILURE.search(line)]
        if status != 0 or failures or self.exited is not None:
            detail = failures[0].strip() if failures else f"status {status}"
            raise SimulationError(f"ngspice command '{text}' failed: {detail} (see {self.log.name})")
        return self.lines[start:]

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            plot = self.library.ngSpice_CurPlot().decode()
            raise SimulationError(f"ngspice has no vector '{name}' in plot {plot}")
        values = [info.contents.real[index] for index in range(info.contents.length)]
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"ngspice vector '{name}' holds a value that is not finite: {values}")
        return values

    def breakpoint(self, time):
        """Put a breakpoint into the transient; a step lands on it and the step after it is a tenth as long."""
        if not self.library.ngSpice_SetBkpt(time):
            raise SimulationError(f"ngspice refused a breakpoint at {time:.9g} s")

    def value(self, name):
        return self.vector(name)[-1]

    def close(self):
        self.log.close()
