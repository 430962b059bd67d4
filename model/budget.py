#!/usr/bin/env python3
"""Loop figures of the model bench from the blocks it measured: trim choice,
bandwidth and peaking at every N, and the noise budget at 6.0 GHz."""

import json
import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pll  # noqa: E402
from pll import ModelError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
JITTER_RATIO = 24

# timing noise of the gates in the loop's edge paths, each taken as one node of 1 fF
# switched in 10 ps: four 2/3 cells of three stages each with the divider's output, the
# detector's flip-flop and the pump's switch driver, and the buffer's four stages
GATES = {"divider": 13, "detector": 4, "buffer": 4}
GATE_CAPACITANCE = 1e-15
GATE_DELAY = 10e-12


def curve(entry, vdd):
    voltages = np.array([pll.number(v, "voltage") for v in entry["voltages"]])
    frequencies = np.array([pll.number(f, "frequency", 0, False) for f in entry["frequencies"]])
    order = np.argsort(voltages)
    voltages, frequencies = voltages[order], frequencies[order]
    if len(voltages) < 4 or np.any(np.diff(voltages) <= 0):
        raise ModelError("a tuning curve needs four or more distinct voltages")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("the tuning curve does not rise with vctrl")
    return voltages, frequencies, CubicSpline(voltages, frequencies)


def frequency_at(voltages, frequencies, voltage):
    matches = np.nonzero(np.abs(voltages - voltage) < 1e-6)[0]
    if len(matches) != 1:
        raise ModelError(f"the tuning curve was not swept at {voltage:.4f} V")
    return float(frequencies[matches[0]])


def select(data):
    """band, lock vctrl, the spline's gain there and trim code for every N; the loop takes
    its gain from data["kvco"], the bench's local slope at each lock"""
    vdd = pll.number(data["vdd"], "vdd", 0, False)
    fref = pll.number(data["fref"], "fref", 0, False)
    rows = pll.read_trim_table(data.get("trim_table", os.path.join(ROOT, "model", "trim_table.txt")))
    low, high = 2 * vdd / 7, 5 * vdd / 7
    result = {}
    for n_text, band in data["selection"].items():
        n = int(n_text)
        target = n * fref
        voltages, frequencies, spline = curve(data["bands"][str(band)], vdd)
        if not frequencies[0] <= target <= frequencies[-1]:
            raise ModelError(f"N = {n}: band {band} spans {frequencies[0] / 1e9:.3f} to "
                             f"{frequencies[-1] / 1e9:.3f} GHz and misses {target / 1e9:.3f} GHz")
        vctrl = brentq(lambda v: float(spline(v)) - target, voltages[0], voltages[-1], xtol=1e-9)
        kvco = float(spline(vctrl, 1))
        count_low = pll.divider_count(frequency_at(voltages, frequencies, low), n, fref)
        count_mid = pll.divider_count(frequency_at(voltages, frequencies, vdd / 2), n, fref, 128)
        count_high = pll.divider_count(frequency_at(voltages, frequencies, high), n, fref)
        difference = pll.trim_difference(count_low, count_mid, count_high)
        code = pll.trim_code(rows, difference)
        result[str(n)] = {"band": int(band), "vctrl": vctrl, "kvco_spline": kvco, "count_low": count_low,
                          "count_mid": count_mid, "count_high": count_high, "difference": difference,
                          "code": code}
    return result


def pump_current(pump, code):
    """mean of up and dn at the code, the static currents scaled to the pulsed one"""
    static = pump["static"][str(code)]
    return pump["scale"] * (static["up"] + static["dn"]) / 2


def loop_for(data, n, code):
    filt = data["filter"]
    kvco = pll.number(data["kvco"][str(n)], f"kvco at N = {n}", 0, False)
    return pll.Loop(data["fref"], n, kvco, pump_current(data["pump"], code),
                    filt["r"], filt["c1"], filt["c2"],
                    pll.sampling_delay(data["fref"], data["pump"]["reset_delay"]))


def response(data):
    """bandwidth and peaking at every N; a loop without phase margin has neither, and
    its figures are None"""
    rows = []
    for n_text in sorted(data["selected"], key=int):
        n = int(n_text)
        code = data["selected"][n_text]["code"]
        loop = loop_for(data, n, code)
        margin, _ = pll.phase_margin(loop)
        row = {"n": n, "code": code, "icp": loop.icp, "kvco": loop.kvco, "margin": margin,
               "bandwidth": None, "peaking": None, "peaking_off": None}
        if margin > 0:
            row["bandwidth"] = pll.bandwidth(loop)
            row["peaking"] = pll.peaking(loop)
        off = []
        for other in (code - 1, code + 1):
            if 0 <= other <= 15:
                neighbour = loop_for(data, n, other)
                off.append(pll.peaking(neighbour) if pll.phase_margin(neighbour)[0] > 0 else None)
        if None not in off:
            row["peaking_off"] = max(off)
        rows.append(row)
    return rows


def worst(rows, key, pick):
    values = [row[key] for row in rows]
    return None if None in values else pick(values)


