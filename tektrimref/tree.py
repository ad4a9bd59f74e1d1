import sys

from .spice import SpiceError
from .trim import Bench, closest_code, error_pct
from .trim_range import SUPPLIES

OUTPUTS = 12
TEMPERATURES = (-40, 27, 125)
MODES = ("range", "trim")


def loads(supply, outputs=OUTPUTS):
    """Every output's line and mirror diode at the supply node, each through its ammeter, and the ammeters'
    currents to save."""
    lines = "".join(f"vload{k} {supply} load{k} 0\nxload{k} out{k} load{k} tektrim_tree_load\n"
                    for k in range(outputs))
    return lines, " ".join(f"vload{k}#branch" for k in range(outputs))


def bench_text(outputs=OUTPUTS):
    """Top level of the tree benches: the reference at code 00000 feeding the tree, every output enabled and
    loaded by its own line and mirror diode through an ammeter at the supply."""
    enables = " ".join(["supply"] * outputs)
    pins = " ".join(f"out{k}" for k in range(outputs))
    load_lines, saved = loads("supply", outputs)
    return f"""\
.include {{root}}/ip/tektrimref.sp
.include {{root}}/tb/harness.sp
.include {{root}}/tb/output2.sp
.include {{root}}/tb/nodeset.sp
.include {{root}}/tb/tree_load.sp

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout iin 0
xtree supply 0 iin {enables}
+ {pins} tektrim_tree
* the tree's input near its diode voltage, as the reference's load has it
.nodeset v(iin)=0.33
{load_lines}
vsup supply 0 {{{{vdd}}}}
vrst rst_in 0 {{{{vdd}}}}
vpd pd_in 0 0
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0

.save vamm#branch vsup#branch iin {saved}
.end
"""


# the listed cells, the tree among them, come from $SIGNOFF_NETLIST; only the top level is read here
BENCH = bench_text()


def copy_pct(output, input_current):
    """Output current against the input current, in %."""
    if input_current <= 0:
        raise ValueError(f"input current {input_current} is not positive")
    return 100 * (output / input_current - 1)


class TreeBench(Bench):
    """The reference feeding the tree, in one ngspice session."""

    def __init__(self, name):
        super().__init__(name, BENCH)

    def point(self):
        """Input current, input voltage and the twelve output currents of one operating point."""
        self.session.op()
        input_current = self.session.value("vamm#branch")
        input_voltage = self.session.value("iin")
        outputs = [self.session.value(f"vload{k}#branch") for k in range(OUTPUTS)]
        self.session.command("destroy all")
        return input_current, input_voltage, outputs


def spread(bench):
    """Copies over the supply and temperature range."""
    points = {}
    for temperature in TEMPERATURES:
        bench.set_temperature(temperature)
        for supply in SUPPLIES:
            bench.set_supply(supply)
            points[supply, temperature] = bench.point()

    for (supply, temperature), (input_current, input_voltage, outputs) in points.items():
        print(f"at {supply} V and {temperature} C: input {input_current * 1e6:.4f} uA")
        for output in outputs:
            print(f"copy_range_pct = {copy_pct(output, input_current):.4f}")
        print(f"input_v = {input_voltage:.4f}")


def trimmed(bench):
    """The reference trimmed at the row's supply and temperature with the tree as its load, then every output against
    the input and against 10 uA. This is the trim bench of the reference's rows, so its first three figures are the
    reference's own."""
    bench.set_supply(bench.supply)
    points = {}

    def measure(k):
        bench.set_code(k)
        points[k] = bench.point()
        return points[k][0]

    k, current, first = closest_code(measure)
    input_current, input_voltage, outputs = points[k]
    print(f"code = {k}")
    print(f"i0_ua = {first * 1e6:.4f}")
    print(f"err27_pct = {error_pct(input_current):.4f}")
    for output in outputs:
        print(f"copy_pct = {copy_pct(output, input_current):.4f}")
    for output in outputs:
        print(f"tree_err27_pct = {error_pct(output):.4f}")
    print(f"input_v = {input_voltage:.4f}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        sys.exit(f"usage: python3 -m tektrimref.tree {'|'.join(MODES)}")
    mode = arguments[0]
    bench = TreeBench(f"tree_{mode}")
    {"range": spread, "trim": trimmed}[mode](bench)
    bench.close()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SpiceError, ValueError, OSError) as error:
        sys.exit(f"tree: {error}")
