import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import code, model
from .figures import TARGET, agree_pct
from .spice import Session, SpiceError, deck_option
from .tc_trim import COLD, HOT
from .tree import loads
from .trim import TC_HIGHEST, Bench, closest_code, setting

FIT_TEMPERATURES = model.FIT_TEMPERATURES
FIT_SUPPLIES = (1.08, 1.2, 1.32)
RANGE_CORNERS = ((-40, 1.08), (-40, 1.32), (125, 1.08), (125, 1.32))
SOURCE_PINS = ("sp0", "sp1", "sp2", "sp3")
SINK_PINS = ("sn0", "sn1", "sn2", "sn3", "snx")
SECOND_PINS = ("tp0", "tp1", "tp2", "tp3", "tn0", "tn1", "tn2", "tn3", "tnx")
TC_PINS = ("tc0", "tc1", "tc2", "tc3")

# PERTURBATION STEPS
# delvto in V and factuo as a fraction; w and l move by a fraction of their own value, downwards
# so that a 10 um finger stays inside the models' size range
STEPS = {"delvto": 1e-3, "factuo": 0.01, "w": -0.01, "l": -0.01}
TERMS = ("delvto", "factuo", "w", "l")

# the second output's figures that the sign-off judges on mismatch samples
SAMPLED_ROWS = ("tc_slope_c0_ppm", "tc_slope_c15_ppm", "tc_drift_pct", "tc_total_pct")

# current injected at x in the mirror block, about ten codes
INJECTION = 1.5e-6

NOISE_START = 0.1
NOISE_STOP = 100e3
NOISE_SPOT = 1e3
RESISTOR_NOISE = ("thermal", "1/f")     # body sources of the kit's poly resistor model, by name

# BLOCK DECKS
# each block sees its neighbours' nodes held at the voltages of the block runs before it. Node sets
# and probes stay off the drawn array's inner nets, which keep their names only while LVS matches.

# The second output and its CTAT loop stay in, pins low. At 125 C the second output's block lifts vbp by
# 0.4 mV at fast, whatever its word, and takes 0.36 % off Ibase.
REFERENCE = """\
vsup supply 0 {{vdd}}
rsource supply vdd 1
vlow low 0 0
{drivers}
xbias vdd 0 vbp vbn low tektrim_bias
xarray vdd 0 vbp vbn iout sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 snx tektrim_array
xctat vdd 0 vbc low tektrim_ctat
xtc vdd 0 vbp vbn vbc iout_tc tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tnx tc0 tc1 tc2 tc3 tektrim_tc
cline iout 0 1p
vamm iout tree 0
xload tree tektrimref_load
cline_tc iout_tc 0 1p
vamm_tc iout_tc tree_tc 0
xload_tc tree_tc tektrimref_load
.nodeset v(vbp)={{vdd-0.55}} v(vbn)=0.22 v(vbc)={{vdd-0.5}}
"""

# the bias tree alone, fed with 10 uA, every output enabled and loaded by its line and mirror diode
TREE_INPUT = 10e-6
TREE_RELTOL = "1e-6"
TREE = """\
.include {root}/tb/tree_load.sp
vsup vdd 0 1.2
iin 0 iin {current!r}
xtree vdd 0 iin {enables}
+ {outputs} tektrim_tree
{loads}
.save {saved}
"""

# the drawn bias block's own schematic, for perturbations of its devices by name
CORE = """\
vsup supply 0 {{vdd}}
rsource supply vdd 1
vlow low 0 0
{drivers}
xstartup vdd 0 vbp vcn vbn vdd sense tektrim_startup
xcore vdd 0 vbp vbn vcn y1 tektrim_core
xarray vdd 0 vbp vbn iout sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 snx tektrim_array
cline iout 0 1p
vamm iout tree 0
xload tree tektrimref_load
.nodeset v(vbp)={{vdd-0.55}} v(vbn)=0.22 v(vcn)=0.5
"""

MIRROR = """\
vsup supply 0 {{vdd}}
rsource supply vdd 1
vbp vbp 0 {{vdd-0.55}}
vbn vbn 0 0.22
iarrays 0 x dc 0
xmirror vdd 0 vbp vbn x iout vcp tektrim_mirror
cline iout 0 1p
vamm iout tree 0
xload tree tektrimref_load
.nodeset v(x)={{vdd-0.3}}
"""

SOURCE = """\
vsup supply 0 {{vdd}}
rsource supply vdd 1
vbp vbp 0 {{vdd-0.55}}
vx x 0 {{vdd-0.3}}
{drivers}
xsource vdd 0 vbp x sp0 sp1 sp2 sp3 tektrim_source_array
"""

SINK = """\
vsup supply 0 {{vdd}}
rsource supply vdd 1
vbp vbp 0 {{vdd-0.55}}
vcp vcp 0 0.15
vx x 0 {{vdd-0.3}}
{drivers}
xsink vdd 0 vbp vcp x sn0 sn1 sn2 sn3 snx tektrim_sink_array
.nodeset v(xsink.vsn)=0.43
"""

# a probe unit on vbc and one on vbp, both drains held where the main device's drain sits
CTAT = """\
vsup supply 0 {{vdd}}
rsource supply vdd 1
vbp vbp 0 {{vdd-0.55}}
xctat vdd 0 vbc 0 tektrim_ctat
vdrain_p drain_p 0 {{vdd-0.3}}
vdrain_c drain_c 0 {{vdd-0.3}}
xunit_p drain_p vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xunit_c drain_c vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
.nodeset v(vbc)={{vdd-0.5}}
"""

TC = """\
vsup supply 0 {{vdd}}
rsource supply vdd 1
vbp vbp 0 {{vdd-0.55}}
vbn vbn 0 0.22
vbc vbc 0 {{vdd-0.5}}
vlow low 0 0
{drivers}
xtc vdd 0 vbp vbn vbc iout_tc tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tnx tc0 tc1 tc2 tc3 tektrim_tc
cline iout_tc 0 1p
vamm iout_tc tree 0
xload tree tektrimref_load
{nodeset}
"""

