from pathlib import Path

import numpy
import pytest

from tektrimref import loop
from tektrimref.figures import BenchError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "loop" / "cells.spice"
FREQUENCY = numpy.logspace(0, 9, 9 * loop.POINTS_PER_DECADE + 1)
AMP = loop.Loop("amp", "amp_cell", "xamp", "in", "xdut")


def poles(gain, *corners):
    """Return ratio with a low-frequency gain and real poles at the given frequencies, in Hz."""
    response = numpy.full(len(FREQUENCY), gain, dtype=complex)
    for corner in corners:
        response /= 1 + 1j * FREQUENCY / corner
    return response


# LOOP GAIN FROM THE TWO RUNS

def test_tian_recovers_the_return_ratio_of_a_gate_driven_loop():
    # the cut gate loads the driver with y, the driver draws gm from its own node with conductance g
    gm, g, y = 50e-6, 1e-6, 2j * numpy.pi * 1e3 * 1e-12
    total = y + gm + g
    voltage_run = g / total
    current_run = y / total - 1
    assert loop.tian(voltage_run, current_run) == pytest.approx(gm / (g + y))


def test_tian_matches_middlebrook_on_a_two_way_cut():
    rng = numpy.random.default_rng(1)
    y11, y12, y21, y22 = rng.normal(size=4) + 1j * rng.normal(size=4)
    admittance = numpy.array([[y11, y12], [y21, y22]])
    # voltage run: vx - vy = 1 and no current from outside; current run: vx = vy and 1 A into the gate side
    vx, vy = numpy.linalg.solve(numpy.array([[1, -1], [y11 + y21, y12 + y22]]), [1, 0])
    node = 1 / admittance.sum()
    series = admittance[0].sum() * node - 1
    tv = -vy / vx
    ti = admittance[1].sum() / admittance[0].sum()
    assert loop.tian(vx, series) == pytest.approx((tv * ti - 1) / (tv + ti + 2))


# CROSSING AND PHASE MARGIN

def test_one_pole_crosses_at_its_gain_bandwidth_with_90_degrees():
    crossing, margin = loop.margin(FREQUENCY, poles(1000, 1e3))
    assert crossing == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90.06, abs=0.05)


def test_two_poles_give_the_textbook_margin():
    trace = poles(1000, 1e3, 1e6)
    crossing, margin = loop.margin(FREQUENCY, trace)
    exact = 1e6 * numpy.sqrt((numpy.sqrt(5) - 1) / 2)
    assert crossing == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 - numpy.degrees(numpy.arctan(exact / 1e3) + numpy.arctan(exact / 1e6)),
                                   abs=0.2)


def test_a_wrapped_phase_is_unwrapped_before_the_crossing():
    # four poles take the phase past -180 degrees, where the raw angle jumps to +180, well before |T| falls to 1
    trace = poles(1e4, 1e2, 1e3, 1e4, 1e4)
    assert numpy.any(numpy.angle(trace, deg=True) > 90)
    crossing, margin = loop.margin(FREQUENCY, trace)
    exact = 180 - sum(numpy.degrees(numpy.arctan(crossing / corner)) for corner in (1e2, 1e3, 1e4, 1e4))
    assert margin < 0
    assert margin == pytest.approx(exact, abs=0.5)


def test_no_crossing_in_the_sweep_fails():
    with pytest.raises(ValueError, match="no crossing"):
        loop.margin(FREQUENCY, poles(1e12, 1e2))


def test_a_loop_below_unity_at_the_low_end_fails():
    with pytest.raises(ValueError, match="not above 1"):
        loop.margin(FREQUENCY, poles(0.8, 1e3))


def test_positive_feedback_at_the_low_end_fails():
    with pytest.raises(ValueError, match="negative-feedback"):
        loop.margin(FREQUENCY, poles(-1000, 1e3))


def test_a_phase_jump_before_the_crossing_fails():
    trace = poles(1000, 1e3)
    trace[100:] *= -1
    with pytest.raises(ValueError, match="jumps"):
        loop.margin(FREQUENCY, trace)


def test_a_second_rise_through_unity_fails():
    trace = poles(1000, 1e3) + poles(1e-3, 1e9) * (FREQUENCY / 1e6) ** 2
    with pytest.raises(ValueError, match="again"):
        loop.margin(FREQUENCY, trace)


def test_a_trace_that_is_not_finite_fails():
    trace = poles(1000, 1e3)
    trace[5] = numpy.nan
    with pytest.raises(ValueError, match="finite"):
        loop.margin(FREQUENCY, trace)


# NETLIST CUT

