#!/usr/bin/env python3
"""Phase-domain model of the fenring loop: response, noise budget, spurs and the
cycle-by-cycle step response."""

import json
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


def number(value, name, low=None, low_inclusive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} must be finite, not {value!r}")
    if low is not None and (value < low or (not low_inclusive and value == low)):
        relation = "at least" if low_inclusive else "above"
        raise ModelError(f"{name} must be {relation} {low}, not {value!r}")
    return value


def whole(value, name, low):
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise ModelError(f"{name} must be a whole number of at least {low}, not {value!r}")
    return value


# loop

class Loop:
    """Charge-pump loop with the filter R from vctrl to vc1, C1 from vc1 and C2 from
    vctrl. kvco is absolute (Hz/V); delay is the detector's sampling delay."""

    def __init__(self, fref, n, kvco, icp, r, c1, c2, delay=0.0):
        self.fref = number(fref, "fref", 0, False)
        self.n = number(n, "n", 1)
        self.kvco = number(kvco, "kvco", 0, False)
        self.icp = number(icp, "icp", 0, False)
        self.r = number(r, "r", 0, False)
        self.c1 = number(c1, "c1", 0, False)
        self.c2 = number(c2, "c2", 0)
        self.delay = number(delay, "delay", 0)

    def impedance(self, s):
        total = self.c1 + self.c2
        pole = self.r * self.c1 * self.c2 / total
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * pole))

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.impedance(s) / (self.n * s) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        """output phase over N times the reference phase"""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def vctrl_to_phase(self, f):
        """output phase per volt injected at vctrl inside the closed loop, rad/V"""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.kvco / s * self.error_transfer(f)

    def resistor_divider(self, f):
        """vctrl per volt in series with R, pump open"""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.c1 / (self.c1 + self.c2 + s * self.r * self.c1 * self.c2)


def sampling_delay(fref, reset_delay):
    """half a reference period of the sampling detector, plus its reset pulse"""
    return 0.5 / fref + reset_delay


def magnitude_db(loop, f):
    return 20 * np.log10(np.abs(loop.closed_loop(f)))


def bisect(function, low, high, iterations=200):
    value_low = function(low)
    if value_low * function(high) > 0:
        raise ModelError("no sign change to bisect")
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        value = function(middle)
        if value == 0:
            return middle
        if (value < 0) == (value_low < 0):
            low, value_low = middle, value
        else:
            high = middle
        if high / low - 1 < 1e-12:
            break
    return math.sqrt(low * high)


def grid(loop, points=6000):
    """from far inside the loop to half the reference, where the sampled loop ends"""
    return np.logspace(3, math.log10(loop.fref / 2), points)


def bandwidth(loop):
    f = grid(loop)
    below = np.nonzero(magnitude_db(loop, f) < -3.0103)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("no -3 dB point below half the reference frequency")
    index = below[0]
    return bisect(lambda x: float(magnitude_db(loop, x)) + 3.0103, f[index - 1], f[index])


def peaking(loop):
    f = grid(loop)
    magnitude = magnitude_db(loop, f)
    index = int(np.argmax(magnitude))
    if index == 0:
        return max(0.0, float(magnitude[0]))
    low, high = f[max(index - 1, 0)], f[min(index + 1, len(f) - 1)]

    # golden section on log frequency
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    for _ in range(100):
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if magnitude_db(loop, math.exp(c)) > magnitude_db(loop, math.exp(d)):
            b = d
        else:
            a = c
    return max(0.0, float(magnitude_db(loop, math.exp((a + b) / 2))))


def phase_margin(loop):
    """180 degrees plus the open-loop phase where its gain falls through one"""
    f = grid(loop)
    magnitude = np.abs(loop.open_loop(f))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("no unity-gain crossing below half the reference frequency")
    index = below[0]
    crossing = bisect(lambda x: math.log(abs(complex(loop.open_loop(x)))), f[index - 1], f[index])
    phase = np.unwrap(np.angle(loop.open_loop(np.append(f[:index], crossing))))
    # a type-2 loop starts near -180 degrees, which angle() may give as +180
    turns = round((phase[0] + math.pi) / (2 * math.pi))
    return 180 + math.degrees(phase[-1] - 2 * math.pi * turns), crossing


