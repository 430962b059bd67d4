import copy
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget  # noqa: E402
import pll  # noqa: E402

VDD = 0.7
FREF = 250e6


def line_band(centre, gain):
    """a straight tuning curve through centre at VDD/2 with relative gain per volt"""
    voltages = [0.15, 2 * VDD / 7, VDD / 2, 5 * VDD / 7, 0.55]
    return {"voltages": voltages, "frequencies": [centre * (1 + gain * (v - VDD / 2)) for v in voltages]}


def selection_data():
    return {"vdd": VDD, "fref": FREF, "temp": 25,
            "bands": {"8": line_band(5.0e9, 0.7), "9": line_band(5.5e9, 0.5)},
            "selection": {"20": 8, "22": 9}}


def full_data():
    data = selection_data()
    data["selected"] = budget.select(data)
    data["selected"]["24"] = dict(data["selected"]["20"])
    data["kvco"] = {"20": 0.7 * 5e9, "22": 0.5 * 5.5e9, "24": 0.7 * 6e9}
    data["filter"] = {"r": 6e3, "c1": 30e-12, "c2": 1e-12}
    static = {str(code): {"up": 20e-6 * 2.5 ** (code / 15), "dn": 20e-6 * 2.5 ** (code / 15)} for code in range(16)}
    data["pump"] = {"static": static, "scale": 1.0, "reset_delay": 40e-12, "zero_charge": 1e-17}
    data["pump_noise"] = {"frequencies": [1e3, 1e9], "densities": [1e-23, 1e-23]}
    data["ring"] = {"f0_hz": 6e9, "fom_db": -150, "power_w": 1e-3,
                    "sources": {"node": {"white_dbc": -100, "flicker_dbc": -120}}}
    return data


class Select(unittest.TestCase):

    def test_lock_and_trim(self):
        selected = budget.select(selection_data())
        entry = selected["20"]
        self.assertAlmostEqual(entry["vctrl"], VDD / 2, places=6)
        self.assertAlmostEqual(entry["kvco_spline"] / (0.7 * 5e9), 1, places=6)
        # 256 cycles, 0.3 V at 0.7 per volt: 229.12 and 282.88 counts, rounded down
        self.assertEqual(entry["count_high"] - entry["count_low"], 53)
        self.assertEqual(entry["code"], 10)
        # the band above at 0.5 per volt counts fewer and takes a stronger pump
        self.assertEqual(selected["22"]["difference"], 39)
        self.assertEqual(selected["22"]["code"], 15)
        target = 22 * FREF
        self.assertLess(selected["22"]["vctrl"], VDD / 2)
        self.assertAlmostEqual(5.5e9 * (1 + 0.5 * (selected["22"]["vctrl"] - VDD / 2)) / target, 1, places=6)

    def test_trim_at_the_lock_point(self):
        # 5.1 GHz at mid-window, 0.7 per volt and a bend of 1.5 per volt squared: counts 242,
        # 130 and 297. The lock lies below mid, where the curve is flatter than the full
        # swing (55, code 9); the halves alone would read 36 and 74.
        data = selection_data()
        voltages = [0.15, 2 * VDD / 7, VDD / 2, 5 * VDD / 7, 0.55]
        frequencies = [5.1e9 * (1 + 0.7 * (v - VDD / 2) + 1.5 * (v - VDD / 2) ** 2) for v in voltages]
        data["bands"]["8"] = {"voltages": voltages, "frequencies": frequencies}
        entry = budget.select(data)["20"]
        self.assertEqual((entry["count_low"], entry["count_mid"], entry["count_high"]), (242, 130, 297))
        self.assertEqual(entry["difference"], 50)
        self.assertEqual(entry["code"], 11)

    def test_spline_reads_high_where_the_curve_flattens(self):
        # 3.6 GHz/V with a steep start about 0.2 V that fades within 0.1 V, 5.5 GHz at 0.33 V:
        # the spline through the five uneven points reads 14% high at the lock, while the
        # bench's chord of +-20 mV (tests/measure.test, the same curve) is within 0.3%
        data = selection_data()
        voltages = [0.15, 2 * VDD / 7, VDD / 2, 5 * VDD / 7, 0.55]

        def frequency(v):
            bump = 0.06 * math.sqrt(math.pi) / 2 * (math.erf((v - 0.2) / 0.06) - math.erf(0.13 / 0.06))
            return 5.5e9 + 3.6e9 * (v - 0.33 + bump)

        data["bands"]["8"] = {"voltages": voltages, "frequencies": [frequency(v) for v in voltages]}
        data["selection"] = {"22": 8}
        entry = budget.select(data)["22"]
        true_slope = 3.6e9 * (1 + math.exp(-((0.33 - 0.2) / 0.06) ** 2))
        self.assertAlmostEqual(entry["vctrl"], 0.33, delta=0.005)
        self.assertGreater(entry["kvco_spline"], 1.12 * true_slope)

    def test_target_outside_band(self):
        data = selection_data()
        data["selection"]["16"] = 9
        with self.assertRaisesRegex(pll.ModelError, "misses"):
            budget.select(data)

    def test_count_outside_table(self):
        data = selection_data()
        data["bands"]["8"] = line_band(5.0e9, 0.3)
        with self.assertRaisesRegex(pll.ModelError, "calibration failure"):
            budget.select(data)

    def test_falling_curve(self):
        data = selection_data()
        data["bands"]["8"]["frequencies"].reverse()
        with self.assertRaises(pll.ModelError):
            budget.select(data)

    def test_missing_calibration_voltage(self):
        data = selection_data()
        data["bands"]["8"]["voltages"][1] = 0.21
        with self.assertRaisesRegex(pll.ModelError, "not swept"):
            budget.select(data)


