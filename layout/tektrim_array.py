#!/usr/bin/env python3
import argparse
import sys

import gdstk
import numpy as np

# GDS LAYERS (layers_def.drc)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)

# RULE VALUES (sg13g2_tech_default.json, with margin where noted)
CNT = 0.16            # Cnt_a
CNT_SPACE = 0.18      # Cnt_b
CNT_ENC = 0.07        # Cnt_c, Cnt_d
CNT_GATE = 0.12       # Cnt_f 0.11
CNT_POLY_ACTIV = 0.15  # Cnt_e 0.14
POLY_END = 0.2        # Gat_c 0.18
POLY_ACTIV = 0.08     # Gat_d 0.07
ACTIV_MIN_CONT = 0.3  # contact plus Cnt_c on both sides
VIA = 0.19            # V1_a, Vn_a
VIA_END = 0.05        # V1_c1, Vn_c1
M1_STUB = 0.26        # contact plus M1_c1 on both sides, under M1_e_w
TRACK = 0.2           # Mn_a
SPACE = 0.22          # Mn_b 0.21
WIDE_SPACE = 0.3      # Mn_e 0.24, M1_e 0.22
PSD_ENC = 0.2         # pSD_c 0.18
PSD_GATE = 0.32       # pSD_i 0.3
TIE = 0.36
NWELL_ENC = 0.4       # NW_c 0.31, NW_e 0.24
TIE_GAP = 0.7         # tap Activ to device Activ, leaves 0.5 between pSD and N+ Activ
DEVICE_GAP = 0.45
LU_B = 20.0           # LU_b
GRID = 0.005

WIDE = {"x": 0.6, "iout": 0.6, "iout_tc": 0.6}
# Lines referred to vdd (the mirror's gate line, the cascode gates and the TC bias line) run in each channel between
# vdd tracks, and on the spine beside vdd, so that their wiring capacitance lands on vdd rather than on vss and they
# follow the supply at 1 MHz.
SHIELDED = ("vbp", "vcp", "vq", "vbc")
SPINE_WIDE = {"x": 1.0, "iout": 1.0, "iout_tc": 1.0, "vdd": 0.6, "vss": 0.6}
PORTS = "vdd vss vbp vbn iout sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 snx".split()

# UNITS
PMOS_UNIT = dict(w=0.8, gates=[6.0])
NMOS_UNIT = dict(w=0.4, gates=[7.0, 7.0, 7.0])

# PMOS GRID, 13 x 7 active cells mirrored through the centre
# M main, 0 to 3 source bits, R sink reference copy, B cascode bias copy, D filler dummy
PMOS_HALF = [
    "MMMMMMMMMMMMM",
    "M3M2MR3RM2M3M",
    "DMMMMM1MMMMMD",
]
PMOS_MIDDLE = "DM3MMD0BMM3MD"
PMOS_CELLS = {
    "M": ("x", "vbp"), "0": ("x", "g0"), "1": ("x", "g1"), "2": ("x", "g2"), "3": ("x", "g3"),
    "R": ("pc", "vbp"), "B": ("vcasn", "vbp"), "D": ("vdd", "vdd"),
}

# NMOS GRID, 3 x 7 active cells
# 0 to 3 sink bits, X extra unit, R reference diode, B bias diode
NMOS_HALF = [
    "323",
    "R3R",
    "231",
]
NMOS_MIDDLE = "X0B"
NMOS_CELLS = {
    "0": ("y", "h0"), "1": ("y", "h1"), "2": ("y", "h2"), "3": ("y", "h3"), "X": ("y", "hx"),
    "R": ("vsn", "vsn"), "B": ("bc", "bc"), "D": ("vss", "vss"),
}


def snap(value):
    return round(value / GRID) * GRID


def full_map(half, middle):
    rows = half + [middle] + [row[::-1] for row in reversed(half)]
    for row in rows:
        if len(row) != len(rows[0]):
            sys.exit("placement table rows differ in length")
    return rows


