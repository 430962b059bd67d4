import math
import os
import subprocess
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pll  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def first_filter(delay=0.0, c2=0.75e-12):
    return pll.Loop(250e6, 20, 0.5 * 5e9, 50e-6, 7e3, 15e-12, c2, delay)


def step_params(**changes):
    params = {"fref_hz": 250e6, "n": 20, "kvco_hz_per_v": 3.5e9, "icp_a": 36e-6,
              "r_ohm": 6e3, "c1_f": 30e-12, "c2_f": 1e-12, "reset_delay_s": 40e-12,
              "step_s": 0.0, "start_offset_hz": 0.0, "start_vctrl_v": 0.0, "cycles": 40}
    params.update(changes)
    return params


def known_step(params):
    """errors of the first cycles without C2 or reset delay, by hand: in an up pulse the
    frequency jumps by Kvco Icp R and ramps by Kvco Icp / C1, so each pulse is the root
    of a quadratic, and between pulses the frequency holds"""
    base = params["n"] * params["fref_hz"]
    period = 1 / params["fref_hz"]
    jump = params["kvco_hz_per_v"] * params["icp_a"] * params["r_ohm"]
    ramp = params["kvco_hz_per_v"] * params["icp_a"] / params["c1_f"]

    def pulse(rate, phase):
        return (-(rate + jump) + math.sqrt((rate + jump) ** 2 + 2 * ramp * phase)) / ramp

    errors = []
    rate = base
    phase = base * params["step_s"]
    for _ in range(params["cycles"]):
        width = pulse(rate, phase)
        errors.append(width)
        rate += ramp * width
        phase = params["n"] - rate * (period - width)
        if phase <= 0:
            raise ValueError("the divider comes first, which this hand answer does not follow")
    return errors


class TextbookLoop(unittest.TestCase):
    """type-2 loop without C2 or delay against its closed forms"""

    def setUp(self):
        self.loop = pll.Loop(250e6, 20, 3e9, 40e-6, 5e3, 40e-12, 0.0)
        self.omega = math.sqrt(40e-6 * 3e9 / (20 * 40e-12))
        self.zeta = 5e3 * 40e-12 * self.omega / 2

    def test_natural_frequency_and_damping(self):
        omega, zeta = pll.second_order(self.loop)
        self.assertAlmostEqual(omega / self.omega, 1, places=12)
        self.assertAlmostEqual(zeta / self.zeta, 1, places=12)

    def test_bandwidth(self):
        a = 1 + 2 * self.zeta ** 2
        expected = self.omega * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
        self.assertAlmostEqual(pll.bandwidth(self.loop) / expected, 1, delta=1e-6)

    def test_peaking(self):
        z2 = self.zeta ** 2
        x2 = (math.sqrt(1 + 8 * z2) - 1) / (4 * z2)
        expected = 10 * math.log10((1 + 4 * z2 * x2) / ((1 - x2) ** 2 + 4 * z2 * x2))
        self.assertAlmostEqual(pll.peaking(self.loop), expected, delta=1e-4)

    def test_phase_margin(self):
        tau = 5e3 * 40e-12
        k = 40e-6 * 3e9 / (20 * 40e-12)
        omega = math.sqrt(k * k * tau * tau / 2 + math.sqrt(k ** 4 * tau ** 4 / 4 + k * k))
        margin, crossing = pll.phase_margin(self.loop)
        self.assertAlmostEqual(crossing / (omega / (2 * math.pi)), 1, delta=1e-6)
        self.assertAlmostEqual(margin, math.degrees(math.atan(omega * tau)), delta=1e-4)

    def test_double_pump_current(self):
        doubled = pll.Loop(250e6, 20, 3e9, 80e-6, 5e3, 40e-12, 0.0)
        omega, zeta = pll.second_order(doubled)
        self.assertAlmostEqual(omega / self.omega, math.sqrt(2), places=12)
        self.assertGreater(pll.bandwidth(doubled), 1.3 * pll.bandwidth(self.loop))