# the whole circuit as the trim bench drives it, with its output current as a voltage for .noise
WHOLE = """\
.include {root}/ip/tektrimref.sp
.include {root}/tb/output2.sp
.nodeset v(xbench.xdut.vbp)={{vdd-0.55}} v(xbench.xdut.vbn)=0.22 v(xbench.xdut.vbc)={{vdd-0.5}}
.nodeset v(xbench.xdut.xctat.sense)={{vdd-0.02}}

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout tree 0
xload tree tektrimref_load
vsup supply 0 {{vdd}} ac 1
vrst rst_in 0 {{vdd}}
vpd pd_in 0 0
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0
hnoise noise 0 vamm 1

* KLU gives no .noise
.option sparse
"""


def drivers(pins, common=None):
    """Kit buffers on vdd for the pins, from one low source or from one source each."""
    lines = [] if common else [f"v{pin} {pin}_in 0 0" for pin in pins]
    lines += [f"xdrive_{pin} {pin} {common or pin + '_in'} vdd 0 sg13g2_buf_1" for pin in pins]
    return "\n".join(lines)


def deck_text(name, body, header, netlist, root):
    return (f"tektrimref model {name}\n"
            f".include {header.resolve()}\n"
            f".include {netlist.resolve()}\n"
            f".include {root}/tb/harness.sp\n"
            + body + ".end\n")


# NETLIST

def cell_nets(text, cell):
    """Every node name on the instance lines of one subcircuit."""
    return {word for line in subcircuit(text, cell) for word in line.split()[1:] if "=" not in word}


def subcircuit(text, cell):
    """Instance lines of one subcircuit of a netlist, continuation lines joined."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and inside:
            break
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif inside and not line.lstrip().startswith("*"):
            lines.append(line.split(";")[0].strip())
    raise model.ModelError(f"the netlist holds no complete subcircuit {cell}")


def instances(text, cell, models):
    """(name, nodes, model) of the instances of the given models in a subcircuit."""
    found = []
    for line in subcircuit(text, cell):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[-1] in models:
            found.append((words[0], words[1:-1], words[-1]))
    return found


# junction areas and perimeters, which an extracted block gives each device by its place in a strip
JUNCTIONS = ("ad", "as", "pd", "ps")


def mos_groups(text, cell):
    """MOS instances of a cell grouped by their nodes and sizes, without MOS capacitors.

    Devices of one group sit at one operating point, so one perturbation of the whole group
    gives each one's share. Neither the junctions nor the side that a finger's drain lies on split a
    group, so a drawn block's units group as the schematic's do.
    """
    groups = {}
    for line in subcircuit(text, cell):
        words = line.split()
        if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        drain, gate, source = words[1:4]
        if drain == source:
            continue
        sizes = sorted(word for word in words[6:] if word.split("=")[0].lower() not in JUNCTIONS)
        key = (*sorted((drain, source)), gate, words[5], " ".join(sizes))
        groups.setdefault(key, []).append(words[0])
    if not groups:
        raise model.ModelError(f"{cell} holds no MOS device")
    return list(groups.values()), [key[3] for key in groups]


def device(path, kind):
    # ngspice keeps instance names in lower case, and an extracted block names its devices X0, X1 and on
    return f"n.{path}.n{kind}".lower()


# SIMULATOR

class Simulator:
    """One ngspice session for every deck, since libngspice loads its start-up file only once."""

    def __init__(self, folder):
        self.folder = folder
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        self.init = Path(setting("SPICE_USERINIT_DIR"))
        if not (self.init / ".spiceinit").is_file():
            raise SpiceError(f"{self.init} holds no .spiceinit")
        self.session = None
        self.supply = 1.2

    def load(self, name, body):
        deck = self.folder / f"model_{name}.sp"
        deck.write_text(deck_text(name, body, self.header, self.netlist, Path.cwd()))
        if self.session is None:
            self.session = Session(deck, self.folder / "model.log", self.init)
        else:
            self.session.command("remcirc")
            self.session.command(f"source {deck.resolve()}")

    def command(self, text):
        return self.session.command(text)

    def op(self, *vectors):
        self.session.op()
        values = [self.session.value(vector) for vector in vectors]
        self.command("destroy all")
        return values

    def hold(self, source, value):
        self.command(f"alter {source} dc={float(value)!r}")

    def set_temperature(self, temperature):
        self.command(f"option temp={temperature}")

    def set_supply(self, supply):
        self.supply = supply
        self.hold("vsup", supply)

    def set_pins(self, pins, on):
        for pin in pins:
            self.hold(f"v{pin}", self.supply if pin in on else 0)

    def parameter(self, name, parameter):
        self.command(f"let model_probe = @{name}[{parameter}]")
        return self.session.value("model_probe")

    def alter(self, name, parameter, value):
        self.command(f"alter @{name}[{parameter}]={float(value)!r}")

    def sensitivity(self, devices, measure, base):
        """Relative change of measure() from base, its value as the deck stands, per unit of delvto (V), factuo,
        w (m) and l (m), all devices moved. Each operating point starts afresh, so base is the same for every group
        perturbed from one state and is solved once."""
        result = []
        for term in TERMS:
            original = [self.parameter(name, term) for name in devices]
            if max(original) - min(original) > 1e-9 * max(abs(value) for value in original):
                raise model.ModelError(f"the devices of one group differ in {term}: {devices[:3]}")
            step = STEPS[term] * (original[0] if term in ("w", "l") else 1)
            for name, value in zip(devices, original):
                self.alter(name, term, value + step)
            try:
                moved = measure()
            finally:
                for name, value in zip(devices, original):
                    self.alter(name, term, value)
            result.append((moved / base - 1) / step)
        return np.array(result)

    def size(self, name):
        return self.parameter(name, "w"), self.parameter(name, "l"), self.parameter(name, "mult")

    def vector(self, name):
        values = np.array(self.session.points(name))
        if not np.all(np.isfinite(values)):
            raise SpiceError(f"vector {name} is not finite")
        return values

    def close(self):
        self.session.close()


class Whole(Bench):
    """The whole circuit with its decoder, harness and load, on the shared session."""

    def __init__(self, simulator):
        simulator.load("whole", WHOLE.format(root=Path.cwd()))
        self.folder = simulator.folder
        self.session = simulator.session
        self.supply = simulator.supply
        self.word = 0
        self.second_word = 0
        self.tc_code = 0


# BLOCK RUNS

def reference_runs(simulator):
    """Ibase and the core's bias voltages at each fit temperature, and Ibase and vbp over supply at 27 C."""
    simulator.load("reference", REFERENCE.format(drivers=drivers(SOURCE_PINS + SINK_PINS + SECOND_PINS + TC_PINS,
                                                                 "low")))
    nodes = {}
    for temperature in FIT_TEMPERATURES:
        simulator.set_temperature(temperature)
        simulator.set_supply(1.2)
        nodes[temperature] = dict(zip(("i", "vbp", "vbn"), simulator.op("vamm#branch", "vbp", "vbn")))
    simulator.set_temperature(27)
    over_supply, vbp = [], {}
    for supply in FIT_SUPPLIES:
        simulator.set_supply(supply)
        current, vbp[supply] = simulator.op("vamm#branch", "vbp")
        over_supply.append(current)
    simulator.set_supply(1.2)
    return nodes, over_supply, vbp


