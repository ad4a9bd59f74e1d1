#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tektrim_array import (CNT, CNT_ENC, CONT, GATPOLY, M1_STUB, METAL1, PSD, SPACE, TIE, TRACK, VIA, VIA_END,
                           WIDE_SPACE, Drawing, bypass_strips, check_centroid, pmos_block, run)

# GDS LAYERS (layers_def.drc)
RES = (24, 0)
SALBLOCK = (28, 0)
HEATRES = (52, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# RESISTOR RULES (sg13g2_tech_default.json, heads as the kit's rsil and rppd PCells draw them)
RES_WIDTH = 0.5       # Rsil_a, Rppd_a
RSIL_CONT = 0.12      # Rsil_b
RPPD_CONT = 0.2       # Rppd_c, minimum and maximum
EXT_ENC = 0.18        # Rsil_e, Rppd_d
SAL_ENC = 0.2         # Sal_c
PSD_RES = 0.18        # Rppd_b
HEAD_SIDE = 0.05      # Metal1 beside the contact bar
RSIL_OVER = 0.05      # Metal1 beyond the contact bar, rsil
RPPD_OVER = 0.07      # Metal1 beyond the contact bar, rppd
RSIL_L = 40.58
RPPD_L = 1.0
SEGMENTS = 24

# Neighbouring EXTBlocks must merge or keep 0.31 apart (EXTB_b), and the rppd pSD must keep 0.31 from
# the rsil EXTBlock (EXTB_c), hence the two pitches.
RSIL_PITCH = 0.8
RPPD_PITCH = 1.3
RING_SIDE = 1.0       # body to ring Activ, pSD of the ring 0.31 clear of EXTBlock
RING_END = 1.2

PLOT_LAYERS = {"PolyRes": (POLYRES, "#e08030", 0.8)}

SPINE_WIDTH = 7.5
SIZE = 120.0
PORTS = ["vdd", "vss", "vbp", "vbn", "pd"]

# NMOS PAIR, m1 in the centre of the eight m2 devices
PAIR_ROWS = [
    "BBB",
    "BAB",
    "BBB",
]
PAIR_CELLS = {"A": ("vbn", "vbn", "vss"), "B": ("d2", "vbn", "s2"), "D": ("vss", "vss")}
PAIR_UNIT = dict(w=8.0, gates=[2.0, 2.0], pattern="dsd")

# PMOS GRID, 6 x 11 units mirrored through the centre
# A 1x branch (drain y1, under its cascode), B diode, C the regulation amplifier's load
PMOS_HALF = [
    "ABABABABABA",
    "BABABABABAB",
    "ABABACBABAB",
]
PMOS_CELLS = {"A": ("y1", "vbp"), "B": ("vbp", "vbp"), "C": ("vcn", "vbp"), "D": ("vdd", "vdd")}
PMOS_COUNTS = {"A": 32, "B": 32, "C": 2}


def mirrored(half):
    return half + [row[::-1] for row in reversed(half)]


def check_counts(rows, counts, name):
    found = {kind: "".join(rows).count(kind) for kind in counts}
    if found != counts:
        sys.exit(f"{name} grid holds {found}, not {counts}")


# RESISTORS
def resistor(drawing, x, y, length, rppd):
    """A straight body upwards from (x, y) with a contacted head at each end. Returns the heads' Metal1, bottom first."""
    gap = RPPD_CONT if rppd else RSIL_CONT
    over = RPPD_OVER if rppd else RSIL_OVER
    head = gap + CNT + CNT_ENC
    right, top = x + RES_WIDTH, y + length
    drawing.rect(POLYRES, x, y, right, top)
    drawing.rect(HEATRES, x, y, right, top)
    heads = []
    for edge, sign in ((y, -1), (top, 1)):
        drawing.rect(GATPOLY, x, edge, right, edge + sign * head)
        near, far = sorted((edge + sign * gap, edge + sign * (gap + CNT)))
        drawing.rect(CONT, x + CNT_ENC, near, right - CNT_ENC, far)
        box = (x + CNT_ENC - HEAD_SIDE, near - over, right - CNT_ENC + HEAD_SIDE, far + over)
        drawing.rect(METAL1, *box)
        heads.append(box)
    drawing.rect(EXTBLOCK, x - EXT_ENC, y - head - EXT_ENC, right + EXT_ENC, top + head + EXT_ENC)
    if rppd:
        drawing.rect(SALBLOCK, x - SAL_ENC, y, right + SAL_ENC, top)
        drawing.rect(EXTBLOCK, x - SAL_ENC, y, right + SAL_ENC, top)
        drawing.rect(PSD, x - PSD_RES, y - head - PSD_RES, right + PSD_RES, top + head + PSD_RES)
    else:
        drawing.rect(RES, x, y, right, top)
    return heads


def join(drawing, a, b):
    drawing.rect(METAL1, min(a[0], b[0]), max(a[1], b[1]), max(a[2], b[2]), min(a[3], b[3]))


def bridge(drawing, a, b, under):
    """Two heads joined on Metal1 by a bar over the head that lies between them."""
    level = max(under[3], a[3], b[3]) + WIDE_SPACE
    for box in (a, b):
        drawing.rect(METAL1, box[0], box[1], box[2], level + M1_STUB)
    drawing.rect(METAL1, min(a[0], b[0]), level, max(a[2], b[2]), level + M1_STUB)


def string_width():
    return (SEGMENTS + 1) * RSIL_PITCH + RPPD_PITCH + RES_WIDTH + 2 * (RING_SIDE + TIE)


def clear_of_tracks(drawing, low, height):
    """Lowest y from low up at which a band of this height keeps SPACE from every Metal2 track so far."""
    bands = sorted((level - width / 2 - SPACE, level + width / 2 + SPACE)
                   for tracks in drawing.tracks.values() for level, _, _, width in tracks)
    y = low
    for bottom, top in bands:
        if y + height > bottom and y < top:
            y = top
    return y


def resistor_string(drawing, x, low):
    """rsil from s2 to rp with a shorted dummy beside each end segment, then the rppd from rp to vss, in a ptap
    ring. s2 and the ring reach a channel inside the ring, placed clear of the tracks that cross the string."""
    first = x + TIE + RING_SIDE
    columns = [first + index * RSIL_PITCH for index in range(SEGMENTS + 1)]
    dummy_x = columns[-1] + RSIL_PITCH
    rppd_x = dummy_x + RPPD_PITCH
    right = rppd_x + RES_WIDTH + RING_SIDE + TIE

    # the rppd's upper head lines up with the rsil heads for the rp join
    rsil_head = RSIL_CONT + CNT + RSIL_OVER
    rppd_head = RPPD_CONT + CNT + RPPD_OVER
    rppd_rise = RSIL_L + RSIL_CONT - RSIL_OVER - (RPPD_L + RPPD_CONT - RPPD_OVER)
    heads_top = max(RSIL_L + rsil_head, rppd_rise + RPPD_L + rppd_head)
    rise = TIE + RING_END + heads_top + 0.4
    base = clear_of_tracks(drawing, low + rise, 2 * TRACK + SPACE)
    y = base - rise
    body = y + TIE + RING_END

    heads = [resistor(drawing, column, body, RSIL_L, False) for column in columns]
    rppd = resistor(drawing, rppd_x, body + rppd_rise, RPPD_L, True)
    dummy = resistor(drawing, dummy_x, body, RSIL_L, False)

    # series joins on Metal1, s2 enters at the top of the first segment
    for index in range(1, SEGMENTS, 2):
        join(drawing, heads[index][0], heads[index + 1][0])
    for index in range(2, SEGMENTS, 2):
        join(drawing, heads[index][1], heads[index + 1][1])
    bridge(drawing, heads[SEGMENTS][1], rppd[1], dummy[1])

    # dummies and the rppd's lower head to the ring
    # The right dummy's heads join beside its body, since its upper head sits between the two ends of rp.
    left_bar, right_bar = x + 0.05, right - 0.05
    for box in heads[0]:
        drawing.rect(METAL1, left_bar, box[1], box[2], box[3])
    low_head, high_head = dummy
    drawing.rect(METAL1, low_head[2] - 0.05, low_head[1], low_head[2] + M1_STUB, high_head[3])
    for box in (low_head, rppd[0]):
        drawing.rect(METAL1, box[0], box[1], right_bar, box[1] + M1_STUB)

    entry = heads[1][1]
    pins = [(x + TIE / 2, body, "vss"), ((entry[0] + entry[2]) / 2, entry[1], "s2")]
    top, _ = drawing.channel([dict(pins=pins)], base)
    top_edge = top + 1.0 + TIE
    drawing.ring(x, y, right, top_edge, True)
    return dict(left=x, right=right, low=y, top=top_edge)


# DEVICES
def pulldown():
    """The sixteen 0.15/10 segments in pairs, sense down to vss, gated by pd's inverse."""
    nodes = ["sense"] + [f"pd{index}" for index in range(1, 16)] + ["vss"]
    return [("mos", dict(w=0.15, gates=[10.0, 10.0], sd=[nodes[2 * k], None, nodes[2 * k + 2]], gate="pdb", pmos=False))
            for k in range(8)]


def finish(drawing, x0, ports):
    """The spine left of the devices at x0, then the check of every Metal2 track."""
    drawing.spine(0.5, ports, devices=x0)
    check_tracks(drawing)
    return drawing


def check_tracks(drawing):
    """No two Metal2 tracks of different nets closer than the rule where they overlap."""
    flat = [(net, *track) for net, tracks in drawing.tracks.items() for track in tracks]
    reach = VIA / 2 + VIA_END
    for index, (net, level, x0, x1, width) in enumerate(flat):
        for other, level2, x2, x3, width2 in flat[index + 1:]:
            if net == other or min(x1, x3) + reach + SPACE <= max(x0, x2) - reach:
                continue
            space = WIDE_SPACE if max(width, width2) > TRACK else SPACE
            if abs(level - level2) - (width + width2) / 2 < space - 1e-6:
                sys.exit(f"Metal2 tracks {net} at {level:.3f} and {other} at {level2:.3f} are too close")


def draw():
    drawing = Drawing("tektrim_bias")
    x0 = SPINE_WIDTH + 1.0

    pmos_rows = mirrored(PMOS_HALF)
    check_centroid(PAIR_ROWS, "NMOS pair", singles="")
    check_centroid(pmos_rows, "PMOS", singles="")
    check_counts(pmos_rows, PMOS_COUNTS, "PMOS")

    # NMOS PAIR
    pair = drawing.grid(x0 + string_width() + 1.0, 1.0, PAIR_ROWS, PAIR_CELLS, PAIR_UNIT, False, "vss")

    # CASCODE, REGULATION, CASCODE BIAS, POWER-DOWN AND PULL-DOWN, BESIDE THE PAIR
    # Each row sits at the foot of a pair row, so that its channel crosses the pair between the pair's own
    # channels. The pull-down starts at the top, next to the start-up PMOS.
    ptap = ("tap", 0.6, True, "vss")
    ptap_tall = ("tap", 4.0, True, "vss")
    cascodes = [ptap_tall,
                ("mos", dict(w=4.0, gates=[1.0, 1.0], sd=["d2", "vbp", "d2"], gate="vcn", pmos=False)),
                ("mos", dict(w=0.6, gates=[5.0], sd=["vss", "vcn"], gate="d2", pmos=False)),
                ("mos", dict(w=1.0, gates=[4.0], sd=["vss", "nq"], gate="vbn", pmos=False)),
                ("mos", dict(w=4.0, gates=[1.0, 1.0], sd=["nq", "vq", "nq"], gate="vbn", pmos=False)),
                ptap_tall,
                ("mos", dict(w=1.0, gates=[0.5], sd=["vss", "vbn"], gate="pd", pmos=False)),
                ("mos", dict(w=1.0, gates=[0.5], sd=["vss", "vcn"], gate="pd", pmos=False)),
                ("mos", dict(w=0.3, gates=[0.13], sd=["vss", "pdb"], gate="pd", pmos=False)),
                ptap_tall]
    strips = pulldown()
    rows = [cascodes] + [[ptap, strips[2 * k], ptap, strips[2 * k + 1], ptap] for k in reversed(range(4))]
    side = pair["right"] + 1.0
    tops = [pair["top"]]
    for row_y, items in zip(pair["rows"], rows):
        _, top = drawing.periphery_row(side, row_y, items)
        tops.append(top)

    # RESISTOR STRING
    string = resistor_string(drawing, x0, 1.0)
    tops.append(string["top"])

    # PMOS GRID, START-UP, POWER-DOWN AND CASCODE PMOS, BYPASS, ONE NWELL
    ntap = ("tap", 2.5, False, "vdd")
    sense = ("mos", dict(w=0.8, gates=[6.0], sd=["vdd", "sense"], gate="vbp", pmos=True))
    items = ([ntap] + [sense] * 4 + [
        ("mos", dict(w=1.0, gates=[2.0], sd=["vdd", "vcn"], gate="sense", pmos=True)),
        ("mos", dict(w=1.0, gates=[2.0], sd=["vdd", "vbn"], gate="sense", pmos=True)),
        ("mos", dict(w=0.3, gates=[0.5], sd=["vdd", "sense"], gate="pdb", pmos=True)),
        ("mos", dict(w=0.3, gates=[0.13], sd=["vdd", "pdb"], gate="pd", pmos=True)),
        ("mos", dict(w=1.0, gates=[0.5], sd=["vdd", "vbp"], gate="pdb", pmos=True)),
        ntap,
        ("mos", dict(w=0.3, gates=[1.0], sd=["y1", "vbn"], gate="sense", pmos=True)),
        ("mos", dict(w=2.5, gates=[1.0] * 4, sd=["y1", "vbn", "y1", "vbn", "y1"], gate="vq", pmos=True)),
        ("mos", dict(w=0.15, gates=[10.0, 10.0], sd=["vdd", None, "vq"], gate="vq", pmos=True)),
        ("mos", dict(w=2.5, gates=[5.0, 5.0], sd=["vdd", "vdd", "vdd"], gate="vq", pmos=True)),
        ntap])
    pmos_block(drawing, x0, max(tops) + 2.0, pmos_rows, PMOS_CELLS, [items, bypass_strips((4, 4))])

    return finish(drawing, x0, PORTS)


def main():
    run(draw, SIZE, PLOT_LAYERS)


if __name__ == "__main__":
    main()
