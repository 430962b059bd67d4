#!/usr/bin/env python3
"""Frequency against time after a band change, from the printed tables of bank settling
bench runs (benches/bankstep.tcl)."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def change_table(path):
    rows = []
    inside = False
    with open(path) as log:
        for line in log:
            if line.startswith("change: time_ns"):
                inside = True
            elif inside and line.startswith("change_final_ghz"):
                return rows
            elif inside:
                fields = line.split()
                if len(fields) != 3:
                    raise ValueError(f"{path}: unexpected line {line!r}")
                rows.append((float(fields[0]), float(fields[2])))
    raise ValueError(f"{path}: no complete change table")


def main(argv):
    if len(argv) < 5 or len(argv) % 2 == 0:
        print("usage: plot_bankstep.py OUT.png TITLE LOG LABEL [LOG LABEL ...]", file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path, label in zip(argv[3::2], argv[4::2]):
        rows = change_table(path)
        axes.plot([row[0] for row in rows], [row[1] for row in rows], marker="o", markersize=3, label=label)
    axes.axhspan(-100, 100, color="0.85", label="within 100 ppm")
    axes.set(xlabel="time after the band change (ns)", ylabel="frequency against its settled value (ppm)",
             title=argv[2])
    axes.set_yscale("symlog", linthresh=100)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.savefig(argv[1], bbox_inches="tight")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
