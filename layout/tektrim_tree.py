#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tektrim_array import (DEVICE_GAP, METAL2, METAL3, METAL3_PIN, NWELL, NWELL_ENC, SPACE, TIE, TIE_GAP, TRACK,
                           VIA, VIA1, VIA2, VIA_END, WIDE_SPACE, Drawing, check_centroid, run, snap)
from tektrim_bias import check_counts, check_tracks

WIDTH = 200.0
HEIGHT = 120.0
UNITS = 12

# BANDS
# The block is drawn with every band lying along x and the bands stacked along y, then mirrored about the diagonal,
# so that each unit stands as a column of the finished block and the gate line runs across the twelve of them.
# U unit, I input diode, C quarter-width bias copy
BANDS = "UUUUUUICUUUUUU"
BAND_COUNTS = {"U": UNITS, "I": 1, "C": 1}
PITCH = 14.6
COPY_PITCH = 9.0

# ROWS INSIDE A BAND
COLUMN_GAP = 1.0
STACK_GAP = 0.6       # channel top to the next row, narrow devices widen 0.15 below their row
LOAD_RISE = 2.5       # the load rows sit over the lanes
NWELL_SPACE = 0.31    # NW.d
TIE_END = 0.3         # tie bar to NWell, NW.f 0.24
BAND_MARGIN = 0.3     # highest channel to the next band's tie bar

# LANES AND JUMPERS
# Each net that several columns share runs on a Metal2 lane under the channels and rises to its tracks on Metal3.
LANE_BASE = 0.8
CURRENT_LANE = 0.4    # outputs and the input's 10 uA
CARRIERS = {f"out{k}" for k in range(UNITS)} | {"iin"}
PORTS = {f"out{k}" for k in range(UNITS)} | {f"en{k}" for k in range(UNITS)}
JUMPER_PITCH = 0.5
PIN_X = 0.6
PIN_LENGTH = 1.0
MIN_TRACK = 0.5

# BUSES ON METAL3 ACROSS ALL BANDS
# vss sits over the two vss diffusions of every sink strip, so that a sink's 10 uA leaves without running along its
# channel. It is wide, so that with vss fed at the input the outermost sources sit about 20 uV above the diode's.
VSS_WIDTH = 8.0
IIN_WIDTH = 1.0
VDD_WIDTH = 0.8
VBP_WIDTH = 0.4


def nmos(w, gates, sd, gate):
    return ("mos", dict(w=w, gates=gates, sd=sd, gate=gate, pmos=False))


def pmos(w, gates, sd, gate):
    return ("mos", dict(w=w, gates=gates, sd=sd, gate=gate, pmos=True))


NTAP = ("tap", 2.0, False, "vdd")


def sink(source, drain):
    """Two 36/9 segments in one strip, b split round a in the middle, between dummies with every terminal on vss."""
    dummy = nmos(9.0, [1.0], ["vss", "vss"], "vss")
    strip = nmos(9.0, [9.0] * 8, [source, "vss", source, drain, source, drain, source, "vss", source], "iin")
    return [dummy, strip, dummy]


def unit(k):
    d, s, a, gc, gt, en, enb, ena = (f"{name}{k}" for name in ("d", "s", "a", "gc", "gt", "en", "enb", "ena"))
    out = f"out{k}"
    return dict(
        sink=sink(s, d),
        amplifier=[nmos(6.0, [10.0], ["vss", a], d), nmos(7.0, [7.0], ["vss", "vss"], a)],
        cascodes=[nmos(5.0, [2.0, 2.0], [out, d, out], gc), nmos(5.0, [2.0, 2.0], ["vdd", d, "vdd"], gt)],
        over_amplifier=[nmos(0.15, [4.0], [gt, "vss"], ena), nmos(0.15, [0.13], ["vss", ena], enb),
                        nmos(1.0, [0.5], [a, gt], enb)],
        over_cascodes=[nmos(0.15, [4.0], [gc, "vss"], enb), nmos(0.15, [0.13], ["vss", enb], en),
                       nmos(1.0, [0.5], [a, gc], ena)],
        load=[NTAP, pmos(2.0, [4.0], ["vdd", a], "vbp"), pmos(1.0, [0.5], [a, gc], enb)],
        logic=[pmos(0.3, [0.13], ["vdd", enb], en), pmos(0.3, [0.13], ["vdd", ena], enb),
               pmos(1.0, [0.5], [a, gt], ena)],
    )


