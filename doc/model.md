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

These figures come from the model on the schematic block measurements, in the model bench runs of the clean-clone sign-off run of commit d6958d4 at tt, ss and ff, with the filter of 6.7 kΩ, 22.25 pF and 0.225 pF. Bandwidth and peaking are at the trim picked from the counts, and the last column is the larger peaking with the trim one code off. Kvco is the local slope that the loop uses, from two runs of the band 20 mV either side of the lock, with the spline's slope beside it.

| corner | N | band | trim | Kvco (GHz/V) | spline (GHz/V) | bandwidth (MHz) | peaking (dB) | trim off (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 6 | 8 | 2.55 | 2.79 | 7.42 | 1.12 | 1.18 |
| tt | 17 | 6 | 8 | 3.44 | 3.45 | 9.52 | 0.94 | 0.98 |
| tt | 18 | 7 | 7 | 2.99 | 3.29 | 7.30 | 1.14 | 1.19 |
| tt | 19 | 8 | 8 | 3.20 | 3.35 | 7.86 | 1.08 | 1.13 |
| tt | 20 | 8 | 7 | 3.34 | 3.69 | 7.32 | 1.14 | 1.19 |
| tt | 21 | 8 | 6 | 4.29 | 4.30 | 8.45 | 1.02 | 1.07 |
| tt | 22 | 9 | 8 | 3.60 | 3.92 | 7.64 | 1.10 | 1.15 |
| tt | 23 | 9 | 7 | 4.48 | 4.58 | 8.56 | 1.01 | 1.06 |
| tt | 24 | 10 | 8 | 3.81 | 4.15 | 7.42 | 1.12 | 1.18 |
| ss | 16 | 10 | 10 | 3.00 | 2.95 | 9.45 | 0.70 | 0.73 |
| ss | 17 | 11 | 11 | 2.72 | 2.88 | 8.45 | 0.75 | 0.79 |
| ss | 18 | 11 | 10 | 3.35 | 3.32 | 9.38 | 0.70 | 0.73 |
| ss | 19 | 12 | 10 | 3.14 | 3.26 | 8.20 | 0.77 | 0.80 |
| ss | 20 | 12 | 10 | 3.67 | 3.68 | 9.23 | 0.71 | 0.74 |
| ss | 21 | 13 | 11 | 3.43 | 3.53 | 8.63 | 0.74 | 0.78 |
| ss | 22 | 13 | 10 | 3.86 | 3.87 | 8.77 | 0.73 | 0.77 |
| ss | 23 | 14 | 12 | 3.35 | 3.62 | 8.11 | 0.77 | 0.81 |
| ss | 24 | 14 | 11 | 3.90 | 3.99 | 8.59 | 0.74 | 0.78 |
| ff | 16 | 1 | 5 | 2.83 | 3.17 | 7.63 | 1.64 | 1.71 |
| ff | 17 | 2 | 6 | 3.04 | 3.19 | 8.18 | 1.55 | 1.62 |
| ff | 18 | 2 | 6 | 3.24 | 3.61 | 8.21 | 1.54 | 1.62 |
| ff | 19 | 3 | 6 | 3.52 | 3.63 | 8.44 | 1.51 | 1.58 |
| ff | 20 | 3 | 5 | 3.42 | 3.89 | 7.41 | 1.67 | 1.75 |
| ff | 21 | 3 | 5 | 4.48 | 4.61 | 9.10 | 1.43 | 1.50 |
| ff | 22 | 4 | 5 | 3.62 | 4.10 | 7.16 | 1.72 | 1.80 |
| ff | 23 | 4 | 5 | 4.36 | 4.79 | 8.13 | 1.56 | 1.63 |
| ff | 24 | 5 | 6 | 4.47 | 4.61 | 8.49 | 1.51 | 1.58 |

The bandwidth spans 7.30 to 9.52 MHz at tt, 8.11 to 9.45 MHz at ss and 7.16 to 9.10 MHz at ff, and the highest peaking is 1.14, 0.77 and 1.72 dB. With the spline's slope and the filter of 6 kΩ, 30 pF and 1 pF the sign-off run of commit 64184c1 gave 7.91 to 9.56, 8.61 to 9.36 and 7.48 to 8.88 MHz and 1.12, 0.83 and 1.61 dB. Where a lock falls in the flat middle of a curve the spline reads up to 14% more gain than the local slope, and the trim, which reads the same counts as the logic, does not see the difference either. At the cold crossings the local slope falls to 1.98 to 2.35 GHz/V in the middle of the window, and bandwidth_low_cold_low_supply misses there with 4.90 MHz at ss and 5.27 MHz at ff (`doc/notes/kvco-local-slope.md`).

The jitter at ss is 1.54 ps against the row's 4 ps, a model estimate from simulated sensitivities and device noise, not random jitter from a noisy run.

| source at ss, 6.0 GHz, N = 24, trim 11 | jitter (ps) |
|---|---|
| oscillator | 1.32 |
| filter resistor | 0.71 |
| pump | 0.29 |
| dividers | 0.15 |
| reference | 0.10 |
| detector | 0.08 |
| buffer | 0.05 |
| total | 1.54 |

The oscillator at ss reaches -82.6 dBc/Hz at 1 MHz from 6.0 GHz (FoM 156.8 dB). The first ring, at 0.22 mW, gave 4.84 ps in all, 4.78 ps of it from the oscillator (`doc/notes/jitter-ring-noise.md`), before the ring and its bias were resized for noise (`doc/notes/ring-noise-redesign.md`). `doc/phase_noise_ss.png` shows the sources of the same model run at ss.

![Phase noise by source at ss](phase_noise_ss.png)

## Planted fault

`tests/faults/lpf_c1_decade_short.patch` enters the zero capacitor C1 as 2.225 pF in place of 22.25 pF. The zero moves from 1.1 MHz to about 11 MHz, next to the crossing, and the loop keeps only 20 to 35 degrees of phase margin. The budgets of the tt, ss and ff model runs, with C1 divided by ten, give a peaking of 7.0, 5.4 and 9.5 dB against the 2 dB limit, and the model bench at ff on a copy with the patch applied prints peaking_db = 9.4510, so the peaking row fails with a figure. Swapping C1 and C2 was tried first and leaves no phase margin at all, so the bench prints no bandwidth or peaking, and the row would fail only as not measured.

## Figures

The bench prints model.bw_low_mhz, model.bw_high_mhz, model.peaking_db, model.peaking_trim_off_db and model.jitter_ps for the rows, and beside them the jitter of each source, the ring's figure of merit and phase noise at 1 MHz, spur_dbc, the reset delay, the pump's small-error gain and model_cpu_s. A table of L(f) by source at 6.0 GHz is printed with the jitter. `make noise-plot CORNER=ss` draws the same sources from the last run's budget.json, outside CI.
