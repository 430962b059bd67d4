# Loop gain at the lock point

The loop's bandwidth follows Icp·R·Kvco/N, with Kvco the slope of the tuning curve at the lock point. The model bench took that slope from a cubic spline through its five sweep points (0.15 V, 2/7 of VDD, VDD/2, 5/7 of VDD and 0.55 V), and the mismatch bench's gain part from the parabola through the ladder's three levels. Both read high where a curve flattens between its points. At ff and N = 22 the spline gave 4.10 GHz/V and the parabola 4.74 GHz/V, against 3.63 GHz/V from runs 20 mV either side of the lock, so bandwidth_low at ff read 7.48 MHz in place of 6.62 MHz. The bandwidth rows were judged on a gain that the loop does not have.

## Fix

Both benches now run the chosen band once more at 20 mV below and above each lock vctrl and take Kvco as the slope of the chord between the two points (`fenring::measure::local_slope`). The lock stays where it was found, on the spline in the model bench and on the parabola in the mismatch part, so that the pump's currents are still read there. The model bench fails if the chord meets N·fref outside the pair. The mismatch part prints each such lock and their number, because a seed's parabola can miss its lock by a few millivolts (4 of 88 locks at ff, each within 3 mV of its pair, and none at tt).

The logic's gain trim still reads Kvco from its three counts, and the benches still pick the trim from those counts. The difference between that reading and the local slope is part of the loop's gain error, and the bandwidth rows now judge it.

The pair points are ordinary sweep points of `fenring::vcoband::sweeps`, 0.6 ns of start and six and a half periods at the rate of the band. In the mismatch part they take the sweep's step at 1.5 times their rate (`slope_rate_margin`), which moved the nominal's nine slopes at ss by at most 0.12% against the part's step for its other points and saved a fifth of their CPU. Runs of 12 ns of the same testbench (`fenring::vcoband::testbench`, each point alone in its deck at the sweep's step, the frequency from the rising edges after 4 ns, run folders build/kvco-long-C) check them:

| corner | band, pair (V) | bench's pair (GHz/V) | settled runs (GHz/V) | difference |
|---|---|---|---|---|
| tt | 7, 0.3315 and 0.3715 | 2.9937 | 3.0070 | -0.4% |
| tt | 6, 0.3118 and 0.3518 | 2.5461 | 2.5570 | -0.4% |
| ss | 13, 0.3634 and 0.4034 | 3.8607 | 3.8844 | -0.6% |
| ff | 4, 0.3139 and 0.3539 | 3.6216 | 3.6299 | -0.2% |
| ff, -40 °C, 0.665 V | 5, 0.3054 and 0.3454 | 2.0866 | 2.0909 | -0.2% |
| ss, -40 °C, 0.665 V | 13, 0.3181 and 0.3581 | 2.1079 | 1.8992 | +11.0% |

The short runs read 0.1 to 1% slow, because the bank's pulled-up plates settle for a few nanoseconds after the static start (`doc/notes/sweep-settling.md`). The error is nearly the same at both points of a pair and cancels in every pair checked except at the slow and cold crossing. There the two points of N = 21 read 0.87% and 0.71% slow over their first 2 ns and the chord 11% steep, while from 2 to 4 ns the same runs agree with the settled slope within 0.2%. Settled runs of all nine pairs at that crossing (build/kvco-long-ss-cold-all) differ from the bench's pairs by -1.7 to +3.0% at the other N. With the settled slopes in the same run's budget.json, `model/budget.py report` gives bandwidth_low 4.24 MHz there (N = 21) against the bench's 4.74 MHz, and peaking 1.28 dB. At the nominal ff lock of N = 22 the mismatch part's pair, whose runs are sized by its own floor, gives 3.632 GHz/V and the model bench's 3.622 GHz/V, and at N = 16, 18 and 20 the two agree within 0.4%.

## Results

