import os
import sys

import klayout.db as db


class InputError(Exception):
    pass


def load_cell(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"{path} has no cell named {cell_name}")
    return layout, cell


def flat_region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def run(main):
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:  # a check that crashes must not read as a violation
        print(f"error: check could not run: {error!r}", file=sys.stderr)
        sys.exit(2)
