# Mismatch runs

The specification's mismatch is a threshold offset of 20 mV, one sigma, on every device. The ASAP7 models carry no mismatch samples, so the mismatch bench (`benches/mismatch.tcl`, `make mismatch CORNER=tt`) sets each device's `delvtrand` by an `alter` line before each run, from a fixed-seed normal draw. It runs seeds 1 to 10, the seed numbers of the pump bench, and seed 0, which sets every offset to zero and gives the nominal. The draws come from `fenring::mismatch::draws`, not from the pump bench's generator, because Tcl's own generator puts a device's draws over consecutive seeds on a lattice (`doc/notes/mismatch-seed-draws.md`). The seed numbers are the same, but the offsets of a seed are not the pump bench's.

Every figure here is a schematic (transistor) figure, from ngspice with the ASAP7 BSIM-CMG models at the corner's process, supply and temperature, with 0.15 fF on every local net. Nothing is extracted. The bench runs outside CI and writes `figures_detector.txt` and `figures_bank.txt`, with one line a seed and the worst over the seeds, into `build/bench/mismatch-CORNER-1.5e-16`.

| bench part | devices offset | runs a seed |
|---|---|---|
| detector | all 37 of pfd | pfd into cp at trim codes 0 and 15, vctrl at VDD/2 |
| bank | all 60 of vco_bias, ring and the three banks | 16 bands at 0.15 V, VDD/2 and 0.55 V, then the bands of 4.0 and 6.0 GHz at VDD/2 ± 20 mV, 2/7 and 5/7 of VDD |
| ends | all 60 of vco_bias, ring and the three banks | bands 0 and 15 at VDD/2 |

## Summary

Worst over seeds 1 to 10 at each corner. The limits marked spec are the specification's, the others the design goals of this page. The oscillator's figures at ss and ff come from the slvt header pair (`doc/notes/ring-header-offset.md`) with the bank's off units pulled up to VDD. Those at tt come from the first header pair (lvt, 42 nm) and the bank before its pull-ups, and were not run again. The detector's figures do not depend on either.

| block | figure | limit or goal | tt | ss | ff | least margin |
|---|---|---|---|---|---|---|
| detector | dead zone | none (goal) | 0 ps | 0 ps | 0 ps | met, to the 5 ps resolution |
| detector | gain of the steps at zero | at least 0.5 of its side's (goal) | 0.718 | 0.556 | 0.750 | 0.056 (ss, seed 7) |
| detector | narrowest / widest pulse | 30 to 50 ps (detector budget) | 30.2 / 55.2 ps | 34.6 / 49.1 ps | 25.7 / 59.4 ps | -9.4 ps (ff, seed 5) |
| bank | band not above the band below | none (goal) | none | none | none | met |
| bank | least band step | none set | 9.21% | 9.72% | 8.25% | |
| bank | overlap | at least 30% (spec) | 60.67% | 51.86% | 63.81% | 21.86% (ss, seed 3) |
| bank | bottom / top of coverage | 4.0 / 6.0 GHz (spec) | 2.28 / 10.31 GHz | 1.37 / 7.12 GHz | 3.836 / 17.49 GHz | 0.164 GHz (ff, seed 3) |
| calibration | seeds ending in cal_fail at N = 16 / 24 | none (rows end_band_mismatch_n16 and _n24) | not judged | 0 / 0 | 0 / 0 with band 0 lowered (2 / 0 before) | 2 counts (ff, seed 3, end-band rule) |
| gain | Kvco against the nominal | none set | -30.8 to +30.7% | -17.1 to +24.8% | -26.6 to +36.0% | |
| gain | Icp·Kvco/N after trim | ±24% (design review budget) | -11.7 to +6.5% | -7.5 to +6.0% | -11.8 to +9.7% | 12.2% (ff, seed 4) |
| gain | count difference in the trim table | 38 to 108 | 48 to 86 | 42 to 63 | 56 to 96 | 12 counts (ff, seed 5) |

## Detector

The detector drives the pump, as in the loop. ref and div reach it through 200 Ω and a kit inverter, and vctrl is held at VDD/2 by a source, so the charge into it in each reference cycle is the pump's output. After one cycle of warm-up, the cycles run at phase errors of 0, -20, -10, -5, 5, 10 and 20 ps, the reference leading for a positive error. Only the detector's devices are offset, because the pump's own offsets belong to the pump bench.

The reset delay of a seed is the width of each output's pulse in the zero-error cycle, between its crossings of VDD/2 (`fenring::mismatch::zero_widths`). Both widths of both codes count, and the worst is the narrowest and the widest of all.

The dead zone comes from the charge against phase error (`fenring::mismatch::dead_zone`). Each side has its own gain, the slope between its two points farthest from zero, which is the up current for a leading reference and the dn current for a lagging one. A step between neighbouring errors is dead when its slope is under half its side's gain, or when it moves charge the wrong way. The dead zone is the width of the dead steps that run outward from zero with no live step between them, and a dead step beyond a live one is a bend of the curve. The smallest step is 5 ps, because steps of 1 ps read as flat in the nominal at tt, where the charge of a cycle scatters by about 1 ps of pump current. A dead zone under 5 ps is therefore not seen.