Model on schematic block measurements. The model bench runs are `FENRING_JOBS=1 nice -n 10 tclsh benches/model.tcl C` (build/bench/model-C-1.5e-16), and the cold crossings `FENRING_JOBS=1 nice -n 10 signoff sim -j 1 signoff/fenring.toml model --corner C --at temp=-40 --at vdd=0.665 --out build/kvco-model-C-cold`. The mismatch gain part is `FENRING_JOBS=2 nice -n 10 tclsh benches/mismatch.tcl C gain` (build/bench/mismatch-C-1.5e-16, figures_gain.txt). The earlier figures come from the same commands before the change (`doc/model.md`, `doc/mismatch.md`, `doc/notes/bandwidth-cold-low-supply.md`).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth_low (MHz) | at least 6 | 7.91 → 7.11 | 8.61 → 8.16 | 7.48 → 6.62 |
| bandwidth_high (MHz) | at most 12 | 9.56 → 9.53 | 9.36 → 9.52 | 8.88 → 8.61 |
| peaking (dB) | at most 2 | 1.12 → 1.19 | 0.83 → 0.85 | 1.61 → 1.75 |
| peaking_trim_off (dB) | at most 2 | 1.16 → 1.24 | 0.86 → 0.89 | 1.68 → 1.83 |
| jitter (ps, model estimate) | at most 4 | | 1.750 → 1.759 | |
| bandwidth_low_cold_low_supply (MHz) | at least 6 | | 6.52 → 4.74 | 6.57 → 4.75 |
| bandwidth_low_mismatch (MHz) | at least 6 | 4.85 → 4.41 | 5.84 → 5.54 | 4.65 → 4.01 |
| bandwidth_high_mismatch (MHz) | at most 12 | 11.08 → 10.36 | 10.24 → 9.98 | 11.59 → 9.83 |
| peaking_mismatch (dB) | at most 2 | 1.53 → 1.64 | 1.04 → 1.07 | 2.28 → 2.56 |

Every nominal row at tt, ss and ff is still met, with 0.62 MHz left at ff. The cold crossings miss bandwidth_low_cold_low_supply at both corners. Their tuning curves are flat between about 0.29 and 0.38 V, where the local slope falls to 1.98 to 2.35 GHz/V while the spline read 2.59 to 3.13 GHz/V, and N = 17, 19, 21 and 23 lock there. For those N the trim's difference is 48 to 59 counts, which stands for 3.1 to 4.1 GHz/V, and the pump is set for that gain. The lowest bandwidth is 4.74 MHz at ss (N = 21, 2.11 GHz/V) and 4.75 MHz at ff (N = 21, 2.09 GHz/V), with 2.24 dB of peaking at ff. At the slow and cold crossing the pair of N = 21 itself still reads 11% steep (above), and the settled slopes give 4.24 MHz, so that row misses by more than the bench's figure shows.

The lowest bandwidth under mismatch stays with seed 1, whose weak dn source leads at lock, and more seeds now fall below 6 MHz at ff (seeds 1, 3, 4, 5, 7, 8 and 9). The highest bandwidth falls by 0.3 to 1.8 MHz. The lowest bandwidths of 4.36, 5.54 and 3.99 MHz at tt, ss and ff that signoff/pending gave for a local slope agree with these runs within 0.05 MHz.

## CPU

| run | before (s) | after (s) | ratio |
|---|---|---|---|
| model bench, tt | 109 | 139 | 1.28 |
| model bench, ff | 115 | 150 | 1.30 |
| model bench, ff, -40 °C, 0.665 V | 88 | 122 | 1.39 |
| mismatch gain part, tt | 555 | 720 | 1.30 |
| mismatch gain part, ss | 456 | 725 | 1.59 |
| mismatch gain part, ff | 464 | 687 | 1.48 |

The figures before come from the same commands on the commit before the change, run on the same machine during these runs (model bench at tt, ff and the fast cold crossing, gain part at ss, which gave 456 s as in its earlier record) or taken from `doc/mismatch.md` (gain part at tt and ff). The machine was shared with other runs at a load of 5 to 8, and a short run of 18 oscillator points repeated there took 10% less CPU the second time. The model bench's pairs add 18 oscillator runs, about 35 s. The gain part's pairs add 150 to 176 runs a corner, two for each seed and N that calibrates, and at ss, where the bands above 10 take the finest steps, they take it to about 1.6 times its CPU before the change. Settled pairs, run to 4 ns and measured from 2 ns, would double the pairs' cost, so they are not made.
