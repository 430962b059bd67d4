# Mismatch runs

The specification's mismatch is a threshold offset of 20 mV, one sigma, on every device. The ASAP7 models carry no mismatch samples, so the mismatch bench (`benches/mismatch.tcl`, `make mismatch CORNER=tt`) sets each device's `delvtrand` by an `alter` line before each run, from a fixed-seed normal draw. It runs seeds 1 to 10 and seed 0, which sets every offset to zero and gives the nominal.

A seed draws one splitmix64 stream (`fenring::mismatch::draws`, `doc/notes/mismatch-seed-draws.md`) over every drawn device of the loop in a fixed order: pfd, cp, vset, vco_bias, ring, the three banks and last the detector's bias cell pfd_bias (`fenring::mismatch::stream`). A block added later is drawn last, so that the older devices keep their draws. A bench or part takes the draws of the devices it runs from that stream, so seed k gives a device the same offset wherever it appears. The detector and pump come first in the order in which the pump bench draws them, so the pump bench's seeds are the same seeds. Before the loop-gain part each block group drew its own stream from the seed, so the first device of the oscillator drew what the first device of the detector drew, and the bank and tuning-gain results below, which predate the change, come from those earlier draws.

Every figure here is a schematic (transistor) figure, from ngspice with the ASAP7 BSIM-CMG models at the corner's process, supply and temperature, with 0.15 fF on every local net, except bandwidth and peaking, which the phase-domain model (`model/pll.py`) computes from the schematic measurements. Nothing is extracted. Each part writes `figures_PART.txt`, with its lines for each seed and the worst over the seeds, into `build/bench/mismatch-CORNER-1.5e-16`.

| bench part | devices offset | runs a seed |
|---|---|---|
| detector | all 38 of pfd and pfd_bias | pfd into cp at trim codes 0 and 15, vctrl at VDD/2 |
| bank | all 105 of vco_bias, ring and the three banks | 16 bands at 0.15 V, VDD/2 and 0.55 V, then the bands of 4.0 and 6.0 GHz at VDD/2 ± 20 mV, 2/7 and 5/7 of VDD |
| ends | all 105 of vco_bias, ring and the three banks | bands 0 and 15 at VDD/2 |
| gain | all 273 of pfd, cp, vset, vco_bias, ring and the three banks | the ladder's three levels, the bands that the search reads at the ladder's mid level, the chosen bands at its low and high levels, the pump's held currents at each lock point and trim, and pfd into cp pulsed at the seed's median trim and lock point |

## Summary

Worst over seeds 1 to 10 at each corner. The limits marked spec are the specification's, the others the design goals of this page. The detector figures come from the runs with the speed-tracking starving bias, and the end-band and loop-gain figures from the runs with the loop's single draw stream, before that change. The loop and calibration rows come from the gain and ends parts in the clean-clone sign-off run of commit ef677c5, with the bias's lvt transconductor, the local slope, the filter of 6.7 kΩ, 22.25 pF and 0.225 pF and the speed-tracking detector bias, and the seed tables under Loop gain results from the earlier runs named there. The bank and tuning-gain figures come from earlier runs with each block group's own stream: at ss and ff from the slvt header pair (`doc/notes/ring-header-offset.md`) with the bank's off units pulled up to VDD, and at tt from the first header pair (lvt, 42 nm) and the bank before its pull-ups.

| block | figure | limit or goal | tt | ss | ff | least margin |
|---|---|---|---|---|---|---|
| detector | dead zone | none (goal) | 0 ps | 0 ps | 0 ps | met |
| detector | gain of the steps at zero | at least 0.5 of its side's (goal) | 0.933 | 1.006 | 0.833 | 0.333 (ff, seed 1) |
| detector | narrowest / widest pulse | 30 to 50 ps (detector budget) | 35.67 / 43.91 ps | 38.37 / 44.64 ps | 34.22 / 43.68 ps | 4.22 ps (ff, seed 4) |
| detector | skew of up and dn pulses | none set | 1.0 ps | 1.9 ps | 0.8 ps | |
| bank | band not above the band below | none (goal) | none | none | none | met |
| bank | least band step | none set | 9.21% | 9.72% | 8.25% | |
| bank | overlap | at least 30% (spec) | 60.67% | 51.86% | 63.81% | 21.86% (ss, seed 3) |
| bank | bottom / top of coverage | 4.0 / 6.0 GHz (spec) | 2.28 / 10.31 GHz | 1.37 / 7.12 GHz | 3.836 / 17.49 GHz | 0.164 GHz (ff, seed 3) |
| calibration | seeds whose end band the rule refuses at N = 16 / 24 (rows end_band_mismatch_n16 and _n24) | none | not judged | 0 / 0 | 3 / 0 (seeds 6, 7, 8) | -3 seeds (ff, N = 16) |
| calibration | seeds ending in cal_fail at some N, by end band or trim table (row calibration_mismatch) | none | 1 (6) | 2 (6, 7) | 3 (6, 7, 8) | -3 seeds (ff) |
| loop | lowest bandwidth, N = 16 to 24 (row bandwidth_low_mismatch) | at least 6 MHz (spec) | 5.071 MHz | 6.031 MHz | 5.413 MHz | -0.929 MHz (tt, seed 1) |
| loop | highest bandwidth (row bandwidth_high_mismatch) | at most 12 MHz (spec) | 11.524 MHz | 10.398 MHz | 12.103 MHz | -0.103 MHz (ff, seed 2) |
| loop | highest peaking (row peaking_mismatch) | at most 2 dB (spec) | 1.515 dB | 0.961 dB | 2.164 dB | -0.164 dB (ff, seed 1) |
| gain | Kvco against the nominal | none set | -30.8 to +30.7% | -17.1 to +24.8% | -26.6 to +36.0% | |
| gain | Icp·Kvco/N after trim | ±24% (design review budget) | -11.7 to +6.5% | -7.5 to +6.0% | -11.8 to +9.7% | 12.2% (ff, seed 4) |
| gain | count difference in the trim table | 38 to 108 | 48 to 86 | 42 to 63 | 56 to 96 | 12 counts (ff, seed 5) |

With the lvt transconductor the gain part's count differences span 36 to 83 at tt, 32 to 66 at ss and 37 to 98 at ff over every seed and N, the seeds in cal_fail included (sign-off run of commit ef677c5). The gain rows above come from the bank part, which has not been run on that bias.

## Detector

The detector drives the pump, as in the loop. ref and div reach it through 200 Ω and a kit inverter, and vctrl is held at VDD/2 by a source, so the charge into it in each reference cycle is the pump's output. After one cycle of warm-up, the cycles run at phase errors of 0, -20, -10, -5, 5, 10 and 20 ps, the reference leading for a positive error. Only the detector's devices are offset, because the pump's own offsets belong to the pump bench.

The reset delay of a seed is the width of each output's pulse in the zero-error cycle, between its crossings of VDD/2 (`fenring::mismatch::zero_widths`). Both widths of both codes count, and the worst is the narrowest and the widest of all.

The dead zone comes from the charge against phase error (`fenring::mismatch::dead_zone`). Each side has its own gain, the slope between its two points farthest from zero, which is the up current for a leading reference and the dn current for a lagging one. A step between neighbouring errors is dead when its slope is under half its side's gain, or when it moves charge the wrong way. The dead zone is the width of the dead steps that run outward from zero with no live step between them, and a dead step beyond a live one is a bend of the curve. The smallest step is 5 ps, so a dead zone under 5 ps is not seen. The decks run with a largest step of 1 ps. At 3 ps a cycle's charge moved by up to 0.1 fC (4 ps of pump current) with the place of the clock edges on the step grid, which read as dead steps at ff (`doc/notes/pfd-dead-zone-step.md`).