The design goal is no dead zone at any seed, so the narrowest pulse must still turn the pump fully on. The reset delay's window is 30 to 50 ps (the architecture's budget for the detector).

## Bands

Each seed runs `fenring::vcoband::sweep`, the vco bench's sweep, over all 16 bands at 0.15 V, VDD/2 and 0.55 V with the seed's alter lines at the head of every deck. The oscillator is loaded as in the vco bench. At each voltage, every band must run faster than the band below it (`fenring::mismatch::steps_down`), and the least ratio of neighbouring bands over the three voltages is the seed's band step. The overlap is the vco bench's `overlap_pct` of the 0.15 to 0.55 V intervals, at least 30% of a band's span, and the coverage is the vco bench's, which must reach from 4.0 to 6.0 GHz.

## Tuning gain and gain trim

The loop's band for 4.0 GHz (N = 16) and for 6.0 GHz (N = 24) is the one that `fenring::vcoband::search` picks from the seed's own mid-window frequencies. The search applies the logic's end-band rule: band 0 is refused when its count over the 128 reference cycles of the final comparison exceeds 135, and band 15 when its count is below 121. A refused band ends the seed's calibration at that N in cal_fail. In that band the gain Kvco is the central difference over VDD/2 ± 20 mV (`fenring::mismatch::gain`). Its spread is the lowest and highest Kvco of the seeds against the nominal, in percent (`fenring::mismatch::spread_pct`).

The gain trim of fenring_ctrl forces vctrl to 2/7 and then 5/7 of VDD, counts divider edges over 256 reference cycles at each, and with the band's 128-cycle count at mid-window forms the trim difference at the lock point (`doc/logic.md`), which it looks up in `model/trim_table.txt`, whose rows run from 38 to 108 counts. A difference outside them also ends in cal_fail. The pump current is 20 uA times 2.5^(code/15). The bench takes the three frequencies of the seed's band at those voltages, forms the counts as the logic would (`fenring::tuning::calibration_counts`), and reads the code from the table (`fenring::tuning::trim_from_counts`). The loop gain after trim is taken as Icp·Kvco/N with Kvco at VDD/2, and its spread over the seeds against the nominal shows what the trim leaves.

The bench prints the number of seeds whose calibration ends in cal_fail at each ratio (cal_fail_seeds_n16 and cal_fail_seeds_n24). The goal is none, and the bench fails at its end when a seed or the nominal fails.

## End bands

The ends part (`tclsh benches/mismatch.tcl C ends`) runs only band 0 and band 15 of each seed at VDD/2 and judges them by the end-band rule, band 0 for 4.0 GHz and band 15 for 6.0 GHz. While the bands rise with the code, which the bank part checks, the search ends in band 0 whenever band 0 would be refused at N = 16, and in band 15 whenever band 15 would be refused at N = 24, so these two points decide the rule without a sweep. It prints end_band_fail_seeds_n16 and end_band_fail_seeds_n24 and takes a few CPU-minutes a corner, so sign-off runs it at ss and ff as the bench `mismatch`, whose two rows of the project's own (end_band_mismatch_n16 and end_band_mismatch_n24) allow no seed. The part stops only when the nominal's end band is refused, and leaves the seeds' counts to those rows.

## Detector results

The pulses are up / dn at zero phase error, the same at both codes unless given. The gain at zero is the lesser slope of the two 5 ps steps at zero error against its side's gain, at code 0 / code 15, and a step under 0.5 would be dead.

