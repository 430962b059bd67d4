import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_datasheet as plot  # noqa: E402


def band_text(skip=None, extra=""):
    lines = ["bands visited = 3, 4"]
    for band in range(16):
        if band != skip:
            lines.append(f"band {band:2d}   {3.0 + 0.2 * band:.3f}  {3.5 + 0.2 * band:.3f}  {4.0 + 0.2 * band:.3f} GHz")
    return "\n".join(lines) + extra + "\ncover_low_ghz = 3.0\n"


class BandEdges(unittest.TestCase):
    def test_known_bands(self):
        edges = plot.band_edges(band_text())
        self.assertEqual(sorted(edges), list(range(16)))
        self.assertAlmostEqual(edges[5][0], 4.0)
        self.assertAlmostEqual(edges[5][2], 5.0)

    def test_missing_band_fails(self):
        with self.assertRaises(plot.PlotError):
            plot.band_edges(band_text(skip=7))

    def test_garbled_line_fails(self):
        with self.assertRaises(plot.PlotError):
            plot.band_edges(band_text(extra="\nband 3  4.1 x 4.9 GHz"))

    def test_repeated_band_fails(self):
        with self.assertRaises(plot.PlotError):
            plot.band_edges(band_text(extra="\nband  3   4.100  4.300  4.900 GHz"))

    def test_empty_fails(self):
        with self.assertRaises(plot.PlotError):
            plot.band_edges("")


class Edges(unittest.TestCase):
    def square(self, period, delay, length, step=1e-12):
        times = np.arange(0.0, length, step)
        wave = np.where(((times - delay) % period) < period / 2, 0.7, 0.0)
        return times, wave

    def test_rising_edges_of_known_clock(self):
        times, wave = self.square(4e-9, 1e-9, 20e-9)
        edges = plot.rising_edges(times, wave, 0.35)
        self.assertEqual(len(edges), 5)
        self.assertTrue(np.allclose(np.diff(edges), 4e-9, atol=2e-12))
        self.assertAlmostEqual(edges[0], 1e-9, delta=2e-12)

    def test_falling_edges_are_not_counted(self):
        times, wave = self.square(4e-9, 1e-9, 20e-9)
        edges = plot.rising_edges(times, 0.7 - wave, 0.35)
        self.assertAlmostEqual(edges[0], 3e-9, delta=2e-12)

    def test_divider_late_is_positive(self):
        reference = np.arange(5) * 4e-9
        at, errors = plot.phase_errors(reference, reference + 10e-12)
        self.assertTrue(np.allclose(errors, 10e-12))
        at, errors = plot.phase_errors(reference, reference - 10e-12)
        self.assertTrue(np.allclose(errors, -10e-12))

    def test_too_few_edges_fail(self):
        with self.assertRaises(plot.PlotError):
            plot.phase_errors([1e-9], [1e-9])

    def test_unequal_waveform_fails(self):
        with self.assertRaises(plot.PlotError):
            plot.rising_edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


class Settling(unittest.TestCase):
    def test_short_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "settling.txt")
            with open(path, "w") as stream:
                stream.write("0 0 0 0 0 0\n1 1 1 1 1 1\n")
            with self.assertRaises(plot.PlotError):
                plot.load_settling(path)
            with open(path, "w") as stream:
                stream.write("0 0 0 0 0 0 0 x\n")
            with self.assertRaises(plot.PlotError):
                plot.load_settling(path)
            with self.assertRaises(plot.PlotError):
                plot.load_settling(os.path.join(folder, "missing.txt"))

    def test_columns_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "settling.txt")
            with open(path, "w") as stream:
                stream.write("0 1 0 2 0 3 0 4\n1e-9 5 1e-9 6 1e-9 7 1e-9 8\n")
            times, reference, divided, vctrl, vc1 = plot.load_settling(path)
            self.assertEqual(list(reference), [1, 5])
            self.assertEqual(list(divided), [2, 6])
            self.assertEqual(list(vctrl), [3, 7])
            self.assertEqual(list(vc1), [4, 8])


if __name__ == "__main__":
    unittest.main()
