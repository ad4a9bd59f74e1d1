import sys

from . import code
from .figures import TARGET, worst
from .spice import SpiceError
from .trim import TC_HIGHEST, Bench, closest_code, error_pct
from .trim_range import SUPPLIES

# PRODUCTION CONSTANTS
# Readings come only from the two insertions, 27 C and 125 C. The drift of the second output is smallest over
# -40 to 125 C when its 125 C reading stands above its 27 C one by the curvature term, 0.45 % at typical.
COLD, HOT = 27, 125
CURVATURE_RISE = 0.45e-2

# VERIFICATION POINTS
# The output rises with the supply at every temperature, so its extremes over 1.08 to 1.32 V lie at the supply's
# ends, and 1.2 V is read at 27 C alone as the reference. Over temperature the drift is a shallow bowl with its
# bottom near 0 to 20 C and its largest values at the ends. At each supply end one DC sweep of the temperature reads
# every 5 K from -40 to 125 C, each point solved from the one before it in a few Newton steps, where an operating
# point at each temperature starts afresh with gmin stepping; 5 K miss the bowl's bottom by under 0.001 % (curvature
# near 9e-5 %/K^2 at typical).
VERIFY_LOW, VERIFY_HIGH, VERIFY_STEP = -40, 125, 5


def chord(cold, hot):
    """Temperature coefficient as the chord from COLD to HOT, per kelvin."""
    return (hot / cold - 1) / (HOT - COLD)


def tc_code(slope_low, slope_high, target=CURVATURE_RISE / (HOT - COLD)):
    """The TC code whose chord lies closest to the target, the chord taken linear in the code between the
    readings at 0 and at TC_HIGHEST."""
    if slope_low <= slope_high:
        raise ValueError(f"the chord does not fall with the TC code: {slope_low:.3g} at 0, {slope_high:.3g} at "
                         f"{TC_HIGHEST}")
    value = round(TC_HIGHEST * (slope_low - target) / (slope_low - slope_high))
    return min(max(value, 0), TC_HIGHEST)


def corrected_code(k, level, per_tc, tc, first, target=TARGET):
    """Magnitude code after the TC code moved the level at 27 C, with the step size taken from code 0."""
    step = first / 64
    moved = k + round((target - (level + tc * per_tc)) / step)
    return min(max(moved, code.LOWEST), code.HIGHEST)


def drift_pct(current, reference):
    return 100 * (current - reference) / reference


def main():
    bench = Bench("tc_trim")

    # MAGNITUDE AT 27 C AND 1.2 V, TC CODE 0
    bench.set_temperature(COLD)
    bench.set_supply(1.2)
    bench.set_tc_code(0)

    def second(k):
        bench.set_second_code(k)
        return bench.currents()[1]

    magnitude, _, first = closest_code(second)
    bench.set_second_code(magnitude)
    print(f"magnitude at 27 C and 1.2 V with TC code 0: code {magnitude}, code 00000 at {first * 1e6:.4f} uA")

    # TC READINGS AT BOTH INSERTIONS
    readings = {}
    for temperature in (COLD, HOT):
        bench.set_temperature(temperature)
        for value in (0, TC_HIGHEST):
            bench.set_tc_code(value)
            readings[temperature, value] = bench.currents()[1]
    slope_low = chord(readings[COLD, 0], readings[HOT, 0])
    slope_high = chord(readings[COLD, TC_HIGHEST], readings[HOT, TC_HIGHEST])
    chosen = tc_code(slope_low, slope_high)

    # MAGNITUDE CORRECTED FOR THE TC CODE
    per_tc = (readings[COLD, TC_HIGHEST] - readings[COLD, 0]) / TC_HIGHEST
    trimmed = corrected_code(magnitude, readings[COLD, 0], per_tc, chosen, first)
    bench.set_second_code(trimmed)
    bench.set_tc_code(chosen)

    # THE TRIMMED PART OVER THE RANGE
    currents = {}
    bench.set_temperature(COLD)
    bench.set_supply(1.2)
    currents[1.2, COLD] = bench.currents()[1]
    for supply in (SUPPLIES[0], SUPPLIES[-1]):
        bench.set_supply(supply)
        for temperature, (_, current) in bench.temperature_sweep(VERIFY_LOW, VERIFY_HIGH, VERIFY_STEP).items():
            currents[supply, temperature] = current
    bench.close()

    reference = currents[1.2, COLD]
    for (supply, temperature), current in currents.items():
        print(f"at {supply} V and {temperature:g} C: {current * 1e6:.4f} uA, drift "
              f"{drift_pct(current, reference):+.4f} %")
    print(f"code = {trimmed}")
    print(f"tc_code = {chosen}")
    print(f"tc_slope_c0_ppm = {slope_low * 1e6:.3f}")
    print(f"tc_slope_c15_ppm = {slope_high * 1e6:.3f}")
    print(f"tc_level_pct = {100 * (readings[COLD, TC_HIGHEST] - readings[COLD, 0]) / readings[COLD, 0]:.4f}")
    print(f"tc_drift_pct = {worst(drift_pct(current, reference) for current in currents.values()):.4f}")
    print(f"tc_total_pct = {worst(error_pct(current) for current in currents.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as error:
        sys.exit(f"tc_trim: {error}")
