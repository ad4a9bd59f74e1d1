import math
import os

import numpy

TARGET = 10e-6


class BenchError(ValueError):
    """A bench that cannot run: a missing setting, tool, file or result."""


def setting(name):
    """An environment variable that a bench needs; unset or empty is an error."""
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


class NotSettled(ValueError):
    """The circuit itself did not settle, or settled outside its window; the measurement ran."""


def worst(values, target=0.0):
    """The value farthest from target, with its own sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    return max(values, key=lambda value: abs(value - target))


def step_pct(currents):
    """Adjacent steps of the 32 currents in signed order, in % of the k = 0 current."""
    if len(currents) != 32:
        raise ValueError(f"step_pct needs 32 currents, got {len(currents)}")
    reference = currents[16]
    return [100 * (currents[n + 1] - currents[n]) / reference for n in range(31)]


def unit_ratio(currents):
    """Mean sink step (codes -16 to 0) over mean source step (codes 0 to 15) of the 32 currents."""
    steps = step_pct(currents)
    sink, source = steps[:16], steps[16:]
    mean_source = sum(source) / len(source)
    if mean_source <= 0:
        raise ValueError(f"mean source step {mean_source} is not positive")
    return (sum(sink) / len(sink)) / mean_source


def change_pct(currents):
    """Spread of the currents over an output sweep, in % of the first (0 V) point."""
    if len(currents) < 2:
        raise ValueError("change_pct needs at least two points")
    return 100 * (max(currents) - min(currents)) / abs(currents[0])


def sweep_change_pct(currents):
    """Spread of the currents over a sweep, in % of its first or its middle point, whichever gives more."""
    if len(currents) < 2:
        raise ValueError("sweep_change_pct needs at least two points")
    middle = list(currents)[len(currents) // 2]
    return max(change_pct(currents), change_pct([middle] + list(currents)))


def agree_pct(model, transistors):
    """Largest model error over the codes, in % of 10 uA."""
    if len(model) != len(transistors) or not model:
        raise ValueError("model and transistor currents differ in length or are empty")
    return 100 * max(abs(a - b) for a, b in zip(model, transistors)) / TARGET


def settle_time(time, current, start, final, tolerance=0.01):
    """Seconds from start until current stays within tolerance of final, zero if it already was."""
    time = numpy.asarray(time, dtype=float)
    error = numpy.abs(numpy.asarray(current, dtype=float) - final) - tolerance * abs(final)
    if len(time) < 2 or len(time) != len(error):
        raise ValueError("trace is too short or its columns differ in length")
    if error[-1] > 0:
        raise NotSettled(f"current never settles within {100 * tolerance:g}% of {final:.4g}")

    outside = numpy.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]

    # linear crossing of the band edge between the last outside sample and the next
    fraction = error[last] / (error[last] - error[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, settled - start)


def settle_us(time, current, ramp_end, dc_value, low, high, tolerance=0.01):
    """Settling after a supply ramp, in us from the ramp end, against the DC value of the corner."""
    for name, value in (("final current", current[-1]), ("DC current", dc_value)):
        if not low <= value <= high:
            raise NotSettled(f"{name} {value:.4g} A is outside [{low:.4g}, {high:.4g}] A")
    return 1e6 * settle_time(time, current, ramp_end, dc_value, tolerance)


def code_settle_us(time, current, change, final, tolerance=0.01):
    """Settling after a code change, in us from the change, against the new DC value."""
    return 1e6 * settle_time(time, current, change, final, tolerance)


def edge_figures(time, currents, switched, edges, tolerance=0.001):
    """Peak move in % and settling in us of the outputs other than switched after each edge, each against its
    value just before that edge.

    currents holds one column an output. Each edge is watched until the next one or the end of the trace.
    """
    time = numpy.asarray(time, dtype=float)
    currents = numpy.abs(numpy.asarray(currents, dtype=float))
    if currents.ndim != 2 or currents.shape[0] != len(time):
        raise ValueError("currents need one row a time point")
    if not 0 <= switched < currents.shape[1]:
        raise ValueError(f"switched output {switched} is not among {currents.shape[1]} outputs")
    edges = sorted(edges)
    if len(edges) != 2 or edges[0] <= time[0] or edges[-1] >= time[-1]:
        raise ValueError(f"edges {edges} must be two times inside the trace")

    others = [column for column in range(currents.shape[1]) if column != switched]
    peaks, settles = [], []
    for number, edge in enumerate(edges):
        end = edges[number + 1] if number + 1 < len(edges) else time[-1]
        before = numpy.nonzero(time < edge)[0][-1]
        window = numpy.nonzero((time >= edge) & (time <= end))[0]
        for column in others:
            start = currents[before, column]
            if start <= 0:
                raise ValueError(f"output {column} carries no current before the edge at {edge:.4g} s")
            trace = currents[window, column]
            peaks.append(100 * numpy.max(numpy.abs(trace - start)) / start)
            settles.append(1e6 * settle_time(time[window], trace, edge, start, tolerance))
    return max(peaks), max(settles)


def finite(value, name="value"):
    """Float of value, raising on text that does not parse, nan or infinity."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is {number}")
    return number