def diode():
    """The input drawn as a unit: the diode's strip, its amplifier, one cascode into iin and the open pass gate."""
    return dict(
        sink=sink("dim", "din"),
        amplifier=[nmos(6.0, [10.0], ["vss", "ain"], "din"), nmos(7.0, [7.0], ["vss", "vss"], "ain")],
        cascodes=[nmos(5.0, [2.0, 2.0], ["iin", "din", "iin"], "ain")],
        over_amplifier=[],
        over_cascodes=[nmos(0.15, [4.0], ["gin", "vss"], "vdd"), nmos(1.0, [0.5], ["ain", "gin"], "vss")],
        load=[NTAP, pmos(2.0, [4.0], ["vdd", "ain"], "vbp"), pmos(1.0, [0.5], ["ain", "gin"], "vdd")],
        logic=[],
    )


def check_sizes(groups):
    """Every finger inside the lv models' range, W 0.15 to 10 um and L 0.13 to 10 um."""
    for items in groups.values():
        for item in items:
            if item[0] != "mos":
                continue
            w, gates = item[1]["w"], item[1]["gates"]
            if not 0.15 <= w <= 10.0 or not all(0.13 <= length <= 10.0 for length in gates):
                sys.exit(f"device {item[1]} is outside the lv models' size range")


# ROWS
def group(drawing, x, y, items, column):
    """A row of devices with its channel above, and the Metal2 tracks that the channel added, by net."""
    placed = drawing.row(x, y, items)
    drawing.psd_runs(placed)
    before = {net: len(tracks) for net, tracks in drawing.tracks.items()}
    base = max(d["top"] for d in placed) + 0.4
    top, level = drawing.channel(placed, base)
    tracks = {net: entries[before.get(net, 0):] for net, entries in drawing.tracks.items()
              if len(entries) > before.get(net, 0)}
    return dict(column=column, placed=placed, base=base, top=top, level=level, tracks=tracks,
                right=max(d["right"] for d in placed))


def band(drawing, y, groups, columns):
    """One unit or the input: sink strip, amplifier column, cascode column and the load column in the NWell.
    The first band sets the columns that every later band reuses."""
    check_sizes(groups)
    row_y = y + TIE + TIE_GAP
    rows = [group(drawing, 0.0, row_y, groups["sink"], "sink")]
    if columns is None:
        columns = {"sink": (0.0, rows[0]["right"])}
    amplifier_x = columns["sink"][1] + DEVICE_GAP
    rows.append(group(drawing, amplifier_x, row_y, groups["amplifier"], "amplifier"))
    columns.setdefault("amplifier", (amplifier_x, rows[-1]["right"]))
    cascode_x = columns["amplifier"][1] + COLUMN_GAP
    rows.append(group(drawing, cascode_x, row_y, groups["cascodes"], "cascodes"))
    columns.setdefault("cascodes", (cascode_x, rows[-1]["right"]))

    # small NMOS over the amplifier and over the cascodes
    for name, below in (("over_amplifier", rows[1]), ("over_cascodes", rows[2])):
        if groups[name]:
            rows.append(group(drawing, columns[below["column"]][0], below["top"] + STACK_GAP, groups[name],
                              below["column"]))

    # load and enable PMOS, in the NWell that runs across all bands
    load_x = columns["cascodes"][1] + NWELL_SPACE + NWELL_ENC
    load = group(drawing, load_x, y + LOAD_RISE, groups["load"], "load")
    rows.append(load)
    columns.setdefault("load", (load_x, load["right"]))
    if groups["logic"]:
        rows.append(group(drawing, load_x, load["top"] + STACK_GAP, groups["logic"], "load"))

    bar = (0.0, load_x - NWELL_ENC - TIE_END)
    drawing.tie_bar(bar[0], y, bar[1], y + TIE, True)
    highest = max(row["top"] for row in rows)
    if highest > y + PITCH - BAND_MARGIN:
        sys.exit(f"band at {y:.2f} um: channels reach {highest:.2f} um, into the next band")
    return rows, columns, [bar]


