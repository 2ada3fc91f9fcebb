import ctypes
import ctypes.util
import os

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")


class SimulationError(RuntimeError):
    pass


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


def _load():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    for name in ([path] if path else []) + list(LIBRARY_NAMES):
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise SimulationError("libngspice not found")


class Session:
    """One ngspice instance; every command's output is kept in log."""

    def __init__(self, log_path=None):
        self.library = _load()
        self.log = []
        self.errors = []
        self.exited = False
        self._log_file = open(log_path, "w") if log_path else None

        def on_print(text, ident, user):
            line = text.decode(errors="replace")
            self.log.append(line)
            if self._log_file:
                self._log_file.write(line + "\n")
            body = line.split(" ", 1)[-1].lower()
            if line.startswith("stderr") and ("error" in body or "fatal" in body):
                self.errors.append(line)
            return 0

        def on_exit(status, unload, quit, ident, user):
            self.exited = True
            return status

        # Keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (_PRINT(on_print), _STATUS(lambda *args: 0), _EXIT(on_exit))
        self.library.ngSpice_Init.argtypes = [ctypes.c_void_p] * 7
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Init(
            ctypes.cast(self._callbacks[0], ctypes.c_void_p),
            ctypes.cast(self._callbacks[1], ctypes.c_void_p),
            ctypes.cast(self._callbacks[2], ctypes.c_void_p),
            None, None, None, None,
        )

    def command(self, text):
        before = len(self.errors)
        status = self.library.ngSpice_Command(text.encode())
        if status != 0 or self.exited or len(self.errors) > before:
            raise SimulationError(f"ngspice failed on '{text}': " + " | ".join(self.errors[before:]))

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not info.contents.real:
            raise SimulationError(f"no vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def value(self, name):
        return self.vector(name)[-1]

    def close(self):
        if self._log_file:
            self._log_file.close()
            self._log_file = None