def test_the_cut_moves_the_gate_and_adds_the_probe():
    text = loop.cut(CELLS.read_text(), AMP)
    lines = text.splitlines()
    assert "xamp out loop_amp vss vss sg13_lv_nmos w=6u l=10u" in lines
    body = lines[lines.index(".subckt amp_cell vdd vss in"):lines.index(".ends amp_cell")]
    assert body[-2:] == ["vloop_amp loop_amp in dc 0 ac 0", "iloop_amp 0 loop_amp dc 0 ac 0"]
    assert "xamp vdd in vss vss sg13_lv_nmos w=1u l=1u" in lines


def test_a_missing_device_fails():
    with pytest.raises(BenchError, match="0 instances xamp2"):
        loop.cut(CELLS.read_text(), AMP._replace(device="xamp2"))


def test_a_gate_on_another_node_fails():
    with pytest.raises(BenchError, match="not on out"):
        loop.cut(CELLS.read_text(), AMP._replace(node="out"))


def test_a_missing_cell_fails():
    with pytest.raises(BenchError, match="0 definitions"):
        loop.cut(CELLS.read_text(), AMP._replace(cell="tektrim_tree"))


def test_a_cell_defined_twice_fails():
    text = CELLS.read_text()
    with pytest.raises(BenchError, match="2 definitions"):
        loop.cut(text + text, AMP)


def test_a_cut_made_twice_fails():
    with pytest.raises(BenchError, match="already has"):
        loop.cut(loop.cut(CELLS.read_text(), AMP._replace(device="xcap", node="out")), AMP)


def test_every_loop_is_found_in_the_schematics():
    text = "".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in ("tektrim_tree", "tektrim_ctat"))
    for site in loop.SITES:
        text = loop.cut(text, loop.site_loop(text, site))
        assert f"vloop_{site.loop.name} loop_{site.loop.name} {site.loop.node} dc 0 ac 0" in text


DRAWN_TREE = """\
.subckt tektrim_tree vdd vss iin out0
X4 a0 d0 vss vss sg13_lv_nmos w=6u l=10u
X8 d0 iin s0 vss sg13_lv_nmos w=9u l=9u
X9 vss d0 vss vss sg13_lv_nmos w=6u l=10u
.ends tektrim_tree
"""


def test_a_drawn_loop_cuts_the_devices_on_its_gate_and_diffusion():
    site = loop.SITES[0]
    item = loop.site_loop(DRAWN_TREE, site)
    assert item == site.loop._replace(device=("X4",))
    assert "X4 a0 loop_tree_unit vss vss" in loop.cut(DRAWN_TREE, item)


def test_a_drawn_loop_without_its_device_fails():
    with pytest.raises(BenchError, match="no device"):
        loop.site_loop(DRAWN_TREE.replace("X4 a0 d0", "X4 a0 iin"), loop.SITES[0])


# THE CORE'S REGULATED CASCODE

DRAWN_BIAS = """\
.subckt tektrim_bias vdd vss vbp vbn pd
X3 xcore_d2 vcn vbp vss sg13_lv_nmos w=4u l=1u
X5 vbp vcn xcore_d2 vss sg13_lv_nmos w=4u l=1u
X7 vcn xcore_d2 vss vss sg13_lv_nmos w=0.6u l=5u
X9 vcn vcn vss vss sg13_lv_nmos w=1u l=0.5u
Cw1 vcn xcore_d2 1e-15
.ends tektrim_bias
"""


def test_the_core_loop_is_the_cascode_in_the_schematic():
    text = "".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in ("tektrim_bias", "tektrim_core"))
    item = loop.core_loop(text)
    assert item == loop.CORE_SCHEMATIC
    assert "vloop_core_cascode loop_core_cascode vcn dc 0 ac 0" in loop.cut(text, item)


def test_the_core_loop_cuts_every_finger_of_the_drawn_cascode():
    # the schematic core may stand in the netlist beside the drawn block, unused
    item = loop.core_loop(DRAWN_BIAS + (ROOT / "ip" / "tektrim_core.sp").read_text())
    assert item == loop.Loop("core_cascode", "tektrim_bias", ("X3", "X5"), "vcn", "xbench.xdut.xbias")
    text = loop.cut(DRAWN_BIAS, item)
    assert "X3 xcore_d2 loop_core_cascode vbp" in text and "X5 vbp loop_core_cascode xcore_d2" in text
    assert "X9 vcn vcn vss" in text


def test_a_drawn_block_without_the_cascode_fails():
    with pytest.raises(BenchError, match="no device"):
        loop.core_loop(DRAWN_BIAS.replace("X3 xcore_d2 vcn", "X3 xcore_d2 vbn").replace("X5 vbp vcn", "X5 vbp vbn"))
