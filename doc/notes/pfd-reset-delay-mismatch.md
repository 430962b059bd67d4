# PFD reset delay under mismatch

With 20 mV of threshold offset on every pfd device, the coincident up and dn pulses at zero phase error spread well beyond the 30 to 50 ps budget of the detector (schematic, `tclsh benches/mismatch.tcl CORNER`, run folders build/bench/mismatch-CORNER-1.5e-16, figures_detector.txt):

| corner | nominal (ps) | seeds 1 to 10 (ps) | narrowest, widest seed |
|---|---|---|---|
| tt | 41.0 / 41.1 | 30.2 to 55.2 | 4, 5 |
| ss | 40.8 / 41.2 | 34.6 to 49.1 | 4, 5 |
| ff | 39.1 / 39.3 | 25.7 to 59.4 | 4, 5 |

No seed shows a dead zone at any corner: the steps of 5 ps at zero error keep at least half of their side's gain at trim codes 0 and 15 (`doc/mismatch.md`).

## Cause

The reset delay is set by the starved inverter of the reset path, whose starving device `Nms` is biased near threshold at 0.35 VDD by a resistor divider (`doc/notes/pfd-reset-delay-spread.md`). Near threshold its current changes by tens of percent for a 20 mV offset, so `Nms` alone sets most of the spread. The width at tt falls steadily as its draw of delvtrand rises:

| seed | Nms delvtrand (mV) | pulse, up / dn (ps) |
|---|---|---|
| 5 | -18.3 | 54.1 / 55.2 |
| 3 | -11.0 | 49.3 / 48.5 |
| 8 | -4.4 | 42.7 / 42.9 |
| 6 | -4.2 | 46.4 / 46.3 |
| 10 | -4.2 | 43.7 / 44.2 |
| 1 | -0.3 | 41.9 / 41.7 |
| 9 | +4.0 | 37.5 / 38.4 |
| 7 | +7.3 | 37.8 / 38.5 |
| 2 | +16.1 | 34.6 / 34.7 |
| 4 | +27.5 | 30.5 / 30.2 |

That is about 0.5 ps a millivolt, or about 10 ps for one sigma, on a 41 ps delay. The other devices of the reset path (`Nmn6`, `Nmp6`, `Nmp7`, `Nmn7`) add the scatter about the trend.

## Fix

The lower end is what guards against a dead zone, and even the 25.7 ps of ff seed 4 still turns the pump fully on. The upper end is exceeded by one seed in ten at tt and ff, which lengthens the coincident pulses and so the charge that pump mismatch leaves in each cycle. The cure is less sensitivity of the starving current to its threshold, which means more overdrive on `Nms` and a smaller share of the delay in its current, with the temperature shaping that the near-threshold bias gives kept by another means. ip/pfd.sp is left unchanged here, and the budget miss stays open as the project item `pfd-reset-mismatch`.
