# Reference spur bench

`benches/pump.tcl` (bench `pump`) measures the reference spur of the detector and pump with the ring's own gain, over the vctrl window and ten mismatch seeds. The detector, pump, filter and preset ladder are on transistors, and the oscillator and feedback divider are the phase-domain model `model/vcoshift.va`, compiled by OpenVAF. The model is `vcodiv` with an instance parameter `delay` that moves the divider output later, so every run of a deck starts from the same state at any phase. The reference reaches the detector through 200 ohm with 20 ps edges into 10 fF, and the model's output is squared by two inverters, as in the settling run of the loop bench.

## Procedure

1. The band of the calibration search is found at mid-window for 5.0 GHz, one band a run, and the trim code follows from its gain between 2/7 and 5/7 of VDD, as the calibration sets it.
2. At each point (vctrl 0.15 V, VDD/2 and 0.55 V) the band whose curve meets 5.0 GHz nearest that point is predicted from the ratio of neighbouring bands. Its frequency, gain and curvature come from a sweep at the point and 20 mV either side. The model runs at that frequency at the point, with the divider ratio set to the frequency over 250 MHz, so the loop locks exactly there.
3. A short run of one reference edge from vctrl = vc1 = the point gives the net charge of one cycle, and a Newton step on the up current gives the divider delay at which the cycle carries no charge. Three whole periods at that delay give the nominal state in lock (vctrl and vc1 between pulses) and the nominal figures.
4. Each seed sets delvtrand on every device of pfd and cp from a normal draw with 20 mV sigma (seeds 1 to 10, Tcl's generator). It starts from the nominal state. Two short runs find its own zero-charge delay, a Newton step on the mean of its up and dn currents and then a secant, each step at most 300 ps and the divider within 0.7 ns of the reference. One whole period at that delay is its run in lock. A seed whose net charge in that period exceeds 20 % of its up charge fails the bench.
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
