# Step of the model in the check run

The check run compares the transistor loop's phase error with the step response of `model/pll.py` from the first reference edge after the release (cycle 0) to cycle 19. The model used to take its step from the transistors' error at cycle 0, so cycle 0 agreed by construction, and a step some percent off its nominal value moved the model's early cycles with it.

The model's step now comes from the cycles before the release. The reference of the check run is placed against the divider edges of the aligned open-loop start, 50 ps ahead of the edge that follows the release and, because the reference runs 0.1% fast, a little further ahead of the earlier edges. Each error before the release is compared with the lead that this alignment gave its reference edge, and the model's step is the applied step (check_step, 50 ps) plus the mean of these departures (`fenring::loopcheck::carried_step`). A departure is where the check run's divider or reference edge lies off the alignment, and it is carried on to cycle 0 because the pump is still parked. An error whose divider edge lies on no edge of the open-loop start, such as a start-up glitch, is left out. The comparison starts at cycle 0, which is now a compared cycle like the others.

The errors before the release are not small. The divider of the open-loop start runs a little off the fast reference, so at ss they were 40.74, 36.99 and 43.33 ps at 4.0, 8.0 and 12.0 ns against a step of 49.94 ps at cycle 0. Their departures from the alignment were -0.39, -0.01 and 0.03 ps, so the model's step is 49.88 ps. The bench prints the mean departure (check_departure_ps) and the model's step (check_model_step_ps), and a model step more than 10% off 50 ps fails the bench, as the measured step at cycle 0 (check_step_ps) already does.

## Figures

Loop bench (`FENRING_JOBS=2 nice -n 10 tclsh benches/loop.tcl C`, branch h-loop, check run on transistors against the model, schematic). The first-error column comes from `model/pll.py` run again on the bench's own parameter files with step_s set to the error at cycle 0, as the bench used to do. The halved columns are those of the bench, with the model step.

| corner | check_step_ps | check_departure_ps | check_model_step_ps | step_error_pct, model step | step_error_pct, first error | R halved (%) | Kvco halved (%) |
|---|---|---|---|---|---|---|---|
| tt | 50.06 | -0.016 | 49.98 | 8.57 | 8.57 | 45.56 | 62.34 |
| ss | 49.94 | -0.122 | 49.88 | 10.97 | 10.96 | 70.80 | 92.47 |
| ff | 50.34 | -0.033 | 49.97 | 9.41 | 9.34 | 46.02 | 70.29 |
| tt, 0.3 fF | 50.03 | -0.118 | 49.88 | 1.92 | 1.76 | 37.96 | 54.77 |

The sign-off run of commit 128bbbb gave 8.56, 10.97, 9.34 and 1.76. At ff the measured step at cycle 0 lay 0.37 ps above the one carried from before the release, and the model now meets that difference at cycle 0 instead of starting on it. The model's cycle 0 lies 0.2 to 0.5 ps under the transistors', because the pump starts to act between the reference edge and the divider edge, which the model follows. model_agreement (step_error_pct at most 20) holds, and R halved and Kvco halved still miss it by far.
