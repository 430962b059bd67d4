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

The cure is less sensitivity of the starving current to its threshold, with the temperature shaping of a near-threshold bias kept. `Nms` now has a 4 kohm resistor (times rscale) in its source, and its gate sits at 0.42 VDD instead of 0.35 VDD, so the resistor rather than the threshold sets most of its current while the device stays close enough to threshold that its current still rises when hot. Three settings were compared on a scratch copy of the mismatch bench's detector deck (`fenring::mismatch::detector_deck`, code 10, vctrl 0.35 V, schematic), nominal first:

| starving bias | tt (ps) | ss (ps) | ff (ps) | ff, seeds 1 to 10 (ps) |
|---|---|---|---|---|
| 0.35 VDD, no resistor (before) | 41.0 | 40.8 | 39.1 | 25.7 to 59.4 |
| 0.55 VDD, 2 fins, no resistor | 41.5 | 52.0 | 32.7 | not run |
| 0.50 VDD, 10 kohm | 42.1 | 46.7 | 36.9 | 33.0 to 41.5 |
| 0.42 VDD, 4 kohm (kept) | 42.1 | 45.2 | 37.9 | 31.7 to 44.2 |

A bias well above threshold without a resistor loses the temperature shaping, and the pulse then spreads from 33 to 52 ps over the corners before any mismatch. The 10 kohm setting spreads least over the seeds, but it runs 47 ps at ss, where the doubled wire load adds about 4 ps, so the 4 kohm setting is kept. The corner spread grew from 2 ps to 7 ps, the price of the lower threshold sensitivity.

With the change the mismatch bench's detector part at ff (`FENRING_JOBS=2 tclsh benches/mismatch.tcl ff detector`, run folder build/bench/mismatch-ff-1.5e-16, schematic, the same draws as before) gives pulses at zero error of 31.7 to 44.2 ps over the ten seeds at both trim codes, nominal 38.0 ps, inside the plan's 30 to 50 ps. The narrowest is seed 4 and the widest seed 5, as before. The bench itself stopped with "Timestep too small" on the driver node gref in the run of seed 5 at code 15, 21 ns in, after the zero-error cycle, so it printed no dead-zone figures, and its widths were read from the waveforms it had written. tt and ss were not run again.