def group_response(simulator, prefix, names, kind, measure, base):
    """The four mismatch terms of one MOS group (model.group_terms) from its perturbation at the deck's state, where
    measure() gives base."""
    devices = [device(f"{prefix}.{name}", kind) for name in names]
    width, length, multiplier = simulator.size(devices[0])
    rule = model.NMOS if kind.endswith("nmos") else model.PMOS
    return model.group_terms(simulator.sensitivity(devices, measure, base), rule.sigmas(width, length, multiplier),
                             len(names))


def group_sigmas(simulator, text, cell, prefix, measure):
    """Relative output sigma of every MOS group of a cell from its perturbation, and the group's count."""
    groups, kinds = mos_groups(text, cell)
    base = measure()
    return [(names[0], len(names),
             float(np.linalg.norm(group_response(simulator, prefix, names, kind, measure, base))))
            for names, kind in zip(groups, kinds)]


def group_spreads(simulator, text, cell, prefix, measure, settle):
    """Every MOS group of a cell as (name, count, terms): the relative output error at each fit temperature (columns)
    for one standard normal draw of each of the kit's four terms (rows), from perturbations at that temperature.

    settle(temperature) brings the deck to the temperature and holds its neighbours' nodes there; the deck is left
    at 27 C.
    """
    groups, kinds = mos_groups(text, cell)
    result = [(names[0], len(names), np.zeros((len(TERMS), len(FIT_TEMPERATURES))))
              for names in groups]
    for column, temperature in enumerate(FIT_TEMPERATURES):
        settle(temperature)
        base = measure()
        for names, kind, (_, _, terms) in zip(groups, kinds, result):
            terms[:, column] = group_response(simulator, prefix, names, kind, measure, base)
    settle(27)
    return result


def spreads_covariance(spreads):
    """Covariance over the fit temperatures of the relative error that every group of group_spreads adds up to,
    each group's terms (one row a term, one column a fit temperature) drawn once for all temperatures."""
    return model.spread_covariance([terms for _, _, terms in spreads])


def spread_sigmas(spreads):
    """(name, count, sigma at 27 C) of each group, as group_sigmas gives them."""
    return [(name, count, float(np.linalg.norm(terms[:, model.REFERENCE_INDEX]))) for name, count, terms in spreads]


def mirror_runs(simulator, nodes):
    """The main device's current, x and vcp at each fit temperature, and the share of a step at x that
    reaches the output."""
    simulator.load("mirror", MIRROR.format())
    main = {}
    for temperature in FIT_TEMPERATURES:
        simulator.set_temperature(temperature)
        simulator.hold("vbp", nodes[temperature]["vbp"])
        simulator.hold("vbn", nodes[temperature]["vbn"])
        main[temperature], nodes[temperature]["x"], nodes[temperature]["vcp"] = simulator.op(
            "vamm#branch", "x", "vcp")

    simulator.set_temperature(27)
    simulator.hold("vbp", nodes[27]["vbp"])
    simulator.hold("vbn", nodes[27]["vbn"])
    injected = []
    for step in (INJECTION, -INJECTION):
        simulator.hold("iarrays", step)
        injected.append(simulator.op("vamm#branch")[0])
    simulator.hold("iarrays", 0)
    return main, model.fit_transfer(INJECTION, *injected)


def array_runs(simulator, name, deck, pins, held, nodes, sign, vector="vx#branch"):
    """Current into x, or the vector given, with all bits off and each bit alone on, at each fit temperature."""
    simulator.load(name, deck)
    off, on = [], []
    for temperature in FIT_TEMPERATURES:
        simulator.set_temperature(temperature)
        for source, node in held:
            simulator.hold(source, nodes[temperature][node])
        simulator.set_pins(pins, ())
        off.append(sign * simulator.op(vector)[0])
        row = []
        for pin in pins:
            simulator.set_pins(pins, (pin,))
            row.append(sign * simulator.op(vector)[0])
        on.append(row)

    # leave the block at 27 C for the runs that follow
    simulator.set_temperature(27)
    for source, node in held:
        simulator.hold(source, nodes[27][node])
    return np.array(on), np.array(off)


def unit_sensitivity(simulator, text, cell, prefix, gate, pins, pin, sign, position):
    """Per-unit sensitivities of the largest bit's units, by the position of each segment in its unit.

    The bit's units move together, so the bit's relative change is each unit's own.
    """
    simulator.set_pins(pins, (pin,))
    segments = {}
    for name, nodes, kind in instances(text, cell, ("sg13_lv_nmos", "sg13_lv_pmos")):
        if nodes[1] == gate:
            segments.setdefault(position(nodes), []).append((name, kind))
    if not segments:
        raise model.ModelError(f"{cell} has no unit on gate {gate}")

    def measure():
        return sign * simulator.op("vx#branch")[0]

    base = measure()
    result = []
    for place in sorted(segments):
        devices = [device(f"{prefix}.{name}", kind) for name, kind in segments[place]]
        width, length, multiplier = simulator.size(devices[0])
        rule = model.NMOS if segments[place][0][1].endswith("nmos") else model.PMOS
        result.append((place, simulator.sensitivity(devices, measure, base), rule.sigmas(width, length, multiplier)))
    return result