class Report(unittest.TestCase):

    def figures(self, data):
        found = {}
        for line in budget.report(data):
            if " = " in line:
                name, value = line.split(" = ")
                found[name] = float(value)
        return found

    def test_figures(self):
        found = self.figures(full_data())
        for name in ("bw_low_mhz", "bw_high_mhz", "peaking_db", "peaking_trim_off_db", "spur_dbc", "jitter_ps",
                     "jitter_ring_ps", "jitter_reference_ps"):
            self.assertIn(name, found)
        self.assertLessEqual(found["bw_low_mhz"], found["bw_high_mhz"])
        self.assertGreater(found["peaking_trim_off_db"], 0)
        parts = [found[name] for name in found if name.startswith("jitter_") and name != "jitter_ps"]
        self.assertAlmostEqual(found["jitter_ps"], math.sqrt(sum(p * p for p in parts)), delta=2e-4)

    def test_stronger_pump_widens(self):
        data = full_data()
        wider = copy.deepcopy(data)
        wider["pump"]["scale"] = 2.0
        self.assertGreater(self.figures(wider)["bw_high_mhz"], 1.3 * self.figures(data)["bw_high_mhz"])

    def test_loop_gain_from_the_local_slope(self):
        data = full_data()
        halved = copy.deepcopy(data)
        halved["kvco"] = {n: value / 2 for n, value in data["kvco"].items()}
        self.assertLess(self.figures(halved)["bw_low_mhz"], 0.75 * self.figures(data)["bw_low_mhz"])

    def test_missing_or_garbled_local_slope(self):
        data = full_data()
        del data["kvco"]["22"]
        with self.assertRaises(KeyError):
            list(budget.report(data))
        data = full_data()
        data["kvco"]["22"] = "steep"
        with self.assertRaises(pll.ModelError):
            list(budget.report(data))
        data = full_data()
        data["kvco"]["22"] = -2.75e9
        with self.assertRaises(pll.ModelError):
            list(budget.report(data))

    def test_swapped_capacitors_unstable(self):
        data = full_data()
        data["filter"] = {"r": 6e3, "c1": 1e-12, "c2": 30e-12}
        found = self.figures(data)
        self.assertLess(found["min_phase_margin_deg"], 0)
        for name in ("bw_low_mhz", "bw_high_mhz", "peaking_db", "peaking_trim_off_db", "jitter_ps"):
            self.assertNotIn(name, found)

    def test_low_margin_peaks(self):
        data = full_data()
        data["filter"] = {"r": 6e3, "c1": 10e-12, "c2": 3e-12}
        found = self.figures(data)
        self.assertGreater(found["min_phase_margin_deg"], 0)
        self.assertGreater(found["peaking_db"], 2)

    def test_no_ring_no_jitter(self):
        data = full_data()
        data["ring"] = None
        found = self.figures(data)
        self.assertIn("bw_low_mhz", found)
        self.assertNotIn("jitter_ps", found)

    def test_garbled_ring(self):
        data = full_data()
        data["ring"]["sources"]["node"]["white_dbc"] = "loud"
        with self.assertRaises(pll.ModelError):
            list(budget.report(data))


if __name__ == "__main__":
    unittest.main()
