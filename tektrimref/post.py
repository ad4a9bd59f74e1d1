import os
import re
import sys
from pathlib import Path

import numpy

from . import code
from .figures import (NotSettled, change_pct, code_settle_us, finite, settle_us, step_pct, unit_ratio,
                      worst)
from .spice import SpiceError, check_log

WINDOW = (7.9e-6, 13.6e-6)
TAG = re.compile(r"^\w+$")


def read_log(folder):
    """run.log of the deck, checked for errors, a fallback operating point and the end marker."""
    text = (Path(folder) / "run.log").read_text(errors="replace")
    check_log(text)
    return text


def records(text, keyword, fields):
    """Field lists of the log lines that start with keyword, each with exactly fields values."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == keyword:
            if len(words) != fields + 1:
                raise ValueError(f"garbled line: {line.strip()}")
            found.append(words[1:])
    return found


def read_table(path, columns):
    """Rows of a wrdata file with a header of vector names, as a float array of the first columns."""
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} is short, {len(lines)} lines")
    width = len(lines[0].split())
    if width < columns:
        raise ValueError(f"{path} has {width} columns, {columns} needed")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path} line {number} is garbled: {line.strip()}")
        rows.append([finite(field, f"{path} line {number}") for field in fields[:columns]])
    return numpy.array(rows)


# STEPS

def step_currents(folder):
    """The 32 output currents of a steps run in signed order, from its checked run.log."""
    points = {}
    for k, current in records(read_log(folder), "steps_point", 2):
        value = finite(k, "code")
        if value != int(value):
            raise ValueError(f"code {k} is not an integer")
        if int(value) in points:
            raise ValueError(f"code {int(value)} is repeated")
        points[int(value)] = abs(finite(current, f"current at code {k}"))

    missing = sorted(set(range(code.LOWEST, code.HIGHEST + 1)) - set(points))
    extra = sorted(set(points) - set(range(code.LOWEST, code.HIGHEST + 1)))
    if missing or extra:
        raise ValueError(f"codes missing {missing}, out of range {extra}")
    return [points[k] for k in range(code.LOWEST, code.HIGHEST + 1)]


def steps(folder):
    """Every adjacent step, then the sink-to-source unit ratio (a figure of the project's own, unlocked)."""
    currents = step_currents(folder)
    return [("step_pct", step) for step in step_pct(currents)] + [("unit_ratio", unit_ratio(currents))]


# COMPLIANCE

def compliance(folder):
    read_log(folder)
    table = read_table(Path(folder) / "compliance.dat", 2)
    table = table[numpy.argsort(table[:, 0], kind="stable")]
    voltage, current = table[:, 0], numpy.abs(table[:, 1])
    if abs(voltage[0]) > 1e-3 or voltage[-1] < 0.5 - 1e-3:
        raise ValueError(f"sweep covers {voltage[0]:.4g} to {voltage[-1]:.4g} V, not 0 to 0.5 V")
    return [("change_pct", change_pct(list(current)))]


# START-UP AND CODE CHANGE

def startup(folder, code_changes=True):
    """Settling and peak supply current of every start-up case, and settling after every code change.

    The bias deck runs start-up cases alone, and must then hold no code case.
    """
    text = read_log(folder)
    starts = records(text, "startup_case", 4)
    changes = records(text, "code_case", 3)
    if not starts or bool(changes) != code_changes:
        raise ValueError(f"run.log holds {len(starts)} startup and {len(changes)} code cases")
    tags = [case[0] for case in starts + changes]
    for tag in tags:
        if not TAG.match(tag) or tags.count(tag) > 1:
            raise ValueError(f"case tag {tag} is repeated or not a plain word")

    settle, supply = [], []
    for tag, ramp_end, dc_value, scale in starts:
        ramp_end = finite(ramp_end, f"ramp end of {tag}")
        dc_value = abs(finite(dc_value, f"DC current of {tag}"))
        scale = finite(scale, f"scale of {tag}")
        time, current, idd = trace(Path(folder) / f"startup_{tag}.dat", ramp_end, 3)
        low, high = WINDOW[0] * scale, WINDOW[1] * scale
        settle.append(unsettled(tag, time, ramp_end, settle_us, time, current, ramp_end, dc_value, low, high))
        supply.append(1e6 * idd.max())

    code_settle = []
    for tag, change, final in changes:
        change = finite(change, f"change time of {tag}")
        time, current = trace(Path(folder) / f"code_{tag}.dat", change, 2)[:2]
        final = abs(finite(final, f"final current of {tag}"))
        code_settle.append(unsettled(tag, time, change, code_settle_us, time, current, change, final))

    figures = [("settle_us", worst(settle)), ("idd_max_ua", max(supply))]
    if code_changes:
        figures.append(("code_settle_us", worst(code_settle)))
    return figures


def bias(folder):
    return startup(folder, code_changes=False)


def unsettled(tag, time, start, measure, *arguments):
    """The settling time, or where the circuit never settles, the whole observed span after start.

    That span is a lower bound, so the row fails as a miss of the circuit rather than as a broken run.
    """
    try:
        return measure(*arguments)
    except NotSettled as reason:
        print(f"case {tag} not settled, reported as the observed span: {reason}")
        return 1e6 * (time[-1] - start)


def trace(path, start, columns):
    """Time and current magnitudes of a transient file that runs past start."""
    table = read_table(path, columns)
    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError(f"{path} has time running backwards")
    if time[-1] <= start:
        raise ValueError(f"{path} ends at {time[-1]:.4g} s, before {start:.4g} s")
    return (time,) + tuple(numpy.abs(table[:, column]) for column in range(1, columns))


POSTS = {"steps": steps, "compliance": compliance, "startup": startup, "bias": bias}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in POSTS:
        sys.exit(f"usage: python3 -m tektrimref.post {'|'.join(POSTS)}")
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        sys.exit("post: SIGNOFF_DIR is not set")
    try:
        figures = POSTS[arguments[0]](folder)
    except (SpiceError, ValueError, OSError) as error:
        sys.exit(f"post {arguments[0]}: {error}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