class FirstFilter(unittest.TestCase):
    """R 7 kOhm, C1 15 pF, C2 0.75 pF, 50 uA, 0.5 per volt at 5 GHz, N = 20"""

    def test_swapped_capacitors(self):
        # the 15 pF on vctrl and 0.75 pF in series with R: the zero moves to 30 MHz
        loop = pll.Loop(250e6, 20, 2.5e9, 50e-6, 7e3, 0.75e-12, 15e-12, 2e-9)
        margin, _ = pll.phase_margin(loop)
        self.assertLess(margin, 15)
        self.assertGreater(pll.peaking(loop), 10)
        self.assertLess(pll.bandwidth(loop), 6e6)

    def test_margin_with_delay(self):
        margin, crossing = pll.phase_margin(first_filter(delay=2e-9))
        plain, same = pll.phase_margin(first_filter())
        self.assertAlmostEqual(crossing, same, delta=1e-6 * same)
        self.assertAlmostEqual(plain - margin, 360 * crossing * 2e-9, delta=1e-6)

    def test_with_c2(self):
        loop = first_filter()
        self.assertAlmostEqual(pll.bandwidth(loop) / 1e6, 9.79, delta=0.03)
        self.assertAlmostEqual(pll.peaking(loop), 1.39, delta=0.01)

    def test_without_c2(self):
        loop = first_filter(c2=0.0)
        self.assertAlmostEqual(pll.bandwidth(loop) / 1e6, 8.42, delta=0.03)
        self.assertAlmostEqual(pll.peaking(loop), 1.12, delta=0.01)

    def test_detector_delay(self):
        loop = first_filter(delay=pll.sampling_delay(250e6, 0.0))
        self.assertAlmostEqual(pll.bandwidth(loop) / 1e6, 10.87, delta=0.03)
        self.assertAlmostEqual(pll.peaking(loop), 1.51, delta=0.01)

    def test_reset_delay_adds(self):
        self.assertAlmostEqual(pll.sampling_delay(250e6, 40e-12), 2.04e-9, places=20)
        base = pll.peaking(first_filter(delay=2e-9))
        self.assertGreater(pll.peaking(first_filter(delay=2.04e-9)), base)

    def test_open_loop_sign(self):
        gain = first_filter().open_loop(np.array([1e3]))[0]
        self.assertLess(gain.real, 0)
        self.assertGreater(abs(gain), 1e3)