def tree_deck():
    load_lines, saved = loads("vdd")
    return TREE.format(root=Path.cwd(), current=TREE_INPUT, enables=" ".join(["vdd"] * model.TREE_OUTPUTS),
                       outputs=" ".join(f"out{k}" for k in range(model.TREE_OUTPUTS)), loads=load_lines,
                       saved=saved)


def channel_groups(text, cell, port):
    """Instance names of the MOS devices of a cell whose channel joins the port's net through other channels, the
    supplies not counted, and of those whose gate sits on that net."""
    devices = [(name, nodes) for name, nodes, _ in instances(text, cell, ("sg13_lv_nmos", "sg13_lv_pmos"))]
    supplies = {"vdd", "vss"}
    net = {port}
    grown = True
    while grown:
        grown = False
        for _, (drain, _, source, _) in devices:
            ends = {drain, source} - supplies
            if ends & net and not ends <= net:
                net |= ends
                grown = True
    return {name for name, (drain, gate, source, _) in devices if {drain, source, gate} & net and drain != source}


def tree_runs(simulator, text):
    """Each output's copy of the input at 27 C and 1.2 V, and the copy sigmas from the kit's four terms.

    Output 0's own devices are those on its current path from out0 (the output and steer cascodes and the sink's
    segments) and its amplifier, whose gate sits on that path, and they stand for every output's. The common devices
    are the input's (its cascode, its diode and its amplifier), which move every output alike. The amplifiers'
    PMOS loads, the enable logic and the pass gates are left out. In a model bench run at typ that moved every group
    of the tree, the largest of them, the load of output 0's amplifier, gave 0.011 % against 0.172 % for the
    output's own devices.
    """
    simulator.load("tree", tree_deck())
    simulator.set_temperature(27)
    simulator.set_supply(1.2)
    # the copies differ by parts in 1e4 between groups, so the tree alone is solved more finely
    configured = deck_option(simulator.header, "reltol", "1e-3")
    simulator.command(f"option reltol={TREE_RELTOL}")

    def copies():
        return np.array(simulator.op(*[f"vload{k}#branch" for k in range(model.TREE_OUTPUTS)])) / TREE_INPUT

    base = copies()
    groups, kinds = mos_groups(text, "tektrim_tree")
    sides = ((channel_groups(text, "tektrim_tree", "out0"), lambda: copies()[0], base[0], []),
             (channel_groups(text, "tektrim_tree", "iin"), lambda: copies().mean(), base.mean(), []))
    for names, kind in zip(groups, kinds):
        for members, measure, at_base, found in sides:
            if set(names) & members:
                found.append((names[0], len(names), float(np.linalg.norm(
                    group_response(simulator, "xtree", names, kind, measure, at_base)))))
    own, common = sides[0][3], sides[1][3]
    if len(own) < 2 or not common:
        raise model.ModelError(f"the tree's own and common devices were not found: {own} {common}")

    simulator.command(f"option reltol={configured}")
    tree = model.Tree(copy=tuple(base - 1), sigma_common=float(np.sqrt(sum(sigma ** 2 for _, _, sigma in common))),
                      sigma_own=float(np.sqrt(sum(sigma ** 2 for _, _, sigma in own))))
    return tree, own, common


def ctat_runs(simulator, nodes, vbp_over_supply):
    """A unit on vbc over a unit on vbp at each fit temperature and over supply at 27 C, with vbc added to the
    nodes.

    vbp is held as the reference block gave it. Both probe drains sit where the main device's drain sits in the
    mirror's block run, and over supply they keep its source-drain voltage, since x follows vdd through the
    cascode and its bias.
    """
    simulator.load("ctat", CTAT.format())

    def ratio(drain, vbp):
        ctat_settle(simulator, None, drain, vbp)
        vbp_unit, vbc_unit, vbc = simulator.op("vdrain_p#branch", "vdrain_c#branch", "vbc")
        return vbc_unit / vbp_unit, vbc

    at_temperature = []
    for temperature in FIT_TEMPERATURES:
        simulator.set_temperature(temperature)
        value, nodes[temperature]["vbc"] = ratio(nodes[temperature]["x"], nodes[temperature]["vbp"])
        at_temperature.append(value)

    simulator.set_temperature(27)
    over_supply = []
    for supply in FIT_SUPPLIES:
        simulator.set_supply(supply)
        over_supply.append(ratio(nodes[27]["x"] + supply - 1.2, vbp_over_supply[supply])[0])
    simulator.set_supply(1.2)
    ratio(nodes[27]["x"], nodes[27]["vbp"])
    return at_temperature, over_supply


def ctat_settle(simulator, temperature, drain, vbp):
    """The CTAT deck at a temperature, where given, with vbp and both probe drains held."""
    if temperature is not None:
        simulator.set_temperature(temperature)
    simulator.hold("vbp", vbp)
    simulator.hold("vdrain_p", drain)
    simulator.hold("vdrain_c", drain)


def sink_position(nodes):
    drain, _, source, _ = nodes
    if drain == "y":
        return "a top"
    if source == "vss":
        return "c bottom"
    return "b middle"


# WHOLE CIRCUIT

def whole_runs(whole):
    """Output 1 at all 32 codes at 27 C and 1.2 V and at its trimmed code at the range corners, and the second
    output at every TC code at both insertions, at the magnitude code of the closest-code walk at 27 C, 1.2 V
    and TC code 0.

    Each operating point at 27 C reads both, output 1 at its next code and the second output at the next step
    of its own trim, which saves 20 operating points. The outputs share only vbp, vbn and the supply, and the
    other output's codes move an output by 3e-5 at most, inside the solver's reltol of 1e-4.
    """
    whole.set_temperature(COLD)
    whole.set_supply(1.2)
    whole.set_tc_code(0)
    pending = list(range(code.LOWEST, code.HIGHEST + 1))
    transistors = {}

    def both(second_code=None, tc=None):
        k = pending.pop(0) if pending else None
        if k is not None:
            whole.set_code(k)
        if second_code is not None:
            whole.set_second_code(second_code)
        if tc is not None:
            whole.set_tc_code(tc)
        first, second = whole.currents()
        if k is not None:
            transistors[k] = first
        return second

    magnitude = closest_code(lambda k: both(second_code=k))[0]
    whole.set_second_code(magnitude)
    readings = {(COLD, value): both(tc=value) for value in range(TC_HIGHEST + 1)}
    while pending:
        both()

    whole.set_code(0)
    whole.set_temperature(HOT)
    for value in range(TC_HIGHEST + 1):
        whole.set_tc_code(value)
        readings[HOT, value] = whole.currents()[1]
    whole.set_tc_code(0)
    whole.set_second_code(0)

    trimmed = closest_code(lambda k: transistors[k])[0]
    at_range = {}
    for temperature, supply in RANGE_CORNERS:
        whole.set_temperature(temperature)
        whole.set_supply(supply)
        at_range[temperature, supply] = whole.measure(trimmed)
    whole.set_temperature(27)
    whole.set_supply(1.2)
    whole.set_code(0)
    return transistors, trimmed, at_range, magnitude, readings


