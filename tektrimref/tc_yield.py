import re
import sys
from pathlib import Path

from .figures import finite, worst

SAMPLES = 40
CORNERS = ("typ", "slow", "fast")

# the plan's targets for the second output: figure, least, greatest
TARGETS = {
    "tc_slope_c0_ppm": (100, None),
    "tc_slope_c15_ppm": (None, -300),
    "tc_level_pct": (-3, 3),
    "tc_drift_pct": (-1.2, 1.2),
    "tc_total_pct": (-2.5, 2.5),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(log):
    """The tc_trim figures printed in one run's log, each exactly once."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in TARGETS:
            if match.group(1) in found:
                raise ValueError(f"{log}: {match.group(1)} is printed twice")
            found[match.group(1)] = finite(match.group(2), f"{log}: {match.group(1)}")
    missing = [name for name in TARGETS if name not in found]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return found


def within(name, value):
    """Whether a value, or each of an array of values, meets the figure's target."""
    low, high = TARGETS[name]
    return (True if low is None else value >= low) & (True if high is None else value <= high)


def samples(folder, corner):
    """Figures of every mismatch sample of one corner, in sample order; every sample must have run."""
    runs = Path(folder) / "spec" / "tc_trim"
    found = {}
    for run in runs.glob(f"{corner}_*sample_*"):
        number = int(run.name.rsplit("_", 1)[1])
        found[number] = figures(run / "command.log")
    missing = sorted(set(range(1, SAMPLES + 1)) - set(found))
    if missing:
        raise ValueError(f"{corner}: samples {missing[:5]} did not run or left no log")
    return [found[number] for number in sorted(found)]


def summary(values):
    """Share of samples that meet each target, and the worst value of each figure."""
    result = {}
    for name in TARGETS:
        column = [one[name] for one in values]
        low, high = TARGETS[name]
        if low is not None and high is not None:
            extreme = worst(column)
        else:
            extreme = min(column) if low is not None else max(column)
        result[name] = (100 * sum(within(name, value) for value in column) / len(column), extreme)
    result["all"] = 100 * sum(all(within(name, one[name]) for name in TARGETS) for one in values) / len(values)
    return result


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 -m tektrimref.tc_yield FOLDER")
    try:
        for corner in CORNERS:
            result = summary(samples(arguments[0], corner))
            print(f"{corner}: {SAMPLES} samples, {result['all']:.1f} % meet every target")
            for name in TARGETS:
                share, extreme = result[name]
                print(f"  {name}: {share:.1f} % within, worst {extreme:.3f}")
    except (ValueError, OSError) as error:
        sys.exit(f"tc_yield: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
