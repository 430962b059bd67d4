# Dead steps of the detector part from its time step

With the speed-tracking starving bias (`pfd-reset-bias-tracking.md`) the mismatch bench's detector part at ff read a dead zone of 5 ps at code 0 for seeds 1, 4 and 5, with the step from 0 to +5 ps at 0.04 of the up side's gain for seed 4. At tt and ss no step was dead. The earlier design read 5 ps at ff for seed 2 alone (`pfd-dead-zone-mismatch.md`).

## Cause

A scratch deck of the part (`fenring::pumpcheck::sources` with the part's devices and draws, ff, code 0, vctrl at VDD/2, schematic) held each phase error for two cycles, from -6 to +8 ps in steps of 1 and 2 ps. The charge into vctrl in each cycle, in units of 0.1 fC:

| largest step | seed | -6 | -4 | -2 | -1 | 0 | +1 | +2 | +4 | +6 | +8 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 ps | 0 | -0.94 | -0.16 | 0.82 | 1.27 | 1.30 | 1.53 | 1.82 | 1.59 | 3.23 | 3.95 |
| 3 ps | 4 | -0.02 | 0.87 | 0.48 | 0.99 | 2.01 | 1.08 | 1.27 | 2.64 | 2.66 | 3.22 |
| 1 ps | 4 | -0.24 | 0.27 | 0.89 | 0.99 | 1.33 | 1.63 | 1.89 | 2.37 | 2.86 | 3.38 |
| 0.5 ps | 0 | -0.83 | -0.30 | 0.25 | 0.55 | 0.82 | 1.07 | 1.32 | 1.85 | 2.37 | 2.90 |
| 0.5 ps | 4 | -0.45 | 0.08 | 0.63 | 0.93 | 1.22 | 1.47 | 1.72 | 2.24 | 2.76 | 3.29 |

Both cycles at each error gave the same charge to 0.01, so the scatter is not noise or memory of the cycle before. It comes from where the clock edges fall on the solver's step grid, which with a largest step of 3 ps moves a cycle's charge by up to 0.1 fC, 4 ps of the pump's 25 uA, and makes the curve fold back (seed 4 at -4 and -2 ps, and at 0 and +1 ps). At 0.5 ps the curve is straight at 25 to 28 uA a picosecond on both sides of zero for both seeds, with no flat region. At 1 ps single steps of 1 ps still wander by about 0.1 (0.4 ps of current), well under the part's steps of 5 ps. The earlier design's seed 4 and seed 2 at 3 ps fold back in the same way (seed 2: 0.81, -0.21 and 0.27 at -4, -2 and -1 ps), so its 5 ps at ff was the same artefact.

## Fix

The detector decks now run with a largest step of 1 ps (`fenring::mismatch::detector_step`), and a deck that stalls runs again at 0.5 ps. The part takes about three times its former CPU.

With the 1 ps decks the part reads no dead step at any seed, code or corner, and the least gain of a step at zero is 0.933 at tt, 1.006 at ss and 0.833 at ff (seeds 6, 1 and 1, code 0), against 0.041 at ff with the same netlist at 3 ps (`doc/mismatch.md`). It took 1020, 1039 and 980 s of CPU at tt, ss and ff with one deck at a time, against 323 to 338 s at 3 ps with two.
