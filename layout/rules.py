import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db

# GDS LAYERS (layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
TOPMETAL2 = (134, 0)

# layer, kit rules by name in sg13g2_tech_default.json
WIDE_RULES = [
    ((8, 0), ("M1_e", "M1_f")),
    ((10, 0), ("Mn_e", "Mn_f")),
    ((30, 0), ("Mn_e", "Mn_f")),
    ((50, 0), ("Mn_e", "Mn_f")),
    ((67, 0), ("Mn_e", "Mn_f")),
    (TOPMETAL2, ("TM2_bR",)),
]

DISK_POINTS = 256  # inscribed polygon, so distances read at most 0.008 % high


class RuleError(Exception):
    pass


def kit_rules():
    if not os.environ.get("PDK_ROOT"):
        raise RuleError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the kit's rule values from {path}: {error}") from None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    if path.stat().st_size == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, one is needed")
    return layout, tops[0]


class Shapes:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def __getitem__(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# LU.B
def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])


def lu_b_um(layout, top, shapes):
    activ = shapes[ACTIV]
    if activ.is_empty():
        raise RuleError("the GDS has no shapes on Activ")

    # derivations as in the kit's ihp-sg13g2.drc
    digisub = shapes[DIGISUB]
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = db.Region(top.bbox()) - shapes[PWELL_BLOCK] - shapes[NWELL] - digisub_gap
    nplus = (activ - (shapes[PSD] | shapes[NSD_BLOCK])) & pwell
    ties = activ & shapes[PSD] & pwell
    if nplus.is_empty():
        raise RuleError("no N+ active outside a well, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError("N+ active outside a well and no substrate tie at all (LU.b)")

    # bisection on the radius of the ties' Minkowski disk, down to one database unit
    low, high = 0, math.ceil(top.bbox().perimeter() / 2)
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


# WIDE-LINE SPACING
def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def wide_space_errors(layout, shapes, rules):
    errors = 0
    for layer, names in WIDE_RULES:
        metal = shapes[layer]
        base = metal - shapes[IND] if layer == TOPMETAL2 else metal
        pairs = set()
        for name in names:
            half = to_dbu(layout, rules[f"{name}_w"] / 2)
            wide = base.sized(-half).sized(half)

            # Shielding is off because each wide line's own metal edge shields it, and a shielded check
            # misses two wide lines facing each other. The pair is then found from both sides.
            found = metal.separation_check(wide, to_dbu(layout, rules[name]), False, db.Region.Projection,
                                           None, to_dbu(layout, rules[f"{name}_cr"]) + 1, None, False)
            pairs.update(tuple(sorted([edge_key(pair.first), edge_key(pair.second)])) for pair in found.each())
        errors += len(pairs)
    return errors


def main():
    if len(sys.argv) != 2:
        raise RuleError("usage: rules.py FILE.gds")
    rules = kit_rules()
    layout, top = load(sys.argv[1])
    shapes = Shapes(layout, top)
    distance = lu_b_um(layout, top, shapes)
    errors = wide_space_errors(layout, shapes, rules)
    print(f"lu_b_um = {distance:.3f}")
    print(f"wide_space_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (RuleError, KeyError) as error:
        sys.exit(f"rules: {error}")
