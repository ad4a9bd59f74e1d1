#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tektrim_array import (CNT, CNT_ENC, CNT_POLY_ACTIV, INVERTER, NMOS_CELLS, NMOS_HALF, NMOS_MIDDLE, NMOS_UNIT,
                           NTAP_TALL, PMOS_CELLS, SHIELDED, SMALL, WIDE_SPACE, Drawing, cascode, check_centroid,
                           full_map, nmos_periphery, pmos_block, run, switch_row, switches, bypass_strips)
from tektrim_bias import check_counts, check_tracks

SPINE_WIDTH = 19.5
SIZE = (140.0, 150.0)
PORTS = "vdd vss vbp vbn vbc iout_tc tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tnx tc0 tc1 tc2 tc3".split()

# PMOS GRID, 13 x 7 active cells mirrored through the centre
# M main on vbp, a to d the TC groups on k0 to k3, 0 to 3 source bits, R sink reference copy, B cascode bias copy,
# D filler dummy. The TC code's own bit takes the centre. Source bit 0 and B sit beside it, and the main units at
# -3, +1 and +2 of the middle row balance the one unit whose mirror image is the dummy at +3.
PMOS_HALF = [
    "M3MdMMbMMdM3M",
    "M2McMRMRMcM2M",
    "DM3MdM1MdM3MD",
]
PMOS_MIDDLE = "DMMMB0aMMDMMD"
PMOS_TC_CELLS = {**PMOS_CELLS, "a": ("x", "k0"), "b": ("x", "k1"), "c": ("x", "k2"), "d": ("x", "k3")}
PMOS_COUNTS = {"M": 49, "a": 1, "b": 2, "c": 4, "d": 8, "0": 1, "1": 2, "2": 4, "3": 8, "R": 4, "B": 1, "D": 7}
NMOS_COUNTS = {"0": 1, "1": 2, "2": 4, "3": 8, "X": 1, "R": 4, "B": 1}

PASS = dict(w=2.0, gates=[0.13])

# The TC gate lines follow vbp or vbc, so they too run between vdd shields in the TC switches' channel and beside the
# other shielded lines on the spine. In the PMOS grid they have no shield of their own: each goes next to vbp's shield
# with the source bits' lines, which sit on vdd or vbp, beyond it. Beside pc or x, whose drains move against vdd, they
# took the second output's rejection at 1 MHz from 3.6 to 5.1 %/V at slow (extracted).
SHIELDED_TC = SHIELDED + ("k0", "k1", "k2", "k3")
FOLLOWERS = ("k0", "k1", "k2", "k3", "g0", "g1", "g2", "g3")


def tc_switches():
    """TC gate switches, PMOS and NMOS lists: line k on vbp while its bit is low, on vbc while it is high."""
    pmos, nmos = [], []
    for bit in "0123":
        tc, tcb, k = f"tc{bit}", f"tcb{bit}", f"k{bit}"
        pmos += [("mos", dict(INVERTER, sd=["vdd", tcb], gate=tc, pmos=True)),
                 ("mos", dict(SMALL, sd=["vbp", k], gate=tc, pmos=True)),
                 ("mos", dict(SMALL, sd=[k, "vbc"], gate=tcb, pmos=True))]
        nmos += [("mos", dict(SMALL, sd=["vss", tcb], gate=tc, pmos=False)),
                 ("mos", dict(PASS, sd=["vbp", k], gate=tcb, pmos=False)),
                 ("mos", dict(PASS, sd=[k, "vbc"], gate=tc, pmos=False))]
    return pmos, nmos


def width(items):
    """Width of a row, placed in a scratch drawing."""
    placed = Drawing("scratch").row(0.0, 0.0, items)
    return max(d["right"] for d in placed)


def draw():
    drawing = Drawing("tektrim_tc")
    x0 = SPINE_WIDTH + 1.0

    pmos_rows = full_map(PMOS_HALF, PMOS_MIDDLE)
    nmos_rows = full_map(NMOS_HALF, NMOS_MIDDLE)
    check_centroid(pmos_rows, "PMOS", singles="0BD")
    check_centroid(nmos_rows, "NMOS", singles="XB")
    check_counts(pmos_rows, PMOS_COUNTS, "PMOS")
    check_counts(nmos_rows, NMOS_COUNTS, "NMOS")

    # SWITCH ROW
    _, top = switch_row(drawing, x0, 1.0, *switches("tp", "tn"))

    # NMOS PERIPHERY AND TC SWITCHES SIDE BY SIDE
    # The TC switches are short, so their channel fits below the periphery's own, and its Metal2 crosses the
    # periphery's tall devices on the way to the spine. The periphery stays next to the spine, as in the array, to
    # keep its unshielded tracks (x, vcp) short. It is raised until its channel clears the TC switches' channel.
    items = nmos_periphery()
    side = x0 + width(items) + 1.0
    _, tc_top = switch_row(drawing, side, top + 0.5, *tc_switches(), SHIELDED_TC)
    rise = max(item[1]["w"] for item in items if item[0] == "mos") + CNT_POLY_ACTIV + CNT + CNT_ENC + 0.4
    _, top = drawing.periphery_row(x0, max(top + 1.5, tc_top + WIDE_SPACE - rise), items)

    # NMOS GRID
    nmos_grid = drawing.grid(x0, top + 1.0, nmos_rows, NMOS_CELLS, NMOS_UNIT, False, "vss")

    # PMOS GRID AND PERIPHERY, ONE NWELL
    # the sixteen vbp bypass gates split 6 and 10 over the two rows, so that the cascode row stays short
    pmos_block(drawing, x0, nmos_grid["top"] + 2.0, pmos_rows, PMOS_TC_CELLS,
               [bypass_strips((3, 3)) + cascode("iout_tc") + [NTAP_TALL], bypass_strips((4, 3, 3))], FOLLOWERS)

    # on the spine vcp goes left of vdd, away from the TC lines, and the source bits' lines follow the TC lines
    drawing.spine(0.5, PORTS, ("vcp",) + tuple(net for net in SHIELDED_TC if net != "vcp"), x0, FOLLOWERS)
    check_tracks(drawing)
    return drawing


def main():
    run(draw, SIZE)


if __name__ == "__main__":
    main()
