# Final window of the settling run

The settling run of the loop bench runs 1.2 us after the release, and lock is judged against the mean error of its last 200 ns (997.8 to 1197.8 ns after the release, printed as settling_window_ns). settle_ns is the time after which every error lies within 10 ps of that mean, and static_phase_ps is the mean itself. The run used to stop 460 ns after the release and take its mean from its own last 100 ns, so a tail that moved less than 20 ps in that window counted as settled and its level went into static_phase_ps. A final window that starts before the 500 ns of the lock rows is now refused: the bench checks its closed-loop time and window before it starts the run (`fenring::loopbench::window_start`), and `fenring::measure::settle_time` and `final_mean` fail when given that limit and a window that starts before it. The largest step (8 ps), the charge tolerance, the 10 ps tolerance and the retry at 2.5 ps are unchanged.

## Figures

Loop bench on branch h-loop (`FENRING_JOBS=2 nice -n 10 tclsh benches/loop.tcl C`, and `tt 3e-16` for the doubled wire loads), schematic with the phase-domain oscillator. The first 460 ns of the longer run are the same deck as before, and its waveform holds the same 74022 time points up to 460 ns at ss as the run of the old deck, so both windows are judged on the same run. The sign-off column is the clean-clone sign-off run of commit 128bbbb.

| corner | sign-off settle_ns | 460 ns run, last 100 ns | 1.2 us run, last 200 ns | slips |
|---|---|---|---|---|
| tt | 297.82 | 297.82 | 381.82 | 0 |
| ss | 289.83 | 289.83 | 465.83 | 0 |
| ff | 269.82 | 269.82 | 273.82 | 0 |
| tt, 0.3 fF | 293.83 | 293.83 | 369.83 | 0 |

| corner | sign-off static_phase_ps | 460 ns run, last 100 ns | 1.2 us run, last 200 ns |
|---|---|---|---|
| tt | 10.88 | 10.876 | 2.683 |
| ss | 17.87 | 17.873 | 4.862 |
| ff | 2.563 | 2.563 | 1.438 |
| tt, 0.3 fF | 8.680 | 8.680 | 1.207 |

Every corner still meets the 500 ns of lock_typ, lock_corners and lock_typ_2x, and static_phase_ps now meets the 15 ps of its stretch row at ss. At ss the margin to 500 ns is 34.2 ns (6.8%) with that filter, and 110.2 ns (22.0%) with the present one (Attempt 2 below).

## Tail

The tail comes from a frequency error at the start. The settling run starts the filter at the preset vctrl, where the sweep's interpolation gives 5.0 GHz, but the phase-domain oscillator runs on a cubic fitted through the band's eight sweep points, and at the preset it runs fast. The loop ends at a lower vctrl, and C1 must lose the difference through the phase error. With the preset in the deck's `.ic` and vctrl at 1.2 us:

| corner | preset vctrl (V) | vctrl at 1.2 us (V) | difference (mV) | frequency error (MHz) | R C1 (ns) |
|---|---|---|---|---|---|
| tt | 0.35433 | 0.35233 | 2.00 | 7.1 | 180 |
| ss | 0.40032 | 0.39820 | 2.12 | 7.5 | 259 |
| ff | 0.36273 | 0.36148 | 1.25 | 4.5 | 115 |
| tt, 0.3 fF | 0.36233 | 0.36064 | 1.69 | 6.0 | 180 |

The frequency error is the cubic's difference between the two voltages at the fitted gain (3.53 to 3.60 GHz/V). vc1 first rises by about 0.4 mV as the 200 ps step is pulled in, then falls with a time constant of about 205 ns at ss, and the error follows it (-18.3 ps at 402 ns, -9.9 ps at 602 ns, -4.9 ps at the end). The charge that C1 must lose sets the area of the tail, C1 times the difference times the reference period over the pump current, so its height is about the difference times the reference period over Icp R, whatever C1 is, and it decays with R C1.