def noise_run(simulator, text):
    """Output noise density at 1 kHz and integrated noise (A), and each poly resistor's share, from the drawn
    bias block's extracted resistors."""
    simulator.command(f"noise v(noise) vsup dec 10 {NOISE_START} {NOISE_STOP} 1")
    total = simulator.session.value("onoise_total")
    resistors = {}
    # the layout's shorted dummy segments carry no signal
    for name, nodes, kind in instances(text, "tektrim_bias", ("rsil", "rppd")):
        if nodes[0] == nodes[1]:
            continue
        parts = [simulator.session.value(f"onoise_total_n.xbench.xdut.xbias.{name.lower()}.nr1_body {part} noise")
                 for part in RESISTOR_NOISE]
        resistors[name] = (kind, *parts)
    simulator.command("setplot noise1")
    frequency = simulator.vector("frequency")
    density = simulator.vector("onoise_spectrum")
    simulator.command("destroy all")
    return density_at(frequency, density, NOISE_SPOT), total, resistors


def density_at(frequency, density, spot):
    """Noise density at one frequency, interpolated on log scales between the points of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or frequency.shape != density.shape or np.any(density <= 0):
        raise model.ModelError("the noise sweep is empty, uneven or not positive")
    if not frequency[0] <= spot <= frequency[-1]:
        raise model.ModelError(f"{spot} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(spot), np.log(frequency), np.log(density))))


def check_resistor_noise(resistors, total):
    """Share of the output noise power from the core's poly resistors, failing where one adds no thermal noise."""
    kinds = {kind for kind, *_ in resistors.values()}
    if kinds != {"rsil", "rppd"}:
        raise model.ModelError(f"the core's resistors in the noise run are {sorted(kinds)}, not rsil and rppd")
    silent = [name for name, (_, thermal, _) in resistors.items() if not thermal > 0]
    if silent:
        raise model.ModelError(f"the core's poly resistors {', '.join(silent)} add no thermal noise in .noise")
    if not total > 0:
        raise model.ModelError(f"integrated output noise {total} is not positive")
    return 100 * sum(thermal ** 2 + flicker ** 2 for _, thermal, flicker in resistors.values()) / total ** 2


# FIT

def fit(simulator, text):
    """Every block run, and the model's parameters from them, with the sensitivities behind the sigmas."""
    def output():
        return simulator.op("vamm#branch")[0]

    # REFERENCE BLOCK
    nodes, over_supply, vbp_over_supply = reference_runs(simulator)
    simulator.load("core", CORE.format(drivers=drivers(SOURCE_PINS + SINK_PINS, "low")))
    simulator.set_supply(1.2)
    core_spreads = group_spreads(simulator, text, "tektrim_core", "xcore", output, simulator.set_temperature)
    core = spread_sigmas(core_spreads)

    # MIRROR BLOCK
    main_current, transfer = mirror_runs(simulator, nodes)
    mirror = group_sigmas(simulator, text, "tektrim_mirror", "xmirror", output)

    # ARRAY BLOCKS
    source_on, source_off = array_runs(simulator, "source", SOURCE.format(drivers=drivers(SOURCE_PINS)),
                                       SOURCE_PINS, (("vbp", "vbp"), ("vx", "x")), nodes, 1)
    source_units = unit_sensitivity(simulator, text, "tektrim_source_array", "xsource", "g3", SOURCE_PINS,
                                    "sp3", 1, lambda nodes: "unit")
    sink_on, sink_off = array_runs(simulator, "sink", SINK.format(drivers=drivers(SINK_PINS)), SINK_PINS,
                                   (("vbp", "vbp"), ("vcp", "vcp"), ("vx", "x")), nodes, -1)
    simulator.set_pins(SINK_PINS, SINK_PINS)
    sink_all = -simulator.op("vx#branch")[0]
    sink_units = unit_sensitivity(simulator, text, "tektrim_sink_array", "xsink", "h3", SINK_PINS,
                                  "sn3", -1, sink_position)

    # CTAT LOOP AND TC GROUPS
    ratios, ratio_over_supply = ctat_runs(simulator, nodes, vbp_over_supply)
    loop_spreads = group_spreads(simulator, text, "tektrim_ctat", "xctat",
                                 lambda: simulator.op("vdrain_c#branch")[0], lambda temperature: ctat_settle(
                                     simulator, temperature, nodes[temperature]["x"], nodes[temperature]["vbp"]))
    loop = spread_sigmas(loop_spreads)
    # a drawn block that does not match its schematic, as under a planted schematic fault, names its nets by place
    nodeset = ".nodeset v(xtc.x)={vdd-0.3}" if "x" in cell_nets(text, "tektrim_tc") else ""
    tc_deck = TC.format(drivers=drivers(TC_PINS) + "\n" + drivers(SECOND_PINS, "low"), nodeset=nodeset)
    tc_on, tc_off = array_runs(simulator, "tc", tc_deck, TC_PINS, (("vbp", "vbp"), ("vbn", "vbn"), ("vbc", "vbc")),
                               nodes, 1, "vamm#branch")

    # WEIGHTS AND LEAKAGE
    mains = np.array([main_current[temperature] for temperature in FIT_TEMPERATURES])
    source_weights = model.bit_weights(source_on, source_off, mains, model.SOURCE_UNITS)
    sink_weights = model.bit_weights(sink_on, sink_off, mains, model.SINK_UNITS)
    source, source_tc = model.fit_weights(FIT_TEMPERATURES, source_weights)
    sink, sink_tc = model.fit_weights(FIT_TEMPERATURES, sink_weights)
    reference = FIT_TEMPERATURES.index(27)
    all_on = model.bit_weights([[sink_all]], sink_off[reference], mains[reference], [model.SINK_TOTAL])[0, 0]
    sink_compression = model.fit_compression(sink_weights[reference], all_on, model.SINK_UNITS)
    source_leak, source_rate = model.fit_leakage(FIT_TEMPERATURES,
                                                 model.unit_leakage(source_off, model.SOURCE_TOTAL))
    sink_leak, sink_rate = model.fit_leakage(FIT_TEMPERATURES, model.unit_leakage(sink_off, model.SINK_TOTAL))

    # IBASE
    # the main device's share of the reference block's output, the off units' leakage taken out
    def leak(temperature):
        return (model.SOURCE_TOTAL * model.leakage(source_leak, source_rate, temperature)
                - model.SINK_TOTAL * model.leakage(sink_leak, sink_rate, temperature))

    i0, a1, a2, s = model.fit_ibase(FIT_TEMPERATURES, [nodes[t]["i"] - leak(t) for t in FIT_TEMPERATURES],
                                    FIT_SUPPLIES, [current - leak(27) for current in over_supply])

    # SECOND OUTPUT
    # its arrays are output 1's blocks on the same vbp, vcp and x, so they keep output 1's fit
    ratio, b1, b2, s_c = model.fit_unit_ratio(FIT_TEMPERATURES, ratios, FIT_SUPPLIES, ratio_over_supply)
    tc_steps = model.tc_steps(tc_off, tc_on, mains)
    loop_covariance = spreads_covariance(loop_spreads)
    second = model.SecondOutput(ratio=ratio, b1=b1, b2=b2, s=s_c, tc=model.fit_tc_weights(ratios, tc_steps),
                                sigma_loop=math.sqrt(loop_covariance[model.REFERENCE_INDEX][model.REFERENCE_INDEX]),
                                loop_covariance=loop_covariance)

    # MISMATCH
    def unit_sigma(segments):
        return float(np.sqrt(sum(model.instance_sigma(sensitivity, sigmas) ** 2
                                 for _, sensitivity, sigmas in segments)))

    core_covariance = spreads_covariance(core_spreads)
    parameters = model.Parameters(
        i0=i0, a1=a1, a2=a2, s=s, source=source, sink=sink, source_tc=source_tc, sink_tc=sink_tc,
        source_leak=source_leak, source_leak_rate=source_rate, sink_leak=sink_leak, sink_leak_rate=sink_rate,
        transfer=transfer, sink_compression=sink_compression,
        sigma_core=math.sqrt(core_covariance[model.REFERENCE_INDEX][model.REFERENCE_INDEX]),
        sigma_mirror=float(np.sqrt(sum(sigma ** 2 for _, _, sigma in mirror))),
        sigma_source_unit=unit_sigma(source_units), sigma_sink_unit=unit_sigma(sink_units),
        core_covariance=core_covariance)
    return parameters, second, {"groups": core + mirror, "loop": loop, "source_units": source_units,
                                "sink_units": sink_units, "ratios": ratios, "tc_steps": tc_steps,
                                "core_spreads": core_spreads, "loop_spreads": loop_spreads}