def copy_band(drawing, y, x, columns):
    """The quarter-width copy on the gate line into the five PMOS diodes of the bias line, ntaps at both ends."""
    copy = nmos(4.5, [9.0] * 4, ["bsm", "vbp", "bsm", "vss", "bsm"], "iin")
    diodes = pmos(2.0, [4.0] * 5, ["vbp", "vdd"] * 3, "vbp")
    groups = {"copy": [copy, ("space", 2.0), NTAP, diodes, NTAP]}
    check_sizes(groups)
    row = group(drawing, x, y + TIE + TIE_GAP, groups["copy"], "copy")
    well = row["placed"][1:]
    left, right = well[0]["left"] - NWELL_ENC, well[-1]["right"] + NWELL_ENC
    drawing.rect(NWELL, left, min(d["activ"][1] for d in well) - NWELL_ENC, right,
                 max(d["activ"][3] for d in well) + NWELL_ENC)

    # the tie bar stops short of the well, whose diodes' pSD would lie within pSD.b of its own
    bars = [(0.0, left - TIE_END), (right + TIE_END, columns["load"][0] - NWELL_ENC - TIE_END)]
    for x0, x1 in bars:
        drawing.tie_bar(x0, y, x1, y + TIE, True)
    if row["top"] > y + COPY_PITCH - BAND_MARGIN:
        sys.exit(f"copy band at {y:.2f} um: its channel reaches {row['top']:.2f} um, into the next band")
    return row, bars