def check_centroid(rows, name, singles):
    height, width = len(rows), len(rows[0])
    centre = ((height - 1) / 2, (width - 1) / 2)
    for kind in sorted(set("".join(rows))):
        cells = [(r, c) for r, row in enumerate(rows) for c, char in enumerate(row) if char == kind]
        middle = tuple(np.mean(cells, axis=0))
        if kind not in singles and not np.allclose(middle, centre):
            sys.exit(f"{name} grid: unit '{kind}' has its centroid at {middle}, not at {centre}")


class Drawing:
    def __init__(self, name="tektrim_array"):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.nplus = []   # N+ Activ outside NWell
        self.ptaps = []
        self.tracks = {}  # net -> list of (y, x0, x1, width)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact_column(self, x, y0, y1):
        count = max(1, int((y1 - y0 - 2 * CNT_ENC + CNT_SPACE) / (CNT + CNT_SPACE) + 1e-9))
        span = count * CNT + (count - 1) * CNT_SPACE
        first = (y0 + y1 - span) / 2
        for index in range(count):
            bottom = first + index * (CNT + CNT_SPACE)
            self.rect(CONT, x - CNT / 2, bottom, x + CNT / 2, bottom + CNT)
        return first - VIA_END

    # DEVICES
    def mos(self, x, y, w, gates, sd, gate, pmos):
        """One Activ strip with its gates in a row. sd holds a net, or None, for every diffusion."""
        wide = max(w, ACTIV_MIN_CONT)
        low = y - (wide - w)
        # a narrow device widens only at its contacts, kept clear of the gate (Gat_d)
        gap = CNT_GATE if wide == w else 0.25
        end = CNT_ENC + CNT + gap
        inner = 2 * gap + CNT
        edges, cursor = [], x
        for index, length in enumerate(gates):
            region = end if index == 0 else inner
            edges.append((cursor, cursor + region))
            cursor += region
            edges.append((cursor, cursor + length))
            cursor += length
        edges.append((cursor, cursor + end))
        right = cursor + end
        diffusions, poly = edges[0::2], edges[1::2]

        self.rect(ACTIV, x, y, right, y + w)
        pins = []
        for index, (net, (x0, x1)) in enumerate(zip(sd, diffusions)):
            if index == 0:
                centre = x0 + CNT_ENC + CNT / 2
            elif index == len(diffusions) - 1:
                centre = x1 - CNT_ENC - CNT / 2
            else:
                centre = (x0 + x1) / 2
            if wide > w:
                self.rect(ACTIV, centre - ACTIV_MIN_CONT / 2, low, centre + ACTIV_MIN_CONT / 2, y + w)
            if net is not None:
                bottom = self.contact_column(centre, low, y + w)
                pins.append((centre, bottom, net))

        bar = y + w + POLY_ACTIV
        contact_y = y + w + CNT_POLY_ACTIV + CNT / 2
        if min(gates) >= 0.5:
            middle = poly[len(poly) // 2]
            gate_x = (middle[0] + middle[1]) / 2
        else:
            gate_x = pins[-1][0] + 0.5
        bar_left = poly[0][0]
        bar_right = max(poly[-1][1], gate_x + CNT / 2 + CNT_ENC)
        for x0, x1 in poly:
            self.rect(GATPOLY, x0, y - POLY_END, x1, bar)
        self.rect(GATPOLY, bar_left, bar, bar_right, contact_y + CNT / 2 + CNT_ENC)
        self.square(CONT, gate_x, contact_y, CNT)
        pins.append((gate_x, contact_y - CNT / 2 - VIA_END, gate))

        if not pmos:
            self.nplus.append((x, low, right, y + w))
        top = contact_y + CNT / 2 + CNT_ENC
        return dict(pins=pins, left=x, right=max(right, bar_right), low=low - POLY_END, top=top,
                    activ=(x, low, right, y + w), pmos=pmos, tap=False)

    def tap(self, x, y, height, ptype, net):
        width = TIE
        self.rect(ACTIV, x, y, x + width, y + height)
        bottom = self.contact_column(x + width / 2, y, y + height)
        if ptype:
            self.rect(PSD, x - PSD_ENC, y - PSD_ENC, x + width + PSD_ENC, y + height + PSD_ENC)
            self.ptaps.append((x, y, x + width, y + height))
        return dict(pins=[(x + width / 2, bottom, net)], left=x, right=x + width, low=y, top=y + height,
                    activ=(x, y, x + width, y + height), pmos=False, tap=True)

    # ROWS
    def row(self, x, y, items):
        placed = []
        for item in items:
            if item[0] == "space":
                x = placed[-1]["right"] + item[1]
                continue
            if placed and x <= placed[-1]["right"]:
                gap = TIE_GAP if item[0] == "tap" or placed[-1]["tap"] else DEVICE_GAP
                x = placed[-1]["right"] + gap
            if item[0] == "tap":
                placed.append(self.tap(x, y, *item[1:]))
            else:
                placed.append(self.mos(x, y, **item[1]))
        return placed

    def psd_runs(self, placed):
        run = []
        for device in placed + [None]:
            if device is not None and device["pmos"]:
                run.append(device)
                continue
            if run:
                self.rect(PSD, run[0]["left"] - PSD_GATE, min(d["activ"][1] for d in run) - PSD_GATE,
                          run[-1]["right"] + PSD_GATE, max(d["activ"][3] for d in run) + PSD_GATE)
            run = []

    def channel(self, placed, base, shielded=SHIELDED, followers=()):
        """Metal2 tracks above a row, one per net, reached by Metal1 stubs from every pin. Followers, lines that
        follow vbp or vdd, go next to the last shield, so that they neighbour no line that moves against vdd."""
        pins = [pin for device in placed for pin in device["pins"]]
        nets = []
        for _, _, net in sorted(pins):
            if net not in nets:
                nets.append(net)
        # in a channel that holds vdd, each shielded line goes between the vdd track and a shield of its own
        order = [net for net in nets if net not in shielded or "vdd" not in nets]
        for net in (net for net in nets if net in shielded and "vdd" in nets):
            order.insert(order.index("vdd") + 1, net)
            order.insert(order.index(net) + 1, ("shield", net))
        if "vdd" in nets:
            moved = [net for net in followers if net in order]
            order = [net for net in order if net not in moved]
            last = max(index for index, net in enumerate(order) if net == "vdd" or isinstance(net, tuple))
            order[last + 1:last + 1] = moved
        cursor, previous, level, shields = base, None, {}, []
        for net in order:
            width = WIDE.get(net, TRACK)
            space = WIDE_SPACE if (net in WIDE or previous in WIDE) else SPACE
            if previous is not None:
                cursor += space
            if isinstance(net, tuple):
                shields.append((net[1], cursor + width / 2))
            else:
                level[net] = cursor + width / 2
            cursor += width
            previous = net
        for pin_x, pin_y, net in pins:
            track_y = level[net]
            self.rect(METAL1, pin_x - M1_STUB / 2, pin_y, pin_x + M1_STUB / 2, track_y + VIA / 2 + VIA_END)
            self.square(VIA1, pin_x, track_y, VIA)
        for net in level:
            xs = [pin_x for pin_x, _, pin_net in pins if pin_net == net]
            self.tracks.setdefault(net, []).append([level[net], min(xs), max(xs), WIDE.get(net, TRACK)])
        for net, shield_level in shields:
            xs = [pin_x for pin_x, _, pin_net in pins if pin_net == net]
            self.tracks["vdd"].append([shield_level, min(xs), max(xs), TRACK])
        return cursor, level

    def tie_bar(self, left, bottom, right, top, ptype):
        self.rect(ACTIV, left, bottom, right, top)
        self.rect(METAL1, left + 0.05, bottom + 0.05, right - 0.05, top - 0.05)
        if ptype:
            self.rect(PSD, left - PSD_ENC, bottom - PSD_ENC, right + PSD_ENC, top + PSD_ENC)
            self.ptaps.append((left, bottom, right, top))
        pitch = CNT + 0.34
        if right - left > top - bottom:
            for along in np.arange(left + 0.6, right - 0.6, pitch):
                self.square(CONT, along, (bottom + top) / 2, CNT)
        else:
            for along in np.arange(bottom + 0.6, top - 0.6, pitch):
                self.square(CONT, (left + right) / 2, along, CNT)

    def ring(self, x0, y0, x1, y1, ptype):
        width = TIE
        for side in [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                     (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]:
            self.tie_bar(*side, ptype)
        return x0 + width / 2

    def grid(self, x, y, rows, cells, unit, pmos, dummy_net, followers=()):
        """Unit grid with a dummy ring, every row followed by its own channel.
        A cell gives (drain, gate) or (drain, gate, source); unit["pattern"] spells its diffusions in d and s."""
        framed = ["D" * (len(rows[0]) + 2)] + ["D" + row + "D" for row in rows] + ["D" * (len(rows[0]) + 2)]
        ring_x, ring_y = x, y
        x += TIE + 1.0
        y += TIE + 1.0 + POLY_END
        tracks = max(len({dummy_net} | {net for char in row for net in cells[char]}) for row in framed)
        height = unit["w"] + POLY_ACTIV + CNT_POLY_ACTIV + CNT + CNT_ENC
        channel = tracks * TRACK + (tracks - 1) * SPACE
        if pmos:
            channel += WIDE["x"] - TRACK + 2 * (WIDE_SPACE - SPACE)
        pitch = POLY_END + height + 0.4 + channel + 0.45

        # one ntap bar across the middle, since the ring alone is over 20 um from the centre rows (LU.a)
        middle = len(framed) // 2 if pmos else None
        placed_all, levels, bar, row_ys = [], [], None, []
        for index, row in enumerate(framed):
            row_y = y + index * pitch + (2 * 0.75 + TIE if bar is not None else 0)
            row_ys.append(row_y)
            items = []
            for char in row:
                drain, gate, *source = cells[char]
                source = source[0] if source else dummy_net
                if "pattern" in unit:
                    sd = [drain if letter == "d" else source for letter in unit["pattern"]]
                elif pmos:
                    sd = [source, drain]
                elif char == "D":
                    sd = [drain, source, source, source]
                else:
                    sd = [drain, None, None, source]
                items.append(("mos", dict(w=unit["w"], gates=unit["gates"], sd=sd, gate=gate, pmos=pmos)))
            placed = self.row(x, row_y, items)
            if pmos:
                self.rect(PSD, placed[0]["left"] - PSD_GATE, row_y - PSD_GATE,
                          placed[-1]["right"] + PSD_GATE, row_y + unit["w"] + PSD_GATE)
            top, level = self.channel(placed, max(d["top"] for d in placed) + 0.4, followers=followers)
            if index == middle:
                bar = top + 0.45
            placed_all += placed
            levels.append(level)
        right = max(d["right"] for d in placed_all) + 1.0 + TIE
        top_edge = top + 1.0 + TIE
        ring_centre = self.ring(ring_x, ring_y, right, top_edge, not pmos)
        if bar is not None:
            self.tie_bar(ring_x, bar, right, bar + TIE, False)
        for level in levels:
            self.square(VIA1, ring_centre, level[dummy_net], VIA)
        return dict(left=ring_x, right=right, low=ring_y, top=top_edge, rows=row_ys)

    def periphery_row(self, x, y, items, shielded=SHIELDED):
        placed = self.row(x, y, items)
        self.psd_runs(placed)
        top, _ = self.channel(placed, max(d["top"] for d in placed) + 0.4, shielded)
        return placed, top

    # GLOBAL WIRING
    def metal2_tracks(self):
        """Every Metal2 track as it stands, each reaching past the vias at its ends."""
        for tracks in self.tracks.values():
            for level, x_left, x_right, width in tracks:
                self.rect(METAL2, x_left - VIA / 2 - VIA_END, level - width / 2,
                          x_right + VIA / 2 + VIA_END, level + width / 2)

    def spine(self, x0, ports=PORTS, shielded=SHIELDED, devices=None, followers=()):
        """Metal3 lines from x0, one per port and per net with more than one track, ending 0.5 um short of
        devices when that is given. The first shielded line present goes left of vdd, the others and then the
        followers right of it, in the order given."""
        rows_of = {net: len(tracks) for net, tracks in self.tracks.items()}
        nets = [net for net in ports if net in self.tracks]
        missing = [net for net in ports if net not in self.tracks]
        if missing:
            sys.exit(f"ports with no wire: {missing}")
        nets += sorted(net for net, count in rows_of.items() if count > 1 and net not in nets)
        # the shielded lines next to vdd, vdd between them
        beside = list(dict.fromkeys(net for net in shielded if net in nets))
        moved = [net for net in followers if net in nets and net not in beside]
        nets = [net for net in nets if net not in beside + moved]
        place = nets.index("vdd")
        nets = nets[:place] + beside[:1] + ["vdd"] + beside[1:] + moved + nets[place + 1:]
        cursor, previous = x0, None
        for net in nets:
            width = SPINE_WIDE.get(net, TRACK)
            if previous is not None:
                cursor += WIDE_SPACE if (net in SPINE_WIDE or previous in SPINE_WIDE) else SPACE
            centre = cursor + width / 2
            cursor += width
            previous = net
            levels = [track[0] for track in self.tracks[net]]
            low, high = min(levels) - 0.5, max(levels) + 0.5
            self.rect(METAL3, centre - width / 2, low, centre + width / 2, high)
            for track in self.tracks[net]:
                track[1] = centre
                self.square(VIA2, centre, track[0], VIA)
            if net in ports:
                self.rect(METAL3_PIN, centre - width / 2, low, centre + width / 2, low + 1.0)
                self.cell.add(gdstk.Label(net, (snap(centre), snap(low + 0.5)), layer=METAL3_PIN[0],
                                          texttype=METAL3_PIN[1]))
        self.metal2_tracks()
        if devices is not None and cursor > devices - 0.5:
            sys.exit(f"spine ends at {cursor:.2f} um, past the devices at {devices:.2f} um")
        return cursor

    # LATCH-UP
    def lu_b(self):
        """Largest distance from any point of N+ Activ outside the NWell to a ptap."""
        if not self.ptaps or not self.nplus:
            sys.exit("LU.b: no ptap or no N+ Activ was recorded")
        ties = np.array(self.ptaps)
        step = 0.25
        worst = 0.0
        for x0, y0, x1, y1 in self.nplus:
            xs = np.linspace(x0, x1, int(np.ceil((x1 - x0) / step)) + 1)
            ys = np.linspace(y0, y1, int(np.ceil((y1 - y0) / step)) + 1)
            px, py = np.meshgrid(xs, ys)
            px, py = px.ravel()[:, None], py.ravel()[:, None]
            dx = np.maximum(0, np.maximum(ties[:, 0] - px, px - ties[:, 2]))
            dy = np.maximum(0, np.maximum(ties[:, 1] - py, py - ties[:, 3]))
            worst = max(worst, float(np.sqrt(dx ** 2 + dy ** 2).min(axis=1).max()))
        # the distance moves at most by the sample offset, so half a sample diagonal bounds the gap
        return worst + step / np.sqrt(2)


SMALL = dict(w=0.3, gates=[0.13])
INVERTER = dict(w=0.6, gates=[0.13])
NTAP_TALL = ("tap", 10.0, False, "vdd")


def switches(source="sp", sink="sn"):
    """Gate switches, PMOS and NMOS lists, with the bits' nets named from source and sink."""
    pmos, nmos = [], []
    for bit in "0123":
        sp, spb, g = f"{source}{bit}", f"{source}b{bit}", f"g{bit}"
        pmos += [("mos", dict(INVERTER, sd=["vdd", spb], gate=sp, pmos=True)),
                 ("mos", dict(SMALL, sd=[g, "vbp"], gate=spb, pmos=True)),
                 ("mos", dict(SMALL, sd=["vdd", g], gate=sp, pmos=True))]
        nmos += [("mos", dict(SMALL, sd=["vss", spb], gate=sp, pmos=False)),
                 ("mos", dict(SMALL, sd=[g, "vbp"], gate=sp, pmos=False))]
    for bit in "0123x":
        sn, snb, h = f"{sink}{bit}", f"{sink}b{bit}", f"h{bit}"
        pmos += [("mos", dict(INVERTER, sd=["vdd", snb], gate=sn, pmos=True)),
                 ("mos", dict(SMALL, sd=[h, "vsn"], gate=snb, pmos=True))]
        nmos += [("mos", dict(SMALL, sd=["vss", snb], gate=sn, pmos=False)),
                 ("mos", dict(SMALL, sd=[h, "vsn"], gate=sn, pmos=False)),
                 ("mos", dict(SMALL, sd=["vss", h], gate=snb, pmos=False))]
    return pmos, nmos


def switch_row(drawing, x, y, pmos, nmos, shielded=SHIELDED):
    """PMOS switches in their NWell between ntaps, then the NMOS switches in two halves between ptaps."""
    ntap = ("tap", 0.6, False, "vdd")
    ptap = ("tap", 0.6, True, "vss")
    half = len(nmos) // 2
    items = [ntap] + pmos + [ntap, ("space", 2.0), ptap] + nmos[:half] + [ptap] + nmos[half:] + [ptap]
    placed, top = drawing.periphery_row(x, y, items, shielded)
    well = [d for d in placed if d["pmos"]] + [placed[0], placed[len(pmos) + 1]]
    drawing.rect(NWELL, min(d["left"] for d in well) - NWELL_ENC, min(d["low"] for d in well) - NWELL_ENC,
                 max(d["right"] for d in well) + NWELL_ENC, max(d["activ"][3] for d in well) + 0.6)
    return placed, top


def nmos_periphery():
    """The sink's bypass, unit cascode and its bias diode, and the cascode bias's NMOS stack, between ptaps."""
    bypass = ("mos", dict(w=5.0, gates=[5.0] * 4, sd=["vss"] * 5, gate="vsn", pmos=False))
    ptap_tall = ("tap", 5.0, True, "vss")
    return [ptap_tall, bypass, ptap_tall, bypass, ptap_tall,
            ("mos", dict(w=8.0, gates=[2.0], sd=["y", "x"], gate="vcasn", pmos=False)),
            ("mos", dict(w=1.0, gates=[4.0], sd=["vss", "nb"], gate="vbn", pmos=False)),
            ("mos", dict(w=8.0, gates=[1.0], sd=["nb", "vcp"], gate="vbn", pmos=False)),
            ("mos", dict(w=0.2, gates=[2.0], sd=["bc", "vcasn"], gate="vcasn", pmos=False)),
            ptap_tall]


def bypass_strips(groups, gate="vbp"):
    """10/10 PMOS gates from a bias line to vdd, one strip for each count in groups, ntaps between."""
    items = [NTAP_TALL]
    for fingers in groups:
        items += [("mos", dict(w=10.0, gates=[10.0] * fingers, sd=["vdd"] * (fingers + 1), gate=gate, pmos=True)),
                  NTAP_TALL]
    return items


def cascode(iout="iout"):
    """Output cascode, the sink reference's cascode, the vcp diode and vcp's bypass."""
    return [("mos", dict(w=10.0, gates=[1.0, 1.0], sd=[iout, "x", iout], gate="vcp", pmos=True)),
            ("mos", dict(w=1.25, gates=[1.0], sd=["pc", "vsn"], gate="vcp", pmos=True)),
            ("mos", dict(w=0.15, gates=[10.0, 10.0], sd=["vdd", None, "vcp"], gate="vcp", pmos=True)),
            ("mos", dict(w=5.0, gates=[5.0], sd=["vdd", "vdd"], gate="vcp", pmos=True))]


def pmos_block(drawing, x, y, rows, cells, periphery, followers=()):
    """PMOS grid and its periphery rows above it, in one NWell."""
    grid = drawing.grid(x, y, rows, cells, PMOS_UNIT, True, "vdd", followers)
    top, right = grid["top"], grid["right"]
    for items in periphery:
        placed, top = drawing.periphery_row(x, top + 1.0, items)
        right = max(right, max(d["right"] for d in placed))
    drawing.rect(NWELL, x - NWELL_ENC, grid["low"] - NWELL_ENC, right + NWELL_ENC,
                 max(d["activ"][3] for d in placed) + NWELL_ENC)
    return top


def draw():
    drawing = Drawing()
    spine_width = 16.5
    x0 = spine_width + 1.0

    pmos_rows = full_map(PMOS_HALF, PMOS_MIDDLE)
    nmos_rows = full_map(NMOS_HALF, NMOS_MIDDLE)
    check_centroid(pmos_rows, "PMOS", singles="BD")
    check_centroid(nmos_rows, "NMOS", singles="XB")

    # SWITCH ROW
    _, top = switch_row(drawing, x0, 1.0, *switches())

    # NMOS PERIPHERY
    _, top = drawing.periphery_row(x0, top + 1.5, nmos_periphery())

    # NMOS GRID
    nmos_grid = drawing.grid(x0, top + 1.0, nmos_rows, NMOS_CELLS, NMOS_UNIT, False, "vss")

    # PMOS GRID AND PERIPHERY, ONE NWELL
    bypass = bypass_strips((3, 3, 2))
    pmos_block(drawing, x0, nmos_grid["top"] + 2.0, pmos_rows, PMOS_CELLS, [bypass + cascode() + [NTAP_TALL], bypass])

    drawing.spine(0.5, devices=x0)
    return drawing


def plot(cell, path, more=None):
    """more adds layers, drawn between GatPoly and Metal1."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {"NWell": (NWELL, "#c8c8c8", 0.5), "pSD": (PSD, "#f0d080", 0.3), "Activ": (ACTIV, "#30a030", 0.8),
               "GatPoly": (GATPOLY, "#d03030", 0.8), **(more or {}), "Metal1": (METAL1, "#3050d0", 0.35),
               "Metal2": (METAL2, "#a040c0", 0.35), "Metal3": (METAL3, "#20a0a0", 0.5)}
    figure, axes = plt.subplots(figsize=(7, 6), dpi=110)
    for name, (layer, colour, alpha) in colours.items():
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                           label=name))
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run(draw, size, more=None):
    """Draw a block, check its LU.b and size, and write its GDS and, when asked, its plot.
    size is the largest width and height, one number for both or a pair."""
    drawing = draw()
    name = drawing.cell.name
    parser = argparse.ArgumentParser(description=f"Draw {name} into a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()

    worst = drawing.lu_b()
    if worst > LU_B:
        sys.exit(f"LU.b: N+ Activ lies {worst:.2f} um from the nearest ptap, over {LU_B} um")
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"size {x1 - x0:.2f} x {y1 - y0:.2f} um, LU.b {worst:.2f} um")
    width, height = size if isinstance(size, tuple) else (size, size)
    if x1 - x0 > width or y1 - y0 > height:
        sys.exit(f"the block exceeds {width:g} x {height:g} um")
    drawing.library.write_gds(args.gds)
    if args.png:
        plot(drawing.cell, args.png, more)


def main():
    run(draw, 150.0)


if __name__ == "__main__":
    main()
