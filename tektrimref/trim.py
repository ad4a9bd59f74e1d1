from pathlib import Path

from . import code
from .figures import TARGET, finite, setting
from .spice import Session, SpiceError

PINS = ("vb4", "vb3", "vb2", "vb1", "vb0")
SECOND_PINS = ("vt4", "vt3", "vt2", "vt1", "vt0")
TC_PINS = ("vc3", "vc2", "vc1", "vc0")
TC_HIGHEST = 15

# the listed cells, the drawn array among them, come from $SIGNOFF_NETLIST; only the top level is read here
BENCH = """\
.include {root}/ip/tektrimref.sp
.include {root}/tb/harness.sp
.include {root}/tb/output2.sp
.include {root}/tb/nodeset.sp

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout tree 0
xload tree tektrimref_load
vsup supply 0 {{vdd}}
vrst rst_in 0 {{vdd}}
vpd pd_in 0 0
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0

.save vamm#branch vamm_tc#branch vsup#branch
.end
"""


def ideal_start(first, target=TARGET):
    """Starting code from the code-0 current with ideal unit weights."""
    return round(64 * (target / first - 1))


def closest_code(measure, target=TARGET, start=None):
    """Production trim: predict from code 0, then walk while the error falls.

    measure(k) returns the output current at signed code k, and start(current at code 0), where given, the first
    code tried in place of the ideal-weight prediction. Returns (k, current at k, current at code 0).
    """
    measured = {0: measure(0)}
    first = ideal_start(measured[0], target) if start is None else start(measured[0])
    best = min(max(first, code.LOWEST), code.HIGHEST)
    if best not in measured:
        measured[best] = measure(best)

    step = 1 if measured[best] < target else -1
    while code.LOWEST <= best + step <= code.HIGHEST:
        neighbour = best + step
        if neighbour not in measured:
            measured[neighbour] = measure(neighbour)
        if abs(measured[neighbour] - target) >= abs(measured[best] - target):
            break
        best = neighbour
    return best, measured[best], measured[0]


def deck_text(name, header, netlist, root, bench=BENCH):
    """The bench deck: the corner's header, the cells' netlist, then the top level, harness and load."""
    return (f"tektrimref {name} bench\n"
            f".include {header.resolve()}\n"
            f".include {netlist.resolve()}\n"
            + bench.format(root=root))


class Bench:
    """The reference with its harness and load in one ngspice session."""

    def __init__(self, name, bench=BENCH, netlist=None):
        """netlist replaces the cells' netlist from $SIGNOFF_NETLIST where given."""
        self.folder = Path(setting("SIGNOFF_DIR"))
        self.supply = finite(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
        self.word = 0
        self.second_word = 0
        self.tc_code = 0
        deck = self.folder / f"{name}.sp"
        netlist = Path(setting("SIGNOFF_NETLIST")) if netlist is None else netlist
        deck.write_text(deck_text(name, Path(setting("SIGNOFF_HEADER")), netlist, Path.cwd(), bench))
        init = Path(setting("SPICE_USERINIT_DIR"))
        if not (init / ".spiceinit").is_file():
            raise SpiceError(f"{init} holds no .spiceinit")
        self.session = Session(deck, self.folder / f"{name}.log", init)

    def set_code(self, k):
        self.word = code.encode(k)
        for pin, level in zip(PINS, code.bits(self.word)):
            self.session.command(f"alter {pin} dc={level * self.supply}")

    def set_second_code(self, k):
        """Signed code of the second output's word t4..t0."""
        self.second_word = code.encode(k)
        for pin, level in zip(SECOND_PINS, code.bits(self.second_word)):
            self.session.command(f"alter {pin} dc={level * self.supply}")

    def set_tc_code(self, value):
        """TC code c3..c0 of the second output."""
        if not 0 <= value <= TC_HIGHEST:
            raise ValueError(f"TC code {value} is outside 0..{TC_HIGHEST}")
        self.tc_code = value
        for pin, place in zip(TC_PINS, (3, 2, 1, 0)):
            self.session.command(f"alter {pin} dc={((value >> place) & 1) * self.supply}")

    def set_supply(self, supply):
        self.supply = supply
        self.session.command(f"alter vsup dc={supply}")
        self.session.command(f"alter vrst dc={supply}")
        self.set_code(code.decode(self.word)[2])
        self.set_second_code(code.decode(self.second_word)[2])
        self.set_tc_code(self.tc_code)

    def set_temperature(self, temperature):
        self.session.command(f"option temp={temperature}")

    def current(self):
        """Output current into the load at the present code, supply and temperature."""
        self.session.op()
        current = self.session.value("vamm#branch")
        self.session.command("destroy all")
        return current

    def currents(self):
        """Both output currents, the reference's and the second output's, from one operating point."""
        self.session.op()
        currents = self.session.value("vamm#branch"), self.session.value("vamm_tc#branch")
        self.session.command("destroy all")
        return currents

    def temperature_sweep(self, start, stop, step):
        """Both output currents at every point of a DC sweep of the temperature from start to stop, each point
        solved from the one before it, as {temperature: (current, second current)}. Only the first point takes
        gmin stepping, which an operating point at each temperature would repeat. The temperature is left at
        stop."""
        count = round((stop - start) / step) + 1
        self.session.solve(f"dc temp {start} {stop} {step}")
        temperatures = self.session.points("temp-sweep")
        first, second = self.session.points("vamm#branch"), self.session.points("vamm_tc#branch")
        self.session.command("destroy all")
        self.set_temperature(stop)
        expected = [start + n * step for n in range(count)]
        if len(temperatures) != count or max(abs(a - b) for a, b in zip(temperatures, expected)) > 1e-6 * step:
            raise SpiceError(f"the temperature sweep holds {len(temperatures)} points, not the {count} from {start} "
                             f"to {stop} C in steps of {step} K")
        if len(first) != count or len(second) != count:
            raise SpiceError(f"the temperature sweep gave {len(first)} and {len(second)} currents for {count} points")
        return {round(temperature, 6): (a, b) for temperature, a, b in zip(expected, first, second)}

    def measure(self, k):
        self.set_code(k)
        return self.current()

    def close(self):
        self.session.close()


def error_pct(current):
    return 100 * (current - TARGET) / TARGET
