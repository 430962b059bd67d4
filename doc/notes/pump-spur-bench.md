# Reference spur bench

`benches/pump.tcl` (bench `pump`) measures the reference spur of the detector and pump with the ring's own gain, over the vctrl window and ten mismatch seeds. The detector, pump, filter and preset ladder are on transistors, and the oscillator and feedback divider are the phase-domain model `model/vcoshift.va`, compiled by OpenVAF. The model is `vcodiv` with an instance parameter `delay` that moves the divider output later, so every run of a deck starts from the same state at any phase. The reference reaches the detector through 200 ohm with 20 ps edges into 10 fF, and the model's output is squared by two inverters, as in the settling run of the loop bench.

## Procedure

1. The band of the calibration search is found at mid-window for 5.0 GHz, one band a run, and the trim code follows from its gain between 2/7 and 5/7 of VDD, as the calibration sets it.
2. At each point (vctrl 0.15 V, VDD/2 and 0.55 V) the band whose curve meets 5.0 GHz nearest that point is predicted from the ratio of neighbouring bands. Its frequency, gain and curvature come from a sweep at the point and 20 mV either side. The model runs at that frequency at the point, with the divider ratio set to the frequency over 250 MHz, so the loop locks exactly there.
3. A short run of one reference edge from vctrl = vc1 = the point gives the net charge of one cycle, and a Newton step on the up current gives the divider delay at which the cycle carries no charge. Three whole periods at that delay give the nominal state in lock (vctrl and vc1 between pulses) and the nominal figures.
4. Each seed sets delvtrand on every device of pfd and cp from a normal draw with 20 mV sigma (seeds 1 to 10, Tcl's generator). It starts from the nominal state. Two short runs find its own zero-charge delay, a Newton step on the mean of its up and dn currents and then a secant, with the divider kept within 0.8 ns of the reference. One whole period at that delay is its run in lock. A seed whose net charge in that period exceeds 20 % of its up charge fails the bench.
5. The ripple of vctrl over the whole period gives harmonics 1 to 5 by a Fourier sum, and each gives the narrowband FM sideband 20 log10(Kvco V_k / (2 k fref)). The worst over harmonics, seeds and points is `spur_dbc`.

The bench also runs the leakage and the release check. The leakage is the current into vctrl and vc1 at an operating point with hiz high, the ladder off and both nodes held at each point (`leak_na`, the worst). The release check starts pfd, cp and lpf from zero supply with `uic`, releases the pump at 12 ns with the divider 20 ps late, and fails unless both following cycles put positive charge into the filter (see cp-bias-start.md).

## Figures of each point

The up and dn charges are the integrals of the drain currents of the two output switches over the period, and the currents are those of the two dump switches between pulses. The widths are charge over current. A late divider lengthens the up pulse by the phase error, so the skew, the width difference less the phase error, is the pump's own timing offset.

| figure | meaning |
|---|---|
| static_phase_ps_vP (P is the point, 0p15 for 0.15 V) | divider edge less reference edge at the detector inputs, in lock |
| up_charge_fc_vP, dn_charge_fc_vP, charge_mismatch_fc_vP | charge of each output switch in one cycle, and their difference |
| up_ua_vP, dn_ua_vP, current_mismatch_pct_vP | source and sink currents, and (up - dn) over their mean |
| up_width_ps_vP, dn_width_ps_vP, skew_ps_vP | effective pulse widths and the timing offset |
| spur_dbc_nominal_vP, spur_dbc_vP | spur without mismatch, and the worst seed |
| ..._vP_seed | the same figures for the worst seed |
| static_phase_ps_vP_seeds_worst, current_mismatch_pct_vP_seeds_worst | largest magnitude over the seeds |
| lock_residual_pct | largest net charge of a seed's period against its up charge |

## Results

Figures from `signoff sim signoff/fenring.toml pump --corner C` (schematic, transistors, no layout). Static phase is the divider behind the reference (positive late), mismatch is (up - dn) over their mean.

| corner | point | spur, worst seed (dBc) | spur, no mismatch (dBc) | static phase, nominal (ps) | current mismatch, nominal (%) | skew, nominal (ps) | up / dn charge a cycle (fC) |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | -69.26 | -91.10 | -1.20 | -0.73 | +1.74 | 1.117 / 1.109 |
| tt | 0.35 V | -67.64 | -101.29 | +0.51 | +0.06 | -0.45 | 1.321 / 1.319 |
| tt | 0.55 V | -51.71 | -84.04 | -0.29 | +1.14 | +0.26 | 1.392 / 1.377 |
| ss | 0.15 V | not measured | -90.85 | -2.56 | -2.13 | +2.76 | 0.859 / 0.873 |
| ss | 0.3325 V | -73.59 | -99.02 | -0.50 | +0.11 | +0.63 | 1.064 / 1.060 |
| ss | 0.55 V | -67.20 | -89.69 | -4.79 | +3.77 | +2.83 | 1.189 / 1.200 |
| ff | 0.15 V | -59.35 | -84.18 | -1.74 | -0.44 | +2.23 | 1.182 / 1.172 |
| ff | 0.3675 V | -60.31 | -94.10 | +1.60 | +0.05 | -1.47 | 1.380 / 1.375 |
| ff | 0.55 V | -40.36 | -82.40 | +0.64 | +0.35 | -0.53 | 1.522 / 1.512 |

At tt the worst spur is -51.71 dBc (0.55 V, seed 4), the leakage into vctrl and vc1 in hiz is at most -0.48 nA (0.55 V), and the corner took 553 s of CPU with up to three runs side by side. The tt run used the first form of the phase search (a Newton step on the up current alone, with no bound on the delay), which found every seed in lock.

At ss the bench fails: seed 5 at 0.15 V has an up current of about a quarter of its dn current (-136 % mismatch), and it would lock with the divider more than 0.8 ns early, outside the search. Its period then carries 175 % of its up charge, and the bench refuses the figure. The other points give -73.59 and -67.20 dBc. The leakage in hiz at ss is -7.2 nA at 0.55 V, about what the preset ladder alone draws out of vc1 there (pump_char, -8.3 nA), and +4.4 nA at 0.15 V. The release check passed at ss (0.36 and 0.44 fC).

At ff the bench fails the same way: one seed's period carries 908 % of its up charge, with current mismatches of seeds up to -168 %. The worst spur over all seeds, the one out of lock included, is -40.36 dBc at 0.55 V (seed 4), 5 dB inside the limit, the leakage in hiz is at most -0.64 nA and the release check passed (0.82 and 0.86 fC). The figures of the failing seeds at ss and ff are printed but do not count, so the spur row stays open at both corners until the phase search reaches seeds that lock more than 0.8 ns off the reference, or the pump's mirrors are made less sensitive to threshold mismatch.

The mismatch seeds move the pump far more than the nominal corners do. With 20 mV on every device the worst seed's currents differ by up to 124 % of their mean (tt), because the mirrors of the reference, the replica and the sources work near threshold, where 20 mV changes a current by about 1.8 times. The starved device of the PFD reset is biased near threshold too, so the coincident pulse of the worst seed at 0.55 V lasts 175 ps instead of 41 ps, and its two sides differ in delay by 132 ps (skew_ps_v0p55_seed). In lock the worst seed then sits 270 ps off the reference (tt). The spur stays 16 dB inside its limit because the pulses stay short against the 4 ns period and C2 takes the charge.
