import ctypes
import ctypes.util
import os
import re
import subprocess

ERROR_WORDS = ("error", "fatal", "could not find", "unknown subckt", "singular matrix")


class SpiceError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                        ctypes.c_void_p)


class Session:
    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self.library = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"cannot load libngspice: {error}") from error
        self.log = open(log_path, "w")
        self.errors = []
        self.exited = False
        # The callbacks are kept on the instance, so they live as long as the library uses them.
        self._print = PRINT(self._on_print)
        self._status = STATUS(lambda text, ident, user: 0)
        self._exit = EXIT(self._on_exit)
        self.library.ngSpice_Init.argtypes = [PRINT, STATUS, EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                              ctypes.c_void_p, ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        if line.startswith("stderr") and any(word in body.lower() for word in ERROR_WORDS):
            if "warning" not in body.lower():
                self.errors.append(body)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self.log.write(f"> {text}\n")
        self.errors.clear()
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.errors or self.exited:
            raise SpiceError(f"'{text}' failed: {'; '.join(self.errors) or f'status {status}'}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"no vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def close(self):
        self.log.close()


def signoff_environment():
    """Header, netlist, run folder, supply and temperature that signoff gives a command bench."""
    try:
        header, netlist, folder = (os.environ[key] for key in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        return header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise SpiceError(f"{error.args[0]} is not set; run through signoff") from error


def start(folder, deck):
    """A session with the deck written to run.sp in the run folder and sourced."""
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    session = Session(os.path.join(folder, "run.log"))
    for setting in ("num_threads=1", "ngbehavior=hsa", "ng_nomodcheck"):
        session.command(f"set {setting}")
    session.command(f"source {path}")
    return session


def write_spiceinit(folder):
    """The run folder's .spiceinit, or that of the signoff run around it, with the settings
    every run needs added. Signoff's own lines (norefvalue among them) are kept."""
    settings = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    lines = []
    for place in (folder, os.environ.get("SIGNOFF_DIR", "")):
        path = os.path.join(place, ".spiceinit")
        if place and os.path.exists(path):
            with open(path) as handle:
                lines = handle.read().splitlines()
            break
    lines += [setting for setting in settings if setting not in lines]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_batch(folder, deck):
    """ngspice in batch mode on a deck written to run.sp in the folder; returns the log."""
    write_spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise SpiceError(f"ngspice failed (exit {result.returncode}); see {folder}/run.log")
    return text
