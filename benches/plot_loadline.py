#!/usr/bin/env python3
# Load-line plot of the MOS-NDR C-elements

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CURVES = [
    ("ndr_ua", "NDR", "black", "-"),
    ("all_low_ua", "pull-up, all inputs low", "tab:gray", ":"),
    ("all_high_ua", "pull-up, all inputs high", "tab:red", "-"),
    ("largest_ua", "pull-up, largest mixed state", "tab:blue", "--"),
    ("least_ua", "pull-up, least mixed state", "tab:green", "--"),
]


def read(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 4 or not lines[1].startswith("# largest "):
        sys.exit(f"error: {path} is not a load-line curve file")
    states = lines[1][len("# largest "):]
    rows = list(csv.DictReader([lines[0]] + lines[2:]))
    try:
        columns = {name: [float(row[name]) for row in rows] for name in ["x_v"] + [curve[0] for curve in CURVES]}
    except (KeyError, TypeError, ValueError) as error:
        sys.exit(f"error: {path}: {error}")
    return columns, states


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--curves", default="build/loadline")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # one panel a cell and corner
    figure, axes = plt.subplots(len(args.cells), len(args.corners), figsize=(4.2 * len(args.corners), 3.2 * len(args.cells)), squeeze=False)
    for row, cell in enumerate(args.cells):
        for column, corner in enumerate(args.corners):
            path = Path(args.curves) / f"{cell}-{corner}.csv"
            print(f"plot: {path}")
            columns, states = read(path)
            axis = axes[row][column]
            for name, label, colour, style in CURVES:
                axis.plot(columns["x_v"], columns[name], color=colour, linestyle=style, linewidth=1.2, label=label)
            top = 1.3 * max(columns["ndr_ua"][: len(columns["ndr_ua"]) * 2 // 3])
            axis.set_ylim(0, top)
            axis.set_xlim(0, columns["x_v"][-1])
            axis.set_title(f"{cell}, {corner} ({states})", fontsize=8)
            axis.set_xlabel("x (V)", fontsize=8)
            axis.set_ylabel("current (uA)", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(True, linewidth=0.3)
    axes[0][0].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"plot: wrote {args.out}")


if __name__ == "__main__":
    main()
