# Model and transistors on the phase step

The check run of the loop bench applies a 50 ps reference step as the pump is released and compares the phase error at each of 20 reference cycles with the step response of `model/pll.py`. The bench measures the model's parameters at the same corner: Kvco as the slope of the cubic fitted to its own sweep of the chosen band at the lock vctrl, the pump current (mean of up and dn) and the detector's reset delay from the pump bench at the chosen trim and the lock vctrl, and R, C1 and C2 from the netlist with rscale and cscale. The model also gets the measured step and the whole IP's frequency offset over the last whole divider period of the open-loop start before the release. No figure of the compared cycles goes into the model. The bench prints the same comparison with R halved and with Kvco halved, and both must exceed 20% (attempt 4).

The first three attempts compared ten cycles. The model and the transistors differed by up to 57.3% of the step at ss with the offset of the open-loop start. The second attempt found the cause in a slow fall of the IP's frequency after its start, and the third measured the offset over the check cycles. The fourth removed the cause in the bank and takes nothing from the compared window.

## Attempt 1: Kvco from the band sweep

With the ring before its redesign for phase noise, the largest difference was 6.1 ps (12.2% of the step) at tt, 4.1 ps (8.3%) at ff and 19.7 ps (39.5%) at ss, all at cycle 9 (loop bench at tt, ss and ff, check run on transistors against the model). With the current ring the loop bench at ss (`tclsh benches/loop.tcl ss`) gave step_error_pct = 57.3 at cycle 9. The model ran with Kvco 3.6 GHz/V, Icp 27.46 uA, R 7.2 kohm, C1 36 pF, C2 1.2 pF, a 41 ps reset delay and a start offset of 17 kHz.

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, transistors (ps) | 50.0 | 50.7 | 50.5 | 49.6 | 48.3 | 46.8 | 45.2 | 43.5 | 41.8 | 39.9 |
| ss, model (ps) | 50.0 | 47.3 | 43.1 | 38.2 | 33.0 | 27.9 | 23.0 | 18.6 | 14.7 | 11.3 |

The pump is not the cause. The charge that entered the filter in each cycle, over the error from the pump's zero, matches the model's current. With the earlier ring, a fit of the output frequency of every period in the check run to vctrl, through a first-order lag, gave 2.6 GHz/V at ss against 3.68 GHz/V from the sweep, and 4.03 GHz/V against 4.02 GHz/V at tt. The fit suggested that the sweep's testbench does not load or bias the ring as the IP does at ss.

## Attempt 2: Kvco of the whole IP in open loop

