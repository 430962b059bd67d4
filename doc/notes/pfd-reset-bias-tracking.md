# PFD reset delay with a speed-tracking starving bias

With the degenerated starving device (`pfd-reset-delay-mismatch.md`) the mismatch bench's detector part gave pulses at zero error of 36.6 to 48.1 ps at tt, 41.3 to 50.4 ps at ss and 31.7 to 44.2 ps at ff, so seed 5 at ss left the 30 to 50 ps budget by 0.36 ps. Over the corners and seeds together the pulses filled 18.7 ps of the 20 ps window.

## Cause

Two parts make up the spread, the corners' own spread of the nominal (42.1, 45.3 and 38.0 ps, 7.3 ps from ss to ff) and the seeds' spread about it (9.1 to 12.5 ps at each corner). Both were measured on a scratch deck made of the mismatch bench's detector deck (`fenring::pumpcheck::sources`, code 10, vctrl at VDD/2, three cycles at zero error, schematic), with each of the 37 devices offset by +20 mV alone:

| device | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| Nms, starving device | -4.75 | -3.41 | -5.14 |
| Nmp7, reset driver | -0.93 | -0.91 | -1.07 |
| Nmn7, reset driver | +0.85 | +0.86 | +0.96 |
| Nmn1u, Nmn1d, Nmp3u, Nmn2u and the output drivers, each | 0.2 to 0.45 | | |
| the others, each | under 0.2 | | |

Nms alone sets most of the seeds' spread. With the starving device bypassed (vb at VDD, no degeneration) the gates of the loop give 21.8, 29.0 and 17.9 ps at tt, ss and ff, a spread of 1.62 from ff to ss, which the starved stage has to take back. Its bias vb was 0.42 VDD from a resistor divider, so at ss the low supply lowered vb by 15 mV and at ff the high supply raised it by 15 mV. Through Nms that is worth about 3 ps at each end, in the direction that widens the corner spread, and the starved stage could only hold it back by sitting near threshold, where its own offset counts most.

## Attempts

All on the scratch deck above, pulses at zero error (up / dn, or the narrowest and widest of seeds 1 to 10 and both outputs), Nms's column at +20 mV.

| setting | tt | ss | ff | Nms at tt / ss / ff |
|---|---|---|---|---|
| 0.42 VDD, 4 kohm (before) | 42.1 | 45.3 | 38.0 | -4.75 / -3.41 / -5.14 |
| 0.46 VDD, 6 kohm | 40.7 | 45.0 | 35.9 | -3.87 / -2.86 / -3.86 |
| 0.50 VDD, 8 kohm | 39.1 | 44.2 | 33.8 | -3.10 / -2.44 / -3.10 |
| 0.42 VDD, 4 kohm, reset inverter skewed low (Nmn7 14 fins, Nmp7 4) | 62.1 | 63.5 | 57.8 | -8.25 / -6.24 / -9.07 |
| starving device bypassed | 21.8 | 29.0 | 17.9 | |

More degeneration lowers the offset's share but lets the corner spread grow, and a lower trip point of the reset inverter lengthens the starved stage without taking back the spread. The divider itself was then changed: its lower resistor became a one-fin lvt device with its gate at VDD, in triode. Its resistance rises where the gates are slow (hot, slow process, low supply), so vb rises at ss and falls at ff, while a 20 mV offset on it moves vb by about 10 mV at tt. The starved stage then no longer has to take back the supply's share, and the degeneration can grow.

