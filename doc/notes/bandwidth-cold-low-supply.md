# Loop bandwidth at -40 °C and 0.665 V

At both crossings of the coldest junction with the lowest supply the model bench missed bandwidth_low, the lowest closed-loop bandwidth after the gain trim over N = 16 to 24. The first figures came from `make crossings`, before the pump's redesign and the bank's changes: 5.895 MHz at ss (N = 22) and 5.810 MHz at ff (N = 20) against the specification's 6 MHz. All figures in this note are the model's, fitted at each crossing to the schematic blocks of the same run.

## Cause

The trim was chosen from the count difference between vctrl at 2/7 and 5/7 of VDD (0.19 and 0.475 V at 0.665 V), which measures a band's mean gain over that swing. Cold and at the low supply the tuning curves are steep at the bottom of the window, flatten between 0.19 and 0.33 V and steepen again above. Band 5 at the fast cold crossing of `build/trim-model-ff-cold` runs at 4.554, 4.801, 5.272, 5.929 and 6.460 GHz at 0.15, 0.19, 0.3325, 0.475 and 0.55 V, a slope of 6.2 GHz/V over the first span, 3.3 over the second, 4.6 over the third and 7.1 over the last. Where the loop locks in the flat part, the gain at the lock point lies well below the mean that the counts report, and the trim leaves the pump current too low. Over the nine N of the four cold runs below, the plain difference read up to 36 to 40% more gain than the spline's slope at the lock point.

## Fix

The trim now reads the gain at the lock point. The final band comparison already counts the chosen band over 128 cycles at mid-window, and that count places the lock point: above 128 the band runs fast at mid-window and locks below it. With the counts at 2/7 and 5/7 of VDD the logic has three points of the curve, and it takes the slope of the parabola through them at the lock point, on the scale of the old difference so that the trim table keeps its meaning (`doc/logic.md`, gain trim). The cold-start schedule is unchanged (calibration 5.786 µs, lock 7.066 µs in the logic bench). The system bench at tt, which runs fenring_ctrl itself through d_cosim, gave lock at 7.067 µs in every run, no drop in the ramps and a ramp margin of 135.82 mV, as before (`FENRING_JOBS=2 tclsh benches/system.tcl tt`, 460 s of CPU).

The first candidate took the chord of the half swing that holds the lock point, 2·(2·count_mid − count_low) or 2·(count_high − 2·count_mid). On the blocks of the slow cold run it lowered bandwidth_low from 6.516 to 5.944 MHz (N = 21), because N = 21 locks at 0.338 V, just above mid-window, where the curve is still flat, and the upper half's chord read more gain than the full swing did. At tt it spread the bandwidth from 6.90 to 9.25 MHz. The parabola moves smoothly from one half to the other with the lock point and did as well or better in every one of the runs below, so it was made. Both were evaluated with `model/budget.py` on the blocks of the runs before the change.

The doubled edge uncertainty of the half-swing chord also falls away near mid-window. An edge of count_mid moves the new difference by at most the lock position in eighths of the half swing, so by nothing at mid-window and by up to 8 counts at 2/7 or 5/7 of VDD.

## Results

Model bench, before and after the change. The cold runs are `signoff sim -j 1 signoff/fenring.toml model --corner C --at temp=-40 --at vdd=0.665 --out build/trim-model-C-cold` (after) and the same into `build/trim-before-C-cold` on the previous commit (before), both with the nominal and the doubled wire load. The nominal runs are `tclsh benches/model.tcl C`.

