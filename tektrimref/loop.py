import sys
from collections import namedtuple
from pathlib import Path

import numpy

from .figures import BenchError, setting
from .spice import SpiceError
from .trim import TC_HIGHEST, Bench
from .tree import bench_text

# LOOPS
# Each loop is cut at a MOS gate, so that nothing flows across the cut at DC and the gate's own capacitance stays
# on the loop. The CTAT loop is cut at m2's gate because both of its loops pass there: m1 and m2 between a and b,
# and m2 through the PMOS mirror back to b. A drawn block is one flat cell whose devices are renumbered and may be
# split into fingers, so there the cut device is every MOS of the cell with its gate on the node and a diffusion on
# the schematic device's other net. m2 is two fingers in the schematic as well, so it is always found that way.
Loop = namedtuple("Loop", "name cell device node path")
Site = namedtuple("Site", "loop diffusion")
SITES = (
    Site(Loop("tree_unit", "tektrim_tree", "xa0", "d0", "xtree"), "a0"),
    Site(Loop("tree_input", "tektrim_tree", "xain", "din", "xtree"), "ain"),
    Site(Loop("ctat", "tektrim_ctat", None, "b", "xbench.xdut.xctat"), "vbc"),
)
GATE = 2    # MOS instance line: name, drain, gate, source, bulk

# The core's regulated cascode, cut at the cascode's gate (mc2, gate on vcn, between vbp and m2's drain d2), the
# amplifier xma's output. Cut at xma's gate instead, the return ratio reads -180 degrees at 1 Hz: xma's current is its
# load's, a copy of Ibase, so its gate voltage is fixed by that current and the tiny pull of d2 on Ibase through m2
# sets the sign at DC. In the drawn bias block the cascode is every MOS of tektrim_bias with its gate on vcn and a
# diffusion on the core's d2; in the schematic it is xmc2 of tektrim_core.
CORE_SCHEMATIC = Loop("core_cascode", "tektrim_core", "xmc2", "vcn", "xbench.xdut.xbias.xcore")
CORE_DRAWN = ("tektrim_bias", "xcore_d2", "vcn", "xbench.xdut.xbias")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# SWEEP
START_HZ = 1
STOP_HZ = 1e9
POINTS_PER_DECADE = 50
SWEEP = f"ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ:g}"

# a loop whose return ratio starts more than this far from 0 degrees is not a negative-feedback loop at the low end
LOW_END_PHASE = 60
# largest phase step between neighbouring points below the crossing, far above what a real pole or zero gives at
# 50 points a decade
PHASE_STEP = 45


# NETLIST CUT

def drawn_devices(lines, cell, gate, diffusion):
    """Every MOS of a flat cell with its gate on one net and a diffusion on another."""
    start, end = cell_span(lines, cell)
    found = tuple(words[0] for words in (lines[n].split() for n in range(start + 1, end))
                  if len(words) > 5 and words[5] in MOS_MODELS and words[GATE] == gate
                  and diffusion in (words[1], words[3]))
    if not found:
        raise BenchError(f"{cell} holds no device with the gate on {gate} and a diffusion on {diffusion}")
    return found


def site_loop(text, site):
    """A loop as it stands in this netlist: the schematic's device, or every finger of the drawn one."""
    lines = text.splitlines()
    start, end = cell_span(lines, site.loop.cell)
    if site.loop.device and any(lines[n].split()[:1] == [site.loop.device] for n in range(start + 1, end)):
        return site.loop
    return site.loop._replace(device=drawn_devices(lines, site.loop.cell, site.loop.node, site.diffusion))


def core_loop(text):
    """The core's regulation loop as it stands in this netlist, drawn or schematic."""
    lines = text.splitlines()
    cell, diffusion, gate, path = CORE_DRAWN
    start, end = cell_span(lines, cell)
    # a schematic bias block holds the core as an instance; a drawn one is flat (the netlist may still define the
    # schematic core for other benches)
    if any(lines[n].split()[-1:] == [CORE_SCHEMATIC.cell] for n in range(start + 1, end)):
        return CORE_SCHEMATIC
    return Loop("core_cascode", cell, drawn_devices(lines, cell, gate, diffusion), gate, path)


