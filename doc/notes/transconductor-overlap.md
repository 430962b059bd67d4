# Transconductor overlap at -40 °C and 0.665 V

With Kvco read as the local slope at each lock, the trimmed loop missed the bandwidth row at -40 °C and 0.665 V at every process corner, and its peaking passed 2 dB at ff. The project's rows held only the lowest bandwidth at ss and ff there, so the peaking at ff and the whole typical corner at that point were judged by no row. The rows bandwidth_high_cold_low_supply, peaking_cold_low_supply (ss and ff) and bandwidth_low_tt_cold_low_supply, bandwidth_high_tt_cold_low_supply and peaking_tt_cold_low_supply (tt) now stand beside bandwidth_low_cold_low_supply, all at -40 °C and 0.665 V with the specification's limits.

## Cause

vco_bias turned vctrl into the ring's current through an rvt nmos that adds current as vctrl rises and an rvt pmos from VDD that subtracts less. Cold, both thresholds rise, and at 0.665 V the pmos was off before the nmos turned on, so the current barely moved between about 0.25 and 0.38 V. A DC sweep of the bias with its replica stage (current through Nrefhead against vctrl) shows it: the relative slope of that current at mid-window fell to 0.44 per volt at ss, -40 °C and 0.665 V, against 1.83 at 0.15 V and 1.39 at 0.55 V, and the slope of the current near mid-window was 0.48 of the slope that the parabola through 2/7, 1/2 and 5/7 of VDD gives there. The gain trim counts only those three points, so it read 3.1 to 4.1 GHz/V where the loop had 2.0 to 2.3 GHz/V, and set the pump two to three codes low.

## Attempts

1. The trim's reading. The trim takes the slope at the lock point of the parabola through its three counts, and the chord of the half swing was tried before it (`doc/notes/bandwidth-cold-low-supply.md`). Neither can see a flat part that lies between the points it counts, and the local slope at the cold locks is 0.64 of the parabola's.
2. The curve's shape, with the full-size devices. The nmos side split into rvt and lvt halves of 18 fins and the pmos made lvt with 30 fins, so that the two sides overlap cold. At ss, -40 °C and 0.665 V the lowest bandwidth rose to 7.37 MHz and the drift window narrowed at both corners, but the relative gain rose by about 50%, and at ff the trim counted 89 to 94, codes 0 and 1 at the top of a table that ends at 108.
3. The same shape with the transconductor scaled down. At 0.75 and 0.65 of attempt 2's fins the counts sat in the middle of the table, but drift_high at ff rose to 0.512 and 0.525 V (0.494 V before). At 0.85 (15, 15 and 26 fins) the counts at ff are 77 to 80 and drift_high at ff is 0.503 V. This one is built.

A split of the nmos into rvt 20 and lvt 20 with the pmos split into rvt 18 and lvt 18 gave 6.86 MHz at the slow cold crossing, less than attempt 2, and was not taken further. Changing the shaped share's two devices moved the bias current's ratio between 125 and -40 °C by under 0.3% in the DC sweeps, too little to recentre the drift window.

## Results

Model on schematic block measurements. Before is the clean-clone sign-off run of commit d6958d4 at tt, ss and ff and, at -40 °C and 0.665 V, `FENRING_JOBS=1 signoff sim -j 1 signoff/fenring.toml model --corner C --at temp=-40 --at vdd=0.665` on the commit that added the rows. After is the same command, and `signoff sim ... model --corner C` at the nominal corners, on the built bias. Each cell gives the lowest bandwidth, the highest bandwidth and the highest peaking over N = 16 to 24.

| point | before (MHz, MHz, dB) | after (MHz, MHz, dB) |
|---|---|---|
| tt | 7.297, 9.516, 1.138 | 8.877, 9.632, 0.986 |
| ss | 8.109, 9.450, 0.774 | 8.889, 10.035, 0.726 |
| ff | 7.158, 9.098, 1.721 | 9.210, 10.052, 1.417 |
| tt, -40 °C, 0.665 V | 5.013, 9.282, 1.530 | 7.796, 8.866, 1.084 |
| ss, -40 °C, 0.665 V | 4.896, 9.599, 1.129 | 7.426, 8.060, 0.825 |
| ff, -40 °C, 0.665 V | 5.273, 10.603, 2.213 | 7.916, 9.143, 1.590 |

The jitter at ss is 1.533 ps against 1.539 ps before (model estimate from simulated sensitivities and device noise). The trim's count differences are 67 to 70 at tt, 51 to 58 at ss and 77 to 80 at ff (codes 3 to 10), where they were 46 to 58 before, because the ring's relative gain at the trim's levels is now about 0.88 per volt at tt, 0.75 at ss and 0.97 at ff. The logic bench's slow and fast rings take these gains. The trim table keeps its design point of 36 uA at 0.7 per volt (Mismatch, below), and the system bench fits its ring model to its own sweeps in each run, so it follows the new curves without a change.

