#!/usr/bin/env python3
"""Phase noise by source at 6.0 GHz from a model bench run's budget.json."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget  # noqa: E402
import pll  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print("usage: plot_noise.py BUDGET.json OUT.png TITLE", file=sys.stderr)
        return 2
    data = pll.load_json(argv[1])
    result = budget.noise(data, np.logspace(4, 8, 401))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    total = sum(result["parts"].values())
    for name, level in result["parts"].items():
        axes.semilogx(result["offsets"], 10 * np.log10(level), label=f"{name} {result['jitters'][name] * 1e12:.2f} ps")
    axes.semilogx(result["offsets"], 10 * np.log10(total), "k", linewidth=2,
                  label=f"total {result['total'] * 1e12:.2f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(argv[3], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
