#!/usr/bin/env python3
"""Datasheet plots from named signoff runs (make plots).

usage: plots.py MODEL_RUN OFFSET_RUN OUT_FOLDER

MODEL_RUN is the --out folder of `signoff sim signoff/core.toml model` runs, one a corner
(build/signoff/model_tt, _slow, _fast given as build/signoff/model_*), and OFFSET_RUN the
folder of a `signoff sim signoff/taycap.toml offset` run over mismatch samples.
"""

import csv
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
CODES_SHOWN = [0, 2, 4, 7]


def read_tables(pattern):
    tables = {}
    for corner in CORNERS:
        paths = glob.glob(os.path.join(pattern.replace("*", corner), "spec", "model", corner, "count_tables.csv"))
        if len(paths) != 1:
            sys.exit(f"plots.py: no count table of corner {corner} under {pattern}")
        with open(paths[0]) as table:
            tables[corner] = list(csv.DictReader(table))
    return tables


def count_plot(tables, path):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        rows = tables[corner]
        for code in CODES_SHOWN:
            points = [(int(row["cp_pf"]), int(row["measured"])) for row in rows if int(row["code"]) == code]
            axis.step([p for p, _ in points], [c for _, c in points], where="mid",
                      label=f"model, code {code}")
        swept = [(int(row["cp_pf"]), int(row["transistors"])) for row in rows
                 if int(row["code"]) == 2 and row["transistors"] != ""]
        axis.plot([p for p, _ in swept], [c for _, c in swept], "ko", markersize=4,
                  label="transistors, code 2")
        axis.set_title(corner)
        axis.set_xlabel("Cp (pF)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("count")
    axes[-1].legend(fontsize=7)
    figure.suptitle("Count against Cp, extracted sampler and comparator", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def offset_plot(folder, path):
    values = {corner: [] for corner in CORNERS}
    for sample in glob.glob(os.path.join(folder, "spec", "offset", "*_sample_*", "offset.txt")):
        corner = os.path.basename(os.path.dirname(sample)).split("_sample_")[0]
        with open(sample) as lines:
            values[corner].append(offset.offset_mv(offset.parse(lines)))
    if any(len(found) < 2 for found in values.values()):
        sys.exit(f"plots.py: too few offset samples under {folder}")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.hist([values[corner] for corner in CORNERS], bins=12, label=CORNERS)
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.set_title("Comparator offset, schematic, 30 samples a corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    os.makedirs(argv[3], exist_ok=True)
    count_plot(read_tables(argv[1]), os.path.join(argv[3], "count_vs_cp.png"))
    offset_plot(argv[2], os.path.join(argv[3], "offset_histogram.png"))


if __name__ == "__main__":
    main(sys.argv)
