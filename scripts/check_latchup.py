#!/usr/bin/env python3

import argparse
import math

import klayout.db as db

from layout_input import InputError, flat_region, load_cell, run, to_dbu

LIMIT_UM = 20.0
CIRCLE_POINTS = 128

# IHP SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


def inscribed_circle(radius):
    # Inscribed, so a grown tie never reaches further than the true radius
    # and the distance found can only err high (by at most 0.03 %).
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def covered(nplus, ties, radius):
    if radius == 0:
        return nplus.not_(ties).is_empty()
    grown = ties.minkowski_sum(inscribed_circle(radius))
    return nplus.not_(grown).is_empty()


def worst_distance(nplus, ties):
    if covered(nplus, ties, 0):
        return 0
    low = 0
    span = nplus.bbox() + ties.bbox()
    high = max(span.width(), span.height()) * 2
    while not covered(nplus, ties, high):
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high


def main(arguments):
    parser = argparse.ArgumentParser(description="LU.b: N+ diffusion in PWell within reach of a contacted substrate tie")
    parser.add_argument("gds")
    parser.add_argument("cell")
    options = parser.parse_args(arguments)

    layout, cell = load_cell(options.gds, options.cell)
    activ, cont, nsd_block, psd, nwell, pwell_block, digisub = (
        flat_region(layout, cell, *layer) for layer in (ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB))

    # DERIVATIONS (as the kit's DRC deck)
    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    nact_fet = nactiv & pwell
    ptap = (pactiv & pwell).overlapping(cont)

    if activ.is_empty():
        raise InputError(f"{options.cell} has no Activ: LU.b has nothing to measure")
    if nact_fet.is_empty():
        raise InputError(f"{options.cell} has no N+ Activ outside NWell: LU.b has nothing to measure")

    limit = to_dbu(layout, LIMIT_UM)
    if ptap.is_empty():
        print("lu_b_worst_um = inf")
        print(f"LU.b FAIL: N+ Activ outside NWell but no contacted substrate tie (limit {LIMIT_UM:g} um)")
        return 1

    worst = worst_distance(nact_fet, ptap)
    print(f"lu_b_worst_um = {worst * layout.dbu:.3f}")
    if worst <= limit:
        print(f"LU.b PASS: worst distance to a substrate tie within {LIMIT_UM:g} um")
        return 0
    print(f"LU.b FAIL: worst distance to a substrate tie above {LIMIT_UM:g} um")
    return 1


if __name__ == "__main__":
    run(main)
