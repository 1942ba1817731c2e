# ------------------------------------------------------------------------------
# rules.py   latch-up tie distance and wide-metal spacing of a GDS
# ------------------------------------------------------------------------------
"""Measure LU.b and the wide-metal spacing rules on one cell of a GDS file.

    python3 -m lunagap.rules GDS [--cell NAME]

LU.b: every part of an N+ area outside an N-well lies within 20 um of a
substrate tie (P+ area outside an N-well). The figure is the largest distance
from any point of such an N+ area to the nearest tie.

Wide-metal spacing: the space beside a line wider than the rule's width, over
a parallel run longer than the rule's run. The figure is the smallest such
space on each layer. Exit status 0 when every rule holds, 1 when one is
broken, 2 when the file cannot be measured.
"""

import argparse
import math
import pathlib
import sys

import klayout.db as kdb

# ------------------------------------------------------------------------------
# Layers (layer, datatype) of IHP SG13G2
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

LU_B_UM = 20.0

# name, layer, wider than (um), run above (um), least space (um)
SPACING = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    (f"{rule}.{layer[-1]}", layer, width, run, space)
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5")
    for rule, width, run, space in (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# spaces are searched up to this many times the rule's value
SEARCH_FACTOR = 25.0
CIRCLE_POINTS = 128
DISTANCE_RESOLUTION_UM = 0.005
DISTANCE_CEILING_UM = 1000.0


class RuleError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"no file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    else:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        cell = layout.cell(cell_name)
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    merged = kdb.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def circle(radius_dbu):
    """Polygon inscribed in a circle, so that coverage is never overstated."""
    points = [kdb.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def covered(area, ties, radius_dbu):
    if radius_dbu <= 0:
        return (area - ties).is_empty()
    grown = ties.minkowski_sum(circle(radius_dbu))
    grown.merge()
    return (area - grown).is_empty()


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latchup_areas(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    block = region(layout, cell, NSD_BLOCK)
    nplus = (activ - psd - block) - nwell
    ties = (activ & psd) - nwell
    return nplus, ties


def worst_tie_distance_um(layout, cell):
    """Largest distance from any point of N+ outside a well to the nearest tie."""
    nplus, ties = latchup_areas(layout, cell)
    if nplus.is_empty():
        raise RuleError("no N+ area outside an N-well, so LU.b has nothing to measure")
    if ties.is_empty():
        return math.inf
    dbu = layout.dbu
    low, high = 0, round(DISTANCE_CEILING_UM / dbu)
    if not covered(nplus, ties, high):
        return math.inf
    step = max(1, round(DISTANCE_RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    # The inscribed polygon reaches only cos(pi/n) of the radius between its
    # points, so the true distance lies within 0.03 % under the figure.
    return high * dbu


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def least_wide_space_um(layout, cell, layer, width, run, space):
    """Smallest space beside lines wider than width over a run above run."""
    metal = region(layout, cell, METALS[layer])
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, f"no line wider than {width:g} um"
    pairs = metal.separation_check(wide, round(SEARCH_FACTOR * space / dbu), False,
                                   kdb.Metrics.Euclidian, None, round(run / dbu) + 1, None)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    if not distances:
        return None, f"no space under {SEARCH_FACTOR * space:g} um"
    return min(distances), ""


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(path, cell_name=None):
    """Lines of the report and the number of broken rules."""
    layout, cell = load(path, cell_name)
    lines, broken = [], 0

    distance = worst_tie_distance_um(layout, cell)
    held = distance <= LU_B_UM
    broken += not held
    shown = "beyond reach" if math.isinf(distance) else f"{distance:.3f}"
    lines.append(f"lu_b_worst_um = {shown}  (LU.b, at most {LU_B_UM:g} um: "
                 f"{'holds' if held else 'BROKEN'})")

    for name, layer, width, run, space in SPACING:
        least, why = least_wide_space_um(layout, cell, layer, width, run, space)
        figure = "space_" + name.lower().replace(".", "_") + "_um"
        where = f"{layer} wider than {width:g} um, run above {run:g} um"
        if least is None:
            lines.append(f"{figure} = none  ({name}, {where}: {why})")
            continue
        held = least >= space - 1e-9
        broken += not held
        lines.append(f"{figure} = {least:.3f}  ({name}, {where}, at least {space:g} um: "
                     f"{'holds' if held else 'BROKEN'})")
    return lines, broken


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunagap.rules",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        lines, broken = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"rules: {'all rules hold' if not broken else f'{broken} rule(s) broken'}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