| corner | wire load | bandwidth_low (MHz) | bandwidth_high (MHz) | peaking (dB) | peaking_trim_off (dB) |
|---|---|---|---|---|---|
| ss, -40 °C, 0.665 V | nominal | 6.516 → 6.516 | 10.195 → 8.956 | 0.973 → 0.973 | 1.015 → 1.015 |
| ss, -40 °C, 0.665 V | doubled | 6.456 → 6.926 | 9.111 → 9.058 | 0.978 → 0.938 | 1.021 → 0.979 |
| ff, -40 °C, 0.665 V | nominal | 6.232 → 6.571 | 9.937 → 8.815 | 1.831 → 1.764 | 1.910 → 1.840 |
| ff, -40 °C, 0.665 V | doubled | 6.434 → 6.811 | 10.206 → 8.501 | 1.791 → 1.722 | 1.868 → 1.796 |
| tt | nominal | 7.428 → 7.912 | 10.276 → 9.564 | 1.160 → 1.117 | 1.210 → 1.165 |
| ss | nominal | 8.344 → 8.612 | 9.984 → 9.356 | 0.842 → 0.827 | 0.874 → 0.858 |
| ff | nominal | 7.083 → 7.481 | 9.507 → 8.879 | 1.675 → 1.614 | 1.748 → 1.684 |

The jitter at ss (nominal) moved from 1.712 to 1.750 ps against the row's 4 ps, because N = 24 takes trim 11 in place of 12 (model estimate from simulated sensitivities and device noise). The nominal runs' folders are build/bench/model-C-1.5e-16. The highest bandwidth fell in every run, and the lowest rose in every run but the slow cold one at the nominal wire load.

The cold crossings already met the row before the change, by 0.23 MHz at ff, because the pump's redesign and the bank's changes had moved them since `make crossings`. The slow cold run's lowest bandwidth stays at N = 23, which locks at 0.295 V. The spline's slope there corresponds to 36.7 counts, while the parabola reads 48 and the plain difference 50, both code 11. The deepest part of the flat middle lies between the points the logic counts, and no reading of three points finds it.

The project's row `bandwidth_low_cold_low_supply` holds the crossing on the model bench at ss and ff in CI. The run folder's header.spice of the fast cold run holds `.temp -40.0` and `.param vdd=0.665`, and its ngspice logs report analysis at -40 °C. The slow cold run above still measured the ring's noise and took 384 s of CPU (model_cpu_s). The bench now measures that noise only at the corner's own supply and temperature, where the jitter row is held, and a second run at the slow crossing with the row in place (`--out build/trim-model-ss-cold-row`) gave the same figures in 178 s. The row therefore costs about 178 s of CPU at ss and 216 s at ff.

## Local slope

The figures above took Kvco from the spline through the five sweep points, which reads high in the flat middle of the cold curves. With Kvco from two runs 20 mV either side of each lock (`doc/notes/kvco-local-slope.md`) the same crossings give, at the nominal wire load (`FENRING_JOBS=1 nice -n 10 signoff sim -j 1 signoff/fenring.toml model --corner C --at temp=-40 --at vdd=0.665 --out build/kvco-model-C-cold`):

| crossing | bandwidth_low (MHz) | bandwidth_high (MHz) | peaking (dB) | peaking_trim_off (dB) | model_cpu_s |
|---|---|---|---|---|---|
| ss, -40 °C, 0.665 V | 6.516 → 4.737 (N = 21) | 8.956 → 9.750 | 0.973 → 1.187 | 1.015 → 1.240 | 136 |
| ff, -40 °C, 0.665 V | 6.571 → 4.752 (N = 21) | 8.815 → 10.187 | 1.764 → 2.238 | 1.840 → 2.332 | 122 |

N = 17, 19, 21 and 23 lock between 0.295 and 0.361 V, where the local slope is 1.98 to 2.35 GHz/V against 2.59 to 3.13 GHz/V on the spline, and the row bandwidth_low_cold_low_supply misses at both crossings. The locks below the flat part (N = 16, 18 and 20) see more gain than the spline showed, which raises the highest bandwidth. A trim read from the three counts cannot find the flat part, as the section above shows, so the repair belongs to the trim's points or to the curve's shape, and this row stays open.


The flat middle of the cold curves was removed in the bias, where the transconductor's sides now overlap (`doc/notes/transconductor-overlap.md`).
