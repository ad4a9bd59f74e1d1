import os
import re
import sys
from pathlib import Path

import numpy

from . import code
from .figures import (NotSettled, change_pct, code_settle_us, edge_figures, finite, settle_us, step_pct,
                      sweep_change_pct, unit_ratio, worst)
from .spice import SpiceError, check_log
from .tree import OUTPUTS as TREE_OUTPUTS

WINDOW = (7.9e-6, 13.6e-6)
CODE_CHANGE_RAMP = 1e-4   # s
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

def step_currents(folder, keyword="steps_point"):
    """The 32 output currents of a steps run in signed order, from its checked run.log."""
    points = {}
    for k, current in records(read_log(folder), keyword, 2):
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


def tc_steps(folder):
    """The same figures for the second output's word."""
    currents = step_currents(folder, "tc_steps_point")
    return [("tc_step_pct", step) for step in step_pct(currents)] + [("tc_unit_ratio", unit_ratio(currents))]


# COMPLIANCE

def compliance(folder):
    read_log(folder)
    table = read_table(Path(folder) / "compliance.dat", 2)
    table = table[numpy.argsort(table[:, 0], kind="stable")]
    voltage, current = table[:, 0], numpy.abs(table[:, 1])
    if abs(voltage[0]) > 1e-3 or voltage[-1] < 0.5 - 1e-3:
        raise ValueError(f"sweep covers {voltage[0]:.4g} to {voltage[-1]:.4g} V, not 0 to 0.5 V")
    return [("change_pct", change_pct(list(current)))]


# SUPPLY REJECTION

PSRR_POINTS = (("psrr_dc_pct", 1.0), ("psrr_1mhz_pct", 1e6))   # figure, Hz


def psrr_dc_currents(folder):
    """The DC currents of both outputs from a psrr run's checked log, output 1 first."""
    found = records(read_log(folder), "psrr_dc_current", 2)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of DC currents, one expected")
    dc = [abs(finite(value, "DC current")) for value in found[0]]
    if min(dc) <= 0:
        raise ValueError(f"DC currents {dc} are not positive")
    return dc


def psrr(folder):
    """Change of each output per volt of supply at 1 Hz and 1 MHz, in % of its DC current: the deck drives the supply
    with 1 V of AC, so the AC current over the DC current is %/V once scaled by 100. Output 1 is printed first."""
    dc = psrr_dc_currents(folder)
    table = read_table(Path(folder) / "psrr.dat", 4)
    frequency = table[:, 0]
    figures = []
    for name, point in PSRR_POINTS:
        row = numpy.flatnonzero(numpy.abs(frequency / point - 1) < 1e-6)
        if len(row) != 1:
            raise ValueError(f"psrr.dat holds {len(row)} points at {point:g} Hz, one expected")
        figures += [(name, 100 * table[row[0], column] / dc[output]) for output, column in enumerate((1, 2))]
    return figures


# POWER-DOWN

PD_IDD_SPAN = 10e-6   # s of pd high before the wake over which the supply current is averaged
PD_OFF = 100e-9       # A, an output under this is off


def pd(folder):
    """Supply current of the reference and the tree with pd high, from the transient; the time until both outputs
    stay under 100 nA after pd rises; and the time until both outputs and every tree output stay within 1 % of their
    pd-low operating point after pd falls."""
    text = read_log(folder)
    finals = records(text, "pd_final", 2 + TREE_OUTPUTS)
    times = records(text, "pd_times", 2)
    if len(finals) != 1 or len(times) != 1:
        raise ValueError(f"run.log holds {len(finals)} pd_final and {len(times)} pd_times records, not one each")
    finals = [abs(finite(value, f"final current {k}")) for k, value in enumerate(finals[0])]
    wake, off = (finite(value, "pd edge") for value in times[0])
    if min(finals) <= 0:
        raise ValueError(f"an output carries no current with pd low: {finals}")

    time, supply, *currents = trace(Path(folder) / "pd.dat", off, 4 + TREE_OUTPUTS)
    window = (time >= wake - PD_IDD_SPAN) & (time < wake)
    if window.sum() < 10:
        raise ValueError(f"only {window.sum()} points in the supply current's window before the wake")
    span, current = time[window], supply[window]
    idd = numpy.sum(0.5 * (current[1:] + current[:-1]) * numpy.diff(span)) / (span[-1] - span[0])

    awake = time <= off
    settle = []
    for k, (current, final) in enumerate(zip(currents, finals)):
        settle.append(unsettled(f"wake_{k}", time[awake], wake, code_settle_us, time[awake], current[awake], wake,
                                final))

    # the last point after pd rises at which either output still carries 100 nA or more
    on = ((currents[0] >= PD_OFF) | (currents[1] >= PD_OFF)) & (time >= off)
    if on[-1]:
        print(f"case off not settled, an output still carries {max(currents[0][-1], currents[1][-1]):.4g} A at the "
              "end; reported as the observed span")
        off_us = 1e6 * (time[-1] - off)
    elif not on.any():
        off_us = 0.0
    else:
        last = numpy.nonzero(on)[0][-1]
        off_us = 1e6 * (time[last + 1] - off)
    return [("idd_na", 1e9 * idd), ("idd_ua", 1e6 * idd), ("off_us", off_us), ("wake_us", max(settle))]


