import os
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

from .figures import BenchError

# Yosys runs ABC as a child that reads its commands through readline. With TERM unset or dumb, a command line past
# 80 characters, as a long TMPDIR makes it, leaves both waiting on each other for ever. Every yosys call therefore
# gets a short temporary folder of its own under the system's temporary folder, and a time limit.
SYSTEM_TEMP = Path("/tmp")
YOSYS_LIMIT = 300          # s, against about a second for the decoder's mapping
FLOW_LIMIT = 1200          # s, against about 40 s for the whole flow


class TimedOut(BenchError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def short_temporary():
    """A fresh folder under the system's temporary folder, whatever TMPDIR says."""
    if not SYSTEM_TEMP.is_dir():
        raise BenchError(f"{SYSTEM_TEMP} is not a folder")
    return Path(tempfile.mkdtemp(prefix="tektrim", dir=SYSTEM_TEMP))


def run(command, name, folder, log, environment=None, limit=None):
    """Runs a command with its output in log, and raises on a non-zero exit or on the time limit.

    The command gets a process group of its own, so that a time-out ends its children too.
    """
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, text=True,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise TimedOut(f"{name} did not finish within its limit of {limit} s and was stopped, see {log}") from None
    if status != 0:
        raise BenchError(f"{name} exited with {status}, see {log}")
    return Path(log).read_text(errors="replace")


def with_short_temporary(command, name, folder, log, environment=None, limit=None):
    """run() with TMPDIR set to a short fresh folder that is removed afterwards."""
    temporary = short_temporary()
    try:
        environment = dict(os.environ if environment is None else environment, TMPDIR=str(temporary))
        return run(command, name, folder, log, environment, limit)
    finally:
        shutil.rmtree(temporary, ignore_errors=True)


def yosys(arguments, folder, log, limit=None):
    """Yosys with the arguments given, from folder, under the limit (YOSYS_LIMIT unless given) and with a short
    TMPDIR."""
    executable = os.environ.get("YOSYS") or tool("yosys")
    return with_short_temporary([executable, *arguments], "yosys", folder, log,
                                limit=YOSYS_LIMIT if limit is None else limit)


def main(arguments):
    # make's own yosys call: python3 -m tektrimref.tools yosys LOG ARGUMENTS..., with yosys's output in LOG
    if len(arguments) < 2 or arguments[0] != "yosys":
        sys.exit("usage: python3 -m tektrimref.tools yosys LOG ARGUMENTS...")
    try:
        yosys(arguments[2:], Path.cwd(), arguments[1])
    except (BenchError, OSError) as error:
        sys.exit(f"yosys: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