Drift bench, schematic, `FENRING_JOBS=2 signoff sim -j 1 signoff/fenring.toml drift --corner C`:

| corner | drift_low before → after (V) | drift_high before → after (V) | drift_mid_pct before → after |
|---|---|---|---|
| ss | 0.2269 → 0.2394 | 0.4506 → 0.4271 | 3.98 → 4.12 |
| ff | 0.2586 → 0.2844 | 0.4940 → 0.5030 | 3.24 → 3.34 |

drift_high at ff leaves 47 mV to the window's end at 0.55 V, 9 mV less than before, and every other drift margin grew. The ring's own drift at mid-window moved by about 0.1% and still exceeds the plan's 3%.

The bias gained a device, so every device drawn after it in the mismatch benches takes another seed's draw than before, and their figures change for that reason as well as for the curve.

## Other benches

Each bench below ran once on the built bias, `FENRING_JOBS=2 signoff sim -j 1 signoff/fenring.toml BENCH --corner C`, schematic unless marked. vco at ss: range 1.085 to 7.519 GHz and overlap 52.96% (1.091, 7.515 and 52.02 before). vco at ff: 2.843 to 19.35 GHz and 65.87%, and 2.469 to 16.90 GHz and 65.48% at -40 °C and 0.665 V. system at ff and ss (model): no lock drop, lock at 7.079 µs, least ramp margins 63.19 and 137.27 mV (59.39 and 116.4 before). loop at ss: settle_ns 297.84 (389.8 before), no slips, model agreement 8.96%. pump at ff: spur -47.45 dBc (-46.24 before). The logic bench with the new ring gains has no failure, and its weak-pump cases end at 6.245 MHz (6.044 before).

## Mismatch

The new device of the nmos side sits in its own cell, vco_tune, which the mismatch stream draws after every older device, so the older devices keep the offsets of their seeds. With the device first placed inside vco_bias every later device of the stream took another seed's offset. The ends part at ss then refused band 15 of seed 3 for 6.0 GHz (5.642 GHz, 120 counts against the rule's 121), and the gain part at ff stopped when the pump's held-current deck held0 lost its operating point twice ("Transient op failed, timestep too small"). Neither came back with the older draws kept. A bias DC sweep put the replica current's sensitivity to 20 mV on the transconductor at 1.46% (root sum of its devices, ss, 125 °C, mid-window) for both the old and the new bias, so the seed 3 result belongs to the new draws and not to a weaker bias. The held-current deck's failure was not traced further. The gain part (`mismatch_gain`, model on each seed's schematic blocks):

| row | tt before → after | ss before → after | ff before → after |
|---|---|---|---|
| bandwidth_low_mismatch (MHz) | 4.747 → 5.071 | 5.601 → 6.031 | 4.483 → 5.413 |
| bandwidth_high_mismatch (MHz) | 10.30 → 11.52 | 9.787 → 10.40 | 10.27 → 12.10 |
| peaking_mismatch (dB) | 1.599 → 1.515 | 1.016 → 0.961 | 2.546 → 2.164 |
| calibration_mismatch (seeds) | 2 → 1 | 3 → 2 | 2 → 3 |

The lows and the peaking improved at every corner, and bandwidth_high_mismatch now misses at ff. Its seed 2 has a pump that gives 1.68 times the trim law at trim 2, where the nominal seed gives 1.29 times it at trim 3. Before the change the flat middle had lowered the loop's gain at ff too (nominal bandwidth 7.16 to 9.10 MHz, now 9.21 to 10.05 MHz), and that had kept the seed at 10.27 MHz. Three ways to hold it were tried:

1. The trim table's design point at 33 uA in place of 36 uA. The gain part at ff gave 11.50 MHz, but the logic bench's cases with a pump side 30% weak on the fast ring fell to 5.574 MHz, and one count-error case moved across a row boundary, so the logic bench failed three cases.
2. The transconductor at 0.75 of attempt 2's fins (14, 14 and 22), which moves the trims two codes up at ff. The gain part at ff gave 12.31 MHz, because seed 2's pump stays about 1.66 times the law at trims 3 and 4.
3. A scan of the design point from 33 to 36 uA over the three corners' counts, moving each seed's bandwidth by the trim step between its old and new code. The weak-pump cases need code 4 at the fast ring's count of 78, which only 36 uA gives, and seed 2 needs 35 uA or less.

The table stays at 36 uA, so the logic bench holds, and bandwidth_high_mismatch is listed in `signoff/pending` with the leading side's current that it waits for. The ends part gives 0 refused seeds at ss for both ends, and at ff refuses band 0 of seeds 6, 7 and 8 (4.322, 4.626 and 4.224 GHz against the rule's 135 counts at the comparison's worst start). Seed 8 was not refused before.