The design goal is no dead zone at any seed, so the narrowest pulse must still turn the pump fully on. The reset delay's window is 30 to 50 ps (the architecture's budget for the detector).

## Bands

Each seed runs `fenring::vcoband::sweep`, the vco bench's sweep, over all 16 bands at 0.15 V, VDD/2 and 0.55 V with the seed's alter lines at the head of every deck. The oscillator is loaded as in the vco bench. At each voltage, every band must run faster than the band below it (`fenring::mismatch::steps_down`), and the least ratio of neighbouring bands over the three voltages is the seed's band step. The overlap is the vco bench's `overlap_pct` of the 0.15 to 0.55 V intervals, at least 30% of a band's span, and the coverage is the vco bench's, which must reach from 4.0 to 6.0 GHz.

## Tuning gain and gain trim

The loop's band for 4.0 GHz (N = 16) and for 6.0 GHz (N = 24) is the one that `fenring::vcoband::search` picks from the seed's own mid-window frequencies. The search applies the logic's end-band rule: band 0 is refused when its count over the 128 reference cycles of the final comparison exceeds 135, and band 15 when its count is below 121, each at the comparison's worst start (see End bands). A refused band ends the seed's calibration at that N in cal_fail. In that band the gain Kvco is the central difference over VDD/2 ± 20 mV (`fenring::mismatch::gain`). Its spread is the lowest and highest Kvco of the seeds against the nominal, in percent (`fenring::mismatch::spread_pct`).

The gain trim of fenring_ctrl forces vctrl to 2/7 and then 5/7 of VDD, counts divider edges over 256 reference cycles at each, and with the band's 128-cycle count at mid-window forms the trim difference at the lock point (`doc/logic.md`), which it looks up in `model/trim_table.txt`, whose rows run from 38 to 108 counts. A difference outside them also ends in cal_fail. The pump current is 20 uA times 2.5^(code/15). The bench takes the three frequencies of the seed's band at those voltages, forms the counts as the logic would (`fenring::tuning::calibration_counts`), and reads the code from the table (`fenring::tuning::trim_from_counts`). The loop gain after trim is taken as Icp·Kvco/N with Kvco at VDD/2, and its spread over the seeds against the nominal shows what the trim leaves.

The bench prints the number of seeds whose calibration ends in cal_fail at each ratio (cal_fail_seeds_n16 and cal_fail_seeds_n24). The goal is none, and the bench fails at its end when a seed or the nominal fails.

## End bands

The logic's final comparison counts divider edges as the difference of two samples of a free-running counter, 128 reference cycles apart. A band whose edges number x in that window therefore counts floor(x) or floor(x) + 1 by the phase of the start, and exactly x only when the edges fit the window exactly. The rule refuses band 0 on a high count and band 15 on a low one, so the bench judges band 0 at its higher count and band 15 at its lower (`fenring::mismatch::compare_counts`, `fenring::mismatch::end_band`). Band 0 at 4.23 GHz holds 135.36 edges for 4.0 GHz: it counts 135 on about two thirds of starts and 136 on the rest, and the bench refuses it, as the logic does on those starts. The band search of the bank and gain parts applies the same rule (`fenring::mismatch::search`).

The ends part (`tclsh benches/mismatch.tcl C ends`) runs only band 0 and band 15 of each seed at VDD/2 and judges them by the end-band rule, band 0 for 4.0 GHz and band 15 for 6.0 GHz. While the bands rise with the code, which the bank part checks, the search ends in band 0 whenever band 0 would be refused at N = 16, and in band 15 whenever band 15 would be refused at N = 24, so these two points decide the rule without a sweep. It prints both counts of each band, and end_band_fail_seeds_n16 and end_band_fail_seeds_n24. Sign-off runs it at ss and ff as the bench `mismatch`, whose two rows of the project's own (end_band_mismatch_n16 and end_band_mismatch_n24) allow no seed. The part stops only when the nominal's end band is refused, and leaves the seeds' counts to those rows. The trim table's range is judged in sign-off by the gain part (row calibration_mismatch).

