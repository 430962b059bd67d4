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

Every corner still meets the 500 ns of lock_typ, lock_corners and lock_typ_2x, and static_phase_ps now meets the 15 ps of its stretch row at ss. At ss the margin to 500 ns is 34.2 ns (6.8%).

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

Every lock keeps more than a fifth of its 500 ns, and bandwidth, peaking and model_agreement hold at every corner. The values are not yet in `ip/lpf.sp`. The fault patch of the peaking row (`tests/faults/lpf_c1_decade_short.patch`) holds the present lines of that file as its context, so the two must change together, with the patch's C1 at 2 pF (the model's budgets at tt and ss then give a peaking of 8.1 and 6.4 dB). The spur, system, power and doubled-load runs read the same filter and were not run with it.

## CPU

The settling deck now holds 189155 time points at ss against 74023 for the 460 ns deck, 2.56 times as many. The bench prints the settling run's own CPU as settling_cpu_s: 427 s at ff and 433 s at tt with 0.3 fF for the 1.2 us deck with the present filter, on a machine shared with other runs. The 460 ns deck was not timed alone in the same conditions. The loop bench at ss took loop_cpu_s = 727 with the 460 ns deck and 865 with the 1.2 us deck (loop_wall_s 533 and 494, under different loads), and 872 at tt, 896 at ff and 895 at tt with 0.3 fF.
