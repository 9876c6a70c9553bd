import os
import sys

import klayout.db as db

# Run from the project's root: klayout -zz -r layout/core.py -rd folder=build/layout
sys.path.insert(0, "layout")
from comparator_cell import draw_comparator, load_kit_library  # noqa: E402
from sampler_cell import draw_sampler  # noqa: E402

target = globals().get("folder") or "build/layout"
os.makedirs(target, exist_ok=True)
load_kit_library()

# ONE GDS A CELL
for name, draw in (("sampler", draw_sampler), ("comparator", draw_comparator)):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = draw(layout)
    path = os.path.join(target, f"{name}.gds")
    layout.write(path)
    print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um written to {path}")