The step model of `model/pll.py` with the bench's parameters reproduces the runs when it is given the frequency error: 382 ns at tt (7.06 MHz, 3.53 GHz/V, 30.6 uA, R, C1 and C2 of the corner) and 470 ns at ss (7.54 MHz, 3.56 GHz/V, 29 uA). Without the frequency error the same model at ss settles in 250 ns, so the phase step's own slow pole is not the cause. The pump's static current sets the final offset of -1.4 to -4.9 ps and does not lengthen the tail.

A raise of R alone does not help, because the tail's height falls with R and its time constant rises with it. A smaller C1 shortens the tail in proportion but moves the zero towards the crossing, and the peaking at ff (1.614 dB, 1.684 dB a trim code off) leaves little room for it.

## Filter for a shorter tail

The lock at ss keeps 34 ns of its 500 ns, under the fifth that the project keeps as margin. The filter was therefore changed so that the zero and the bandwidth rise together, which keeps the phase margin, and C2 was lowered to take back the peaking that the ripple pole adds at the higher bandwidth.

### Attempt 1: R 7.2 kohm, C1 20 pF, C2 0.4 pF

R C1 falls from 180 to 144 ns at tt (259 to 207 ns at ss), and Icp R rises by a fifth, so the tail is both lower and shorter. Before it was run, the candidates were judged with the budgets of the model bench's runs at tt, ss and ff with only the filter changed, and with the step model for the lock at ss. A smaller C1 at the same R ran into the peaking at ff (C1 22 pF at 6 kohm gave 1.95 dB), and more R ran into bandwidth_high at tt.

Model bench (`nice -n 10 tclsh benches/model.tcl C`, branch h-loop with this filter, model):

| corner | bw_low_mhz | bw_high_mhz | peaking_db | peaking_trim_off_db | spur_dbc | min phase margin (deg) |
|---|---|---|---|---|---|---|
| tt, before | 7.9115 | 9.5644 | 1.1167 | 1.1645 | -70.46 | 64.82 |
| tt | 9.1404 | 11.0276 | 1.0851 | 1.1344 | -62.67 | 68.56 |
| ss, before | 8.6118 | 9.3561 | 0.8271 | 0.8583 | -76.52 | 63.03 |
| ss | 9.8956 | 10.8187 | 0.7817 | 0.8154 | -68.64 | 68.33 |
| ff, before | 7.4811 | 8.8793 | 1.6141 | 1.6844 | -67.11 | 64.26 |
| ff | 8.8611 | 10.4597 | 1.5977 | 1.6691 | -59.53 | 65.82 |

jitter_ps at ss falls from 1.7504 to 1.5632 (model, an estimate from simulated sensitivities and device noise). The model's spur rises by about 8 dB with the smaller C2.

Loop bench (`FENRING_JOBS=2 nice -n 10 tclsh benches/loop.tcl C`, branch h-loop with this filter, schematic):

| corner | settle_ns | slips | static_phase_ps | step_error_pct | R halved (%) | Kvco halved (%) | settling_cpu_s | loop_cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 301.82 | 0 | 2.635 | 8.30 | 38.82 | 52.20 | 468 | 981 |
| ss | 365.83 | 0 | 4.393 | 10.52 | 59.42 | 78.41 | 391 | 816 |
| ff | 221.82 | 0 | 1.446 | 6.47 | 36.69 | 56.19 | 441 | 924 |

Every lock keeps more than a fifth of its 500 ns, and bandwidth, peaking and model_agreement hold at every corner. The filter was not adopted, because it raises Icp·R by a fifth and the loop gain of the strongest mismatch seed with it. The loops of the mismatch bench's gain part at ff (`tclsh benches/mismatch.tcl ff gain` with the filter of 6 kohm, 30 pF and 1 pF, model fed with each seed's schematic measurements), evaluated again with this filter, give 13.57 MHz for bandwidth_high_mismatch (seed 2, N = 19) against 11.59 MHz before and the 12 MHz limit.

## Lock tail against the loop gain under mismatch

The tail's height is about the start error in vctrl times the reference period over Icp·R, and it decays with the loop's slow closed-loop pole. In the second-order terms of the loop, with ωn² = Icp·Kvco/(N·C1) (Kvco in rad/s per volt, Icp per radian) and ζ = R·C1·ωn/2, that pole lies at ωn·(ζ − sqrt(ζ² − 1)), which tends to 1/(R·C1) when the loop is well damped. With ζ near 1.5 at ss, a raise of R leaves the lock time almost where it is (lower tail, slower pole), and only a smaller C1 or a lower damping shortens it. In the step model at ss, C1 must come down to about 22.5 pF, at R near 6.7 kohm, for 400 ns.