class StepResponse(unittest.TestCase):

    def test_quiet(self):
        errors = pll.step_response(step_params())
        self.assertEqual(len(errors), 40)
        self.assertLess(max(abs(error) for error in errors), 1e-16)

    def test_divider_late_decays(self):
        errors = pll.step_response(step_params(step_s=50e-12, cycles=80))
        self.assertAlmostEqual(errors[0] / 50e-12, 1, delta=0.02)
        self.assertLess(errors[1], errors[0])
        self.assertGreater(errors[1], 0)
        self.assertLess(abs(errors[-1]), 0.2 * 50e-12)

    def test_divider_early_decays(self):
        errors = pll.step_response(step_params(step_s=-50e-12, cycles=80))
        self.assertAlmostEqual(errors[0] / -50e-12, 1, delta=0.02)
        self.assertGreater(errors[1], errors[0])
        self.assertLess(errors[1], 0)
        self.assertLess(abs(errors[-1]), 0.2 * 50e-12)

    def test_late_and_early_mirror(self):
        # only the oscillator's speed-up inside the first up pulse breaks the symmetry
        late = pll.step_response(step_params(step_s=20e-12, cycles=10))
        early = pll.step_response(step_params(step_s=-20e-12, cycles=10))
        for up, down in zip(late, early):
            self.assertAlmostEqual(up, -down, delta=0.01 * 20e-12)

    def test_doubled_pump_doubles_first_correction(self):
        single = pll.step_response(step_params(step_s=50e-12, cycles=2))
        double = pll.step_response(step_params(step_s=50e-12, cycles=2, icp_a=72e-6))
        ratio = (double[1] - double[0]) / (single[1] - single[0])
        self.assertAlmostEqual(ratio, 2, delta=0.04)

    def test_fast_start_makes_the_divider_early(self):
        errors = pll.step_response(step_params(start_offset_hz=5e6, cycles=6))
        self.assertLess(errors[1], 0)
        self.assertLess(errors[2], errors[1])

    def test_vctrl_above_c1_starts_fast(self):
        # 0.1 mV on C2 above C1 runs the oscillator 350 kHz fast until R and C2 share it out
        errors = pll.step_response(step_params(start_vctrl_v=1e-4, cycles=4))
        self.assertLess(errors[0], 0)
        self.assertLess(errors[1], errors[0])

    def test_vctrl_start_without_c2(self):
        with self.assertRaises(pll.ModelError):
            pll.step_response(step_params(c2_f=0.0, start_vctrl_v=1e-4))

    def test_without_c2_matches_small_c2(self):
        bare = pll.step_response(step_params(step_s=30e-12, c2_f=0.0, cycles=20))
        small = pll.step_response(step_params(step_s=30e-12, c2_f=1e-17, cycles=20))
        for a, b in zip(bare, small):
            self.assertAlmostEqual(a, b, delta=5e-14)

    def test_known_answer_without_c2(self):
        params = step_params(c2_f=0.0, reset_delay_s=0.0, step_s=50e-12, cycles=3)
        model = pll.step_response(params)
        known = known_step(params)
        for got, expected in zip(model, known):
            self.assertAlmostEqual(got, expected, delta=1e-17)
        self.assertAlmostEqual(known[0], 43.43e-12, delta=0.01e-12)

    def test_known_answer_tells_doubled_gains(self):
        params = step_params(c2_f=0.0, reset_delay_s=0.0, step_s=50e-12, cycles=3)
        known = known_step(params)
        for key in ("icp_a", "kvco_hz_per_v"):
            doubled = pll.step_response(dict(params, **{key: 2 * params[key]}))
            self.assertGreater(max(abs(a - b) for a, b in zip(doubled, known)), 2e-12, key)

    def test_expm(self):
        matrix = np.array([[0.0, 1.0], [-4.0, 0.0]])
        result = pll.expm(matrix * 1.3)
        self.assertAlmostEqual(result[0, 0], math.cos(2.6), places=12)
        self.assertAlmostEqual(result[0, 1], math.sin(2.6) / 2, places=12)


