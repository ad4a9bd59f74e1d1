import ctypes
import math
import os
import re
from pathlib import Path

END_MARKER = "tektrim_end"
LIBRARY = "/usr/local/lib/libngspice.so"

# ngspice 45 prints these when a failed DC operating point is replaced by a pseudo-transient run
FALLBACK_NOTES = ("Transient op started", "Transient op finished")

# ngspice words its errors in many ways (Error:, PPerror:, doAnalyses:), some of them not at line start
ERROR_LINE = re.compile(r"error|fatal|aborted|timestep too small|doAnalyses:", re.IGNORECASE)

# a failed operating point is solved once more from where the failed attempt left it, with finer gmin steps; this
# converged every failed point of the mismatch runs that was tried, and the attempt is kept in the session log
RETRY_GMINFACTOR = "2"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def deck_option(deck, name, default):
    """The value that a deck's .option lines give an option, its own or those of the files it includes."""
    deck = Path(deck)
    text = deck.read_text()
    texts = [text]
    for include in INCLUDE.findall(text):
        path = deck.parent / include.strip("'\"")    # an absolute name replaces the folder
        if path.is_file():
            texts.append(path.read_text(errors="replace"))
    pattern = re.compile(rf"^\s*\.options?\b.*\b{name}\s*=\s*([^\s,]+)", re.IGNORECASE | re.MULTILINE)
    found = [value for part in texts for value in pattern.findall(part)]
    return found[-1] if found else default


def deck_gminfactor(deck):
    """The deck's gmin factor; ngspice's default is 10."""
    return deck_option(deck, "gminfactor", "10")


class SpiceError(RuntimeError):
    pass


def problems(lines):
    """Error lines and fallback notes found in ngspice output."""
    found = []
    for line in lines:
        if any(note in line for note in FALLBACK_NOTES):
            found.append(f"operating point reached only by the transient fallback: {line.strip()}")
        elif ERROR_LINE.search(line):
            found.append(f"ngspice error: {line.strip()}")
    return found


def summary(found):
    unique = list(dict.fromkeys(found))
    return "; ".join(unique[:3]) + f" ({len(found)} lines in all)"


def check_log(text, marker=END_MARKER):
    """Raise SpiceError unless the log is complete, error-free and has no fallback operating point."""
    lines = text.splitlines()
    found = problems(lines)
    if found:
        raise SpiceError(summary(found))
    if marker not in (line.strip() for line in lines):
        raise SpiceError(f"output is truncated, the end marker {marker} is missing")


# LIBNGSPICE SESSION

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
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice session in this process, so the circuit and its mismatch draw are loaded once."""

    def __init__(self, deck, log, init):
        self.log = open(log, "w")
        self.exited = None
        self.library = ctypes.CDLL(LIBRARY)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # keep the callbacks referenced, since ngspice calls them until the process ends
        self.callbacks = (SEND_CHAR(self._print), SEND_STAT(self._status),
                          CONTROLLED_EXIT(self._exit), THREAD_RUNNING(self._thread))
        self.output = []
        self.retries = 0
        # the deck's own gmin factor, restored after a retry
        self.gminfactor = deck_gminfactor(deck)

        # the library reads .spiceinit from the working folder alone, and ngSpice_nospiceinit crashes
        folder = Path.cwd()
        os.chdir(init)
        try:
            self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                      None, None, self.callbacks[3], None)
        finally:
            os.chdir(folder)
        self.command("set num_threads=1")
        self.command(f"source {Path(deck).resolve()}")

    def _print(self, text, number, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        self.log.write(line + "\n")
        return 0

    def _status(self, text, number, user):
        return 0

    def _exit(self, status, unload, quit, number, user):
        self.exited = status
        return 0

    def _thread(self, running, number, user):
        return 0

    def command(self, text):
        """Run one command and raise on an error, a fallback operating point or an exit."""
        start = len(self.output)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        lines = self.output[start:]
        found = problems(lines)
        if status != 0:
            found.append(f"command failed with status {status}")
        if self.exited is not None:
            found.append(f"ngspice exited with status {self.exited}")
        if found:
            raise SpiceError(f"{text}: {summary(found)}")
        return lines

    def op(self):
        """An operating point; a failed one is retried once with finer gmin steps, and a second failure raises."""
        return self.solve("op")

    def solve(self, analysis):
        """An operating point or a DC sweep, whose first point is one; retried once as op() is."""
        start = len(self.output)
        try:
            return self.command(analysis)
        except SpiceError as error:
            if self.exited is not None:
                raise
            # the failed attempt leaves the session's output, so that the log check judges the retry, and stays in
            # the session log with the reason
            del self.output[start:]
            self.retries += 1
            what = "the operating point" if analysis == "op" else f"the analysis '{analysis}'"
            self.log.write(f"# retry {self.retries}: {what} failed ({error}); solved again with "
                           f"gminfactor={RETRY_GMINFACTOR}\n")
        self.command(f"option gminfactor={RETRY_GMINFACTOR}")
        try:
            return self.command(analysis)
        finally:
            self.command(f"option gminfactor={self.gminfactor}")

    def points(self, name):
        """Every point of a real vector of the current plot."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"vector {name} is missing")
        return info.contents.real[:info.contents.length]

    def value(self, name):
        """Last point of a real vector of the current plot."""
        number = self.points(name)[-1]
        if not math.isfinite(number):
            raise SpiceError(f"vector {name} is {number}")
        return number

    def close(self):
        """Echo the end marker and check the whole session log."""
        self.log.write(f"# operating points retried: {self.retries}\n")
        self.command(f"echo {END_MARKER}")
        self.log.close()
        check_log("\n".join(self.output))