def noise(data, offsets=None):
    """output phase noise by source at 6.0 GHz and the jitter of each"""
    ring = data.get("ring")
    if not ring:
        raise ModelError("no oscillator noise measurement, so no jitter figure")
    entry = data["selected"][str(JITTER_RATIO)]
    loop = loop_for(data, JITTER_RATIO, entry["code"])
    f0 = JITTER_RATIO * data["fref"]
    if offsets is None:
        offsets = np.logspace(4, 8, 2001)
    temperature = data["temp"] + 273.15
    vdd = data["vdd"]

    noise_f = np.array(data["pump_noise"]["frequencies"], dtype=float)
    noise_a2 = np.array(data["pump_noise"]["densities"], dtype=float)
    if len(noise_f) < 2 or noise_f[0] > offsets[0] or noise_f[-1] < offsets[-1] or np.any(noise_a2 <= 0):
        raise ModelError("the pump noise does not cover 10 kHz to 100 MHz")
    pump_a2 = np.exp(np.interp(np.log(offsets), np.log(noise_f), np.log(noise_a2)))
    on_fraction = data["pump"]["reset_delay"] * data["fref"]

    ring_level = pll.ring_noise(offsets, ring["sources"], ring["f0_hz"], f0)
    per_gate = pll.gate_jitter(GATE_CAPACITANCE, GATE_DELAY, vdd, temperature)
    timing = {name: per_gate * math.sqrt(count) for name, count in GATES.items()}
    parts = pll.budget(loop, f0, offsets, ring_level, pump_a2, on_fraction, temperature,
                       timing["detector"], timing["divider"], timing["buffer"])
    jitters = {name: pll.jitter(offsets, level, f0) for name, level in parts.items()}
    total = math.sqrt(sum(value ** 2 for value in jitters.values()))
    return {"loop": loop, "offsets": offsets, "parts": parts, "jitters": jitters, "total": total, "timing": timing}


def spur(data):
    entry = data["selected"][str(JITTER_RATIO)]
    loop = loop_for(data, JITTER_RATIO, entry["code"])
    return pll.spur_dbc(loop, data["pump"]["zero_charge"])


def report(data):
    rows = response(data)
    for row in rows:
        text = (f"N {row['n']}: trim {row['code']}, icp {row['icp'] * 1e6:.2f} uA, "
                f"kvco {row['kvco'] / 1e9:.3f} GHz/V, phase margin {row['margin']:.1f} deg")
        if row["bandwidth"] is None:
            text += ", unstable: no bandwidth or peaking"
        else:
            text += f", bandwidth {row['bandwidth'] / 1e6:.3f} MHz, peaking {row['peaking']:.3f} dB"
        if row["peaking_off"] is None:
            text += ", unstable with the trim one code off"
        else:
            text += f", trim one code off {row['peaking_off']:.3f} dB"
        yield text
    yield f"min_phase_margin_deg = {min(row['margin'] for row in rows):.2f}"
    figures = [("bw_low_mhz", worst(rows, "bandwidth", min), 1e-6),
               ("bw_high_mhz", worst(rows, "bandwidth", max), 1e-6),
               ("peaking_db", worst(rows, "peaking", max), 1),
               ("peaking_trim_off_db", worst(rows, "peaking_off", max), 1)]
    for name, value, scale in figures:
        if value is None:
            yield f"{name} not made: the loop is unstable at some N"
        else:
            yield f"{name} = {value * scale:.4f}"
    stable = all(row["bandwidth"] is not None for row in rows)
    if stable:
        yield f"spur_dbc = {spur(data):.2f}"

    ring = data.get("ring")
    if ring:
        yield f"ring_fom_db = {pll.number(ring['fom_db'], 'fom_db'):.2f}"
        level = 10 * math.log10(float(pll.ring_noise(np.array([1e6]), ring["sources"], ring["f0_hz"],
                                                     JITTER_RATIO * data["fref"])[0]))
        yield f"ring_pn_1mhz_dbc = {level:.2f}"
    else:
        yield "no oscillator noise measurement, so no jitter figure"
        return
    if not stable:
        yield "jitter_ps not made: the loop is unstable at some N"
        return
    result = noise(data)
    f0 = JITTER_RATIO * data["fref"]
    yield (f"phase noise by source at {f0 / 1e9:.1f} GHz, N {JITTER_RATIO}, trim "
           f"{data['selected'][str(JITTER_RATIO)]['code']} (dBc/Hz, model estimate)")
    offsets = result["offsets"]
    header = "offset_hz " + " ".join(f"{name:>9}" for name in result["parts"])
    yield header
    for offset in (1e4, 1e5, 1e6, 3e6, 1e7, 3e7, 1e8):
        index = int(np.argmin(np.abs(np.log(offsets / offset))))
        values = " ".join(f"{10 * math.log10(level[index]):9.1f}" for level in result["parts"].values())
        yield f"{offset:9.0e} {values}"
    for name, value in result["jitters"].items():
        yield f"jitter_{name}_ps = {value * 1e12:.4f}"
    yield f"jitter_ps = {result['total'] * 1e12:.4f}"


def main(argv):
    if not ((len(argv) == 4 and argv[1] == "select") or (len(argv) == 3 and argv[1] == "report")):
        print("usage: budget.py select DATA.json OUT.json | report DATA.json", file=sys.stderr)
        return 2
    try:
        data = pll.load_json(argv[2])
        if argv[1] == "select":
            selected = select(data)
            with open(argv[3], "w") as out:
                json.dump(selected, out)
            for n, entry in sorted(selected.items(), key=lambda item: int(item[0])):
                print(n, entry["band"], f"{entry['vctrl']:.6f}", entry["count_low"], entry["count_mid"],
                      entry["count_high"], entry["difference"], entry["code"], f"{entry['kvco_spline']:.6g}")
        else:
            for line in report(data):
                print(line, flush=True)
    except (ModelError, KeyError, TypeError, ValueError) as error:
        print(f"budget.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
