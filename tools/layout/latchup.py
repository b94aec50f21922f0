#!/usr/bin/env python3
# Substrate tie distance check (LU.b)

import argparse
import sys

from layers import ACTIV, CONT, NWELL, PSD, microns, open_layout, region

LIMIT_UM = 20.0


def main():
    parser = argparse.ArgumentParser(description="Every N+ area outside an NWell lies within 20 um of a substrate tie.")
    parser.add_argument("layout")
    parser.add_argument("--top")
    args = parser.parse_args()

    layout, cell = open_layout(args.layout, args.top)
    print(f"latchup: {args.layout}, cell {cell.name}")

    # Split the diffusion into N+ and substrate ties outside the wells
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    print(f"latchup: {nplus.count()} N+ areas, {ties.count()} substrate ties")
    if nplus.is_empty():
        print("latchup: no N+ area outside an NWell, nothing to check")
        return 0

    # Reach of the ties, with round corners so that the distance is Euclidean
    reach = microns(layout, LIMIT_UM)
    covered = ties.sized(reach, reach, 2) if not ties.is_empty() else ties
    uncovered = nplus - covered
    if uncovered.is_empty():
        print(f"latchup: PASS, every N+ area lies within {LIMIT_UM:g} um of a tie")
        return 0
    for polygon in list(uncovered.each())[:10]:
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"latchup: LU.b N+ farther than {LIMIT_UM:g} um from a tie at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
    print(f"latchup: FAIL, {uncovered.count()} N+ parts out of reach")
    return 1


if __name__ == "__main__":
    sys.exit(main())
