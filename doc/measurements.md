# Measurements

The benches judge their waveforms with the Tcl package `fenring::measure` in `tcl/measure.tcl`. A bench reads an ngspice `wrdata` file with `read_wrdata`, turns each vector into threshold crossing times with `edges`, and passes the edge lists to the procedures below. All times are in seconds and all frequencies in hertz. The procedures live in the namespace `::fenring::measure` and are loaded with `source tcl/measure.tcl`.

A procedure that cannot judge its input raises a Tcl error whose message starts with the procedure name. It never returns a zero, an empty list or a default value in place of a measurement, so a bench that catches no error can trust the number it gets.

## Waveforms

`read_wrdata PATH COUNT` reads a file written by ngspice `wrdata` with COUNT vectors. Every line holds a time and a value for each vector, so it must have exactly twice COUNT fields. Blank lines are skipped. Fields must be plain decimal numbers, which rules out `nan`, `inf`, hexadecimal and integers with a leading zero (Tcl would read `010` as octal). The time columns of all vectors must agree, and time must never run backward. The result is the list {times values1 values2 ...}.

`edges TIMES VALUES THRESHOLD DIRECTION` returns the crossings of THRESHOLD in DIRECTION `rise`, `fall` or `both` (default `rise`), interpolated linearly between the samples on either side. A crossing is a change of side of the threshold, and samples exactly on the threshold belong to neither side. A waveform that reaches the threshold and turns back therefore gives no edge, and one that crosses through samples on the threshold gives one edge, at the first of those samples. Repeated times are accepted, which keeps a step in the waveform usable.

## Procedures

Edge lists must be strictly increasing. Every list element and scalar argument must be a finite number, and `NaN` or `Inf` is rejected.

| procedure | inputs | result | error when |
|---|---|---|---|
| `read_wrdata` | PATH, COUNT | {times values1 ...} | file missing or not a regular file, no samples or only one, wrong field count on a line, a field that is no number, time columns that differ, time running backward |
| `edges` | TIMES, VALUES, THRESHOLD, DIRECTION | crossing times | lengths differ, fewer than 2 samples, unknown direction, a non-number, times out of order |
| `frequency` | EDGES | (count - 1) / (last - first) | fewer than 2 edges |
| `periods` | EDGES | successive differences | fewer than 2 edges |
| `count_between` | EDGES, T0, T1 | number of edges with T0 <= t < T1 | no edges, T1 not after T0 |
| `division_ok` | IN_EDGES, OUT_EDGES, N, MIN_PERIODS | {ok counts}, ok is 1 when every output interval holds exactly N input edges | fewer than MIN_PERIODS output intervals, no input edges, N or MIN_PERIODS not a positive integer |
| `phase_errors` | REF_EDGES, DIV_EDGES | {t_ref error} pairs, error = t_div - t_ref | fewer than 2 reference edges, no divider edges, no pair found |
| `final_mean` | ERRORS, FINAL_WINDOW | mean error over the last FINAL_WINDOW seconds | fewer than 4 samples in the window, a malformed pair, sample times out of order |
| `settle_time` | ERRORS, FINAL_WINDOW, TOLERANCE | time of the first sample after the last one outside TOLERANCE of the final mean | as `final_mean`, also when the last sample lies outside the tolerance |
| `slips` | REF_EDGES, DIV_EDGES, T_START | number of cycle slips after T_START | fewer than 3 reference edges to judge |
| `corrects` | ERRORS, RISE, OPEN_STEP | 1 when the loop corrects with the right sign, else 0 | fewer than 3 samples, a malformed pair, sample times out of order, a first error of zero, RISE or OPEN_STEP not a number |
| `coverage` | BANDS, CENTRE | {low high} of the covered range that contains CENTRE | no bands, a band that is not a pair |
| `overlap_pct` | BANDS | least overlap of neighbouring band codes in percent | fewer than 2 bands, two neighbours with zero span |
| `interp_x` | XS, YS, Y | x where the curve reaches Y | lengths differ, fewer than 2 points, Y outside the sampled range, curve not monotonic, Y on a flat run, x not strictly monotonic |
| `worst_of` | VALUES, `min` or `max` | least or greatest value | no values, unknown mode |

## Loop measurements

`phase_errors` pairs every reference edge with the nearest divider edge that lies less than half a reference period away, and leaves out reference edges without one. The reference period is the median of the reference periods, so a missing reference edge does not widen the window. A positive error means that the divider edge is late.

`final_mean` and `settle_time` take the list of {t error} pairs from `phase_errors`. The final window reaches back FINAL_WINDOW seconds from the last sample, and its mean is the static phase error. A sample deviating from the final mean by exactly TOLERANCE is still within it. When no sample violates the tolerance, `settle_time` returns the time of the first sample.

`slips` counts changes of d_k, where k numbers the reference edges after T_START from 0 and d_k is the number of divider edges after T_START and before t_ref_k + T_ref/2, less k. A reference edge is judged only when a later reference edge exists at or after t_ref_k + T_ref/2, because the trace may end before the divider edge of the last reference edge arrives. A divider that drops or adds one edge gives one slip, and a steady frequency error gives one slip for each period of phase it gains or loses.

`corrects` takes the {t error} pairs of a short closed run, RISE, the change of vctrl over the run, and OPEN_STEP, the error's step per reference cycle before the pump was released. A positive first error (a late divider) needs a higher vctrl. The correction has the right sign when RISE has the sign of the first error and the error's last step lies below OPEN_STEP for a late divider, or above it for an early one, so that the divider has sped up or slowed down against the reference as the error asks.

## Tuning bands

BANDS is a list of {fmin fmax} pairs, and each pair may be given in either order. `coverage` merges the bands, including bands that only touch, and returns the merged range that contains CENTRE. When no band covers CENTRE the result is {CENTRE CENTRE}, an empty coverage. `overlap_pct` takes the bands in band code order and compares only neighbouring codes. The overlap of two bands is the length of their intersection, negative by the width of the gap when they do not meet, and it is divided by the larger of the two spans.

## Tests

The measurement tests are in `tests/measure.test`, with their input files in `tests/cases/`. `tclsh tests/all.tcl` runs every `tests/*.test` file in its own `tclsh` from any working directory and prints one line per file and a total.

| argument | effect |
|---|---|
| PATTERN | runs only the test files in `tests/` that match the glob pattern |
| `-timeout SECONDS` | limit for each test file, 1800 s by default |

The exit status is 0 only when no test failed and every file finished without an error. A file that stops with an error, runs past its time limit or holds no test counts as failed. A known failure is listed in `tests/known_misses.txt` as one line holding the test name and then the reason. It is reported as a listed miss and does not fail the run. A listed test that passes or did not run is reported, so its line can be removed.