# REPORT

def report_agreement(parameters, transistors, trimmed, at_range):
    codes = range(code.LOWEST, code.HIGHEST + 1)
    predicted = list(model.currents(parameters))
    measured = [transistors[k] for k in codes]
    print("model against transistors at 27 C and 1.2 V (whole circuit, every analog block extracted):")
    for k, transistor, prediction in zip(codes, measured, predicted):
        print(f"  code {k:+3d}: transistors {transistor * 1e6:.4f} uA, model {prediction * 1e6:.4f} uA, "
              f"difference {100 * (prediction - transistor) / TARGET:+.4f} % of 10 uA")
    print(f"agree_pct = {agree_pct(predicted, measured):.4f}")

    print(f"model against transistors over the range at code {trimmed}, the code trimmed to at 27 C and 1.2 V:")
    range_model = [model.current(parameters, trimmed, temperature, supply) for temperature, supply in at_range]
    for (temperature, supply), prediction in zip(at_range, range_model):
        print(f"  {temperature} C, {supply} V: transistors {at_range[temperature, supply] * 1e6:.4f} uA, "
              f"model {prediction * 1e6:.4f} uA")
    print(f"range_agree_pct = {agree_pct(range_model, list(at_range.values())):.4f}")


def report_second_agreement(parameters, second, magnitude, readings):
    print(f"second output against transistors at code {magnitude}, the code walked to at 27 C, 1.2 V and TC code "
          f"0 (whole circuit):")
    predicted = {(temperature, value): model.second_currents(parameters, second, value, temperature)[
        magnitude - code.LOWEST] for temperature, value in readings}
    for point, transistor in readings.items():
        print(f"  {point[0]} C, TC code {point[1]:2d}: transistors {transistor * 1e6:.4f} uA, model "
              f"{predicted[point] * 1e6:.4f} uA, difference {100 * (predicted[point] - transistor) / TARGET:+.4f} % "
              f"of 10 uA")
    for value in (0, TC_HIGHEST):
        print(f"  chord from 27 to 125 C at TC code {value}: transistors "
              f"{chord_ppm(readings[COLD, value], readings[HOT, value]):+.1f} ppm/K, model "
              f"{chord_ppm(predicted[COLD, value], predicted[HOT, value]):+.1f} ppm/K")
    print(f"tc_agree_pct = {agree_pct(list(predicted.values()), list(readings.values())):.4f}")


def chord_ppm(cold, hot):
    return 1e6 * (hot / cold - 1) / (HOT - COLD)