| Rdeg, Rb1 (kohm) | tt nominal, seeds (ps) | ss nominal, seeds (ps) | ff nominal, seeds (ps) |
|---|---|---|---|
| 8, 9 | 37.2, 32.9 to 42.1 | 39.4, 36.0 to 43.3 | 36.9, 31.5 to 42.9 |
| 10, 9 | 40.0, 36.8 to 46.0 | 41.2, 39.5 to 45.3 | 40.8, 35.9 to 48.2 |
| 11, 8 | 36.5, 34.0 to 41.1 | 39.9, 38.7 to 43.3 | 35.5, 31.7 to 40.4 |
| 12, 7 | 33.6, 31.7 to 36.9 | 39.0, 37.7 to 41.7 | 30.8, 28.2 to 34.5 |
| 12, 8.5 | 40.0, 36.9 to 45.6 | 41.6, 40.0 to 45.6 | 40.1, 35.8 to 46.8 |
| 12, 8.2 (kept) | 38.6, 35.8 to 43.5 | 41.0, 39.6 to 44.7 | 38.2, 34.0 to 43.9 |
| 12, 12, device of 42 nm | 47.0, 42.5 to 54.9 | 43.9, 41.8 to 48.8 | 54.2, 46.0 to 66.8 |

The device of 42 nm length tracks the corners about twice as strongly and overshoots, and was not pursued.

With Rdeg at 12 kohm and Rb1 at 8.2 kohm, vb sits at 0.385, 0.402 and 0.377 V at tt, ss and ff (0.294, 0.279 and 0.309 V before, from an operating point of the divider alone), and the divider draws 38 uA at tt and 55 uA at ff, about 27 and 40 uW, against 3.5 uA before. The same scratch deck gives, for +20 mV on one device:

| device | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| Nms | -2.78 | -1.28 | -4.00 |
| Nb, the new divider device | +1.39 | +0.83 | +1.55 |
| Nmp7 | -1.18 | -0.98 | -1.29 |
| Nmn7 | +0.90 | +0.83 | +1.12 |

The starving device's share fell by 41%, 62% and 22%, and the reset driver's rose a little, because late now falls more slowly through the trip point.

The first row of the table of Rdeg and Rb1 had the new device in the middle of the detector's netlist, and the rows after it had it as the detector's 38th device, whose draw was the one that the pump's first device had before. Both moved the draws of every later device of the loop, the pump and oscillator included, because the seeds draw one stream over the loop in netlist order. The divider therefore became its own cell, pfd_bias in ip/pfd.sp, which is drawn last in the stream (`fenring::mismatch::blocks`), and the pump bench draws it after the pump. Every device that existed before keeps its draws, and only the new device's draw differs from the rows above.

## Result

The mismatch bench's detector part at each corner, with the bias cell drawn last and the decks at a largest step of 1 ps (`pfd-dead-zone-step.md`), gives (`FENRING_JOBS=1 nice -n 10 tclsh benches/mismatch.tcl C detector`, run folders build/bench/mismatch-C-1.5e-16, schematic):

| corner | narrowest pulse | widest pulse | margin to 30 and 50 ps | largest skew | dead zone | least gain at zero | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 35.67 ps (seed 4) | 43.91 ps (seed 10) | 5.67 ps | 1.0 ps (seed 5) | 0 ps | 0.933 (seed 6, code 0) | 1020 |
| ss | 38.37 ps (seed 9) | 44.64 ps (seed 10) | 5.36 ps | 1.9 ps (seed 9) | 0 ps | 1.006 (seed 1, code 0) | 1039 |
| ff | 34.22 ps (seed 4) | 43.68 ps (seed 10) | 4.22 ps | 0.8 ps (seed 5) | 0 ps | 0.833 (seed 1, code 0) | 980 |

Before the change the same part gave 36.61 to 48.05 ps at tt, 41.28 to 50.36 ps at ss and 31.69 to 44.19 ps at ff, at the largest step of 3 ps. With the interim netlist (new device as the 38th of the detector) and that step, the part gave 35.75 to 43.49 ps at tt, 39.57 to 44.69 ps at ss and 34.02 to 43.88 ps at ff (323, 338 and 338 s of CPU), and dead steps at ff which the step caused.

The pump bench at ss, where the nominal pulse moved most (45.3 to about 40.7 ps), was run on the commit before the change and on the change, with the same draws for every pump and detector device (`FENRING_JOBS=1 nice -n 10 tclsh benches/pump.tcl ss`, schematic):

