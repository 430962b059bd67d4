# Phase-domain model and noise budget

The model bench (`benches/model.tcl`, bench `model`) measures the loop's blocks at the corner on transistors, picks the pump trim that the logic would pick, and evaluates the loop in the phase domain with `model/pll.py` and `model/budget.py`. Every figure it prints is a model figure built on schematic block measurements. Jitter and phase noise are estimates from simulated sensitivities and device noise, never random jitter from a noisy run.

## Loop equations

The filter (`ip/lpf.sp`) has R from vctrl to vc1, C1 from vc1 to ground and C2 from vctrl to ground. Its impedance at vctrl is

    Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·R·C1·C2/(C1 + C2)))

With the pump current Icp, the absolute oscillator gain Kvco (Hz/V), the ratio N and the detector's sampling delay Td, the open loop and the closed loop are

    G(s) = Icp·Kvco·Z(s)·exp(-s·Td) / (N·s)
    T(s) = G / (1 + G),   H(s) = N·T(s)
    Td = 1/(2·fref) + reset delay

The detector samples the phase once a reference period, which acts as a delay of half a period, and the reset pulse adds its own width. Bandwidth is the lowest frequency where |T| falls 3 dB below its low-frequency value, and peaking is the largest value of 20·log10|T|. Both are searched up to fref/2, where the sampled loop ends. The phase margin at the unity-gain crossing of G is printed beside them. A loop without positive margin does not settle and has neither bandwidth nor peaking, so the bench prints no bandwidth, peaking or jitter figure for it and those rows fail.

| case | bandwidth | peaking |
|---|---|---|
| R 7 kΩ, C1 15 pF, 50 µA, 2.5 GHz/V, N = 20, no C2, no delay | 8.42 MHz | 1.12 dB |
| the same with C2 0.75 pF | 9.79 MHz | 1.39 dB |
| the same with C2 and a 2 ns sampling delay | 10.87 MHz | 1.51 dB |
| R 6.7 kΩ, C1 22.25 pF, C2 0.225 pF, 36 µA, 3.5 GHz/V, N = 20, 2.04 ns | 9.08 MHz | 0.97 dB |

The plan's figure for the first filter (9.8 MHz and 1.39 dB) is the loop with C2 and without the sampling delay. The delay adds about 1 MHz and 0.12 dB. The unit tests (`model/test_pll.py`) hold the first three rows and the closed forms of the textbook loop without C2 (natural frequency, damping, bandwidth, peaking, phase margin).

## Gain trim

For every N from 16 to 24 the band is the one that the logic's search (`fenring::vcoband::search` on the mid-window frequencies) selects for N·250 MHz. The bench sweeps each selected band at 0.15 V, 2/7 of VDD, VDD/2, 5/7 of VDD and 0.55 V. The logic's counts are taken from the swept frequencies as floor(cycles·f/(N·fref)), over 256 reference cycles at 2/7 and 5/7 of VDD and over the final comparison's 128 at VDD/2. The trim difference at the lock point, the parabola's slope of `doc/logic.md` (`pll.trim_difference`), selects the code from `model/trim_table.txt`. A difference outside every row is a calibration failure and fails the bench. The lock vctrl is where a cubic spline through the sweep meets N·fref. Kvco is the slope of the chord through two further runs of the band, 20 mV below and above that lock (`fenring::measure::local_slope`), and the bench fails if the chord meets N·fref outside the pair. The spline's own slope is printed beside it and enters no figure, because between the uneven sweep points it reads up to 43% above the local slope where the curve flattens (`doc/notes/kvco-local-slope.md`). The trim itself still comes from the counts, as in the logic, so the difference between the counts' parabola and the local slope is part of the gain error that the rows judge.

The peaking with the trim one code off takes the larger of the two neighbouring codes at every N (one neighbour at code 0 or 15).

## Block measurements