With the loop's single draw stream and the worst start, the ends part (branch h-mismatch, `FENRING_JOBS=2 nice -n 10 tclsh benches/mismatch.tcl C ends`, schematic) refuses no seed at ss, where band 15 counts at least 131 or 132 for 6.0 GHz (seed 9, 6.148 GHz), 10 counts above the rule's 121 (78 s of CPU). At ff it refuses band 0 of seeds 6 and 7 for 4.0 GHz, at 4.325 and 4.627 GHz at mid-window (138 or 139 and 148 or 149 counts against the rule's 135), so end_band_mismatch_n16 misses at ff by two seeds (90 s of CPU). Both seeds refuse on their lower count as well, so the worst start is not what fails them. Their rings run fast with the new draws, and the gain part finds the same two seeds outside the trim table at most N. At every other seed band 0 counts 96 to 134 at ff (seed 8, 4.184 GHz, 133 or 134).

## Loop gain

The gain part (`tclsh benches/mismatch.tcl C gain`) follows each seed through its own calibration and gives the model the loop that calibration leaves at every N from 16 to 24. Every device of the detector, pump, ladder, ring, bias and bank carries the seed's offset, each block in its own decks.

1. The preset ladder (vset with the filter) is solved at each of its three selects, which gives the seed's low, mid and high levels, near 2/7, 1/2 and 5/7 of VDD.
2. The bands that the search reads for the nine targets are run at the seed's mid level, in rounds as in the model bench, and the search with the end-band rule at its worst start picks each N's band.
3. Each chosen band is run at the low and high levels. The three frequencies give the logic's counts (`fenring::tuning::calibration_counts`) and its code (`fenring::tuning::trim_from_counts`), both taken from `tcl/tuning.tcl` so that the trim law and the trim rule are the logic's. A refused end band or a count difference outside the trim table is a calibration that ends in cal_fail.
4. The lock point is where the parabola through the three points meets N times 250 MHz, and Kvco is its slope there (`fenring::mismatch::lock_point`). The model bench fits a spline through five points, 0.15 V and 0.55 V included. Where the tuning curve flattens in the middle of the window both read Kvco high at the lock (see Loop gain results).
5. The pump's up and dn currents are solved with each switch held on, at each N's code and lock point. The detector and pump then run pulsed at the seed's median code and lock point: a warm-up cycle, a cycle at zero error, and cycles with the reference 100 ps ahead and behind. These give the pulsed up and dn currents, each side's ratio of pulsed to held current, the charge of the zero-error cycle and the width of each detector output's pulse there. Each N's currents are its held currents times the seed's ratios.
6. At a lock point with a static offset only the leading pulse's width moves with phase, so the loop's gain is Iup when the reference leads and Idn when the divider leads. The zero-error charge at each N is the measured one moved by each side's change of current over its own pulse width (`fenring::mismatch::zero_charge`). A positive charge settles with the divider ahead, where dn leads, and a negative one with the reference ahead, where up leads, and the static phase is the charge over the leading current (`fenring::mismatch::leading`).
7. The model (`pll.Loop`, as the model bench builds it) takes the seed's Kvco at the lock, the leading side's current, the filter of the corner with its wire loads, and the sampling delay of half a reference period plus the mean of the seed's two pulse widths. It gives bandwidth, peaking and phase margin at every N.

The part prints every seed's ladder levels, its pump at the median point (currents, pulses and skew, zero-error charge), and at every N the band, counts, trim, the trim law's current, lock point, Kvco, up and dn currents, the leading side, the static phase, bandwidth and peaking. It ends with the nominal's lowest bandwidth, highest bandwidth and highest peaking over N beside the worst seed's (bw_low_mhz, bw_high_mhz and peaking_db), and the number of seeds whose calibration fails at some N (cal_fail_seeds). Sign-off runs the part at tt, ss and ff as the bench `mismatch_gain`, whose rows of the project's own (bandwidth_low_mismatch, bandwidth_high_mismatch, peaking_mismatch and calibration_mismatch) take the specification's 6 to 12 MHz and 2 dB and allow no failing seed.

## Detector results

The detector part at each corner with the speed-tracking starving bias (`doc/notes/pfd-reset-bias-tracking.md`) and the decks at a largest step of 1 ps (`FENRING_JOBS=1 nice -n 10 tclsh benches/mismatch.tcl C detector`, run folders build/bench/mismatch-C-1.5e-16, figures_detector.txt, schematic). The pulses are up / dn at zero phase error, the same at both codes unless given. The skew is the up pulse's width less the dn pulse's. The dead zone and the gain at zero are at code 0 / code 15, the gain being the lesser slope of the two 5 ps steps at zero error against its side's gain, where a step under 0.5 is dead.

| corner | seed | pulses (ps) | skew, code 0 / 15 (ps) | dead zone, code 0 / 15 (ps) | gain at zero, code 0 / 15 |
|---|---|---|---|---|---|
| tt | nominal | 38.1 / 38.3 | -0.2 / -0.2 | 0 / 0 | 0.98 / 1.02 |
| tt | 1 | 39.2 / 38.9 | 0.3 / 0.3 | 0 / 0 | 0.99 / 1.02 |
| tt | 2 | 38.6 / 38.7 | -0.1 / -0.1 | 0 / 0 | 0.98 / 1.01 |
| tt | 3 | 38.6 / 37.8 | 0.8 / 0.8 | 0 / 0 | 1.00 / 1.02 |
| tt | 4 | 36.5 / 35.7 | 0.8 / 0.8 | 0 / 0 | 0.97 / 1.01 |
| tt | 5 | 39.2 / 40.2 | -1.0 / -1.0 | 0 / 0 | 1.02 / 1.03 |
| tt | 6 | 42.3 / 42.0 | 0.2 / 0.2 | 0 / 0 | 0.93 / 0.99 |
| tt | 7 | 37.1 / 37.8 | -0.7 / -0.7 | 0 / 0 | 0.98 / 1.02 |
| tt | 8 | 39.9 / 40.1 | -0.2 / -0.2 | 0 / 0 | 0.99 / 1.04 |
| tt | 9 | 35.7 / 36.5 | -0.8 / -0.8 | 0 / 0 | 0.96 / 1.02 |
| tt | 10 | 43.3 / 43.9 | -0.6 / -0.6 | 0 / 0 | 1.01 / 1.03 |
| ss | nominal | 40.5 / 40.9 | -0.4 / -0.4 | 0 / 0 | 1.02 / 1.03 |
| ss | 1 | 41.6 / 41.3 | 0.3 / 0.3 | 0 / 0 | 1.01 / 1.02 |
| ss | 2 | 42.2 / 42.4 | -0.2 / -0.2 | 0 / 0 | 1.03 / 1.03 |
| ss | 3 | 40.8 / 40.5 | 0.4 / 0.4 | 0 / 0 | 1.01 / 1.03 |
| ss | 4 | 40.3 / 39.5 | 0.8 / 0.8 | 0 / 0 | 1.03 / 1.04 |
| ss | 5 | 41.1 / 42.7 | -1.7 / -1.7 | 0 / 0 | 1.04 / 1.05 |
| ss | 6 | 44.2 / 43.7 | 0.5 / 0.5 | 0 / 0 | 1.01 / 1.01 |
| ss | 7 | 40.3 / 41.7 | -1.4 / -1.4 | 0 / 0 | 1.03 / 1.04 |
| ss | 8 | 41.8 / 42.9 | -1.1 / -1.1 | 0 / 0 | 1.02 / 1.04 |
| ss | 9 | 38.4 / 40.2 | -1.8 / -1.9 | 0 / 0 | 1.03 / 1.05 |
| ss | 10 | 44.1 / 44.6 | -0.5 / -0.5 | 0 / 0 | 1.05 / 1.04 |
| ff | nominal | 37.6 / 37.7 | -0.1 / -0.1 | 0 / 0 | 0.96 / 1.01 |
| ff | 1 | 38.5 / 38.2 | 0.3 / 0.3 | 0 / 0 | 0.83 / 0.97 |
| ff | 2 | 37.1 / 37.1 | -0.1 / -0.1 | 0 / 0 | 1.00 / 1.02 |
| ff | 3 | 38.4 / 37.7 | 0.8 / 0.8 | 0 / 0 | 0.91 / 1.01 |
| ff | 4 | 35.0 / 34.2 | 0.7 / 0.7 | 0 / 0 | 0.94 / 1.03 |
| ff | 5 | 39.3 / 40.2 | -0.8 / -0.8 | 0 / 0 | 0.97 / 1.03 |
| ff | 6 | 42.1 / 42.0 | 0.0 / 0.0 | 0 / 0 | 0.95 / 1.01 |
| ff | 7 | 36.1 / 36.7 | -0.5 / -0.5 | 0 / 0 | 0.90 / 0.96 |
| ff | 8 | 39.2 / 39.2 | -0.1 / -0.1 | 0 / 0 | 0.88 / 0.95 |
| ff | 9 | 35.0 / 35.5 | -0.5 / -0.5 | 0 / 0 | 0.88 / 0.96 |
| ff | 10 | 43.1 / 43.7 | -0.6 / -0.6 | 0 / 0 | 0.87 / 0.96 |

| corner | narrowest pulse | widest pulse | margin to 30 and 50 ps | largest skew | dead zone | least gain at zero | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 35.67 ps (seed 4) | 43.91 ps (seed 10) | 5.67 ps | 1.0 ps (seed 5) | 0 ps | 0.933 (seed 6, code 0) | 1020 |
| ss | 38.37 ps (seed 9) | 44.64 ps (seed 10) | 5.36 ps | 1.9 ps (seed 9) | 0 ps | 1.006 (seed 1, code 0) | 1039 |
| ff | 34.22 ps (seed 4) | 43.68 ps (seed 10) | 4.22 ps | 0.8 ps (seed 5) | 0 ps | 0.833 (seed 1, code 0) | 980 |

Every pulse of every seed lies inside the detector's 30 to 50 ps budget at every corner, with at least 4.22 ps to spare (ff, seed 4), and no step at zero is dead. Before the change the part gave 36.61 to 48.05 ps at tt, 41.28 to 50.36 ps at ss and 31.69 to 44.19 ps at ff, and a dead step of 5 ps at ff, which came from the decks' former largest step of 3 ps (`doc/notes/pfd-dead-zone-step.md`). The skew between the detector's outputs stays under 2 ps at every seed and corner, as before, so the detector is not what moves the pump's lock point.

At the crossings of slow and cold (ss, 0.665 V, -40 C, passives +20%) and fast and hot at low supply (ff, 0.665 V, 125 C, passives -20%), the part with seeds 4 and 5 and the nominal (`... ss detector -seeds "4 5" -at vdd=0.665 -at temp=-40 -at rscale=1.2 -at cscale=1.2` and its ff twin, 261 and 256 s of CPU) gave 44.92 to 53.56 ps and 30.95 to 33.40 ps, with no dead step. A scratch deck of every seed puts the widest pulse slow and cold at 64.5 ps (seed 10), against 92.9 ps with the former bias, and the narrowest fast and hot at 30.2 ps (seed 9), against 31.5 ps. The budget is therefore not held at the slow and cold crossing.

The pump bench prints each seed's currents, static phase and skew at each of its three points. Its skew is each side's charge in the locked cycle over the current its source sends into the dump before the pulse, less the phase, so it holds whatever the pump delivers apart from that current: the switching from dump to output, and any difference between the dumped and the delivered current. With seed 9's offsets at ff the gain part finds the up source delivering 55.8 uA into vctrl at trim 1, both held and pulsed, against 25.2 uA on the dn side, where the pump bench reads 33.3 and 30.6 uA in the dump at trim 5. The loop-gain part takes the pump in through the measured zero-error charge and the currents delivered into vctrl, not through that skew. A shorter coincident pulse gives the pump's mismatch less time, so the change moves the pump bench's skew and static phase a little, seed for seed with the same draws (`FENRING_JOBS=1 nice -n 10 tclsh benches/pump.tcl C`, schematic):

| figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| spur_dbc | -77.52 | -79.11 | -56.93 | -57.47 |
| nominal's static phase at 0.15 V / mid-window / 0.55 V (ps) | -8.89 / -4.69 / 11.10 | -8.54 / -4.87 / 10.16 | -3.57 / -1.48 / -3.36 | -3.41 / -1.46 / -3.37 |
| worst seed's static phase at the three points (ps) | -53.35 / -44.01 / -30.43 | -49.05 / -40.69 / -27.98 | -94.85 / -76.88 / -73.64 | -93.26 / -74.90 / -71.37 |
| worst seed's skew at the three points (ps) | 40.15 / 36.25 / 27.00 | 36.78 / 33.69 / 25.04 | 71.56 / 67.72 / 70.29 | 70.07 / 66.34 / 68.73 |
| leak_na | -8.797 | -8.797 | -0.6394 | -0.6939 |
| release_charge_fc_0, _1 | 0.5491, 0.5795 | 0.5499, 0.5815 | 0.9945, 1.009 | 0.9948, 1.009 |
| lock_residual_pct | 1.966 | 2.11 | 0.3222 | 6.837 |
| CPU (s) | 202 | 187 | 215 | 290 |

The runs before the change are of the commit before it, in a copy of that tree. The worst seed at ff is seed 9 in both, whose pump carries the skew of about 70 ps, and the detector's own skew under the same offsets is under 1 ps. A detector change cannot remove that skew; it lies in the pump.

## Band results

These runs predate the loop's single draw stream. Each block group then drew its own stream from the seed, so their seed k carries other offsets on the oscillator than seed k of the ends and gain parts.

The step is the least ratio of neighbouring bands over the three voltages, less one. The coverage is from 0.15 V in the lowest band to 0.55 V in the highest.

| corner | seed | least band step (%) | overlap (%) | coverage (GHz) |
|---|---|---|---|---|
| tt | nominal | 9.94 | 66.06 | 1.8482 to 11.5566 |
| tt | 1 | 9.70 | 67.40 | 1.9554 to 12.1761 |
| tt | 2 | 10.05 | 64.25 | 1.8132 to 11.1844 |
| tt | 3 | 9.21 | 60.92 | 2.2781 to 13.1160 |
| tt | 4 | 9.43 | 60.67 | 2.2513 to 12.9511 |
| tt | 5 | 10.24 | 72.68 | 1.4595 to 10.3844 |
| tt | 6 | 10.22 | 70.66 | 1.5252 to 10.4222 |
| tt | 7 | 10.14 | 71.30 | 1.4982 to 10.3100 |
| tt | 8 | 9.84 | 65.98 | 1.8629 to 11.5670 |
| tt | 9 | 9.95 | 65.55 | 1.8553 to 11.4961 |
| tt | 10 | 10.33 | 68.54 | 1.5634 to 10.4394 |
| ss | nominal | 10.37 | 57.16 | 1.1912 to 7.5499 |
| ss | 1 | 9.91 | 59.65 | 1.2384 to 7.9055 |
| ss | 2 | 10.50 | 55.07 | 1.1647 to 7.3280 |
| ss | 3 | 9.72 | 51.86 | 1.3694 to 8.2814 |
| ss | 4 | 9.91 | 53.71 | 1.3381 to 8.1396 |
| ss | 5 | 10.44 | 64.27 | 1.0722 to 7.2757 |
| ss | 6 | 10.42 | 59.72 | 1.1133 to 7.2506 |
| ss | 7 | 10.39 | 63.99 | 1.0408 to 7.1242 |
| ss | 8 | 10.29 | 57.70 | 1.1777 to 7.5178 |
| ss | 9 | 10.32 | 54.74 | 1.2084 to 7.5528 |
| ss | 10 | 10.55 | 59.16 | 1.0993 to 7.1415 |
| ff | nominal | 9.08 | 69.84 | 3.1285 to 19.3759 |
| ff | 1 | 8.74 | 69.99 | 3.2735 to 20.1962 |
| ff | 2 | 9.21 | 68.51 | 3.0674 to 18.7388 |
| ff | 3 | 8.25 | 63.81 | 3.8356 to 21.7595 |
| ff | 4 | 8.45 | 63.96 | 3.7643 to 21.3539 |
| ff | 5 | 9.48 | 76.16 | 2.4088 to 17.4882 |
| ff | 6 | 9.35 | 74.06 | 2.6176 to 17.7740 |
| ff | 7 | 9.33 | 74.29 | 2.5623 to 17.6801 |
| ff | 8 | 8.99 | 69.02 | 3.1674 to 19.4290 |
| ff | 9 | 9.05 | 69.40 | 3.1257 to 19.2891 |
| ff | 10 | 9.49 | 72.37 | 2.6743 to 17.6658 |

Every band runs faster than the band below it at every voltage, seed and corner, with at least 8.25% between neighbours (ff, seed 3). The least overlap is 60.67% at tt (seed 4), 51.86% at ss (seed 3) and 63.81% at ff (seed 3), against the specification's 30%. Every seed covers 4.0 to 6.0 GHz. The tightest end is the bottom at ff, 3.836 GHz at seed 3 and 3.764 GHz at seed 4, where the nominal has 0.87 GHz to spare. At ss the lowest top is 7.12 GHz (seed 7).

The range moves with the seed, at ff its bottom from 2.41 to 3.84 GHz against 3.13 GHz in the nominal. It follows the offset between the ring's header `Nhead` and its copy in the bias `Nrefhead`, a 1 to 1 mirror: seeds 3 and 4 (Nhead 22.8 and 30.4 mV above Nrefhead) are fastest at every corner, and seeds 5, 6, 7 and 10 (27.2, 38.8, 19.1 and 25.0 mV below) slowest. The 20 mV of the specification applies to every device whatever its size, so the ring's header (312 fins) and its copy carry the same offset as a minimum device. With the first pair, an lvt device at 42 nm, the bottom at ff spread from 2.20 to 3.91 GHz. The slvt pair at 84 nm has more overdrive at the same gate voltage and moves the ring about a quarter less for the same offset (`doc/notes/ring-header-offset.md`).

## Tuning gain results

These runs predate the loop's single draw stream. Each block group then drew its own stream from the seed, so their seed k carries other offsets on the oscillator than seed k of the ends and gain parts.

Kvco is at VDD/2 in the band that the search picks, and its change is against the nominal's Kvco in the nominal's band at the same corner. The counts are the gain trim's count difference, and the last column of each target is Icp·Kvco/N after that trim, against the nominal's.

| corner | seed | band, 4.0 GHz | Kvco (GHz/V) | change (%) | counts | trim | after trim (%) | band, 6.0 GHz | Kvco (GHz/V) | change (%) | counts | trim | after trim (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | nominal | 6 | 2.753 | +0.0 | 63 | 7 | +0.0 | 10 | 4.125 | +0.0 | 62 | 7 | +0.0 |
| tt | 1 | 6 | 2.903 | +5.4 | 67 | 6 | -0.8 | 10 | 4.277 | +3.7 | 67 | 6 | -2.5 |
| tt | 2 | 6 | 2.394 | -13.0 | 57 | 9 | -1.7 | 10 | 3.587 | -13.0 | 57 | 9 | -1.8 |
| tt | 3 | 4 | 2.392 | -13.1 | 51 | 10 | +4.4 | 8 | 3.657 | -11.3 | 52 | 10 | +6.5 |
| tt | 4 | 4 | 1.905 | -30.8 | 48 | 11 | -11.7 | 8 | 2.899 | -29.7 | 48 | 11 | -10.3 |
| tt | 5 | 8 | 3.541 | +28.6 | 86 | 2 | -5.2 | 12 | 5.235 | +26.9 | 84 | 2 | -6.5 |
| tt | 6 | 8 | 3.597 | +30.7 | 81 | 3 | +2.3 | 12 | 5.323 | +29.0 | 80 | 3 | +1.1 |
| tt | 7 | 8 | 3.469 | +26.0 | 82 | 3 | -1.3 | 12 | 5.105 | +23.8 | 80 | 3 | -3.1 |
| tt | 8 | 6 | 2.603 | -5.4 | 62 | 7 | -5.5 | 10 | 3.899 | -5.5 | 61 | 8 | +0.5 |
| tt | 9 | 6 | 2.794 | +1.5 | 62 | 7 | +1.5 | 10 | 4.182 | +1.4 | 62 | 7 | +1.4 |
| tt | 10 | 8 | 3.019 | +9.7 | 75 | 4 | -8.7 | 12 | 4.470 | +8.4 | 73 | 5 | -4.1 |
| ss | nominal | 10 | 2.564 | +0.0 | 50 | 11 | +0.0 | 14 | 3.637 | +0.0 | 47 | 12 | +0.0 |
| ss | 1 | 10 | 2.805 | +9.4 | 55 | 9 | -3.2 | 14 | 3.943 | +8.4 | 51 | 10 | -4.1 |
| ss | 2 | 11 | 2.543 | -0.8 | 51 | 10 | -6.7 | 14 | 3.275 | -10.0 | 44 | 13 | -4.3 |
| ss | 3 | 9 | 2.404 | -6.2 | 45 | 13 | +5.9 | 13 | 3.495 | -3.9 | 44 | 13 | +2.2 |
| ss | 4 | 9 | 2.126 | -17.1 | 43 | 13 | -6.3 | 13 | 3.101 | -14.7 | 42 | 14 | -3.6 |
| ss | 5 | 11 | 3.200 | +24.8 | 63 | 7 | -2.3 | 15 | 4.458 | +22.6 | 58 | 8 | -4.0 |
| ss | 6 | 11 | 2.953 | +15.2 | 56 | 9 | +1.9 | 15 | 4.030 | +10.8 | 52 | 10 | -1.9 |
| ss | 7 | 11 | 3.148 | +22.8 | 62 | 7 | -3.9 | 15 | 4.276 | +17.6 | 57 | 9 | -2.1 |
| ss | 8 | 10 | 2.526 | -1.5 | 50 | 11 | -1.5 | 14 | 3.576 | -1.7 | 48 | 11 | -7.5 |
| ss | 9 | 10 | 2.484 | -3.1 | 48 | 11 | -3.1 | 14 | 3.515 | -3.4 | 45 | 13 | +2.7 |
| ss | 10 | 11 | 2.626 | +2.4 | 53 | 10 | -3.7 | 15 | 3.659 | +0.6 | 50 | 11 | -5.3 |
| ff | nominal | 0 | 2.660 | +0.0 | 67 | 6 | +0.0 | 4 | 4.007 | +0.0 | 68 | 6 | +0.0 |
| ff | 1 | 0 | 2.774 | +4.3 | 71 | 5 | -1.9 | 4 | 4.195 | +4.7 | 72 | 5 | -1.5 |
| ff | 2 | 1 | 2.524 | -5.1 | 68 | 6 | -5.1 | 5 | 3.803 | -5.1 | 68 | 6 | -5.1 |
| ff | 3 | 0, refused (count 145) |  |  |  | fails |  | 3 | 3.890 | -2.9 | 60 | 8 | +9.7 |
| ff | 4 | 0, refused (count 142) |  |  |  | fails |  | 3 | 2.943 | -26.6 | 56 | 9 | -11.8 |
| ff | 5 | 2 | 3.528 | +32.6 | 96 | 0 | -8.1 | 6 | 5.300 | +32.3 | 96 | 0 | -8.3 |
| ff | 6 | 2 | 3.617 | +36.0 | 90 | 1 | +0.2 | 6 | 5.435 | +35.6 | 90 | 1 | -0.1 |
| ff | 7 | 2 | 3.413 | +28.3 | 89 | 1 | -5.5 | 6 | 5.122 | +27.8 | 90 | 1 | -5.8 |
| ff | 8 | 0 | 2.441 | -8.2 | 66 | 6 | -8.2 | 4 | 3.690 | -7.9 | 66 | 6 | -7.9 |
| ff | 9 | 0 | 2.733 | +2.7 | 67 | 6 | +2.7 | 4 | 4.123 | +2.9 | 67 | 6 | +2.9 |
| ff | 10 | 2 | 2.922 | +9.8 | 83 | 3 | -8.5 | 6 | 4.389 | +9.5 | 83 | 3 | -8.8 |

The seeds move Kvco by -30.8 to +30.7% at tt, -17.1 to +24.8% at ss and -26.6 to +36.0% at ff, over both targets, against -16.9 to +36.2% at ss and -32.7 to +42.4% at ff with the first header pair. At seeds 3 to 7 they follow the same header offset, which scales the ring's current and so the frequency of every band. A faster ring meets a target in a lower band, where the gain is lower.

The gain trim sees the same change in its count difference and moves the pump current against it. After the trim, Icp·Kvco/N stays within -11.7 to +6.5% of the nominal at tt, -7.5 to +6.0% at ss and -11.8 to +9.7% at ff, inside the ±24% that the design review budgets for count, rounding and curvature. What the trim leaves is its own step of 6.3% and the difference between the gain at VDD/2 and the 2/7 to 5/7 chord that it counts over.

Every count difference stays inside the trim table, whose code 0 row now reaches 108 (`doc/notes/trim-range-mismatch.md`): 48 to 86 at tt, 42 to 63 at ss and 56 to 96 at ff. With the first header pair seed 5 counted 101 at ff, beyond the table's former end at 99. These are plain count differences, taken before the trim read the gain at the lock point (`doc/logic.md`). With that trim and the enlarged bank units, the bank part at ff was run again for the three seeds of highest gain (`tclsh benches/mismatch.tcl ff bank -seeds "5 6 7"`, 655 s of CPU). Their trim differences were 88 to 99 (seed 5 at N = 24 the highest, where the plain difference is 96), and the nominal's 70 and 68, so every one stays inside the table and no seed ends in cal_fail.

At ff, seeds 3 and 4 put band 0 at 4.548 and 4.462 GHz at mid-window, so band 0 counts 145 and 142 for 4.0 GHz and the end-band rule refuses it (more than 135). Their calibration at N = 16 ends in cal_fail, although band 0 reaches 4.0 GHz lower in the window, and the bench fails. No seed fails at N = 24 at ff, and none at ss. Units 10 to 14 of the bank were then enlarged, which lowers band 0 by about 8% and moves the bands from 5 up by about 0.2% through the larger off switches, and the ends part at ff gives band 0 at most 4.172 GHz (seed 3, 133 counts), so no seed fails (`doc/notes/ring-header-offset.md`). The bank part was not run again with the enlarged units. The ends part agrees: at ss band 15 counts at least 127 for 6.0 GHz (seed 7, 5.990 GHz), 6 counts above the rule's 121, and at ff band 0 counts 104 to 128 at every other seed (`doc/notes/ring-header-offset.md`).

## Loop gain results

The gain part was not run again after the detector's starving bias changed (`doc/notes/pfd-reset-bias-tracking.md`), so its pulses are those of the former bias, about 4 ps wider at tt and ss. The gain part at each corner (`FENRING_JOBS=2 nice -n 10 tclsh benches/mismatch.tcl C gain`, run folders build/bench/mismatch-C-1.5e-16, figures_gain.txt). The figures are the model's, fed with each seed's schematic block measurements. Over N = 16 to 24 each row gives the bands and trim codes that calibration chose, Kvco at the lock points from two runs of the seed's ring 20 mV either side of each lock, the parabola's Kvco that the trim reads, the range of the up and dn currents at those points, the side that leads, the static phase, the pulses of the detector's outputs at zero error (median point), and the range of bandwidth and the highest peaking. A seed that ends in cal_fail at some N has figures only at the others.

| rows of the project's own | limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth_low_mismatch (MHz), nominal beside | at least 6 | 4.411 (seed 1, N = 18), nominal 7.059 | 5.539 (seed 1, N = 24), nominal 7.878 | 4.005 (seed 1, N = 23), nominal 6.593 |
| bandwidth_high_mismatch (MHz) | at most 12 | 10.363 (seed 8, N = 18), nominal 9.689 | 9.985 (seed 10, N = 20), nominal 9.934 | 9.833 (seed 8, N = 20), nominal 8.041 |
| peaking_mismatch (dB) | at most 2 | 1.640 (seed 1, N = 18), nominal 1.197 | 1.073 (seed 1, N = 24), nominal 0.870 | 2.559 (seed 1, N = 23), nominal 1.759 |
| calibration_mismatch (seeds) | 0 | 2 (6, 7) | 3 (6, 7, 8) | 2 (6, 7) |
| CPU of the part (s) | | 720 | 725 | 687 |

These runs had the filter of 6 kΩ, 30 pF and 1 pF, as have the seed tables below. With the present filter of 6.7 kΩ, 22.25 pF and 0.225 pF (`doc/notes/loop-lock-window.md`), the gain part (`FENRING_JOBS=1 nice -n 10 tclsh benches/mismatch.tcl C gain`, branch h-loop-2, 509, 479 and 542 s of CPU at tt, ss and ff) picks the same bands, trims and leading sides, and gives the rows below.

| rows with the present filter | limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth_low_mismatch (MHz) | at least 6 | 5.178 (seed 1, N = 16), nominal 8.584 | 5.876 (seed 1, N = 17), nominal 8.495 | 5.168 (seed 1, N = 20), nominal 9.059 |
| bandwidth_high_mismatch (MHz) | at most 12 | 10.977 (seed 2, N = 22), nominal 9.759 | 10.043 (seed 2, N = 22), nominal 9.179 | 11.934 (seed 2, N = 19), nominal 9.953 |
| peaking_mismatch (dB) | at most 2 | 1.490 (seed 1, N = 16), nominal 1.010 | 0.980 (seed 1, N = 17), nominal 0.750 | 2.251 (seed 1, N = 20), nominal 1.435 |

### tt

| seed | bands | trims | Kvco (GHz/V) | parabola (GHz/V) | up / dn (uA) | leads | static phase (ps) | pulses up / dn (ps) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 6 to 10 | 6 to 8 | 2.56 to 4.44 | 3.11 to 4.64 | 29.2-33.0 / 29.2-33.1 | dn | -1.8 to -1.5 | 41.9 / 42.0 | 7.06 to 9.69 | 1.20 |
| 1 | 6 to 10 | 4 to 6 | 3.55 to 5.33 | 3.75 to 5.58 | 27.2-30.4 / 15.1-17.3 | dn | -55.3 to -50.5 | 42.6 / 42.3 | 4.41 to 4.97 | 1.64 |
| 2 | 6 to 10 | 6 to 8 | 2.58 to 4.26 | 3.21 to 4.76 | 33.9-38.4 / 33.6-37.2 | dn | -2.8 to -1.6 | 39.2 / 39.3 | 7.95 to 10.26 | 1.11 |
| 3 | 5 to 9 | 8 to 10 | 2.30 to 3.81 | 2.83 to 4.23 | 27.4-29.6 / 40.8-44.4 | up | 17.1 to 19.8 | 45.7 / 44.9 | 5.25 to 7.02 | 1.45 |
| 4 | 6 to 10 | 6 to 7 | 3.16 to 4.66 | 3.42 to 5.11 | 22.5-24.1 / 24.1-25.9 | dn, up | -0.8 to 0.2 | 36.9 / 36.2 | 5.95 to 7.36 | 1.33 |
| 5 | 5 to 9 | 9 to 10 | 2.34 to 3.48 | 2.73 to 4.12 | 41.6-43.9 / 26.4-28.4 | dn | -34.0 to -31.2 | 46.7 / 47.8 | 5.20 to 5.97 | 1.46 |
| 6 | | | | | | | | cal_fail at every N | |
| 7 | 4 to 6 | 15 to 15 | 2.02 to 2.32 | 1.90 to 2.40 | 43.5-43.7 / 38.2-38.4 | dn | -6.6 to -6.5 | 40.7 / 41.4 | 5.81 to 6.30 (cal_fail at N = 16, 18, 19, 20, 22, 23, 24) | 1.36 |
| 8 | 4 to 8 | 11 to 14 | 1.65 to 3.09 | 2.18 to 3.27 | 46.5-54.7 / 41.1-48.4 | dn | -5.8 to -4.9 | 42.0 / 42.2 | 6.41 to 10.36 | 1.27 |
| 9 | 7 to 11 | 3 to 7 | 2.90 to 5.88 | 3.56 to 6.00 | 41.0-46.7 / 20.8-25.6 | dn | -74.0 to -61.1 | 39.4 / 40.2 | 5.85 to 7.45 | 1.35 |
| 10 | 5 to 8 | 9 to 10 | 2.52 to 4.30 | 2.65 to 4.17 | 54.7-58.0 / 35.1-37.3 | dn | -26.7 to -24.3 | 43.1 / 43.6 | 7.93 to 9.21 | 1.11 |

### ss

| seed | bands | trims | Kvco (GHz/V) | parabola (GHz/V) | up / dn (uA) | leads | static phase (ps) | pulses up / dn (ps) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 10 to 14 | 10 to 12 | 2.72 to 3.90 | 2.90 to 3.98 | 28.4-31.3 / 28.5-31.4 | dn | -2.4 to -1.9 | 45.0 / 45.3 | 7.88 to 9.93 | 0.87 |
| 1 | 11 to 15 | 7 to 10 | 3.01 to 4.44 | 3.19 to 4.46 | 23.9-28.0 / 16.9-20.3 | dn | -27.7 to -24.5 | 45.8 / 45.4 | 5.54 to 6.29 | 1.07 |
| 2 | 10 to 14 | 9 to 12 | 2.63 to 3.58 | 2.89 to 3.94 | 29.8-35.0 / 29.8-33.2 | dn | -4.8 to -1.6 | 44.0 / 44.2 | 8.21 to 9.85 | 0.85 |
| 3 | 10 to 14 | 11 to 15 | 2.12 to 3.39 | 2.31 to 3.40 | 30.3-34.2 / 36.1-39.9 | up | 5.3 to 7.6 | 47.7 / 47.3 | 7.05 to 9.38 | 0.93 |
| 4 | 11 to 15 | 7 to 11 | 2.87 to 4.29 | 3.04 to 4.24 | 20.2-24.4 / 20.7-25.8 | dn, up | -1.5 to 1.1 | 41.7 / 41.0 | 6.36 to 8.03 | 0.99 |
| 5 | 10 to 14 | 11 to 14 | 2.34 to 3.68 | 2.55 to 3.65 | 34.9-40.2 / 24.6-30.1 | dn | -24.3 to -19.1 | 48.4 / 50.1 | 6.01 to 7.45 | 1.02 |
| 6 | | | | | | | | cal_fail at every N | |
| 7 | | | | | | | | cal_fail at every N | |
| 8 | 10 to 12 | 14 to 15 | 2.24 to 2.52 | 2.31 to 2.77 | 41.7-44.0 / 38.1-40.3 | dn | -4.4 to -4.0 | 45.3 / 46.4 | 7.56 to 8.92 (cal_fail at N = 16, 17, 19, 21, 23, 24) | 0.89 |
| 9 | 11 to 15 | 7 to 11 | 2.81 to 4.74 | 3.04 to 4.72 | 35.0-40.0 / 21.1-25.8 | dn | -43.8 to -36.2 | 42.6 / 44.4 | 6.63 to 7.74 | 0.96 |
| 10 | 9 to 13 | 11 to 14 | 2.65 to 3.76 | 2.53 to 3.62 | 40.6-45.8 / 31.2-34.8 | dn | -17.5 to -14.5 | 46.3 / 46.7 | 8.76 to 9.98 | 0.82 |

### ff

| seed | bands | trims | Kvco (GHz/V) | parabola (GHz/V) | up / dn (uA) | leads | static phase (ps) | pulses up / dn (ps) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 1 to 5 | 4 to 6 | 2.83 to 4.42 | 3.48 to 5.09 | 33.9-38.1 / 33.7-37.9 | dn | -1.6 to -1.4 | 37.6 / 37.7 | 6.59 to 8.04 | 1.76 |
| 1 | 2 to 5 | 2 to 3 | 3.47 to 5.47 | 4.13 to 6.22 | 33.2-35.1 / 15.2-16.6 | dn | -92.3 to -85.6 | 38.2 / 37.9 | 4.00 to 4.43 | 2.56 |
| 2 | 1 to 5 | 4 to 5 | 2.99 to 4.63 | 3.71 to 5.56 | 42.1-45.0 / 40.1-43.0 | dn | -3.6 to -2.8 | 34.3 / 34.4 | 8.01 to 9.53 | 1.54 |
| 3 | 1 to 4 | 5 to 8 | 2.52 to 4.02 | 2.77 to 4.62 | 25.9-30.2 / 47.2-54.1 | up | 30.2 to 31.6 | 41.8 / 41.0 | 4.89 to 5.94 | 2.19 |
| 4 | 1 to 5 | 4 to 5 | 3.29 to 5.08 | 3.66 to 5.56 | 24.5-26.8 / 27.2-29.7 | up | 0.3 to 1.1 | 32.2 / 31.6 | 5.51 to 6.45 | 2.00 |
| 5 | 0 to 4 | 8 to 9 | 2.35 to 3.95 | 2.88 to 4.38 | 51.3-54.4 / 30.2-32.8 | dn | -40.8 to -37.7 | 43.0 / 43.8 | 4.90 to 6.06 | 2.19 |
| 6 | 2 to 2 | 15 to 15 | 2.50 to 2.50 | 2.45 to 2.45 | 56.3-56.3 / 59.2-59.2 | up | 3.0 to 3.0 | 41.7 / 41.5 | 7.60 to 7.60 (cal_fail at N = 16, 17, 18, 19, 20, 22, 23, 24) | 1.60 |
| 7 | 0 to 2 | 14 to 15 | 1.85 to 2.64 | 2.18 to 2.80 | 50.3-57.1 / 42.9-49.0 | dn | -5.9 to -5.4 | 36.3 / 36.7 | 4.88 to 6.07 (cal_fail at N = 16, 17, 22) | 2.19 |
| 8 | 0 to 3 | 11 to 13 | 1.76 to 3.19 | 2.28 to 3.53 | 62.3-67.6 / 53.3-57.9 | dn | -6.2 to -5.4 | 37.6 / 37.7 | 5.83 to 9.83 | 1.92 |
| 9 | 2 to 6 | 0 to 3 | 3.73 to 5.66 | 4.59 to 6.67 | 55.5-57.3 / 24.9-26.5 | dn | -96.0 to -90.5 | 35.3 / 35.8 | 5.47 to 8.33 | 2.01 |
| 10 | 0 to 3 | 8 to 9 | 2.65 to 4.29 | 2.89 to 4.34 | 76.0-80.3 / 42.4-45.3 | dn | -33.2 to -29.9 | 38.9 / 39.2 | 8.01 to 9.05 | 1.54 |

The lowest bandwidth comes at every corner from seed 1, whose dn current is about half its up current (16.0 against 28.8 uA at tt, N = 18, 15.3 against 33.3 uA at ff, N = 23). The pump then adds charge at zero error, the loop settles with the divider ahead by 50 to 92 ps, and only the dn pulse moves with phase, so the loop's gain is set by the weak side. The trim counted Kvco alone and chose codes 4 to 6 at tt and 2 to 3 at ff for this seed's high Kvco, which leaves its dn current lower still. At ff the same loop peaks 2.56 dB. Seed 9 has the same kind of pump (up 55.5 to 57.3 uA against dn 24.9 to 26.5 uA at ff, static phase -90.5 to -96.0 ps, the pump bench's weakest seed at ff) and reaches 5.47 to 8.33 MHz at ff, because its trim is low and its Kvco high. Seed 3's dn source is the strong one, so its reference leads and its up current sets the loop (4.89 MHz at ff). The highest bandwidth is seed 8's at tt and ff, whose currents are both about 60% above the nominal's at its high trim, and seed 10's at ss. The detector's own skew is small: the pulses of its two outputs differ by at most 1.8 ps (ss, seed 9), and what moves the lock point is the pump's current mismatch and its switching, which the zero-error charge holds.

Seeds 6 and 7 end in cal_fail at every corner, and seed 8 at ss. With the loop's draws their rings run fast, so each target falls in a low band where Kvco is low (1.9 to 2.8 GHz/V), and the count difference falls to 31 to 37 against the trim table's lowest 38. At ff seeds 6 and 7 also put band 0 above the end-band rule for 4.0 GHz (138 and 148 counts at the worst start) and seed 7 for 4.25 GHz (139). Where seed 7 still calibrates, the table's last code (15) leaves it at 5.9 MHz at tt.

The part reads Kvco at each lock from two runs of the seed's own ring 20 mV below and above it (`fenring::measure::local_slope`, `doc/notes/kvco-local-slope.md`), and the trim still reads the parabola through the ladder's levels, as the logic does. At the nominal's lock for N = 22 the two readings are:

| corner | band, lock | parabola (GHz/V) | model bench's spline (GHz/V) | local slope of the part (GHz/V) | central difference of equal runs (GHz/V) |
|---|---|---|---|---|---|
| tt | 9, 0.342 V | 4.296 | 3.921 | 3.565 | 3.612 |
| ss | 13, 0.384 V | 3.823 | 3.867 | 3.860 | 3.863 |
| ff | 4, 0.338 V | 4.741 | 4.099 | 3.632 | 3.632 |

The last column comes from three runs of equal length at the lock and 20 mV either side (`fenring::vcoband::sweep`, schematic, run folders build/bench/kvco-check-C), made before the part took the local slope, at ff about the model bench's lock of 0.334 V. At tt and ff the tuning curves flatten in the middle of the window, so the parabola read Kvco 19% and 31% above the local slope there. The part's nominal bandwidths now lie within 0.06 MHz of the model bench's at the lowest N at tt and ff (7.06 against 7.11 MHz at tt, 6.59 against 6.62 MHz at ff). With the parabola's Kvco the lowest bandwidths were 4.854, 5.843 and 4.647 MHz at tt, ss and ff, the highest 11.083, 10.238 and 11.587 MHz and the highest peaking 1.533, 1.038 and 2.275 dB, in the part's runs before the change. The two runs at each lock add 0.3 to 0.5 of the part's CPU before the change (`doc/notes/kvco-local-slope.md`).

The pulsed currents are the mean over steps of 100 ps, as in the model bench. Over the detector part's steps from -20 to -10 ps the nominal's dn side gives 13.76 uA at code 0 and 42.75 uA at code 15 at tt, against 19.93 and 49.90 uA on the up side, so a dn pulse only a few picoseconds longer than the up pulse moves less charge per picosecond than the 100 ps steps show. For a loop that settles with the divider only a few picoseconds ahead, as the nominal's does, the model may therefore read the gain high. Seed 1, which sets the lowest bandwidth at every corner, settles 24 to 92 ps off, closer to the span of those steps.

The seeds' lock points lie between the ladder's low and high levels at every corner (0.258 to 0.455 V), so each parabola is read inside its points. The chord of a seed's pair met N·fref outside the pair at 4 of 88 locks at ff, each within 3 mV of the pair, and at none at tt and ss. The pulsed currents stay within 3% of the held ones at every seed's median point, and the ladder's levels move by less than 1 mV with the seed.

## Runs

The runs of branch h-mismatch, with the loop's single draw stream, each alone on the machine at a niceness of 10 with two decks at a time (FENRING_JOBS=2):

| corner | command | run folder | detector CPU (s) | ends CPU (s) | gain CPU (s) |
|---|---|---|---|---|---|
| tt | `tclsh benches/mismatch.tcl tt detector`, `... tt gain` | build/bench/mismatch-tt-1.5e-16 | 343 | | 555 |
| ss | `tclsh benches/mismatch.tcl ss detector`, `... ss ends`, `... ss gain` | build/bench/mismatch-ss-1.5e-16 | 363 | 78 | 456 |
| ff | `tclsh benches/mismatch.tcl ff detector`, `... ff ends`, `... ff gain` | build/bench/mismatch-ff-1.5e-16 | 468, one deck run twice | 90 | 464 |

The gain part's first run at ff stopped at the nominal's band search, because the model bench's round of unread bands fails on a refused end band; the part now reads the bands of each target on its own and leaves a refused target's search as it ended. The figures above come from the second run.

The gain part with Kvco from the local slope ran on a machine shared with other runs (`FENRING_JOBS=2 nice -n 10 tclsh benches/mismatch.tcl C gain`, run folders as above) and took 720, 725 and 687 s of CPU at tt, ss and ff. The part before the change, run again at ss beside it, took 456 s as in the table. The pairs about each lock add 150 to 176 oscillator runs a corner, two for each seed and N that calibrates. Before the change the gain part took 456 to 555 s of CPU a corner, already above the 5 CPU-minutes a corner that its place in CI was meant to take. About three quarters of it is the oscillator: each seed reads 10 or 11 bands at mid-window for the nine targets and runs its 4 to 6 chosen bands at the two other levels, about 21 runs of 2 to 2.5 ns a seed. The pump's held currents and pulsed run take about 13 s a seed. A shorter run of each oscillator point would have to come from the shared sweep (`tcl/vcoband.tcl`), which every oscillator bench uses.

The earlier runs, with each block group's own draw stream:

| corner | command | run folder | detector CPU (s) | bank CPU (s) | ends CPU (s) |
|---|---|---|---|---|---|
| tt | `make mismatch CORNER=tt` | build/bench/mismatch-tt-1.5e-16 | 765 | 1811 (first header pair) | |
| ss | `tclsh benches/mismatch.tcl ss detector`, `... ss bank`, `... ss ends` | build/bench/mismatch-ss-1.5e-16 | 725 | 3920 | 195 |
| ff | `tclsh benches/mismatch.tcl ff detector`, `... ff bank`, `... ff ends` | build/bench/mismatch-ff-1.5e-16 | 800 | 2708 | 107 s wall |

Those detector runs came from the first header pair, which they do not include, and from the reset path before its starving device was degenerated. The ff bank figures come from the second ff bank run with the slvt pair. The first stopped at seed 2, where one sweep deck lost its operating point (`doc/notes/ring-sweep-operating-point.md`), and gave the same nominal and seed 1. The ff bank and ends runs end with `mismatch bench failed`, as they must while seeds 3 and 4 fail their calibration. The ff ends run failed before the bench printed a part's CPU time on failure, so its time is the wall time with two decks at a time.

The bank part takes 250 to 360 s of CPU a seed with the pulled-up bank, with two decks at a time, far over what a CI bench could take, so it stays a recorded run, as does the detector part (about 45 s a seed at each code at its largest step of 1 ps, 980 to 1039 s of CPU a corner with one deck at a time). The ends part and the gain part run in CI.