# BIAS TREE

TREE_SWEEP = (0.3, 1.07)   # V, the lowest supply less a step


def tree_compliance(folder):
    """Change of one tree output over its pin swept from 0.3 V to the supply."""
    read_log(folder)
    table = read_table(Path(folder) / "tree_compliance.dat", 2)
    table = table[numpy.argsort(table[:, 0], kind="stable")]
    voltage, current = table[:, 0], numpy.abs(table[:, 1])
    if abs(voltage[0] - TREE_SWEEP[0]) > 1e-3 or voltage[-1] < TREE_SWEEP[1]:
        raise ValueError(f"sweep covers {voltage[0]:.4g} to {voltage[-1]:.4g} V, "
                         f"not {TREE_SWEEP[0]} V to the supply")
    return [("tree_change_pct", sweep_change_pct(list(current)))]


def tree_enable(folder):
    """Peak move and settling of the other tree outputs when one is disabled and enabled again, and the disabled
    output's current from an operating point with it disabled."""
    text = read_log(folder)
    cases = records(text, "tree_enable_case", 3)
    if len(cases) != 1:
        raise ValueError(f"run.log holds {len(cases)} tree_enable_case records, not one")
    switched, disable, enable = cases[0]
    switched = finite(switched, "switched output")
    if switched != int(switched):
        raise ValueError(f"switched output {switched} is not an integer")
    edges = [finite(disable, "disable time"), finite(enable, "enable time")]

    offs = records(text, "tree_off_case", 2)
    if len(offs) != 1 or finite(offs[0][0], "disabled output") != switched:
        raise ValueError(f"run.log holds {len(offs)} tree_off_case records, "
                         f"not one for output {int(switched)}")
    off = abs(finite(offs[0][1], "disabled output's current"))

    table = read_table(Path(folder) / "tree_enable.dat", TREE_OUTPUTS + 1)
    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("tree_enable.dat has time running backwards")
    try:
        peak, settle = edge_figures(time, table[:, 1:], int(switched), edges)
    except NotSettled as reason:
        print(f"an output never settled, reported as the observed span: {reason}")
        peak, _ = edge_figures(time, table[:, 1:], int(switched), edges, tolerance=numpy.inf)
        settle = 1e6 * (time[-1] - edges[0])
    return [("enable_peak_pct", peak), ("enable_settle_us", settle), ("off_na", 1e9 * off)]


def tree_startup(folder):
    """Settling of every tree output to 1 % of its DC value after a supply ramp, in us from the ramp's end, and the
    peak of any output over its DC value."""
    cases = records(read_log(folder), "tree_startup_case", TREE_OUTPUTS + 1)
    if len(cases) != 1:
        raise ValueError(f"run.log holds {len(cases)} tree_startup_case records, not one")
    ramp_end = finite(cases[0][0], "ramp end")
    finals = [abs(finite(value, f"DC current of output {k}")) for k, value in enumerate(cases[0][1:])]

    time, *currents = trace(Path(folder) / "tree_startup.dat", ramp_end, TREE_OUTPUTS + 1)
    settle, peaks = [], []
    for k, (current, final) in enumerate(zip(currents, finals)):
        if final <= 0:
            raise ValueError(f"output {k} carries no current at its operating point")
        settle.append(unsettled(f"out{k}", time, ramp_end, settle_us, time, current, ramp_end, final, *WINDOW))
        peaks.append(current.max() / final)
    return [("settle_us", max(settle)), ("peak_ratio", max(peaks))]


# START-UP AND CODE CHANGE

CASES = {"startup_case": 4, "code_case": 3, "tc_startup_case": 4, "tc_code_case": 3, "kick_case": 3,
         "pd_wake_case": 4}