def report_parameters(parameters, details):
    p = parameters
    print("fitted parameters, from block runs at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V at 27 C:")
    print(f"i0_ua = {p.i0 * 1e6:.5f}")
    print(f"a1_ppm = {p.a1 * 1e6:.3f}")
    print(f"a2_ppm = {p.a2 * 1e6:.5f}")
    print(f"s_pct_per_v = {p.s * 100:.4f}")
    for bit, weight in enumerate(p.source):
        print(f"source_w{bit} = {weight:.5f}")
    for bit, weight in zip(("0", "1", "2", "3", "x"), p.sink):
        print(f"sink_w{bit} = {weight:.5f}")
    print(f"source_tc_ppm = {p.source_tc * 1e6:.3f}")
    print(f"sink_tc_ppm = {p.sink_tc * 1e6:.3f}")
    print(f"transfer = {p.transfer:.5f}")
    print(f"sink_compression_pct = {100 * p.sink_compression:.4f}")
    print(f"source_leak_125c_pa = {model.leakage(p.source_leak, p.source_leak_rate, 125) * 1e12:.4f}")
    print(f"sink_leak_125c_pa = {model.leakage(p.sink_leak, p.sink_leak_rate, 125) * 1e12:.4f}")
    print(f"source_leak_rate = {p.source_leak_rate:.5f}")
    print(f"sink_leak_rate = {p.sink_leak_rate:.5f}")

    print("mismatch from the kit's four terms, with each group's sensitivities from perturbation runs at 27 C:")
    for place, sensitivity, _ in details["source_units"] + details["sink_units"]:
        print(f"  unit segment {place}: {sensitivity[0]:+.3f} /V, {sensitivity[1]:+.4f} per factuo, "
              f"{sensitivity[2] * 1e-6:+.4f} /um of w, {sensitivity[3] * 1e-6:+.5f} /um of l")
    print(f"gmid_source_unit = {abs(details['source_units'][0][1][0]):.3f}")
    print(f"gmid_sink_unit = {abs(sum(sensitivity[0] for _, sensitivity, _ in details['sink_units'])):.3f}")
    for name, count, sigma in details["groups"]:
        print(f"  group of {name} ({count} instances): {100 * sigma:.4f} % of Ibase")
    print(f"sigma_core_pct = {100 * p.sigma_core:.4f}")
    report_spread("core", "Ibase", details["core_spreads"], p.core_covariance)
    print(f"sigma_mirror_pct = {100 * p.sigma_mirror:.4f}")
    print(f"sigma_ibase_pct = {100 * np.hypot(p.sigma_core, p.sigma_mirror):.4f}")
    print(f"sigma_source_unit_pct = {100 * p.sigma_source_unit:.4f}")
    print(f"sigma_sink_unit_pct = {100 * p.sigma_sink_unit:.4f}")


def report_second(parameters, second, details):
    print("second output, from probe units on vbc and vbp beside tektrim_ctat and from tektrim_tc with each TC "
          "bit alone, at -40, 27 and 125 C and at 1.08, 1.2 and 1.32 V at 27 C:")
    for temperature, ratio, steps in zip(FIT_TEMPERATURES, details["ratios"], details["tc_steps"]):
        print(f"  {temperature} C: vbc unit over vbp unit {ratio:.5f}, TC group steps "
              + ", ".join(f"{step:+.4f}" for step in steps) + " units of Ibase/64")
    print(f"ctat_ratio = {second.ratio:.5f}")
    print(f"ctat_b1_ppm = {second.b1 * 1e6:.2f}")
    print(f"ctat_b2_ppm = {second.b2 * 1e6:.5f}")
    print(f"ctat_s_pct_per_v = {second.s * 100:.4f}")
    print(f"  a unit on vbc drifts {(second.b1 + parameters.a1) * 1e6:+.0f} ppm/K at 27 C")
    for bit, weight in enumerate(second.tc):
        print(f"tc_w{bit} = {weight:.5f}")
    for name, count, sigma in details["loop"]:
        print(f"  group of {name} ({count} instances): {100 * sigma:.4f} % of a unit on vbc")
    print(f"sigma_loop_pct = {100 * second.sigma_loop:.4f}")
    report_spread("loop", "a unit on vbc", details["loop_spreads"], second.loop_covariance)


def chord_sigma_ppm(covariance):
    """Sigma of a relative error's chord from 27 to 125 C, in ppm/K."""
    covariance = np.asarray(covariance, dtype=float)
    cold, hot = FIT_TEMPERATURES.index(COLD), FIT_TEMPERATURES.index(HOT)
    variance = covariance[hot, hot] + covariance[cold, cold] - 2 * covariance[hot, cold]
    return 1e6 * math.sqrt(max(variance, 0.0)) / (HOT - COLD)


def report_spread(name, of, spreads, covariance):
    print(f"  {name} mismatch over temperature, perturbations at each fit temperature:")
    for group, count, terms in spreads:
        sigmas = np.linalg.norm(terms, axis=0)
        print(f"  group of {group} ({count} instances): "
              + ", ".join(f"{100 * sigma:.4f} %" for sigma in sigmas)
              + f" of {of} at {', '.join(map(str, FIT_TEMPERATURES))} C, chord "
              + f"{chord_sigma_ppm(model.spread_covariance(terms)):.2f} ppm/K")
    for temperature, sigma in zip(FIT_TEMPERATURES, np.sqrt(np.diag(covariance))):
        if temperature != model.REFERENCE_TEMPERATURE:
            print(f"sigma_{name}_{'cold' if temperature < model.REFERENCE_TEMPERATURE else 'hot'}_pct = "
                  f"{100 * sigma:.4f}")
    print(f"{name}_chord_sigma_ppm = {chord_sigma_ppm(covariance):.3f}")


def report_noise(spot, total, resistor_share):
    print("output current noise at code 00000, 27 C and 1.2 V, estimates from .noise of the whole circuit:")
    print(f"noise_1khz_pa_rthz = {spot * 1e12:.4f}")
    print(f"noise_total_na = {total * 1e9:.4f}")
    print(f"  integrated from {NOISE_START:g} Hz to {NOISE_STOP:g} Hz, of which the core's rsil and rppd "
          f"give {resistor_share:.2f} % of the power")


def report_tree(tree, own, common):
    print(f"bias tree, from a block run of tektrim_tree fed with {TREE_INPUT * 1e6:g} uA at 27 C and 1.2 V:")
    copies = 100 * np.asarray(tree.copy)
    print(f"  systematic copy {copies.min():+.4f} to {copies.max():+.4f} % over the {len(copies)} outputs")
    for label, groups in (("own", own), ("common", common)):
        for name, count, sigma in sorted(groups, key=lambda group: -group[2])[:4]:
            print(f"  {label} group of {name} ({count} instances): {100 * sigma:.4f} %")
    print(f"sigma_tree_own_pct = {100 * tree.sigma_own:.4f}")
    print(f"sigma_tree_common_pct = {100 * tree.sigma_common:.4f}")
    print(f"sigma_tree_copy_pct = {100 * math.hypot(tree.sigma_own, tree.sigma_common):.4f}")


