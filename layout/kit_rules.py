import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE = 20.0  # LU.b, um
CIRCLE_POINTS = 128  # inscribed, so a distance reads at most 0.03 % long


@dataclass
class WideRule:
    name: str
    layer: str
    space: float  # um
    width: float  # a line wider than this
    run: float  # over a parallel run longer than this


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
]
for number in range(2, 6):
    WIDE_RULES += [
        WideRule(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        WideRule(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0),
    ]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def um(layout, value):
    return round(value / layout.dbu)


# LATCH-UP
def latchup(layout, cell):
    """Largest distance in um from N+ active outside NWell to a substrate tie, or None without N+."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox().enlarged(1, 1)) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if n_active.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # Grow the ties by a disc until they cover every N+ point, searching on the database grid
    def covered(steps):
        points = [
            db.Point(round(steps * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                     round(steps * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
            for k in range(CIRCLE_POINTS)
        ]
        return (n_active - ties.minkowski_sum(db.Polygon(points))).is_empty()

    low, high = 0, um(layout, 1.0)
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high * layout.dbu


# WIDE-METAL SPACING
def wide_space(layout, cell, rule):
    """Least space in um beside a line of the rule's width and run: None without such a line,
    math.inf when no neighbour lies within ten times the rule."""
    metal = region(layout, cell, METALS[rule.layer])
    half = um(layout, rule.width) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    # Shielding off, because a wide neighbour's own edge would otherwise hide it from the wide layer
    pairs = metal.separation_check(
        wide, um(layout, 10 * rule.space), False, db.Metrics.Projection, None,
        um(layout, rule.run) + 1, None, False,
    )
    if pairs.is_empty():
        return math.inf
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", nargs="?", default="build/gds/sram_array.gds")
    args = parser.parse_args()

    try:
        layout, cell = load(args.gds)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    failed = False

    distance = latchup(layout, cell)
    if distance is None:
        print("LU.b: no N+ active outside NWell, no figure")
    elif distance == math.inf:
        print("LU.b: N+ active outside NWell and no substrate tie, fail")
        failed = True
    else:
        verdict = "pass" if distance <= LATCHUP_DISTANCE else "fail"
        print(f"LU.b: largest distance from N+ active to a substrate tie {distance:.3f} um "
              f"(at most {LATCHUP_DISTANCE:g}), {verdict}")
        failed |= verdict == "fail"

    for rule in WIDE_RULES:
        space = wide_space(layout, cell, rule)
        label = f"{rule.name}: {rule.layer} beside lines wider than {rule.width:g} um"
        if space is None:
            print(f"{rule.name}: no {rule.layer} line wider than {rule.width:g} um, no figure")
        elif space == math.inf:
            print(f"{label}: no neighbour within {10 * rule.space:g} um over a run above {rule.run:g} um, pass")
        else:
            verdict = "pass" if space >= rule.space else "fail"
            print(f"{label}: least space {space:.3f} um over a run above {rule.run:g} um "
                  f"(at least {rule.space:g}), {verdict}")
            failed |= verdict == "fail"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
