#!/usr/bin/env python3
"""Metal1 space beside wide lines, the kit's rule M1.e, on drawn GDS files.

M1.e: where at least one of two Metal1 lines is wider than 0.3 um and they run side by side for more than
1.0 um, they stand at least 0.22 um apart (sg13g2_tech_default.json: M1_e, M1_e_w, M1_e_cr). The kit's KLayout
deck, as signoff runs it, measures Metal1 against its own wide parts with a shielded separation, so the wide
line's own polygon hides the edge that faces it and a fault is not reported. Here every Metal1 space under
0.22 um with a projection over 1.0 um counts as a fault when either of its edges runs along a wide part of a
line, for any length.

Prints one line a file, and each fault's edge pair in um. Exit 0 with no fault, 1 with one or more, and 2 when a
file can't be read or holds no Metal1.
"""

import argparse
import sys

import klayout.db as db

METAL1 = (8, 0)
SPACE_UM = 0.22
WIDE_UM = 0.3
RUN_UM = 1.0


def faults(path):
    """Edge pairs that break M1.e in the top cell of one GDS file, flattened, and the file's database unit."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells")
    dbu = layout.dbu
    metal1 = db.Region(tops[0].begin_shapes_rec(layout.layer(*METAL1)))
    if metal1.is_empty():
        raise ValueError("no Metal1")
    metal1.merge()

    # the parts of lines wider than WIDE_UM: a line of exactly that width vanishes when shrunk by half of it
    half = round(WIDE_UM / 2 / dbu)
    wide_edges = metal1.sized(-half).sized(half).edges()
    pairs = metal1.space_check(round(SPACE_UM / dbu), False, db.Metrics.Euclidian, None,
                               round(RUN_UM / dbu) + 1, None)
    return [pair for pair in pairs.each()
            if not (db.Edges([pair.first]) & wide_edges).is_empty()
            or not (db.Edges([pair.second]) & wide_edges).is_empty()], dbu


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()

    status = 0
    for path in args.gds:
        try:
            found, dbu = faults(path)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"{path}: can't check M1.e: {error}")
            status = 2
            continue
        print(f"{path}: {len(found)} M1.e fault(s)")
        for pair in found:
            print(f"  {pair.to_dtype(dbu)}")
        if found and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
