#!/usr/bin/env python3
# Wide-metal spacing check

import argparse
import sys

import klayout.db as db

from layers import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, microns, open_layout, region

# Rule, layer, line wider than (um), parallel run above (um), space (um)
RULES = [
    ("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
]


def wide_part(metal, layout, width):
    """Parts of the metal wider than width, grown back to their own edges."""
    half = microns(layout, width) // 2
    return metal.sized(-half).sized(half) & metal


def check(layout, cell, rule, layer, width, run, space):
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return []
    wide = wide_part(metal, layout, width)
    if wide.is_empty():
        return []

    # Every space or notch under the limit with a long enough parallel run
    pairs = metal.space_check(microns(layout, space), False, db.Metrics.Euclidian, None,
                              microns(layout, run) + 1, None)

    # Keep the pairs with one side on a wide part
    touching = wide.sized(1)
    found = []
    for pair in pairs.each():
        if any(touching.interacting(db.Region(db.Box(edge.p1, edge.p2).enlarged(1, 1))).count()
               for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def main():
    parser = argparse.ArgumentParser(description="Space beside wide Metal1 to Metal5 and TopMetal2 lines.")
    parser.add_argument("layout")
    parser.add_argument("--top")
    args = parser.parse_args()

    layout, cell = open_layout(args.layout, args.top)
    print(f"widespace: {args.layout}, cell {cell.name}")

    failed = 0
    for rule, name, layer, width, run, space in RULES:
        found = check(layout, cell, rule, layer, width, run, space)
        print(f"widespace: {rule} {name} wider than {width:g} um, run above {run:g} um, space {space:g} um: {len(found)} violations")
        for pair in found[:5]:
            box = pair.bbox().to_dtype(layout.dbu)
            print(f"widespace: {rule} at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
        failed += len(found)

    if failed:
        print(f"widespace: FAIL, {failed} violations")
        return 1
    print("widespace: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