def report_tree_yield(result, corner):
    sample, worst = result.worst()
    print(f"trim yield at the tree's outputs, {len(result.errors)} samples, seed {model.tree_seed(corner)} for the "
          f"tree's draws, every output against 10 uA after the reference's trim at 27 C and 1.2 V:")
    print(f"tree_yield_pct = {result.yield_pct():.2f}")
    print(f"tree_worst_pct = {worst:.4f}")
    print(f"  sample {sample}, output {int(np.argmax(np.abs(result.errors[sample])))}")


def report_yield(result, seed):
    worst27, error27 = result.worst27()
    worst_range, error_range = result.worst_range()
    print(f"trim yield of the model, {len(result.codes)} samples, seed {seed}, trimmed at 27 C and 1.2 V:")
    print(f"yield27_pct = {result.yield27_pct():.2f}")
    print(f"yield_range_pct = {result.yield_range_pct():.2f}")
    print(f"worst27_pct = {error27:.4f}")
    print(f"  sample {worst27}: code {result.codes[worst27]}, code 00000 at {result.i0[worst27] * 1e6:.4f} uA")
    print(f"worst_range_pct = {error_range:.4f}")
    print(f"  sample {worst_range}: code {result.codes[worst_range]}, code 00000 at "
          f"{result.i0[worst_range] * 1e6:.4f} uA, {result.error27[worst_range]:+.4f} % at 27 C and 1.2 V")


def report_tc_yield(result, seed):
    trimmed = result.trim
    print(f"trim yield of the second output, {len(trimmed.codes)} samples, seed {seed}, by the production "
          f"procedure of tc_trim:")
    print(f"tc_yield_drift_pct = {result.drift_yield_pct():.2f}")
    print(f"tc_yield_total_pct = {result.total_yield_pct():.2f}")
    print(f"tc_yield_c0_pct = {result.share_pct(['tc_slope_c0_ppm']):.2f}")
    print(f"tc_yield_c15_pct = {result.share_pct(['tc_slope_c15_ppm']):.2f}")
    print(f"tc_yield_level_pct = {result.share_pct(['tc_level_pct']):.2f}")
    print(f"tc_yield_sampled_rows_pct = {result.share_pct(SAMPLED_ROWS):.2f}")
    print(f"tc_yield_all_pct = {result.share_pct(model.TC_TARGETS):.2f}")
    figures = result.figures()
    print(f"tc_least_c0_ppm = {figures['tc_slope_c0_ppm'].min():.2f}")
    print(f"tc_greatest_c15_ppm = {figures['tc_slope_c15_ppm'].max():.2f}")
    for name, (sample, value) in (("tc_worst_drift_pct", result.worst_drift()),
                                  ("tc_worst_total_pct", result.worst_total()),
                                  ("tc_worst_level_pct", result.worst_level())):
        print(f"{name} = {value:.4f}")
        print(f"  sample {sample}: code {trimmed.magnitude[sample]} at TC code 0, TC code {trimmed.tc_codes[sample]}, "
              f"code {trimmed.codes[sample]} after the correction, code 00000 at {trimmed.i0[sample] * 1e6:.4f} uA")
    counts = np.bincount(trimmed.tc_codes, minlength=TC_HIGHEST + 1)
    print("  TC codes chosen: " + ", ".join(f"{value} ({100 * count / len(trimmed.codes):.1f} %)"
                                           for value, count in enumerate(counts) if count))


def write_yield(result, path):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["sample", "i0_ua", "code", "err27_pct", "range_pct"])
        for sample in range(len(result.codes)):
            writer.writerow([sample, f"{result.i0[sample] * 1e6:.5f}", result.codes[sample],
                             f"{result.error27[sample]:.4f}", f"{model.signed_worst(result.range_errors[sample]):.4f}"])


def write_tc_yield(result, path):
    trimmed = result.trim
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["sample", "i0_ua", "magnitude", "tc_code", "code", "level_pct", "drift_pct", "total_pct"])
        for sample in range(len(trimmed.codes)):
            writer.writerow([sample, f"{trimmed.i0[sample] * 1e6:.5f}", trimmed.magnitude[sample],
                             trimmed.tc_codes[sample], trimmed.codes[sample], f"{result.level[sample]:.4f}",
                             f"{model.signed_worst(result.drift[sample]):.4f}",
                             f"{model.signed_worst(result.total[sample]):.4f}"])


# MAIN

def main():
    started = time.monotonic()
    folder = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    text = Path(setting("SIGNOFF_NETLIST")).read_text()

    simulator = Simulator(folder)
    parameters, second, details = fit(simulator, text)
    tree, tree_own, tree_common = tree_runs(simulator, text)
    transistors, trimmed, at_range, magnitude, readings = whole_runs(Whole(simulator))
    spot, total, resistors = noise_run(simulator, text)
    resistor_share = check_resistor_noise(resistors, total)
    simulator.close()

    seed = model.seed(corner)
    first, own, own_second = model.corner_samples_both(parameters, second, corner)
    result = model.trim_yield(first)
    tc_result = model.tc_yield(own, own_second)
    tree_result = model.tree_yield(result, tree, corner)

    report_agreement(parameters, transistors, trimmed, at_range)
    report_second_agreement(parameters, second, magnitude, readings)
    report_parameters(parameters, details)
    report_second(parameters, second, details)
    report_noise(spot, total, resistor_share)
    report_yield(result, seed)
    report_tc_yield(tc_result, seed)
    report_tree(tree, tree_own, tree_common)
    report_tree_yield(tree_result, corner)

    model.save(parameters, folder / "model.json", second=second, tree=tree.to_dict(), corner=corner, seed=seed,
               samples=model.SAMPLES, noise_1khz=spot, noise_total=total)
    write_yield(result, folder / "model_yield.csv")
    write_tc_yield(tc_result, folder / "model_tc_yield.csv")
    print(f"model bench time: {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
