#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tektrim_array import PMOS_UNIT, SPACE, TIE, TRACK, Drawing, bypass_strips, check_centroid, pmos_block, run
from tektrim_bias import (CNT, METAL1, PLOT_LAYERS, RES_WIDTH, RING_END, RING_SIDE, RPPD_CONT, RPPD_OVER, check_counts,
                          clear_of_tracks, finish, join, mirrored, pulldown, resistor)

SPINE_WIDTH = 6.5
SIZE = 70.0
PORTS = ["vdd", "vss", "vbc", "pd"]

# RESISTOR STRING
SEGMENTS = 12
SEGMENT_L = 37.2
# Bodies 0.35 apart, so that neighbouring EXTBlock, SalBlock and pSD merge (EXTB_b, Sal_b)
RPPD_STEP = 0.85

# PMOS GRID, 4 x 4 units mirrored through the centre
# A diode on vbc, B the output branch on b
PMOS_HALF = [
    "ABBA",
    "BAAB",
]
PMOS_CELLS = {"A": ("vbc", "vbc"), "B": ("b", "vbc"), "D": ("vdd", "vdd")}
PMOS_COUNTS = {"A": 8, "B": 8}


def resistor_string(drawing, x, low):
    """Twelve rppd segments from a down to vss with a shorted dummy at each end, in a ptap ring whose channel keeps
    clear of the tracks that cross the string."""
    columns = [x + TIE + RING_SIDE + index * RPPD_STEP for index in range(SEGMENTS + 2)]
    right = columns[-1] + RES_WIDTH + RING_SIDE + TIE
    rise = TIE + RING_END + SEGMENT_L + RPPD_CONT + CNT + RPPD_OVER + 0.4
    base = clear_of_tracks(drawing, low + rise, 2 * TRACK + SPACE)
    body = base - rise + TIE + RING_END
    heads = [resistor(drawing, column, body, SEGMENT_L, True) for column in columns]

    # series joins, alternately at the foot and the top, from a on the first segment's upper head
    for index in range(1, SEGMENTS):
        end = 0 if index % 2 else 1
        join(drawing, heads[index][end], heads[index + 1][end])

    # dummies and the last segment's free head to the ring
    for box in heads[0]:
        drawing.rect(METAL1, x + 0.05, box[1], box[2], box[3])
    for box in (heads[-1][0], heads[SEGMENTS][1]):
        drawing.rect(METAL1, box[0], box[1], right - 0.05, box[3])

    # channel for a and the ring, above the upper heads
    entry = heads[1][1]
    pins = [(x + TIE / 2, body, "vss"), ((entry[0] + entry[2]) / 2, entry[1], "a")]
    top, _ = drawing.channel([dict(pins=pins)], base)
    drawing.ring(x, base - rise, right, top + 1.0 + TIE, True)


def string_width():
    return 2 * (TIE + RING_SIDE) + (SEGMENTS + 1) * RPPD_STEP + RES_WIDTH


def draw():
    drawing = Drawing("tektrim_ctat")
    x0 = SPINE_WIDTH + 1.0

    pmos_rows = mirrored(PMOS_HALF)
    check_centroid(pmos_rows, "PMOS", singles="")
    check_counts(pmos_rows, PMOS_COUNTS, "PMOS")

    # PULL-DOWN ROWS, POWER-DOWN AND LOOP NMOS AT THEIR ENDS
    # The pull-down starts from sense in the top row, next to the start-up PMOS. m1 is two stacks of two that share
    # the vss diffusion in the middle of its strip.
    ptap = ("tap", 0.6, True, "vss")
    ptap_tall = ("tap", 4.0, True, "vss")
    dummy = ("mos", dict(w=1.4, gates=[0.7], sd=["vss", "vss"], gate="vss", pmos=False))
    ends = [
        [],
        [],
        [("mos", dict(w=0.3, gates=[0.13], sd=["vss", "pdb"], gate="pd", pmos=False)),
         ("mos", dict(w=1.0, gates=[0.5], sd=["vss", "b"], gate="pd", pmos=False)), ptap],
        [dummy, ("mos", dict(w=1.4, gates=[0.7] * 4, sd=["b", None, "vss", None, "b"], gate="a", pmos=False)),
         dummy, ("mos", dict(w=4.0, gates=[1.0, 1.0], sd=["a", "vbc", "a"], gate="b", pmos=False)), ptap_tall],
    ]
    strips = pulldown()
    pairs = [strips[start:start + 2] for start in range(0, len(strips), 2)]
    top = 1.0
    for index, extra in enumerate(ends):
        place = len(ends) - 1 - index
        pair = pairs[place] if place < len(pairs) else []
        items = [ptap] + [item for strip in pair for item in (strip, ptap)] + extra
        _, top = drawing.periphery_row(x0, top, items)
        top += 1.0

    # PMOS GRID, START-UP AND POWER-DOWN PMOS, BYPASS, ONE NWELL
    ntap = ("tap", 2.5, False, "vdd")
    sense = ("mos", dict(PMOS_UNIT, sd=["vdd", "sense"], gate="vbc", pmos=True))
    startup = [ntap] + [sense] * 4 + [
        ("mos", dict(w=0.3, gates=[0.5], sd=["vdd", "sense"], gate="pdb", pmos=True)),
        ("mos", dict(w=1.0, gates=[2.0, 2.0], sd=["b", "vdd", "b"], gate="sense", pmos=True)),
        ("mos", dict(w=0.3, gates=[0.13], sd=["vdd", "pdb"], gate="pd", pmos=True)),
        ("mos", dict(w=1.0, gates=[0.5], sd=["vdd", "vbc"], gate="pdb", pmos=True)),
        ntap]
    pmos_block(drawing, x0 + string_width() + 1.0, top + 1.0, pmos_rows, PMOS_CELLS,
               [startup, bypass_strips((4,), "vbc")])

    # RESISTOR STRING, BESIDE THE PMOS
    resistor_string(drawing, x0, top)

    return finish(drawing, x0, PORTS)


def main():
    run(draw, SIZE, PLOT_LAYERS)


if __name__ == "__main__":
    main()