# WIRING
class Metal3:
    """Metal3 shapes by net, checked for spacing once every band is wired."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.shapes = []

    def add(self, net, x0, y0, x1, y1):
        self.drawing.rect(METAL3, x0, y0, x1, y1)
        self.shapes.append((net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def jumper(self, net, x, levels):
        low, high = min(levels), max(levels)
        self.add(net, x - TRACK / 2, low - VIA / 2 - VIA_END, x + TRACK / 2, high + VIA / 2 + VIA_END)
        for level in levels:
            self.drawing.square(VIA2, x, level, VIA)

    def check(self):
        shapes = sorted(self.shapes, key=lambda shape: shape[1])
        for index, (net, x0, y0, x1, y1) in enumerate(shapes):
            for other, u0, v0, u1, v1 in shapes[index + 1:]:
                if u0 > x1 + WIDE_SPACE:
                    break
                gap = max(u0 - x1, x0 - u1, v0 - y1, y0 - v1)
                if net != other and gap < WIDE_SPACE - 1e-6:
                    sys.exit(f"Metal3 of {net} and {other} lie {gap:.3f} um apart near ({x0:.2f}, {y0:.2f})")


def extend(track, x0, x1):
    track[1] = min(track[1], x0)
    track[2] = max(track[2], x1)


def bus_vias(drawing, level, x0, x1):
    count = max(1, int((x1 - x0 - 0.4) / JUMPER_PITCH) + 1)
    first = (x0 + x1) / 2 - (count - 1) * JUMPER_PITCH / 2
    for index in range(count):
        drawing.square(VIA2, first + index * JUMPER_PITCH, level, VIA)


def to_buses(drawing, row, buses):
    """Every track of a bus net in this row reaches over its buses, with vias under each."""
    for net, tracks in row["tracks"].items():
        for x0, x1 in buses.get(net, ("", []))[1]:
            for track in tracks:
                extend(track, x0, x1)
                bus_vias(drawing, track[0], x0, x1)


def free_x(columns, buses):
    """Jumper places in each column, clear of the buses over it."""
    places = {}
    for column, (left, right) in columns.items():
        if column == "sink":
            candidates = [right - 0.6 - JUMPER_PITCH * index for index in range(6)]
        else:
            candidates = list(np.arange(left + 0.4, right - 0.2, JUMPER_PITCH))
        ranges = [span for bus_column, spans in buses.values() if bus_column == column for span in spans]
        places[column] = [x for x in candidates
                          if all(x < x0 - WIDE_SPACE - TRACK or x > x1 + WIDE_SPACE + TRACK for x0, x1 in ranges)]
    return places


def take(places, column, y):
    if not places[column]:
        sys.exit(f"band at {y:.2f} um: no room left for a jumper in the {column} column")
    return places[column].pop(0)


def wire(drawing, metal3, y, rows, columns, buses, ports):
    """Tracks to their buses, then one lane for every net that several columns share or that leaves as a port."""
    for row in rows:
        if row["column"] in ("sink", "load"):
            to_buses(drawing, row, {net: spans for net, spans in buses.items() if spans[0] == row["column"]})

    found = {}
    for row in rows:
        for net in row["level"]:
            found.setdefault(net, {}).setdefault(row["column"], []).append(row)
    places = free_x(columns, buses)
    cursor, previous = y + LANE_BASE, None
    for net, by_column in found.items():
        bus_column, spans = buses.get(net, (None, []))
        away = {column: found_rows for column, found_rows in by_column.items() if column != bus_column}
        port = net in ports

        # a net of one column joins its rows with a jumper and needs no lane
        if not port and not spans and len(away) == 1:
            column, found_rows = next(iter(away.items()))
            if len(found_rows) > 1:
                x = take(places, column, y)
                for row in found_rows:
                    extend(row["tracks"][net][0], x, x)
                metal3.jumper(net, x, [row["level"][net] for row in found_rows])
            continue
        if not away:
            continue

        width = CURRENT_LANE if net in CARRIERS else TRACK
        if previous is not None:
            cursor += previous / 2 + (WIDE_SPACE if max(width, previous) > TRACK else SPACE) + width / 2
        level, previous = cursor, width
        xs = []
        for column, found_rows in away.items():
            x = take(places, column, y)
            xs.append(x)
            for row in found_rows:
                extend(row["tracks"][net][0], x, x)
            metal3.jumper(net, x, [level] + [row["level"][net] for row in found_rows])
        lane = [level, min(xs), max(xs), width]
        drawing.tracks.setdefault(net, []).append(lane)
        if spans:
            x0, x1 = min(spans, key=lambda span: abs(span[0] - max(xs)))
            extend(lane, x0, x1)
            bus_vias(drawing, level, x0, x1)
        if port:
            extend(lane, PIN_X, PIN_X)
            box = (PIN_X - PIN_LENGTH / 2, level - width / 2, PIN_X + PIN_LENGTH / 2, level + width / 2)
            metal3.add(net, *box)
            drawing.square(VIA2, PIN_X, level, VIA)
            pin(drawing, net, *box)

    lowest = min(row["base"] for row in rows)
    if previous is not None and cursor + previous / 2 + SPACE > lowest:
        sys.exit(f"band at {y:.2f} um: the lanes run into the channel at {lowest:.2f} um")


def pin(drawing, net, x0, y0, x1, y1):
    drawing.rect(METAL3_PIN, x0, y0, x1, y1)
    drawing.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=METAL3_PIN[0],
                                 texttype=METAL3_PIN[1]))


def tie_to_buses(drawing, y, spans, bars):
    """Via stacks from a band's tie bars up to the vss buses that cross them."""
    crossings = [(max(x0, bar0), min(x1, bar1)) for x0, x1 in spans for bar0, bar1 in bars]
    for x0, x1 in (crossing for crossing in crossings if crossing[1] - crossing[0] > 1.0):
        drawing.rect(METAL2, x0 + 0.1, y + 0.03, x1 - 0.1, y + TIE - 0.03)
        for x in np.arange(x0 + 0.3, x1 - 0.3 - JUMPER_PITCH, 2 * JUMPER_PITCH):
            drawing.square(VIA1, x, y + TIE / 2, VIA)
            drawing.square(VIA2, x + JUMPER_PITCH, y + TIE / 2, VIA)