class Parameters(unittest.TestCase):

    def test_missing(self):
        params = step_params()
        del params["c1_f"]
        with self.assertRaisesRegex(pll.ModelError, "c1_f"):
            pll.step_response(params)

    def test_unknown(self):
        with self.assertRaisesRegex(pll.ModelError, "icp_ua"):
            pll.step_response(step_params(icp_ua=36))

    def test_text_value(self):
        with self.assertRaisesRegex(pll.ModelError, "icp_a"):
            pll.step_response(step_params(icp_a="36e-6"))

    def test_negative_capacitor(self):
        with self.assertRaises(pll.ModelError):
            pll.step_response(step_params(c1_f=-30e-12))

    def test_fractional_ratio(self):
        with self.assertRaises(pll.ModelError):
            pll.step_response(step_params(n=20.5))

    def test_command_line(self):
        script = os.path.join(ROOT, "model", "pll.py")
        for name in ("model_step_missing.json", "model_step_garbled.json", "model_step_text.json"):
            result = subprocess.run([sys.executable, script, "step", os.path.join(CASES, name)],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 1, name)
            self.assertEqual(result.stdout, "", name)
        result = subprocess.run([sys.executable, script, "step", os.path.join(CASES, "model_step_late.json")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.split("\n")[:-1]
        self.assertEqual(len(lines), 12)
        cycle, error = lines[0].split()
        self.assertEqual(cycle, "0")
        self.assertAlmostEqual(float(error) / 50e-12, 1, delta=0.02)


class Noise(unittest.TestCase):

    def setUp(self):
        self.f = np.logspace(4, 8, 4001)

    def test_flat(self):
        level = 1e-11
        expected = math.sqrt(2 * level * (1e8 - 1e4)) / (2 * math.pi * 6e9)
        got = pll.jitter(self.f, np.full_like(self.f, level), 6e9)
        self.assertAlmostEqual(got / expected, 1, places=9)

    def test_doubled_psd(self):
        shape = 1e-8 * (1e6 / self.f) ** 2
        ratio = pll.jitter(self.f, 2 * shape, 6e9) / pll.jitter(self.f, shape, 6e9)
        self.assertAlmostEqual(ratio, math.sqrt(2), places=9)

    def test_one_over_f_squared(self):
        level = 1e-10
        shape = level * (1e6 / self.f) ** 2
        expected = math.sqrt(2 * level * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 6e9)
        self.assertAlmostEqual(pll.jitter(self.f, shape, 6e9) / expected, 1, delta=1e-3)

    def test_short_grid(self):
        with self.assertRaises(pll.ModelError):
            pll.jitter(self.f[:-10], np.ones(len(self.f) - 10), 6e9)

    def test_nan(self):
        values = np.ones_like(self.f)
        values[5] = np.nan
        with self.assertRaises(pll.ModelError):
            pll.jitter(self.f, values, 6e9)

    def test_ring_sources(self):
        sources = {"node": {"white_dbc": -100, "flicker_dbc": -130},
                   "rail": {"white_dbc": -110, "flicker_dbc": -200}}
        level = pll.ring_noise(np.array([1e6, 2e6]), sources, 6e9, 6e9)
        self.assertAlmostEqual(level[0] / (1e-10 + 1e-13 + 1e-11), 1, places=9)
        self.assertAlmostEqual(level[1] / ((1e-10 + 1e-11) / 4 + 1e-13 / 8 + 1e-20 / 8), 1, places=9)
        scaled = pll.ring_noise(np.array([1e6]), sources, 3e9, 6e9)
        self.assertAlmostEqual(scaled[0] / level[0], 4, places=9)

    def test_ring_garbled(self):
        with self.assertRaises(pll.ModelError):
            pll.ring_noise(self.f, {"node": {"white_dbc": "x", "flicker_dbc": -130}}, 6e9, 6e9)

    def test_budget_transfers(self):
        loop = pll.Loop(250e6, 24, 4.2e9, 36e-6, 6e3, 30e-12, 1e-12, 2.04e-9)
        f = np.array([1e4, 1e9 / 8])
        parts = pll.budget(loop, 6e9, f, np.full(2, 1e-8), 1e-22, 0.01, 300.0, 0.0, 0.0, 0.0)
        # reference: N squared inside the loop
        self.assertAlmostEqual(parts["reference"][0] / (1e-15 * 24 ** 2), 1, delta=1e-3)
        # ring: suppressed inside the loop, passed outside
        self.assertLess(parts["ring"][0], 1e-3 * 1e-8)
        self.assertAlmostEqual(parts["ring"][1] / 1e-8, 1, delta=0.2)
        # pump: inside the loop the output phase is 2 pi N / Icp per ampere
        expected = 1e-22 * 0.01 * (2 * math.pi * 24 / 36e-6) ** 2 / 2
        self.assertAlmostEqual(parts["pump"][0] / expected, 1, delta=1e-3)

    def test_resistor_divider(self):
        loop = pll.Loop(250e6, 20, 3.5e9, 36e-6, 6e3, 30e-12, 1e-12)
        self.assertAlmostEqual(abs(loop.resistor_divider(1.0)), 30 / 31, places=6)
        bare = pll.Loop(250e6, 20, 3.5e9, 36e-6, 6e3, 30e-12, 0.0)
        self.assertAlmostEqual(abs(bare.resistor_divider(1e9)), 1, places=12)

    def test_gate_jitter_scaling(self):
        base = pll.gate_jitter(1e-15, 10e-12, 0.7, 300)
        self.assertAlmostEqual(pll.gate_jitter(4e-15, 10e-12, 0.7, 300) / base, 0.5, places=12)
        self.assertAlmostEqual(pll.gate_jitter(1e-15, 20e-12, 0.7, 300) / base, 2, places=12)


class Trim(unittest.TestCase):

    def setUp(self):
        self.rows = pll.read_trim_table(os.path.join(ROOT, "model", "trim_table.txt"))

    def test_design_count(self):
        self.assertEqual(pll.trim_code(self.rows, 54), 10)
        self.assertEqual(pll.trim_code(self.rows, 55), 9)
        self.assertEqual(pll.trim_code(self.rows, 38), 15)
        self.assertEqual(pll.trim_code(self.rows, 99), 0)
        self.assertEqual(pll.trim_code(self.rows, 108), 0)

    def test_outside(self):
        for difference in (37, 109, -54):
            with self.assertRaisesRegex(pll.ModelError, "calibration failure"):
                pll.trim_code(self.rows, difference)

    def test_garbled_table(self):
        with self.assertRaises(pll.ModelError):
            pll.read_trim_table(os.path.join(CASES, "model_trim_garbled.txt"))

    def test_difference_at_mid(self):
        # a mid count of 128 keeps the full swing
        self.assertEqual(pll.trim_difference(229, 128, 282), 53)

    def test_difference_lock_point(self):
        # same bend, lock above and below mid: the halves alone would read 64 and 46,
        # a swapped side 47 and 61
        self.assertEqual(pll.trim_difference(229, 125, 282), 59)
        self.assertEqual(pll.trim_difference(243, 133, 300), 49)
        self.assertEqual(pll.trim_difference(230, 133, 284), 68)
        self.assertEqual(pll.trim_difference(230, 124, 284), 63)

    def test_difference_limit(self):
        # beyond the half swing the slope at its end is kept
        self.assertEqual(pll.trim_difference(207, 115, 257), 58)
        self.assertEqual(pll.trim_difference(197, 110, 247), 58)

    def test_difference_agrees_with_the_tcl_side(self):
        grid = [(low, mid, low + swing) for low in range(200, 262, 7) for mid in range(110, 148, 3)
                for swing in range(-5, 120, 9)]
        script = (f"source {os.path.join(ROOT, 'tcl', 'tuning.tcl')}\n"
                  "foreach {l m h} {" + " ".join(f"{l} {m} {h}" for l, m, h in grid) + "} {\n"
                  "    puts [fenring::tuning::trim_difference $l $m $h]\n}\n")
        output = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout
        self.assertEqual([int(line) for line in output.split()], [pll.trim_difference(*counts) for counts in grid])

    def test_difference_garbled(self):
        for counts in ((229, 12.5, 282), (229, -1, 282), (229, True, 282)):
            with self.assertRaises(pll.ModelError):
                pll.trim_difference(*counts)

    def test_count(self):
        self.assertEqual(pll.divider_count(5.0e9, 20, 250e6), 256)
        self.assertEqual(pll.divider_count(4.99e9, 20, 250e6), 255)
        self.assertEqual(pll.divider_count(5.0e9, 10, 250e6), 512)


class Spur(unittest.TestCase):

    def test_charge_doubling(self):
        loop = pll.Loop(250e6, 20, 3.5e9, 36e-6, 6e3, 30e-12, 1e-12)
        single = pll.spur_dbc(loop, 1e-16)
        self.assertAlmostEqual(pll.spur_dbc(loop, 2e-16) - single, 20 * math.log10(2), places=9)

    def test_first_harmonic(self):
        loop = pll.Loop(250e6, 20, 3.5e9, 36e-6, 6e3, 30e-12, 1e-12)
        ripple = abs(loop.impedance(2j * math.pi * 250e6)) * 2 * 1e-16 * 250e6
        expected = 20 * math.log10(3.5e9 * ripple / 250e6 / 2)
        self.assertAlmostEqual(pll.spur_dbc(loop, 1e-16, harmonics=1), expected, places=9)


if __name__ == "__main__":
    unittest.main()