def case_records(text, expected):
    """Records of every case keyword in the log, each present exactly when expected says so, with plain tags that
    are not repeated."""
    cases = {keyword: records(text, keyword, fields) for keyword, fields in CASES.items()}
    for keyword in CASES:
        if bool(cases[keyword]) != expected.get(keyword, False):
            counts = ", ".join(f"{len(found)} {name}" for name, found in cases.items())
            raise ValueError(f"run.log holds {counts} records")
        tags = [case[0] for case in cases[keyword]]
        for tag in tags:
            if not TAG.match(tag) or tags.count(tag) > 1:
                raise ValueError(f"case tag {tag} is repeated or not a plain word")
    return cases


def start_settling(folder, cases, prefix, supply):
    """Worst settling of start-up cases against their DC values, each inside its scaled window, with the peak
    supply current of each case added to supply."""
    settle = []
    for tag, ramp_end, dc_value, scale in cases:
        ramp_end = finite(ramp_end, f"ramp end of {tag}")
        dc_value = abs(finite(dc_value, f"DC current of {tag}"))
        scale = finite(scale, f"scale of {tag}")
        time, current, idd = trace(Path(folder) / f"{prefix}_{tag}.dat", ramp_end, 3)
        low, high = WINDOW[0] * scale, WINDOW[1] * scale
        settle.append(unsettled(tag, time, ramp_end, settle_us, time, current, ramp_end, dc_value, low, high))
        supply.append(1e6 * idd.max())
    return worst(settle)


def change_settling(folder, cases, prefix):
    """Worst settling of code-change cases against their final DC values."""
    settle = []
    for tag, change, final in cases:
        change = finite(change, f"change time of {tag}")
        time, current = trace(Path(folder) / f"{prefix}_{tag}.dat", change, 2)[:2]
        final = abs(finite(final, f"final current of {tag}"))
        settle.append(unsettled(tag, time, change, code_settle_us, time, current, change, final))
    return worst(settle)


def startup(folder, code_changes=True, second_output=True):
    """Settling and peak supply current of every start-up case, and settling after every code change, for the
    reference output and, where the deck drives it, the second output.

    The start-up deck times code changes after ramps shorter than CODE_CHANGE_RAMP only. The kick cases change
    the second word and the TC code together while the reference output is watched. The bias deck runs start-up
    cases of the reference output alone, and must then hold no other case.
    """
    text = read_log(folder)
    ramps = {finite(case[1], f"ramp end of {case[0]}") for case in records(text, "startup_case", 4)}
    if code_changes and ramps and min(ramps) >= CODE_CHANGE_RAMP:
        code_changes = False
    cases = case_records(text, {"startup_case": True, "code_case": code_changes, "tc_startup_case": second_output,
                                "tc_code_case": second_output and code_changes,
                                "kick_case": second_output and code_changes})

    supply = []
    figures = [("settle_us", start_settling(folder, cases["startup_case"], "startup", supply))]
    if second_output:
        figures.append(("tc_settle_us", start_settling(folder, cases["tc_startup_case"], "startup_tc", supply)))
    figures.append(("idd_max_ua", max(supply)))
    if code_changes:
        figures.append(("code_settle_us", change_settling(folder, cases["code_case"], "code")))
    if second_output and code_changes:
        figures.append(("tc_code_settle_us", change_settling(folder, cases["tc_code_case"], "code_tc")))
        figures.append(("tc_kick_us", change_settling(folder, cases["kick_case"], "kick")))
    return figures


def bias(folder):
    return startup(folder, code_changes=False, second_output=False)


def ctat_startup(folder):
    """Settling of the second output after a supply ramp in the deck of the bias, the CTAT loop and the second
    output alone."""
    cases = case_records(read_log(folder), {"tc_startup_case": True})
    return [("tc_settle_us", start_settling(folder, cases["tc_startup_case"], "startup_tc", []))]


def pd_wake(folder):
    """Settling of the second output after pd falls, in the deck of the bias, the CTAT loop and the second output
    alone."""
    cases = case_records(read_log(folder), {"pd_wake_case": True})
    return [("wake_us", start_settling(folder, cases["pd_wake_case"], "pd_wake", []))]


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


POSTS = {"steps": steps, "tc_steps": tc_steps, "compliance": compliance, "startup": startup, "bias": bias,
         "ctat_startup": ctat_startup, "psrr": psrr, "pd": pd, "pd_wake": pd_wake, "tree_compliance": tree_compliance,
         "tree_enable": tree_enable, "tree_startup": tree_startup}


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