def second_order(loop):
    """natural frequency (rad/s) and damping of the loop without C2 and delay"""
    omega = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    return omega, loop.r * loop.c1 * omega / 2


# gain trim

def read_trim_table(path):
    rows = []
    with open(path) as table:
        for number_of_line, line in enumerate(table, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 3 or not all(field.isdigit() for field in fields):
                raise ModelError(f"{path}:{number_of_line}: expected 'code least most', got {line!r}")
            code, least, most = (int(field) for field in fields)
            if least > most or not 0 <= code <= 15:
                raise ModelError(f"{path}:{number_of_line}: bad row {line!r}")
            rows.append((code, least, most))
    if not rows:
        raise ModelError(f"{path}: no rows")
    return rows


def trim_difference(count_low, count_mid, count_high):
    """count difference at the lock point, on the scale of 256 cycles over 3/7 of VDD,
    from the parabola through the counts at 2/7, 1/2 and 5/7 of VDD (count_mid over 128
    cycles, the others over 256). The lock lies 16*offset/swing eighths of the half swing
    above mid-window, rounded and limited to 8; the bend tilts the swing by that much."""
    for name, value in (("count_low", count_low), ("count_mid", count_mid), ("count_high", count_high)):
        whole(value, name, 0)
    swing = count_high - count_low
    bend = count_high + count_low - 4 * count_mid
    offset = 256 - 2 * count_mid
    eighths = 0
    if swing > 0:
        eighths = sum(1 for k in range(1, 9) if 32 * abs(offset) >= (2 * k - 1) * swing)
    correction = (abs(bend) * eighths + 2) // 4
    if (bend < 0) != (offset < 0):
        correction = -correction
    return swing + correction


def trim_code(rows, difference):
    for code, least, most in rows:
        if least <= difference <= most:
            return code
    raise ModelError(f"calibration failure: count difference {difference} is outside the trim table")


def divider_count(frequency, n, fref, cycles=256):
    """divider edges counted over the reference window, rounded down"""
    return int(math.floor(cycles * frequency / (n * fref)))


# noise

def jitter(f, ssb, f0, low=1e4, high=1e8):
    """rms jitter in seconds of an SSB phase noise L(f) (linear, per Hz) from low to high"""
    f = np.asarray(f, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if f.shape != ssb.shape or f.ndim != 1 or len(f) < 2:
        raise ModelError("jitter needs matching frequency and noise arrays")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise ModelError("phase noise must be finite and not negative")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9) or np.any(np.diff(f) <= 0):
        raise ModelError(f"noise grid must rise through {low:g} to {high:g} Hz")
    keep = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    power = 2 * np.trapezoid(ssb[keep], f[keep])
    return math.sqrt(power) / (2 * math.pi * f0)


def ring_noise(f, sources, f_measured, f0):
    """L(f) of the oscillator from its sources' 1/f^2 and 1/f^3 levels at 1 MHz,
    scaled from the measured frequency to f0"""
    f = np.asarray(f, dtype=float)
    total = np.zeros_like(f)
    for name, levels in sources.items():
        white = 10 ** (number(levels["white_dbc"], f"{name} white_dbc") / 10)
        flicker = 10 ** (number(levels["flicker_dbc"], f"{name} flicker_dbc") / 10)
        total += white * (1e6 / f) ** 2 + flicker * (1e6 / f) ** 3
    return total * (f0 / f_measured) ** 2


def gate_jitter(capacitance, delay, vdd, temperature, gamma=1.0, overdrive=0.25):
    """rms edge jitter of one CMOS gate: the channel noise of the switching device over
    its delay, with the kT/C of the node"""
    variance = 4 * BOLTZMANN * temperature * delay ** 2 / (capacitance * vdd ** 2) * (1 + gamma * vdd / overdrive)
    return math.sqrt(variance)


def budget(loop, f0, f, ring, pump_a2_hz, on_fraction, temperature,
           detector_jitter, divider_jitter, buffer_jitter, reference_dbc=-150.0):
    """output SSB phase noise (linear, per Hz) of each source at the offsets f"""
    f = np.asarray(f, dtype=float)
    closed = np.abs(loop.closed_loop(f)) ** 2
    to_phase = np.abs(loop.vctrl_to_phase(f)) ** 2
    impedance = np.abs(loop.impedance(2j * np.pi * f)) ** 2
    sampled = (2 * np.pi * f0) ** 2 / loop.fref * closed
    return {
        "ring": ring * np.abs(loop.error_transfer(f)) ** 2,
        "pump": pump_a2_hz * on_fraction * impedance * to_phase / 2,
        "resistor": 4 * BOLTZMANN * temperature * loop.r * np.abs(loop.resistor_divider(f)) ** 2 * to_phase / 2,
        "detector": detector_jitter ** 2 * sampled,
        "divider": divider_jitter ** 2 * sampled,
        "buffer": np.full_like(f, (2 * np.pi * f0) ** 2 * buffer_jitter ** 2 / f0),
        "reference": 10 ** (reference_dbc / 10) * loop.n ** 2 * closed,
    }


def spur_dbc(loop, charge, harmonics=4):
    """largest reference spur of a charge impulse per reference cycle on vctrl, by
    narrowband FM of each harmonic of the ripple"""
    worst = -math.inf
    for k in range(1, harmonics + 1):
        frequency = k * loop.fref
        ripple = abs(loop.impedance(2j * math.pi * frequency)) * 2 * abs(charge) * loop.fref
        beta = loop.kvco * ripple / frequency
        if beta > 0:
            worst = max(worst, 20 * math.log10(beta / 2))
    return worst


# step response

def expm(matrix):
    """matrix exponential by scaling and squaring of a Taylor series"""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


STEP_KEYS = ("fref_hz", "n", "kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f",
             "reset_delay_s", "step_s", "start_offset_hz", "start_vctrl_v", "cycles")


def step_parameters(params):
    if not isinstance(params, dict):
        raise ModelError("parameters must be a JSON object")
    missing = [key for key in STEP_KEYS if key not in params]
    unknown = [key for key in params if key not in STEP_KEYS]
    if missing:
        raise ModelError(f"missing parameter(s): {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown parameter(s): {', '.join(unknown)}")
    checked = {
        "fref_hz": number(params["fref_hz"], "fref_hz", 0, False),
        "n": whole(params["n"], "n", 1),
        "kvco_hz_per_v": number(params["kvco_hz_per_v"], "kvco_hz_per_v", 0, False),
        "icp_a": number(params["icp_a"], "icp_a", 0, False),
        "r_ohm": number(params["r_ohm"], "r_ohm", 0, False),
        "c1_f": number(params["c1_f"], "c1_f", 0, False),
        "c2_f": number(params["c2_f"], "c2_f", 0),
        "reset_delay_s": number(params["reset_delay_s"], "reset_delay_s", 0),
        "step_s": number(params["step_s"], "step_s"),
        "start_offset_hz": number(params["start_offset_hz"], "start_offset_hz"),
        "start_vctrl_v": number(params["start_vctrl_v"], "start_vctrl_v"),
        "cycles": whole(params["cycles"], "cycles", 1),
    }
    if abs(checked["step_s"]) >= 0.5 / checked["fref_hz"]:
        raise ModelError("step_s must be under half a reference period")
    if checked["c2_f"] == 0 and checked["start_vctrl_v"] != 0:
        raise ModelError("without C2, vctrl cannot start apart from the C1 node")
    return checked


class StepModel:
    """Event-driven loop: the pump's up and dn currents switch at the reference and
    divider edges and both stop one reset delay after the later edge; between events
    the filter and the oscillator phase (in output cycles) move exactly."""

    def __init__(self, params, icp_dn=None):
        p = step_parameters(params)
        self.p = p
        self.period = 1 / p["fref_hz"]
        self.base = p["n"] * p["fref_hz"] + p["start_offset_hz"]
        self.icp_up = p["icp_a"]
        self.icp_dn = p["icp_a"] if icp_dn is None else icp_dn

    def matrix(self, current):
        p = self.p
        r, c1, c2, kvco = p["r_ohm"], p["c1_f"], p["c2_f"], p["kvco_hz_per_v"]
        if c2 > 0:
            # state v1, vctrl, phase, 1
            return np.array([
                [-1 / (r * c1), 1 / (r * c1), 0, 0],
                [1 / (r * c2), -1 / (r * c2), 0, current / c2],
                [0, kvco, 0, self.base],
                [0, 0, 0, 0]])
        # without C2, vctrl is v1 plus the drop on R
        return np.array([
            [0, 0, current / c1],
            [kvco, 0, self.base + kvco * current * r],
            [0, 0, 0]])

    def start(self, time):
        size = 4 if self.p["c2_f"] > 0 else 3
        state = np.zeros(size)
        state[-1] = 1
        state[-2] = self.base * time
        if size == 4:
            state[1] = self.p["start_vctrl_v"]
        return state

    def advance(self, state, current, duration):
        if duration < 0:
            raise ModelError("events out of order")
        return expm(self.matrix(current) * duration) @ state

    def crossing(self, state, current, target, limit):
        """time after which the phase reaches target, or None past limit"""
        matrix = self.matrix(current)
        if (expm(matrix * limit) @ state)[-2] < target:
            return None
        low, high = 0.0, limit
        guess = limit / 2
        for _ in range(200):
            moved = expm(matrix * guess) @ state
            difference = moved[-2] - target
            if abs(difference) < 1e-12 or high - low < 1e-18:
                break
            if difference > 0:
                high = guess
            else:
                low = guess
            rate = (matrix @ moved)[-2]
            if rate <= 0:
                raise ModelError("the oscillator frequency fell to zero")
            newton = guess - difference / rate
            guess = newton if low < newton < high else (low + high) / 2
        return guess

    def run(self):
        p = self.p
        period, delay, n = self.period, p["reset_delay_s"], p["n"]
        time = -period / 2
        state = self.start(time)
        errors = []
        for cycle in range(p["cycles"]):
            reference = cycle * period - p["step_s"]
            target = cycle * n
            wait = self.crossing(state, 0.0, target, reference - time)
            if wait is None:
                # reference first: up until the divider edge, both for the reset delay
                state = self.advance(state, 0.0, reference - time)
                wait = self.crossing(state, self.icp_up, target, period)
                if wait is None:
                    raise ModelError(f"cycle {cycle}: the divider is a whole period late, a slip the model does not follow")
                state = self.advance(state, self.icp_up, wait)
                divider = reference + wait
                state = self.advance(state, self.icp_up - self.icp_dn, delay)
                time = divider + delay
            else:
                # divider first: dn until the reference edge, both for the reset delay
                divider = time + wait
                state = self.advance(state, 0.0, wait)
                if reference - divider >= period:
                    raise ModelError(f"cycle {cycle}: the divider is a whole period early, a slip the model does not follow")
                state = self.advance(state, -self.icp_dn, reference - divider)
                state = self.advance(state, self.icp_up - self.icp_dn, delay)
                time = reference + delay
            errors.append(divider - reference)
        return errors


def step_response(params):
    return StepModel(params).run()


def load_json(path):
    try:
        with open(path) as source:
            return json.load(source)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error


def main(argv):
    if len(argv) != 3 or argv[1] != "step":
        print("usage: pll.py step PARAMS.json", file=sys.stderr)
        return 2
    try:
        errors = step_response(load_json(argv[2]))
    except ModelError as error:
        print(f"pll.py: {error}", file=sys.stderr)
        return 1
    for cycle, error in enumerate(errors):
        print(f"{cycle} {error:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
