#!/usr/bin/env python3
"""Measure three IHP SG13G2 layout rules on a GDS: LU.b, the wide-line spacing of Metal1 to
TopMetal2, and that each via from Via1 to TopVia2 lies wholly on both metals it joins (the kit's
deck checks enclosure, as in TV2.d, by edge pairs, and finds none for a via that lies wholly off its
metal). Prints one count of violations a rule; exits 1 when the layout can't be read and 2 when
it has a violation."""

import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# layer, wide above (um), space (um), run above (um)
WIDE_SPACING = [
    ("metal1", (8, 0), 0.30, 0.22, 1.0),
    ("metal2", (10, 0), 0.39, 0.24, 1.0),
    ("metal3", (30, 0), 0.39, 0.24, 1.0),
    ("metal4", (50, 0), 0.39, 0.24, 1.0),
    ("metal5", (67, 0), 0.39, 0.24, 1.0),
    ("metal1_10um", (8, 0), 10.0, 0.60, 10.0),
    ("metal2_10um", (10, 0), 10.0, 0.60, 10.0),
    ("metal3_10um", (30, 0), 10.0, 0.60, 10.0),
    ("metal4_10um", (50, 0), 10.0, 0.60, 10.0),
    ("metal5_10um", (67, 0), 10.0, 0.60, 10.0),
    ("topmetal2", (134, 0), 5.0, 5.0, 50.0),
]
LU_B_UM = 20.0

# via, metal below, metal above
VIAS = [
    ("via1", (19, 0), (8, 0), (10, 0)),
    ("via2", (29, 0), (10, 0), (30, 0)),
    ("via3", (49, 0), (30, 0), (50, 0)),
    ("via4", (66, 0), (50, 0), (67, 0)),
    ("topvia1", (125, 0), (67, 0), (126, 0)),
    ("topvia2", (133, 0), (126, 0), (134, 0)),
]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RuleError(f"{path}: {len(tops)} top cells, name one")
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disc(radius_dbu, points=64):
    """Polygon inscribed in a circle, so that a sum with it never reaches past the radius."""
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * k / points)),
                                round(radius_dbu * math.sin(2 * math.pi * k / points))) for k in range(points)])


def lu_b(layout, cell):
    """Parts of N+ active outside an n-well that lie farther than 20 um from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = ties.minkowski_sum(disc(round(LU_B_UM / layout.dbu))) if not ties.is_empty() else db.Region()
    return nplus - reach


def wide_spacing(layout, cell, spec, wide_um, space_um, run_um):
    """Edge pairs closer than space_um over a run above run_um, beside a part wider than wide_um."""
    metal = region(layout, cell, spec)
    if metal.is_empty():
        return []
    dbu = layout.dbu
    half = round(wide_um / dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(round(space_um / dbu), False, db.Metrics.Projection, None,
                              round(run_um / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        probe = db.Edges([pair.first, pair.second])
        if not probe.interacting(wide_edges).is_empty() or not wide_edges.interacting(probe).is_empty():
            found.append(pair)
    return found


def via_off_metal(layout, cell, via, below, above):
    """Vias not lying wholly inside the part that the metal below and the metal above share."""
    return region(layout, cell, via).not_inside(region(layout, cell, below) & region(layout, cell, above))


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    counts = {"lu_b": lu_b(layout, cell).count()}
    for name, spec, wide_um, space_um, run_um in WIDE_SPACING:
        counts[name] = len(wide_spacing(layout, cell, spec, wide_um, space_um, run_um))
    for name, via, below, above in VIAS:
        counts[f"{name}_off_metal"] = via_off_metal(layout, cell, via, below, above).count()
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        counts = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name}_violations = {count}")
    total = sum(counts.values())
    print(f"violations = {total}")
    return 2 if total else 0


if __name__ == "__main__":
    sys.exit(main())