def probe_node(loop):
    return f"loop_{loop.name}"


def probe_lines(loop):
    """Tian's probe: a 0 V source from the cut gate to its old node and a current source into the gate."""
    node = probe_node(loop)
    return [f"vloop_{loop.name} {node} {loop.node} dc 0 ac 0", f"iloop_{loop.name} 0 {node} dc 0 ac 0"]


def cell_span(lines, cell):
    """First and last line index of the one definition of a subcircuit."""
    starts = [n for n, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", cell]]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    for end in range(starts[0] + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return starts[0], end
        if words and words[0].lower() == ".subckt":
            break
    raise BenchError(f"the definition of {cell} has no .ends")


def cut(text, loop):
    """The netlist with the gate of the loop's device, or of each of its devices (a drawn device may be several
    fingers), moved to the probe node and the probe added to its cell."""
    lines = text.splitlines()
    start, end = cell_span(lines, loop.cell)
    body = range(start + 1, end)
    node = probe_node(loop)
    if any(node in lines[n].split() for n in body):
        raise BenchError(f"{loop.cell} already has a node {node}")
    for device in (loop.device,) if isinstance(loop.device, str) else loop.device:
        found = [n for n in body if lines[n].split()[:1] == [device]]
        if len(found) != 1:
            raise BenchError(f"{loop.cell} holds {len(found)} instances {device}, not one")
        words = lines[found[0]].split()
        if len(words) <= GATE or words[GATE] != loop.node:
            raise BenchError(f"the gate of {device} in {loop.cell} is not on {loop.node}: {lines[found[0]]}")
        words[GATE] = node
        lines[found[0]] = " ".join(words)
    return "\n".join(lines[:end] + probe_lines(loop) + lines[end:]) + "\n"


# LOOP GAIN

def tian(voltage_run, current_run):
    """Return ratio from Tian's two runs.

    voltage_run (B) is the cut gate's voltage with 1 V in the series source, current_run (C) the current that the
    series source passes from the old node to the gate with 1 A into the gate. Middlebrook's
    (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vy/vx and Ti = iy/ix on the two sides of the cut, reduces to
    -(B + C) / (1 + B + C).
    """
    total = numpy.asarray(voltage_run) + numpy.asarray(current_run)
    return -total / (1 + total)


def margin(frequency, gain):
    """Unity-gain frequency (first fall of |T| through 1) and the phase margin there, in degrees."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise ValueError("trace is too short or its columns differ in length")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(gain))):
        raise ValueError("trace holds a value that is not finite")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("frequencies do not rise from above zero")

    magnitude = numpy.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"|T| is {magnitude[0]:.4g} at {frequency[0]:.4g} Hz, not above 1")
    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError(f"|T| is still {magnitude[-1]:.4g} at {frequency[-1]:.4g} Hz, no crossing in the sweep")
    after = below[0]
    if numpy.any(magnitude[after:] >= 1):
        again = after + int(numpy.argmax(magnitude[after:] >= 1))
        raise ValueError(f"|T| rises through 1 again at {frequency[again]:.4g} Hz")

    # the phase up to the crossing, unwrapped from the low end
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain[:after + 1])))
    if abs(phase[0]) > LOW_END_PHASE:
        raise ValueError(f"phase is {phase[0]:.1f} degrees at {frequency[0]:.4g} Hz, not a negative-feedback loop")
    steps = numpy.abs(numpy.diff(phase))
    if numpy.any(steps > PHASE_STEP):
        place = int(numpy.argmax(steps))
        raise ValueError(f"phase jumps {steps[place]:.1f} degrees at {frequency[place]:.4g} Hz")

    # crossing interpolated in log |T| against log f
    fraction = numpy.log(magnitude[after - 1]) / (numpy.log(magnitude[after - 1]) - numpy.log(magnitude[after]))
    low, high = numpy.log(frequency[after - 1]), numpy.log(frequency[after])
    crossing = float(numpy.exp(low + fraction * (high - low)))
    phase_there = phase[after - 1] + fraction * (phase[after] - phase[after - 1])
    return crossing, float(180 + phase_there)


# BENCH

class LoopBench(Bench):
    """The reference at code 00000 feeding the tree, every output loaded, with every loop cut and probed."""

    def __init__(self, name="loop", sites=SITES):
        text = Path(setting("SIGNOFF_NETLIST")).read_text()
        self.loops = tuple(site_loop(text, site) for site in sites) + (core_loop(text),)
        for loop in self.loops:
            text = cut(text, loop)
        netlist = Path(setting("SIGNOFF_DIR")) / f"{name}_cells.spice"
        netlist.write_text(text)
        super().__init__(name, self.top(), netlist)

    def top(self):
        """The tree benches' top level with every probe's node and current saved as well."""
        text = bench_text()
        if text.count("\n.end\n") != 1:
            raise BenchError("the tree bench's top level has no single .end")
        saved = " ".join(f"v({loop.path}.{probe_node(loop)}) v.{loop.path}.vloop_{loop.name}#branch"
                         for loop in self.loops)
        return text.replace("\n.end\n", f"\n.save {saved}\n.end\n")

    def run(self, loop, voltage, current):
        """Frequency, gate voltage and the series source's current from the old node to the gate, from one AC sweep
        with the probe's sources at the given magnitudes."""
        self.session.command(f"alter @v.{loop.path}.vloop_{loop.name}[acmag]={voltage}")
        self.session.command(f"alter @i.{loop.path}.iloop_{loop.name}[acmag]={current}")
        self.session.command(SWEEP)
        vectors = {"frequency": "real(frequency)",
                   "gate_re": f"real(v({loop.path}.{probe_node(loop)}))",
                   "gate_im": f"imag(v({loop.path}.{probe_node(loop)}))",
                   "series_re": f"-real(v.{loop.path}.vloop_{loop.name}#branch)",
                   "series_im": f"-imag(v.{loop.path}.vloop_{loop.name}#branch)"}
        values = {}
        for key, expression in vectors.items():
            self.session.command(f"let loop_{key} = {expression}")
            values[key] = numpy.array(self.session.points(f"loop_{key}"))
        self.session.command(f"alter @v.{loop.path}.vloop_{loop.name}[acmag]=0")
        self.session.command(f"alter @i.{loop.path}.iloop_{loop.name}[acmag]=0")
        self.session.command("destroy all")
        return (values["frequency"], values["gate_re"] + 1j * values["gate_im"],
                values["series_re"] + 1j * values["series_im"])

    def loop_gain(self, loop):
        frequency, gate, _ = self.run(loop, 1, 0)
        check, _, series = self.run(loop, 0, 1)
        if len(check) != len(frequency) or numpy.any(check != frequency):
            raise SpiceError(f"the two sweeps of {loop.name} differ in frequency")
        return frequency, tian(gate, series)


def write_trace(path, frequency, gain):
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    rows = numpy.column_stack([frequency, 20 * numpy.log10(numpy.abs(gain)), phase])
    numpy.savetxt(path, rows, fmt="%.6g", delimiter=",", header="frequency_hz,gain_db,phase_deg", comments="")


def report(loop, frequency, gain):
    crossing, phase_margin = margin(frequency, gain)
    print(f"{loop.name}_gain_db = {20 * numpy.log10(abs(gain[0])):.2f}")
    print(f"{loop.name}_ugf_mhz = {crossing / 1e6:.4g}")
    print(f"{loop.name}_pm = {phase_margin:.2f}")


def measure(bench, loop):
    frequency, gain = bench.loop_gain(loop)
    write_trace(bench.folder / f"loop_{loop.name}_tc{bench.tc_code}.csv", frequency, gain)
    report(loop, frequency, gain)


def main():
    bench = LoopBench()
    bench.set_supply(bench.supply)

    # EVERY LOOP AT TC CODE 15
    bench.set_tc_code(TC_HIGHEST)
    print(f"TC code {TC_HIGHEST}")
    for loop in bench.loops:
        measure(bench, loop)

    # CTAT LOOP AT TC CODE 0
    # no TC unit's gate sits on vbc at code 0, which moves the pole there, and both codes are judged
    bench.set_tc_code(0)
    print("TC code 0")
    for loop in bench.loops:
        if loop.cell == "tektrim_ctat":
            measure(bench, loop)
    bench.close()


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as error:
        sys.exit(f"loop: {error}")