The mismatch rows pull the other way. The gain trim counts Kvco alone, so the seeds' loop gains after trim still spread by their pump's leading-side current, from seed 1 (dn 15.2 uA leading at ff) to seed 2 (43 to 45 uA at ff). ζ grows with the square root of the gain, so the weakest seed sets peaking_mismatch and bandwidth_low_mismatch, and holding them holds R·sqrt(C1). The strongest seed sets bandwidth_high_mismatch, which grows with ωn and ζ, and holding it holds C1 and R themselves. With both held, R·C1 = 2ζ/ωn is held, and the tail with it. What is left free is the phase that the crossing loses to other than R and C1: the sampling delay, which the filter does not set, and the ripple pole of C2. With C2 at 1 pF that pole lies at 43 MHz at ff. It lags about 10 degrees at the strongest seed's crossing (7.3 MHz, seed 2 at N = 19), which lifts its -3 dB bandwidth through the extra peaking, and 4 degrees at the weakest seed's (3.2 MHz, seed 1 at N = 20), which adds to its peaking. A smaller C2 gives that room back to R and C1, at the cost of the reference spur.

The candidates were judged on the model with the loops of the gain part at tt, ss and ff (each seed's Kvco, leading current and pulse widths from the runs with the former filter) and with the step model at ss for the lock. Over R 6.4 to 7.6 kohm, C1 19 to 24 pF and C2 0.1 to 0.5 pF, every filter that settles in at most 400 ns at ss and keeps every mismatch row no worse than before has C2 at 0.25 pF or less. Each of them lies close to bandwidth_low_mismatch at ss (5.843 MHz) and bandwidth_high_mismatch at ff (12 MHz) at once, and on a finer grid around them no filter keeps more than 0.55% of room on both. A smaller C2 alone costs bandwidth at the weak seeds: R 6.7 kohm, C1 22 pF and C2 0.1 pF would settle in 388 ns and hold every row at ff and tt, but take bandwidth_low_mismatch at ss from 5.843 to 5.701 MHz.

### Attempt 2: R 6.7 kohm, C1 22.25 pF, C2 0.225 pF (adopted)

This is the point of that grid with the most room on both binding rows. The zero sits at 1.07 MHz at tt against 0.88 MHz before, and the ripple pole at 106 MHz against 27 MHz. The vctrl node carries 4.5 to 5.7 fF of device capacitance besides C2 (pump, preset ladder and oscillator bias, an ac run at ss, tt and ff), which the model leaves out. Added to C2 it would move bandwidth_high_mismatch at ff to 11.95 MHz and bandwidth_low_mismatch at ss to 5.882 MHz.

Loop bench (`FENRING_JOBS=2 nice -n 10 tclsh benches/loop.tcl C`, branch h-loop-2, schematic with the phase-domain oscillator), against the 1.2 us runs above with the former filter:

| quantity | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| settle_ns | 381.82 | 321.82 | 465.83 | 389.83 | 273.82 | 233.82 |
| slips | 0 | 0 | 0 | 0 | 0 | 0 |
| static_phase_ps | 2.683 | 2.650 | 4.862 | 4.482 | 1.438 | 1.460 |
| step_error_pct | | 7.95 | | 10.49 | | 8.35 |
| step_error_r_half_pct | | 38.92 | | 59.40 | | 39.28 |
| step_error_kvco_half_pct | | 52.35 | | 78.21 | | 59.43 |
| settling_cpu_s | | 436 | | 396 | | 453 |
| loop_cpu_s | 872 | 872 | 865 | 810 | 896 | 916 |

The step model gave 392, 320 and 232 ns at ss, tt and ff before the runs. The lock keeps 110 ns (22.0%) of its 500 ns at ss, 178 ns at tt and 266 ns at ff. ff ran with FENRING_JOBS=1. The bench was not run with the doubled wire loads. There the step model, given the frequency error of the table above (6.0 MHz at tt with 0.3 fF), settles in 312 ns with this filter against 372 ns with the former one, whose bench run gave 369.83 ns.

Model bench (`nice -n 10 tclsh benches/model.tcl C`, branch h-loop-2, model on schematic block measurements):

| corner | bw_low_mhz | bw_high_mhz | peaking_db | peaking_trim_off_db | spur_dbc | min phase margin (deg) | model_cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 8.0382 | 9.5562 | 1.0597 | 1.1097 | -58.18 | 72.28 | 127 |
| ss | 8.4236 | 9.1475 | 0.7540 | 0.7886 | -63.91 | 73.55 | 218 |
| ff | 8.0208 | 9.3727 | 1.5739 | 1.6462 | -55.62 | 67.72 | 106 |

jitter_ps at ss is 1.5444 against 1.7504 (model, an estimate from simulated sensitivities and device noise).

The reference spur, the pump bench's figure with the ring's gain (`FENRING_JOBS=2 nice -n 10 tclsh benches/pump.tcl ff`, schematic, cpu_s = 214), is -45.84 dBc at ff against -56.93 dBc with the former filter and the -35 dBc limit. Its worst case is still a mismatch seed at 0.15 V. The smaller C2 passes more of each cycle's net charge to vctrl as ripple, as the model's spur at ff (-55.62 against -67.11 dBc) shows too.

The model bench at the two crossings of -40 C with 0.665 V gives bandwidth_low_cold_low_supply = 6.4860 MHz at ss (6.5161 MHz before) and 7.1240 MHz at ff (6.5710 MHz before), in runs of the bench at those crossings (model_cpu_s = 115 and 91). The system bench at ss (`FENRING_JOBS=2 nice -n 10 tclsh benches/system.tcl ss`, behavioural loop with the logic) locks every run at 7.079 us, with no drop in the four temperature ramps and 116.50 mV of vctrl margin (system_cpu_s = 270). The power bench at tt (`FENRING_JOBS=2 nice -n 10 tclsh benches/power.tcl tt`, schematic) gives 2.3227 mW at 5.99837 GHz, with a worst phase error of -15.93 ps in its window (power_cpu_s = 442). The smaller capacitors take the capacitor area estimate to 13659 um2.

Mismatch bench, gain part (`FENRING_JOBS=1 nice -n 10 tclsh benches/mismatch.tcl C gain`, branch h-loop-2, model fed with each seed's schematic measurements). The column before is the same bench with the former filter on the same branch:

| corner | bw_low_mhz before | now | bw_high_mhz before | now | peaking_db before | now | gain CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 4.8537 | 5.1776 | 11.0829 | 10.9766 | 1.5326 | 1.4895 | 481 before, 509 |
| ss | 5.8430 | 5.8762 | 10.2384 | 10.0432 | 1.0381 | 0.9800 | 436 before, 479 |
| ff | 4.6471 | 5.1678 | 11.5872 | 11.9340 | 2.2754 | 2.2512 | 488 before, 542 |

bandwidth_high_mismatch stays under 12 MHz at every corner, with 0.55% left at ff, and bandwidth_low_mismatch and peaking_mismatch improve at every corner. bandwidth_low_mismatch still misses its 6 MHz at every corner and peaking_mismatch its 2 dB at ff, for the reason of `doc/notes/mismatch-loop-gain.md`. Once the gain trim sets the leading side's current times Kvco, the seeds' spread of loop gain narrows, and the room that it leaves can go to a higher Icp·R or a smaller C1 and a shorter tail.

## CPU

The settling deck now holds 189155 time points at ss against 74023 for the 460 ns deck, 2.56 times as many. The bench prints the settling run's own CPU as settling_cpu_s: 427 s at ff and 433 s at tt with 0.3 fF for the 1.2 us deck with the present filter, on a machine shared with other runs. The 460 ns deck was not timed alone in the same conditions. The loop bench at ss took loop_cpu_s = 727 with the 460 ns deck and 865 with the 1.2 us deck (loop_wall_s 533 and 494, under different loads), and 872 at tt, 896 at ff and 895 at tt with 0.3 fF.