def draw():
    drawing = Drawing("tektrim_tree")
    check_centroid([BANDS], "band", singles="IC")
    check_counts([BANDS], BAND_COUNTS, "band")

    # BANDS
    units = iter(range(UNITS))
    bands, columns, y = [], None, 0.0
    for kind in BANDS:
        if kind == "C":
            strip = bands[0][2][0]["placed"][1]
            row, bars = copy_band(drawing, y, strip["left"], columns)
            bands.append((kind, y, [row], bars))
            y += COPY_PITCH
            continue
        groups = unit(next(units)) if kind == "U" else diode()
        rows, columns, bars = band(drawing, y, groups, columns)
        bands.append((kind, y, rows, bars))
        y += PITCH
    total = y

    # the input at the gate line's middle, with the units' centroid on it
    centres = [y + PITCH / 2 for kind, y, _, _ in bands if kind == "U"]
    input_y = next(y for kind, y, _, _ in bands if kind == "I")
    if abs(np.mean(centres) - total / 2) > 1e-6 or not input_y < total / 2 < input_y + PITCH:
        sys.exit(f"the units' centroid at {np.mean(centres):.2f} um is off the gate line's middle, {total / 2:.2f} um")

    # a closing tie bar, so that the last unit has the same Activ above it as every other
    x0, x1 = bars[0]
    drawing.tie_bar(x0, total, x1, total + TIE, True)
    bands.append(("T", total, [], [(x0, x1)]))

    # BUSES
    # vss and iin over the strips' vss diffusions and gate contact, vdd over the ntaps, vbp beside it
    strip = bands[0][2][0]["placed"][1]
    vss_x = [x for x, _, net in strip["pins"] if net == "vss"]
    iin_x = next(x for x, _, net in strip["pins"] if net == "iin")
    load_x = columns["load"][0]
    buses = {
        "vss": ("sink", [(x - VSS_WIDTH / 2, x + VSS_WIDTH / 2) for x in vss_x]),
        "iin": ("sink", [(iin_x - IIN_WIDTH / 2, iin_x + IIN_WIDTH / 2)]),
        "vdd": ("load", [(load_x + 0.2, load_x + 0.2 + VDD_WIDTH)]),
        "vbp": ("load", [(load_x + 0.5 + VDD_WIDTH, load_x + 0.5 + VDD_WIDTH + VBP_WIDTH)]),
    }
    metal3 = Metal3(drawing)
    for net, (_, spans) in buses.items():
        for x0, x1 in spans:
            metal3.add(net, x0, 0.0, x1, total + TIE)

    # WIRING, BAND BY BAND
    for kind, y, rows, bars in bands:
        if kind == "C":
            to_buses(drawing, rows[0], buses)
        elif kind in ("U", "I"):
            wire(drawing, metal3, y, rows, columns, buses, PORTS)
        tie_to_buses(drawing, y, buses["vss"][1], bars)

    # NWELL OF THE LOAD COLUMN, ACROSS ALL BANDS
    left, right = columns["load"]
    drawing.rect(NWELL, left - NWELL_ENC, 0.0, right + NWELL_ENC, total)

    # PORTS ON THE BUSES, AT THE INPUT
    middle = input_y + PITCH / 2
    for net in ("vss", "iin", "vdd"):
        x0, x1 = buses[net][1][0]
        pin(drawing, net, x0, middle - 0.5, x1, middle + 0.5)

    # a track with one pin and no jumper is widened to the Metal2 minimum area (M2.d)
    for track in (track for tracks in drawing.tracks.values() for track in tracks):
        extend(track, (track[1] + track[2] - MIN_TRACK) / 2, (track[1] + track[2] + MIN_TRACK) / 2)
    drawing.metal2_tracks()
    check_tracks(drawing)
    metal3.check()

    # turn the bands into columns
    for polygon in drawing.cell.polygons:
        polygon.mirror((0, 0), (1, 1))
    for label in drawing.cell.labels:
        label.origin = (label.origin[1], label.origin[0])
    return drawing


def main():
    run(draw, (WIDTH, HEIGHT))


if __name__ == "__main__":
    main()
