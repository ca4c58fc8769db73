"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a GDS with klayout.db."""

import sys
from collections import namedtuple
from dataclasses import dataclass

import klayout.db as db

Layer = namedtuple("Layer", "name number datatype")

# kit layers, named as in the kit's KLayout layer properties
ACTIV = Layer("Activ.drawing", 1, 0)
PSD = Layer("pSD.drawing", 14, 0)
NSD_BLOCK = Layer("nSD.block", 7, 21)
NWELL = Layer("NWell.drawing", 31, 0)
PWELL_BLOCK = Layer("PWell.block", 46, 21)
DIGISUB = Layer("DigiSub.drawing", 60, 0)

LU_B_REACH = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class Tier:
    space: float
    width: float
    run: float


@dataclass(frozen=True)
class Metal:
    name: str
    layer: Layer
    tiers: tuple


THIN_TIERS = (Tier(0.24, 0.39, 1.0), Tier(0.6, 10.0, 10.0))

# The kit's deck runs the TopMetal2 tier only as a recommended rule and leaves inductor shapes
# out of its wide lines. We always measure it and keep inductors in, as the design states the rule.
METALS = (
    Metal("M1", Layer("Metal1.drawing", 8, 0), (Tier(0.22, 0.3, 1.0), Tier(0.6, 10.0, 10.0))),
    Metal("M2", Layer("Metal2.drawing", 10, 0), THIN_TIERS),
    Metal("M3", Layer("Metal3.drawing", 30, 0), THIN_TIERS),
    Metal("M4", Layer("Metal4.drawing", 50, 0), THIN_TIERS),
    Metal("M5", Layer("Metal5.drawing", 67, 0), THIN_TIERS),
    Metal("TM2", Layer("TopMetal2.drawing", 134, 0), (Tier(5.0, 5.0, 50.0),)),
)


class RuleError(Exception):
    pass


# layout access

def read_top(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


# A layer that a rule reads must have shapes under the top cell, so a layer lost on the way
# into the GDS stops the run instead of giving a count of zero.
def region(layout, top, layer, required=False):
    index = layout.find_layer(layer.number, layer.datatype)
    shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if required and shapes.is_empty():
        raise RuleError(f"{layer.name} ({layer.number}/{layer.datatype}) has no shapes under {top.name}")
    shapes.merge()
    return shapes


def dbu(layout, microns):
    units = round(microns / layout.dbu)
    if abs(units - microns / layout.dbu) > 1e-6:
        raise RuleError(f"{microns} um is off the database unit grid of {layout.dbu} um")
    return int(units)


# LU.b

def latchup_violations(layout, top):
    activ = region(layout, top, ACTIV, required=True)
    psd = region(layout, top, PSD, required=True)
    digisub = region(layout, top, DIGISUB)

    # well and implant derivations follow the kit's DRC deck (nactiv, pwell, ptap, nact_fet)
    outside_pwell = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    outside_pwell += digisub - digisub.sized(-dbu(layout, 0.001))
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - outside_pwell
    ties = (activ & psd) - outside_pwell

    # The npn13G2 emitter is drawn on Activ.mask and is left out, as in the kit's deck. Its
    # collector contact is Activ outside pSD and nSD.block, so it counts as N+ here, and the
    # device's own Activ and pSD ring counts as a tie.
    reach = db.Region()
    radius = dbu(layout, LU_B_REACH)
    # The circle is inscribed, so reach falls short of 20 um by at most 2 nm and never exceeds it.
    # Ties are split into convex pieces first because the Minkowski sum fills holes.
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    for piece in ties.decompose_convex_to_region().each():
        reach.insert(piece.minkowski_sum(circle, False))
    reach.merge()

    # The kit's deck flags an N+ shape only when no part of it is in reach. Any part out of
    # reach is flagged here, since the rule covers every part of the N+ area.
    return nplus.overlapping(nplus - reach).count()


# wide-metal spacing

def on_wide_run(edge, other, wide_edges, run):
    """True where the part of edge that bounds a wide shape projects onto other by more than run."""
    direction = other.d()
    length = other.length()
    for segment in (db.Edges([edge]) & wide_edges).each():
        projected = abs(segment.dx() * direction.x + segment.dy() * direction.y) / length
        if projected > run:
            return True
    return False


def wide_space_violations(layout, top, metal):
    shapes = region(layout, top, metal.layer, required=True)

    # Two facing edges violate a tier only along the part that bounds a shape wider than the
    # tier's width, so every pair closer than the space is checked again on that part. A pair
    # caught by both tiers is reported on the same parts of its edges and is counted once.
    violations = set()
    for tier in metal.tiers:
        half = dbu(layout, tier.width / 2)
        wide_edges = shapes.sized(-half).sized(half).edges()
        run = dbu(layout, tier.run)
        pairs = shapes.space_check(dbu(layout, tier.space), False, db.Region.Projection,
                                   None, run + 1, None)
        for pair in pairs.each():
            first, second = pair.first, pair.second
            if on_wide_run(first, second, wide_edges, run) or on_wide_run(second, first, wide_edges, run):
                violations.add((str(first), str(second)))
    return len(violations)


def measure(path):
    layout, top = read_top(path)
    counts = {"LU.b": latchup_violations(layout, top)}
    for metal in METALS:
        counts[f"{metal.name}.wide_space"] = wide_space_violations(layout, top, metal)
    return counts


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        counts = measure(argv[1])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