The whole IP was started open loop at ss, with the pump in high impedance, at 12 mV either side of the preset vctrl (band 13, trim 8, 0.2750 V, from the bench's own presets), and run for 34 ns. These are schematic figures from two whole-IP transients of the same deck that the bench's open-loop starts use.

| quantity | value |
|---|---|
| frequency at 0.2631 V, last divider period (28 to 32 ns) | 4.91942 GHz |
| frequency at 0.2871 V, same period | 4.99706 GHz |
| Kvco of the whole IP, last period | 3.24 GHz/V |
| Kvco of the whole IP, first steady period (4 to 8 ns) | 3.24 GHz/V |
| Kvco of the sweep's cubic at 0.2750 V | 3.56 GHz/V |

The static gain of the IP is 9% below the sweep's, and it is the same early and late in the start. It is not the 2.6 GHz/V of the closed-loop fit. The model with 3.24 GHz/V and the other parameters of the ss run above gives 13.9 ps at cycle 9, so step_error_pct would fall only from 57.3 to 51.9 (model only, against the transistor figures above). Even 2.6 GHz/V would leave 41.3. The bench was therefore not changed.

The cause is a slow fall of the IP's frequency after its start. A 70 ns open-loop run of the whole IP at the preset vctrl gave these frequencies over divider periods (schematic, ss).

| divider period starting at (ns) | 4.3 | 8.4 | 12.4 | 16.4 | 20.5 | 28.5 | 36.6 | 48.7 | 64.8 |
|---|---|---|---|---|---|---|---|---|---|
| frequency (GHz) | 4.96838 | 4.96304 | 4.96102 | 4.95961 | 4.95892 | 4.95797 | 4.95783 | 4.95737 | 4.95749 |

The bias (the half-supply tap and vbp) settles within 5 ns. The floating nodes between the bank's off units and their switches do not. A 40 ns run with those nodes saved showed their mean voltage falling from 0.171 V at 6 ns to 0.145 V at 36 ns, still moving, as the charge of the static start leaks away (the same mechanism as in `sweep-settling.md`, here over tens of nanoseconds with 13 of 15 units off). vctrl, held by the parked pump, fell 0.35 mV over the run and accounts for about 1 MHz of the fall.

The bench measures the start offset over the open-loop start's divider periods from about 4 ns to 20 ns, and it releases the pump at about 14 ns, so the ten check cycles (14 to 54 ns) run 2 to 6 MHz slower than the offset that the model is given. The divider falls further behind in every cycle than the model expects, so the transistor loop appears to close the step more slowly. With a constant offset of -5 MHz in place of 17 kHz, the model gives 9.7% with the sweep's Kvco and 2.3% with the IP's 3.24 GHz/V (model only, against the transistor figures above).

| model, ss run parameters | cycle 9 (ps) | step_error_pct |
|---|---|---|
| 3.6 GHz/V, 17 kHz | 11.3 | 57.3 |
| 3.24 GHz/V, 17 kHz | 13.9 | 51.9 |
| 2.6 GHz/V, 17 kHz | 19.2 | 41.3 |
| 3.6 GHz/V, -5 MHz | 35.0 | 9.7 |
| 3.24 GHz/V, -5 MHz | 38.7 | 2.3 |

The same drift would also lower the closed-loop fit of attempt 1, because vctrl rises over the check run while the frequency falls, and a fit of frequency to vctrl charges part of that fall to the gain.

The next attempt must release the pump after the bank's floating nodes have settled, or measure the start offset over the same time as the check cycles. The Kvco of the model can then be taken from two open-loop starts of the whole IP as above.

## Attempt 3: offset over the check window

The loop bench now runs a free-running start of the whole IP beside the check run. It is the deck of the open-loop starts (pump parked, the corrected vctrl of the aligned start) and runs one reference period past the end of the check run. The model's start offset is the mean output frequency over the whole divider periods of that run that lie between the release and the end of the check run, less the target. The bench prints the window (check_free_window_ns), the divider edges used (check_free_edges_ns) and the offset (check_free_offset_hz). The aligned start's own offset is still printed as check_start_offset_pct. The settling run is finished before the free run starts, so that two ngspice processes run at once.

Loop bench at each corner (`tclsh benches/loop.tcl tt`, `ss` and `ff`, run side by side), check run on transistors against the model, schematic:

| corner | window (ns) | free offset | aligned start offset | step_error_pct | cycle |
|---|---|---|---|---|---|
| tt | 14.06 to 54.06 | -2.15 MHz | -0.0031% | 1.62 | 9 |
| ss | 14.31 to 54.31 | -4.88 MHz | 0.0004% | 10.70 | 9 |
| ff | 13.91 to 53.91 | 0.73 MHz | 0.0228% | 8.08 | 9 |

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, transistors (ps) | 49.95 | 48.00 | 44.31 | 40.93 | 36.49 | 32.65 | 28.99 | 25.53 | 22.81 | 20.29 |
| tt, model (ps) | 49.92 | 48.17 | 44.73 | 40.62 | 36.38 | 32.31 | 28.55 | 25.15 | 22.13 | 19.48 |
| ss, transistors (ps) | 50.00 | 50.77 | 50.70 | 50.03 | 48.95 | 47.85 | 46.50 | 45.16 | 43.80 | 42.41 |
| ss, model (ps) | 49.98 | 51.42 | 51.23 | 50.02 | 48.18 | 46.01 | 43.71 | 41.40 | 39.16 | 37.06 |
| ff, transistors (ps) | 50.32 | 45.72 | 41.22 | 35.59 | 30.57 | 26.28 | 21.54 | 18.21 | 14.42 | 11.79 |
| ff, model (ps) | 50.28 | 45.58 | 39.73 | 33.84 | 28.31 | 23.25 | 18.69 | 14.61 | 10.98 | 7.75 |

The model ran with the sweep's Kvco (3.825, 3.6 and 3.668 GHz/V at tt, ss and ff), so the remaining difference at ss is close to the 9.7% that attempt 2 predicted for that gain. The other figures of the same runs:

| corner | settle_ns | slips | static_phase_ps | wrong kicks | judged kicks | counts |
|---|---|---|---|---|---|---|
| tt | 281.83 | 0 | 6.527 | 0 | 10 | 20 in all 9 periods |
| ss | 153.85 | 0 | 3.631 | 0 | 10 | 20 in all 9 periods |
| ff | 265.82 | 0 | 0.329 | 0 | 10 | 20 in all 9 periods |

The row passes at every corner with this bench. The free run adds about 350 s of CPU at a corner (see `loop-run-time.md`).

## Attempt 4: defined plates, twenty cycles, no figure from the window

Attempt 3 passed, but its model took the free-running offset over the same cycles it was compared on, and over ten cycles the comparison could not tell a factor of 2. With C1 halved the model still agreed within 6.5, 13.6 and 15.1% at tt, ss and ff. The cause of the offset was removed in the bank instead: pull-ups now hold the off units' plates near vdd (`bank-off-units.md`). The check run covers 20 reference cycles, the free run is gone, and the bench prints the comparison with R and with Kvco halved, which must both exceed 20% or the bench fails. Three runs of the loop bench came before the present form (`tclsh benches/loop.tcl C`, FENRING_JOBS=3, check run on transistors against the model, schematic).

The first run, at ss, took the model's offset from the aligned start's divider periods from the first steady edge to the release (4.05 to 12.05 ns), +81 kHz. It gave step_error_pct = 36.39, and only 19.00% with R halved and 11.70% with Kvco halved. The open-loop start shows why. Its periods ran at 5.00300, 4.99716, 4.99704 and 4.99693 GHz from 4, 8, 12 and 16 ns, because the IP still settles for about 8 ns after the supply ramp (the bank settling bench's start run takes 8.0 ns to come within 100 ppm at ss). The aligned start corrects vctrl by the mean of all these periods, so it leaves the settled IP about 2.8 MHz slow at ss.

The second form left the first steady period out and took the offset over the last whole period before the release (8.05 to 12.05 ns). At ss it gave -2.837 MHz and step_error_pct = 7.49, with 28.83% for R halved and 39.07% for Kvco halved. At tt it gave +0.689 MHz and 9.81%, but only 13.76% for R halved and 19.81% for Kvco halved, so the bench failed. Two things were missing. The start leaves vctrl above the C1 node, by 0.405 mV at 4 ns and 0.091 mV at 12 ns at tt, and that excess decays through R into C2 while the model starts with its filter at rest. The period before the release therefore runs fast by Kvco times the excess (0.55 MHz at tt), which the model took as a lasting offset. And with an offset near zero, the phase step alone is too weak a test: in the model itself, R halved moves the response by only 23.5% of the step at tt.

## Present form

The model now starts from the check run's own state before the release. start_vctrl_v is vctrl above C1 at the release, and start_offset_hz is the frequency of the last whole divider period before the release, less Kvco times the mean excess over that period. The reference runs 0.1% fast from the start of the check run, which the parked pump ignores until the release, so the loop meets a 5 MHz frequency step together with the 50 ps phase step. In the model at the tt parameters of the second form, that step raises the change from R halved to 39.9% of the phase step and from Kvco halved to 57.1%, with errors of 51 ps at most. The first reference edge after the release is placed by the shorter period, so the phase step stays at 50 ps.

Loop bench in the present form (`tclsh benches/loop.tcl C`, FENRING_JOBS=3, check run on transistors against the model, schematic):

| corner | offset (MHz) | excess at the release (mV) | step_error_pct | cycle | R halved (%) | Kvco halved (%) |
|---|---|---|---|---|---|---|
| tt | -4.848 | 0.0799 | 6.06 | 7 | 35.40 | 51.97 |
| ss | -8.454 | 0.0846 | 3.21 | 5 | 61.56 | 83.34 |

| cycle | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 16 | 18 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, transistors (ps) | 50.10 | 50.48 | 46.84 | 42.09 | 37.74 | 33.73 | 30.22 | 27.27 | 24.74 | 22.70 | 22.03 |
| tt, model (ps) | 49.97 | 49.06 | 44.42 | 39.32 | 34.75 | 30.87 | 27.65 | 24.96 | 22.70 | 20.79 | 19.94 |
| ss, transistors (ps) | 49.99 | 56.64 | 57.46 | 55.69 | 52.51 | 49.12 | 45.92 | 43.00 | 40.35 | 38.17 | 37.27 |
| ss, model (ps) | 49.85 | 55.68 | 56.10 | 54.09 | 51.19 | 48.18 | 45.37 | 42.88 | 40.71 | 38.82 | 37.95 |

The model ran with the sweep's Kvco (3.716 and 3.902 GHz/V at tt and ss), the pump bench's Icp (30.69 and 26.21 uA) and its 41 ps reset delay, and R, C1 and C2 of 6 kohm, 30 pF and 1 pF at tt, scaled by 1.2 at ss. The bands moved up with the pull-ups, so the bench now locks at ss in band 12 with trim 8 at 0.3700 V (band 13 before) and at tt in band 8 with trim 7 at 0.3571 V. Every divider period counts 20 output cycles, and every kick has the sign of its error.

The settling runs of the same benches gave settle_ns 285.82 at tt and 249.84 at ss, no slips, and static_phase_ps 6.838 and 10.310 (281.83 and 153.85 ns, 6.527 and 3.631 ps before). They moved with the band, trim and vctrl that the presets now pick.

At ff the bench of the present form stopped in its settling run on a time step too small (`loop-timestep-stall.md`), so it gave no step_error_pct there, and model_agreement at ff stays to be shown. The doubled-load run at tt, whose check run CI now makes, was not run.

## With the redesigned pump and band 0 lowered

After the pump's redesign (`pump-mismatch-redesign.md`) was merged with the pulled-up bank, the loop bench ran at each corner (`FENRING_JOBS=3 tclsh benches/loop.tcl C`, three corners side by side with other benches, schematic check run against the model). The runs at tt and ss were started before bank units 10 to 14 were enlarged (`ring-header-offset.md`), and the run at ff after it. The clean-clone sign-off run, with the enlarged units at every corner, follows the table.

| corner | preset band, trim, vctrl | settle_ns | slips | static_phase_ps | step_error_pct | R halved (%) | Kvco halved (%) | loop CPU (s) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8, 8, 0.3518 V | 297.82 | 0 | 10.861 | 2.84 | 59.81 | 87.77 | 1574 | 1019 |
| ss | 12, 10, 0.3949 V | 281.83 | 0 | 17.515 | 9.87 | 84.66 | 111.05 | 1682 | 1116 |
| ff | 3, 6, 0.3627 V | 261.82 | 0 | 3.395 | 9.05 | 44.54 | 68.32 | 1548 | 987 |

The settling run at ff completed with its 3 ps step at these presets. The enlarged units move band 8 at tt and band 12 at ss a little through their off-state load, so the sign-off run's presets differ slightly (tt: band 8, trim 8, 0.3543 V):

| corner | settle_ns | slips | static_phase_ps | step_error_pct | R halved (%) | Kvco halved (%) | loop CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 289.82 | 0 | 10.380 | 5.74 | 42.55 | 58.65 | 1600 |
| ss | 289.83 | 0 | 18.376 | 10.25 | 91.72 | 120.20 | 1567 |
| ff | 261.82 | 0 | 3.395 | 9.05 | 44.54 | 68.32 | 1638 |
| tt, doubled loads | 285.83 | 0 | 8.413 | 1.60 | 38.99 | 55.50 | 1543 |

The static phase at ss exceeds the stretch row's 15 ps and stands in `signoff/pending`.

With the gain trim read at the lock point (`doc/notes/bandwidth-cold-low-supply.md`) the presets at tt take trim 7 in place of 8 (band 8, 0.3543 V, 0.820 per volt at the lock point). The loop bench at tt (`FENRING_JOBS=2 tclsh benches/loop.tcl tt`, run folder build/bench/loop-tt-1.5e-16) then gave settle_ns 297.82 with no slip, static_phase_ps 11.165, step_error_pct 8.56, and 45.59 and 62.37% with R and Kvco halved, in 1108 s of CPU and 659 s of wall time. At ff the preset trim moves from 6 to 5 (band 3, 0.3627 V, 0.880 per volt), and the loop bench at ff (`FENRING_JOBS=2 tclsh benches/loop.tcl ff`, build/bench/loop-ff-1.5e-16) gave settle_ns 269.82 with no slip, static_phase_ps 3.532, step_error_pct 9.34, and 46.13 and 70.39% with R and Kvco halved, in 1085 s of CPU and 645 s of wall time. From the model bench's sweep of the same band at N = 20 the preset trim stays 10 at ss, where the loop bench was not run again.