| figure at ss | before | after |
|---|---|---|
| spur_dbc | -77.52 | -79.11 |
| static phase of the nominal at 0.15 / 0.3325 / 0.55 V (ps) | -8.89 / -4.69 / 11.10 | -8.54 / -4.87 / 10.16 |
| worst seed's static phase at 0.15 / 0.3325 / 0.55 V (ps) | -53.35 / -44.01 / -30.43 | -49.05 / -40.69 / -27.98 |
| worst seed's skew at 0.15 / 0.3325 / 0.55 V (ps) | 40.15 / 36.25 / 27.00 | 36.78 / 33.69 / 25.04 |
| leak_na | -8.797 | -8.797 |
| release_charge_fc_0, _1 | 0.5491, 0.5795 | 0.5499, 0.5815 |
| lock_residual_pct | 1.966 | 2.11 |
| CPU (s) | 202 | 187 |

Every seed's currents are the same in both runs, and every static phase and skew of a seed that the mismatch moves far from zero falls by 5 to 10%, because the pump's current mismatch acts over a shorter coincident pulse.

At ff, where seed 9's pump skews by about 70 ps, the same comparison (`... pump.tcl ff`) gives spur_dbc -56.93 before and -57.47 after, seed 9's static phase -94.85, -76.88 and -73.64 ps before and -93.26, -74.90 and -71.37 ps after at 0.15 V, mid-window and 0.55 V, and its skew 71.56, 67.72 and 70.29 ps before and 70.07, 66.34 and 68.73 ps after. Leakage moved from -0.6394 to -0.6939 nA, the release charges stayed at 0.995 and 1.009 fC, and lock_residual_pct rose from 0.32 to 6.84% (215 and 290 s of CPU). The detector's own skew under seed 9's offsets is under 1 ps, so the 70 ps lie in the pump and no detector change can take them out.

The model bench at ss (`FENRING_JOBS=1 nice -n 10 tclsh benches/model.tcl ss`, model fitted to the schematic blocks) reads the detector's delay as reset_delay_ps 45.359 before the change and 40.962 after, and gives bw_low_mhz 8.612 and 8.740, bw_high_mhz 9.356 and 9.494, peaking_db 0.827 and 0.820, and jitter_ps 1.750 and 1.739 (an estimate from simulated sensitivities and device noise), with 230 and 211 s of CPU. The run after the change was made both on the commit with the device as the detector's 38th and on the final cell, with the same figures.

At the two crossings where the bias matters most, the part ran for seeds 4 and 5, the narrowest and widest at the corners before the change, with the nominal (`FENRING_JOBS=1 nice -n 10 tclsh benches/mismatch.tcl ss detector -seeds "4 5" -at vdd=0.665 -at temp=-40 -at rscale=1.2 -at cscale=1.2`, and the same at ff with `-at vdd=0.665 -at temp=125 -at rscale=0.8 -at cscale=0.8`, schematic). The scratch deck above (largest step 3 ps, code 10) gave every seed at both, before and after:

| crossing | part, nominal and seeds 4, 5 | scratch, before | scratch, after | CPU of the part |
|---|---|---|---|---|
| slow and cold (ss, 0.665 V, -40 C, passives +20%) | 44.92 to 53.56 ps, no dead zone, least gain at zero 0.932 | nominal 71.4 ps, seeds 53.1 to 92.9 ps | nominal 50.3 ps, seeds 44.9 to 64.5 ps (seed 10) | 261 s |
| fast and hot at low supply (ff, 0.665 V, 125 C, passives -20%) | 30.95 to 33.40 ps, no dead zone, least gain at zero 1.011 | nominal 33.9 ps, seeds 31.5 to 37.5 ps | nominal 32.0 ps, seeds 30.2 to 34.9 ps (seed 9) | 256 s |

Cold at the slow process and low supply the detector leaves the 30 to 50 ps budget with either bias, because the starving device sits near threshold and the triode device's resistance falls when cold. The tracking bias takes the nominal from 71.4 to 50.3 ps and the widest seed from 92.9 to 64.5 ps there, and no step is dead. Fast and hot at low supply the pulse is about 2 ps shorter than before and the narrowest seed keeps 0.2 ps above 30 ps on the scratch deck. The budget is held at the three corners, not at the slow and cold crossing.
