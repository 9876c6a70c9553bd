#!/usr/bin/env python3

import argparse
from collections import namedtuple

import klayout.db as db

from layout_input import InputError, flat_region, load_cell, run, to_dbu

Rule = namedtuple("Rule", "name layer space width run")

# Space (um) beside a line wider than width over a parallel run longer than run,
# from the SG13G2 layout rules, sections 5.16, 5.17 and 5.25.
RULES = [Rule("M1.e", "Metal1", 0.22, 0.3, 1.0), Rule("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    RULES.append(Rule(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    RULES.append(Rule(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))
RULES.append(Rule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
IND = (27, 0)

# Spaces up to twice the rule are reported, so a passing layout still shows its margin.
SEARCH_FACTOR = 2


def on_boundary(edge, boundary):
    return not (db.Edges([edge]) & boundary).is_empty()


def least_space(layout, metal, rule, excluded):
    half_width = to_dbu(layout, rule.width / 2)
    wide = (metal - excluded).sized(-half_width).sized(half_width)
    if wide.is_empty():
        return None
    search = to_dbu(layout, SEARCH_FACTOR * rule.space)
    run = to_dbu(layout, rule.run + 0.001)
    pairs = list(metal.separation_check(wide, search, False, db.Metrics.Projection, None, run, None).each())

    # A separation check does not look inside one polygon, so the space
    # between two arms of one shape (a U, say) comes from a notch check,
    # kept where one side is an edge of the wide shape.
    boundary = wide.edges()
    for pair in metal.notch_check(search, False, db.Metrics.Projection, None, run, None).each():
        if on_boundary(pair.first, boundary) or on_boundary(pair.second, boundary):
            pairs.append(pair)

    distances = [pair.distance() for pair in pairs]
    return min(distances) if distances else None


def main(arguments):
    parser = argparse.ArgumentParser(description="Wide-line spacing on Metal1 to Metal5 and TopMetal2")
    parser.add_argument("gds")
    parser.add_argument("cell")
    options = parser.parse_args(arguments)

    layout, cell = load_cell(options.gds, options.cell)
    metals = {name: flat_region(layout, cell, *layer) for name, layer in LAYERS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise InputError(f"{options.cell} has no shapes on Metal1 to Metal5 or TopMetal2")
    inductor = flat_region(layout, cell, *IND)
    nothing = db.Region()

    margins = []
    for rule in RULES:
        metal = metals[rule.layer]
        if metal.is_empty():
            print(f"{rule.name} {rule.layer}: no shapes")
            continue
        # TopMetal2 inside an inductor is left out, as the kit's deck does
        excluded = inductor if rule.layer == "TopMetal2" else nothing
        space = least_space(layout, metal, rule, excluded)
        if space is None:
            print(f"{rule.name} {rule.layer}: no wide-line case")
            continue
        margin = space - to_dbu(layout, rule.space)
        margins.append(margin)
        print(f"{rule.name} {rule.layer}: least space {space * layout.dbu:.3f} um, "
              f"required {rule.space:g} um, margin {margin * layout.dbu:+.3f} um")

    if not margins:
        print("wide_spacing_worst_margin_um = none")
        print("wide spacing PASS: no wide-line case on any layer")
        return 0
    worst = min(margins)
    print(f"wide_spacing_worst_margin_um = {worst * layout.dbu:.3f}")
    if worst >= 0:
        print("wide spacing PASS")
        return 0
    print("wide spacing FAIL")
    return 1


if __name__ == "__main__":
    run(main)