| quantity | how it is measured |
|---|---|
| tuning curves | `fenring::vcoband::sweep`, the bands that the band search reads at mid-window (`fenring::vcoband::unread_bands`) and the selected bands at five voltages, then each N's band 20 mV either side of its lock |
| R, C1, C2 | read by their nodes from the lpf subcircuit of the netlist under test, times rscale and cscale, plus one wire load (cwire) on each capacitor's node |
| pump current per code | static up and dn currents of every code at the median lock vctrl (`fenring::blocks::static_currents`), scaled by the ratio of the pulsed current (`fenring::pumpcheck::measure`, ±100 ps offsets) to the static one at the median code |
| reset delay | the width of the coincident up and dn pulses in the same pulsed run |
| dead zone | `fenring::pumpcheck::transfer` at -10, -5, -2, 2, 5 and 10 ps; the charge must rise with every step, and the fitted slope is printed as pump_gain_ua |
| pump noise | `.noise` of the pump with up and dn both asserted at the lock vctrl of N = 24 and its code, the output held through a noiseless 1 kΩ |
| oscillator noise | `fenring::ringnoise::measure` at the band and vctrl of N = 24 (6.0 GHz) |

The pump is used with the current of the ±100 ps offsets. Near zero phase error its charge per picosecond differs from that current (pump_gain_ua), and a loop that only sees errors of a few picoseconds has its bandwidth moved by roughly the square root of the ratio. Steps of 1 ps move the charge by about 30 aC, close to the integration noise of the pulsed run, and at ff a step from 2 to 4 ps read as a fall, so the dead-zone check uses wider steps.

## Noise budget

Every source is turned into the output's single-sideband phase noise L(f) at 6.0 GHz (N = 24) through its own transfer function, and the jitter of each is sqrt(2·∫L df)/(2π·f0) from 10 kHz to 100 MHz. The total is their root sum of squares.

| source | input | transfer to the output phase |
|---|---|---|
| oscillator | L(f) = Σ 10^(W/10)·(1 MHz/f)^2 + 10^(F/10)·(1 MHz/f)^3 over the ring's sources, scaled by (6.0 GHz/f_measured)^2 | \|1 − T\|^2 |
| pump | output current noise i² with both currents on, times the on-time (reset delay)·fref | \|Z·2π·Kvco/(s·(1 + G))\|^2 / 2 |
| filter resistor | 4kTR in series with R | \|C1/(C1 + C2 + s·R·C1·C2)\|^2 · \|2π·Kvco/(s·(1 + G))\|^2 / 2 |
| detector, dividers | white edge jitter σ at each reference edge | (2π·f0)^2·σ^2/fref · \|T\|^2 |
| buffer | white edge jitter σ at each output edge | (2π·f0)^2·σ^2/f0, outside the loop |
| reference | a -150 dBc/Hz floor | N^2·\|T\|^2 |

The detector, divider and buffer are estimated and not simulated. Each gate in their edge paths is taken as one 1 fF node switched in 10 ps, with σ² = 4kT·td²/(C·VDD²)·(1 + γ·VDD/Vov), γ = 1 and Vov = 0.25 V (the kT/C of the node and the channel noise of the switching device over its delay). The divider counts 13 gates (four 2/3 cells of three stages and its output), the detector 4 (the flip-flop and the pump's switch driver) and the buffer 4, and their variances add.

The spur estimate (spur_dbc) treats the pump's net charge in a cycle at zero phase error (the pulsed run's zero-offset charge, mismatch and leakage together) as an impulse every reference period. Each harmonic of the resulting ripple on vctrl, through Z, modulates the oscillator by narrowband FM, and the largest of the first four harmonics is printed. The reference spur row itself belongs to the pump bench.

## Step response

`python3 model/pll.py step PARAMS.json` runs the loop cycle by cycle and prints one line per reference cycle, `cycle error_s`. It needs numpy only. The keys are fref_hz, n, kvco_hz_per_v, icp_a, r_ohm, c1_f, c2_f, reset_delay_s, step_s, start_offset_hz, start_vctrl_v and cycles, all required, and a missing, unknown or non-numeric key fails with exit status 1.

The error is t(divider edge) − t(reference edge) in seconds, positive when the divider is late. A step of step_s moves every reference edge from cycle 0 on earlier by step_s, so a positive step makes the divider late. start_offset_hz is the output frequency minus N·fref with vctrl at the C1 node, and a positive offset makes the divider early. start_vctrl_v is vctrl above the C1 node at the start, which needs C2. The loop starts in lock with C1 at rest and the divider's edge 0 at t = 0.