| corner | seed | pulses (ps) | dead zone, code 0 / 15 (ps) | gain at zero, code 0 / 15 |
|---|---|---|---|---|
| tt | nominal | 41.0 / 41.1 | 0 / 0 | 0.590 / 0.962 |
| tt | 1 | 41.9 / 41.7 | 0 / 0 | 0.874 / 0.948 |
| tt | 2 | 34.6 / 34.7 | 0 / 0 | 1.134 / 1.139 |
| tt | 3 | 49.3 / 48.5 | 0 / 0 | 0.815 / 1.001 |
| tt | 4 | 30.5 / 30.2 | 0 / 0 | 0.765 / 0.914 |
| tt | 5 | 54.1 / 55.2 | 0 / 0 | 0.791 / 1.034 |
| tt | 6 | 46.4 / 46.3 | 0 / 0 | 0.755 / 0.993 |
| tt | 7 | 37.8 / 38.5 | 0 / 0 | 0.718 / 0.920 |
| tt | 8 | 42.7 / 42.9 | 0 / 0 | 0.772 / 0.946 |
| tt | 9 | 37.5 / 38.4 | 0 / 0 | 1.137 / 1.053 |
| tt | 10 | 43.7 / 44.2 | 0 / 0 | 0.949 / 1.090 |
| ss | nominal | 40.8 / 41.2 | 0 / 0 | 0.730 / 0.940 |
| ss | 1 | 41.6 / 41.4 | 0 / 0 | 0.579 / 0.831 |
| ss | 2 | 38.4 / 38.6 | 0 / 0 | 0.636 / 0.937 |
| ss | 3 | 45.0 / 44.8 | 0 / 0 | 0.622 / 0.813 |
| ss | 4 | 35.0 / 34.6 | 0 / 0 | 0.836 / 1.003 |
| ss | 5 | 47.4 / 49.1 | 0 / 0 | 0.577 / 0.789 |
| ss | 6 | 44.7 / 43.9 | 0 / 0 | 0.871 / 0.923 |
| ss | 7 | 39.0 / 40.3 | 0 / 0 | 0.556 / 0.887 |
| ss | 8 | 42.2 / 43.3 | 0 / 0 | 0.895 / 0.927 |
| ss | 9 | 38.3 / 40.0 | 0 / 0 | 0.798 / 0.923 |
| ss | 10 | 43.0 / 43.3 | 0 / 0 | 0.896 / 0.915 |
| ff | nominal | 39.1 / 39.3 | 0 / 0 | 1.272 / 1.118 |
| ff | 1 | 39.8 / 39.7 | 0 / 0 | 0.891 / 0.968 |
| ff | 2 | 30.4 / 30.5 | 0 / 0 | 1.031 / 1.138 |
| ff | 3 | 50.3 / 49.4 | 0 / 0 | 1.631 / 1.329 |
| ff | 4 | 26.3 / 25.7 | 0 / 0 | 0.750 / 0.838 |
| ff | 5 | 58.3 / 59.4 | 0 / 0 | 0.841 / 1.043 |
| ff | 6 | 45.7 / 45.5 | 0 / 0 | 1.066 / 1.023 |
| ff | 7 | 34.8 / 35.2 (code 15: 34.7 / 35.2) | 0 / 0 | 1.159 / 0.953 |
| ff | 8 | 41.4 / 41.5 | 0 / 0 | 1.146 / 1.225 |
| ff | 9 | 35.1 / 35.6 | 0 / 0 | 1.019 / 1.027 |
| ff | 10 | 42.6 / 42.9 | 0 / 0 | 1.111 / 1.067 |

No seed has a dead zone at any corner or code. The narrowest pulse is 30.2 ps at tt, 34.6 ps at ss and 25.7 ps at ff (seed 4 each time), and the steps at zero keep at least 0.556 of their side's gain (ss, seed 7, code 0), so the narrowest pulse still turns the pump fully on. The gain at zero scatters by about 0.3 between neighbouring seeds and reads 0.590 in the tt nominal, so it shows the scatter of a 5 ps step as much as the detector, and a loss of gain over less than 5 ps is not resolved.

The pulse widths leave the detector's 30 to 50 ps budget at tt (55.2 ps, seed 5) and at ff (25.7 ps at seed 4 and 59.4 ps at seed 5), and stay inside it at ss (34.6 to 49.1 ps). The spread comes from the offset of the reset path's starving device (`doc/notes/pfd-reset-delay-mismatch.md`). It is smallest at ss, which runs at 125 °C, and largest at ff, at -40 °C, as expected of a near-threshold current, whose sensitivity to its threshold falls as the temperature rises.

At ff three seeds read 5 ps of dead zone under the bench's first rule, which counted every dead step. The dead step was the one from -10 to -5 ps, with the steps either side of zero at full gain, a bend of the charge curve and not a flat region about zero. The rule now counts only dead steps that run outward from zero. All the detector figures above come from the runs made under the first rule, judged again with the committed `fenring::mismatch::dead_zone` from their own logs and waveforms. The rule changes no figure at tt and ss, where no step was dead.

## Band results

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

## Runs

| corner | command | run folder | detector CPU (s) | bank CPU (s) | ends CPU (s) |
|---|---|---|---|---|---|
| tt | `make mismatch CORNER=tt` | build/bench/mismatch-tt-1.5e-16 | 765 | 1811 (first header pair) | |
| ss | `tclsh benches/mismatch.tcl ss detector`, `... ss bank`, `... ss ends` | build/bench/mismatch-ss-1.5e-16 | 725 | 3920 | 195 |
| ff | `tclsh benches/mismatch.tcl ff detector`, `... ff bank`, `... ff ends` | build/bench/mismatch-ff-1.5e-16 | 800 | 2708 | 107 s wall |

The detector runs come from the first header pair, which they do not include. The ff bank figures come from the second ff bank run with the slvt pair. The first stopped at seed 2, where one sweep deck lost its operating point (`doc/notes/ring-sweep-operating-point.md`), and gave the same nominal and seed 1. The ff bank and ends runs end with `mismatch bench failed`, as they must while seeds 3 and 4 fail their calibration. The ff ends run failed before the bench printed a part's CPU time on failure, so its time is the wall time with two decks at a time.

The detector takes about 35 s of CPU a seed at each code, and the bank 250 to 360 s a seed with the pulled-up bank (about 170 s before), with two decks at a time (FENRING_JOBS=2). Both parts are far over the 3 CPU-minutes a corner that a CI bench could take, so they stay recorded runs. The ends part takes about 200 s of CPU a corner and runs in CI.
