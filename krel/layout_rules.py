import argparse
import pathlib
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0),
          "TM2": (134, 0)}

# LATCH-UP
# LU.b: every part of N+ diffusion outside NWell lies within 20 um of a substrate tie.
TIE_DISTANCE = 20.0
CIRCLE_POINTS = 64        # the circle's corners lie on it, so the reach is a little short

# WIDE-METAL SPACING
# Rule, layer, line wider than (um), parallel run above (um), minimum space (um)
WIDE_RULES = [("M1.e", "M1", 0.3, 1.0, 0.22), ("M1.f", "M1", 10.0, 10.0, 0.6)]
WIDE_RULES += [(f"M{n}.{letter}", f"M{n}", width, run, space)
               for n in range(2, 6)
               for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))]
WIDE_RULES += [("TM2.bR", "TM2", 5.0, 50.0, 5.0)]


class LayoutRulesError(RuntimeError):
    pass


def read(path):
    """Layout and its one top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutRulesError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRulesError(f"{path} is not a readable layout: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutRulesError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def latchup_violations(layout, top):
    """Pieces of N+ diffusion outside NWell farther than TIE_DISTANCE from a tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    n_plus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return db.Region()
    radius = int(round(TIE_DISTANCE / layout.dbu))
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = n_plus - reach
    far.merge()
    return far


def wide_spacing_violations(layout, top, layer, width, run, space):
    """Edge pairs closer than space beside a part wider than width, over a run above run."""
    metal = region(layout, top, layer)
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    return metal.separation_check(wide, int(round(space / layout.dbu)), False, db.Metrics.Euclidian,
                                  None, int(round(run / layout.dbu)) + 1, None)


def check(path):
    """Violation count of LU.b and of each wide-metal spacing rule."""
    layout, top = read(path)
    counts = {"LU.b": latchup_violations(layout, top).count()}
    for rule, name, width, run, space in WIDE_RULES:
        counts[rule] = wide_spacing_violations(layout, top, METALS[name], width, run, space).count()
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count LU.b and wide-metal spacing violations.")
    parser.add_argument("gds", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        counts = check(arguments.gds)
    except LayoutRulesError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for rule, count in counts.items():
        print(f"  {rule:<8}{count:>6}")
    latchup = counts["LU.b"]
    wide = sum(count for rule, count in counts.items() if rule != "LU.b")
    print(f"latchup_violations = {latchup}")
    print(f"wide_spacing_violations = {wide}")
    return 1 if latchup or wide else 0


if __name__ == "__main__":
    sys.exit(main())