Between events the filter states and the oscillator phase move exactly (matrix exponential of the filter's state space, with the phase integrating N·fref + offset + Kvco·Δvctrl). The earlier of the two edges turns its current on, the later one turns the other on, and both turn off one reset delay after the later edge. The divider edge is where the phase reaches N whole output cycles, found inside the pump pulse when the reference leads. An error of a whole reference period is a cycle slip, which the model does not follow, and it stops with an error.

With C2 and the reset delay at zero, the filter voltage jumps by Icp·R when an up pulse starts and then ramps at Icp/C1, so each pulse width is the root of a quadratic in the phase still to go, and the frequency holds between pulses. The unit tests compare the first three cycles of a 50 ps step with this hand answer within 0.01 fs (43.43 ps at cycle 0 with Kvco 3.5 GHz/V, Icp 36 uA, R 6 kohm and C1 30 pF), and the model with Icp or Kvco doubled misses it by more than 2 ps.

The loop bench compares this response with its check run, the whole IP on transistors for 20 reference cycles after a 50 ps step, with the reference 0.1% fast from the release. The model starts from the check run's own state before the release, so no figure of the compared cycles enters the model. start_vctrl_v is read at the release, and start_offset_hz is the output frequency over the last whole divider period before the release, less Kvco times the mean of vctrl above C1 over that period, less N times the faster reference. Beside step_error_pct the bench prints the same comparison with R halved (step_error_r_half_pct) and with Kvco halved (step_error_kvco_half_pct). Both must exceed 20%, the limit of model_agreement, or the bench fails, because a comparison that cannot tell a factor of 2 in the loop's gain or its zero cannot judge the model.

## Results

These figures come from the model on the schematic block measurements, in the model bench runs of the clean-clone sign-off run of commit ef677c5 at tt, ss and ff and at -40 °C and 0.665 V on each, with the filter of 6.7 kΩ, 22.25 pF and 0.225 pF and the bias with the lvt transconductor. Bandwidth and peaking are at the trim picked from the counts, and the last column is the larger peaking with the trim one code off. Kvco is the local slope that the loop uses, from two runs of the band 20 mV either side of the lock, with the spline's slope beside it.

| corner | N | band | trim | Kvco (GHz/V) | spline (GHz/V) | bandwidth (MHz) | peaking (dB) | trim off (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 6 | 6 | 3.57 | 3.57 | 9.25 | 0.96 | 1.00 |
| tt | 17 | 6 | 6 | 3.94 | 3.87 | 9.63 | 0.93 | 0.97 |
| tt | 18 | 7 | 6 | 4.07 | 4.10 | 9.40 | 0.95 | 0.99 |
| tt | 19 | 8 | 6 | 4.08 | 4.21 | 8.88 | 0.99 | 1.03 |
| tt | 20 | 8 | 6 | 4.57 | 4.57 | 9.50 | 0.94 | 0.98 |
| tt | 21 | 8 | 5 | 4.84 | 4.81 | 8.97 | 0.98 | 1.02 |
| tt | 22 | 9 | 6 | 4.98 | 5.00 | 9.40 | 0.95 | 0.99 |
| tt | 23 | 9 | 6 | 5.30 | 5.27 | 9.59 | 0.93 | 0.98 |
| tt | 24 | 10 | 6 | 5.31 | 5.34 | 9.18 | 0.96 | 1.01 |
| ss | 16 | 10 | 9 | 3.34 | 3.24 | 10.00 | 0.67 | 0.70 |
| ss | 17 | 11 | 9 | 3.40 | 3.40 | 9.52 | 0.69 | 0.72 |
| ss | 18 | 11 | 8 | 3.65 | 3.60 | 9.04 | 0.72 | 0.75 |
| ss | 19 | 12 | 9 | 3.80 | 3.78 | 9.51 | 0.69 | 0.73 |
| ss | 20 | 12 | 8 | 4.02 | 4.01 | 8.95 | 0.72 | 0.76 |
| ss | 21 | 13 | 10 | 4.15 | 4.11 | 10.04 | 0.67 | 0.70 |
| ss | 22 | 13 | 9 | 4.32 | 4.27 | 9.31 | 0.70 | 0.74 |
| ss | 23 | 14 | 10 | 4.09 | 4.24 | 8.89 | 0.73 | 0.76 |
| ss | 24 | 14 | 10 | 4.65 | 4.50 | 9.81 | 0.68 | 0.71 |
| ff | 16 | 1 | 4 | 3.99 | 3.95 | 9.96 | 1.34 | 1.40 |
| ff | 17 | 2 | 3 | 4.17 | 4.19 | 9.22 | 1.42 | 1.48 |
| ff | 18 | 2 | 4 | 4.53 | 4.47 | 10.05 | 1.33 | 1.39 |
| ff | 19 | 2 | 4 | 4.63 | 4.63 | 9.73 | 1.36 | 1.42 |
| ff | 20 | 3 | 3 | 5.01 | 4.97 | 9.41 | 1.40 | 1.46 |
| ff | 21 | 3 | 3 | 5.22 | 5.19 | 9.34 | 1.40 | 1.47 |
| ff | 22 | 4 | 3 | 5.48 | 5.46 | 9.34 | 1.40 | 1.47 |
| ff | 23 | 4 | 3 | 5.81 | 5.76 | 9.47 | 1.39 | 1.45 |
| ff | 24 | 4 | 3 | 5.89 | 5.89 | 9.21 | 1.42 | 1.48 |
| tt, -40 °C, 0.665 V | 16 | 7 | 6 | 3.30 | 3.46 | 7.97 | 1.07 | 1.12 |
| tt, -40 °C, 0.665 V | 17 | 7 | 6 | 3.70 | 3.89 | 8.43 | 1.02 | 1.07 |
| tt, -40 °C, 0.665 V | 18 | 8 | 6 | 3.64 | 3.93 | 7.82 | 1.08 | 1.14 |
| tt, -40 °C, 0.665 V | 19 | 8 | 6 | 4.34 | 4.42 | 8.87 | 0.99 | 1.04 |
| tt, -40 °C, 0.665 V | 20 | 9 | 6 | 4.03 | 4.39 | 7.80 | 1.08 | 1.14 |
| tt, -40 °C, 0.665 V | 21 | 9 | 6 | 4.63 | 4.83 | 8.54 | 1.01 | 1.06 |
| tt, -40 °C, 0.665 V | 22 | 10 | 6 | 4.48 | 4.82 | 7.87 | 1.08 | 1.13 |
| tt, -40 °C, 0.665 V | 23 | 10 | 6 | 4.84 | 5.19 | 8.15 | 1.05 | 1.10 |
| tt, -40 °C, 0.665 V | 24 | 11 | 6 | 4.99 | 5.19 | 8.04 | 1.06 | 1.11 |
| ss, -40 °C, 0.665 V | 16 | 11 | 6 | 3.23 | 3.40 | 7.70 | 0.80 | 0.84 |
| ss, -40 °C, 0.665 V | 17 | 11 | 6 | 3.46 | 3.72 | 7.78 | 0.80 | 0.84 |
| ss, -40 °C, 0.665 V | 18 | 12 | 6 | 3.63 | 3.80 | 7.69 | 0.80 | 0.84 |
| ss, -40 °C, 0.665 V | 19 | 12 | 6 | 3.83 | 4.18 | 7.71 | 0.80 | 0.84 |
| ss, -40 °C, 0.665 V | 20 | 13 | 7 | 3.90 | 4.26 | 7.95 | 0.79 | 0.82 |
| ss, -40 °C, 0.665 V | 21 | 13 | 6 | 4.27 | 4.49 | 7.78 | 0.80 | 0.84 |
| ss, -40 °C, 0.665 V | 22 | 13 | 5 | 4.82 | 4.89 | 7.85 | 0.79 | 0.83 |
| ss, -40 °C, 0.665 V | 23 | 14 | 7 | 4.21 | 4.76 | 7.43 | 0.82 | 0.87 |
| ss, -40 °C, 0.665 V | 24 | 14 | 7 | 4.74 | 5.05 | 8.06 | 0.78 | 0.82 |
| ff, -40 °C, 0.665 V | 16 | 3 | 6 | 3.40 | 3.49 | 8.65 | 1.49 | 1.56 |
| ff, -40 °C, 0.665 V | 17 | 3 | 6 | 3.64 | 3.88 | 8.70 | 1.48 | 1.55 |
| ff, -40 °C, 0.665 V | 18 | 4 | 6 | 3.81 | 3.94 | 8.62 | 1.49 | 1.56 |
| ff, -40 °C, 0.665 V | 19 | 4 | 5 | 4.03 | 4.31 | 8.13 | 1.56 | 1.63 |
| ff, -40 °C, 0.665 V | 20 | 5 | 6 | 4.36 | 4.46 | 8.85 | 1.46 | 1.53 |
| ff, -40 °C, 0.665 V | 21 | 5 | 6 | 4.37 | 4.66 | 8.47 | 1.51 | 1.58 |
| ff, -40 °C, 0.665 V | 22 | 5 | 6 | 4.96 | 5.15 | 9.14 | 1.43 | 1.49 |
| ff, -40 °C, 0.665 V | 23 | 6 | 5 | 4.74 | 5.04 | 7.92 | 1.59 | 1.67 |
| ff, -40 °C, 0.665 V | 24 | 6 | 6 | 5.28 | 5.57 | 8.92 | 1.45 | 1.52 |

The bandwidth spans 8.88 to 9.63 MHz at tt, 8.89 to 10.04 MHz at ss and 9.21 to 10.05 MHz at ff, and the highest peaking is 0.99, 0.73 and 1.42 dB. At -40 °C and 0.665 V it spans 7.80 to 8.87, 7.43 to 8.06 and 7.92 to 9.14 MHz, with at most 1.08, 0.83 and 1.59 dB. The spline's slope lies within 4% of the local slope at tt, ss and ff, and reads up to 13% high at the cold crossings, where the curves still bend between its uneven points. Before the transconductor's lvt devices the cold curves went flat in the middle of the window, the local slope fell to 1.98 to 2.35 GHz/V there, and the bandwidth at -40 °C and 0.665 V was 5.01, 4.90 and 5.27 MHz at tt, ss and ff (`doc/notes/transconductor-overlap.md`).

The jitter at ss is 1.53 ps against the row's 4 ps, a model estimate from simulated sensitivities and device noise, not random jitter from a noisy run.

| source at ss, 6.0 GHz, N = 24, trim 10 | jitter (ps) |
|---|---|
| oscillator | 1.25 |
| filter resistor | 0.80 |
| pump | 0.30 |
| dividers | 0.16 |
| reference | 0.11 |
| detector | 0.09 |
| buffer | 0.05 |
| total | 1.53 |

The oscillator at ss reaches -82.5 dBc/Hz at 1 MHz from 6.0 GHz (FoM 156.7 dB). The first ring, at 0.22 mW, gave 4.84 ps in all, 4.78 ps of it from the oscillator (`doc/notes/jitter-ring-noise.md`), before the ring and its bias were resized for noise (`doc/notes/ring-noise-redesign.md`). `doc/phase_noise_ss.png` shows the sources of the same model run at ss.

![Phase noise by source at ss](phase_noise_ss.png)

## Planted fault

`tests/faults/lpf_c1_decade_short.patch` enters the zero capacitor C1 as 2.225 pF in place of 22.25 pF. The zero moves from 1.1 MHz to about 11 MHz, next to the crossing, and the loop keeps only 20 to 35 degrees of phase margin. In the fault run of the clean-clone sign-off run of commit ef677c5 the model bench on the patched copy prints peaking_db = 6.6975, 5.2790 and 8.9752 at tt, ss and ff against the 2 dB limit, so the peaking row fails with a figure. Swapping C1 and C2 was tried first and leaves no phase margin at all, so the bench prints no bandwidth or peaking, and the row would fail only as not measured.

## Figures

The bench prints model.bw_low_mhz, model.bw_high_mhz, model.peaking_db, model.peaking_trim_off_db and model.jitter_ps for the rows, and beside them the jitter of each source, the ring's figure of merit and phase noise at 1 MHz, spur_dbc, the reset delay, the pump's small-error gain and model_cpu_s. A table of L(f) by source at 6.0 GHz is printed with the jitter. `make noise-plot CORNER=ss` draws the same sources from the last run's budget.json, outside CI.
