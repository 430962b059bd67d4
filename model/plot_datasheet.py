#!/usr/bin/env python3
"""Tuning curves and lock transient of the datasheet, from the benches' own output."""

import re
import sys

import numpy as np

BAND_LINE = re.compile(r"^band\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+GHz\s*$")
BANDS = 16


class PlotError(Exception):
    pass


def band_edges(text):
    """{band: (f at 0.15 V, f at mid-window, f at 0.55 V)} in GHz from the vco bench's print"""
    found = {}
    for line in text.splitlines():
        if not line.startswith("band "):
            continue
        match = BAND_LINE.match(line.strip())
        if not match:
            raise PlotError(f"unreadable band line: {line!r}")
        band = int(match.group(1))
        try:
            values = tuple(float(match.group(k)) for k in (2, 3, 4))
        except ValueError:
            raise PlotError(f"unreadable band line: {line!r}") from None
        if band in found:
            raise PlotError(f"band {band} printed twice")
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise PlotError(f"band {band} has a frequency that is not positive: {line!r}")
        found[band] = values
    if sorted(found) != list(range(BANDS)):
        raise PlotError(f"the log holds bands {sorted(found)}, not 0 to {BANDS - 1}")
    return found


def rising_edges(times, wave, level):
    """times where wave rises through level, interpolated between samples"""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.shape != wave.shape or times.size < 2:
        raise PlotError("a waveform needs two or more samples, as many times as values")
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def phase_errors(reference, divided):
    """(reference edge, divider edge minus the nearest reference edge) for every divider edge"""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size < 2 or divided.size < 1:
        raise PlotError("too few edges to pair the divider with the reference")
    nearest = np.abs(divided[:, None] - reference[None, :]).argmin(axis=1)
    return reference[nearest], divided - reference[nearest]


def load_settling(path):
    """time, reference, divider, vctrl and vc1 columns of the loop bench's settling run"""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 8 or data.shape[0] < 2:
        raise PlotError(f"{path} does not hold four waveforms of two columns each")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def plot_tuning(out, title, runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(runs), figsize=(3 * len(runs), 3.6), dpi=100, sharey=True,
                                  squeeze=False)
    colours = plt.get_cmap("viridis")
    for axes, (path, vdd, label) in zip(panels[0], runs):
        with open(path) as stream:
            edges = band_edges(stream.read())
        voltages = [0.15, vdd / 2.0, 0.55]
        for band, frequencies in sorted(edges.items()):
            axes.plot(voltages, frequencies, color=colours(band / (BANDS - 1)), linewidth=1)
        axes.axhspan(4.0, 6.0, color="0.88", zorder=0)
        axes.set_yscale("log")
        axes.set_title(label, fontsize=9)
        axes.set_xlabel("vctrl (V)")
        axes.grid(True, which="both", alpha=0.3)
    panels[0][0].set_ylabel("output frequency (GHz)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def plot_lock(out, title, path, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, reference, divided, vctrl, vc1 = load_settling(path)
    reference_edges = rising_edges(times, reference, vdd / 2.0)
    divided_edges = rising_edges(times, divided, vdd / 2.0)
    at, errors = phase_errors(reference_edges, divided_edges)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    step = max(1, times.size // 4000)
    upper.plot(times[::step] * 1e9, vctrl[::step], label="vctrl", linewidth=1)
    upper.plot(times[::step] * 1e9, vc1[::step], label="C1 node", linewidth=1)
    upper.set_ylabel("voltage (V)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=7)
    upper.set_title(title, fontsize=9)
    lower.plot(at * 1e9, errors * 1e12, "o-", markersize=3, linewidth=1)
    lower.set_xlabel("time from the start of the run (ns)")
    lower.set_ylabel("divider edge minus reference (ps)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    usage = ("usage: plot_datasheet.py tuning OUT.png TITLE LOG:VDD:LABEL...\n"
             "       plot_datasheet.py lock OUT.png TITLE SETTLING.txt VDD")
    try:
        if len(argv) >= 5 and argv[1] == "tuning":
            runs = []
            for item in argv[4:]:
                path, vdd, label = item.rsplit(":", 2)
                runs.append((path, float(vdd), label))
            plot_tuning(argv[2], argv[3], runs)
        elif len(argv) == 6 and argv[1] == "lock":
            plot_lock(argv[2], argv[3], argv[4], float(argv[5]))
        else:
            print(usage, file=sys.stderr)
            return 2
    except (PlotError, OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
