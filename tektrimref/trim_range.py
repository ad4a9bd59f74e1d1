import sys

from .figures import worst
from .spice import SpiceError
from .trim import Bench, closest_code, error_pct

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, -25, -10, 5, 20, 27, 40, 55, 70, 85, 105, 125)


def main():
    bench = Bench("trim_range")

    # trim at 27 C and 1.2 V whatever the corner's own point
    bench.set_temperature(27)
    bench.set_supply(1.2)
    k, trimmed, _ = closest_code(bench.measure)
    bench.set_code(k)
    print(f"trimmed at 27 C and 1.2 V: code {k}, {trimmed * 1e6:.4f} uA")

    currents = {}
    for temperature in TEMPERATURES:
        bench.set_temperature(temperature)
        for supply in SUPPLIES:
            bench.set_supply(supply)
            currents[supply, temperature] = bench.current()
    bench.close()

    for (supply, temperature), current in currents.items():
        print(f"at {supply} V and {temperature} C: {current * 1e6:.4f} uA")
        print(f"err_pct = {error_pct(current):.4f}")

    nominal = currents[1.2, 27]
    changes = [100 * (currents[supply, 27] - nominal) / nominal for supply in (1.08, 1.32)]
    print(f"supply_pct = {worst(changes):.4f}")
    print(f"code = {k}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as error:
        sys.exit(f"trim_range: {error}")
