# Reference spur bench

`benches/pump.tcl` (bench `pump`) measures the reference spur of the detector and pump with the ring's own gain, over the vctrl window and ten mismatch seeds. The detector, pump, filter and preset ladder are on transistors, and the oscillator and feedback divider are the phase-domain model `model/vcoshift.va`, compiled by OpenVAF. The model is `vcodiv` with an instance parameter `delay` that moves the divider output later, so every run of a deck starts from the same state at any phase. The reference reaches the detector through 200 ohm with 20 ps edges into 10 fF, and the model's output is squared by two inverters, as in the settling run of the loop bench.

## Procedure

1. The band of the calibration search is found at mid-window for 5.0 GHz, one band a run, and the trim code follows from its gain between 2/7 and 5/7 of VDD, as the calibration sets it.
2. At each point (vctrl 0.15 V, VDD/2 and 0.55 V) the band whose curve meets 5.0 GHz nearest that point is predicted from the ratio of neighbouring bands. Its frequency, gain and curvature come from a sweep at the point and 20 mV either side. The model runs at that frequency at the point, with the divider ratio set to the frequency over 250 MHz, so the loop locks exactly there.
3. A short run of one reference edge from vctrl = vc1 = the point gives the net charge of one cycle (C2 times the change of vctrl plus C1 times that of vc1, with C1 and C2 read from the netlist's lpf at the corner's cscale and each with the wire load cwire of its node), and a Newton step on the up current gives the divider delay at which the cycle carries no charge. Three whole periods at that delay give the nominal state in lock (vctrl and vc1 between pulses) and the nominal figures.
4. Each seed sets delvtrand on every device of pfd and cp from a normal draw with 20 mV sigma (seeds 1 to 10, splitmix64 draws of `tcl/mismatch.tcl`). It starts from the nominal state. Three short runs find its own zero-charge delay, a Newton step on the mean of its up and dn currents and then two secant steps, with the divider kept within 0.8 ns of the reference. One whole period at that delay is its run in lock. A seed whose net charge in that period exceeds 20 % of its up charge fails the bench.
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
| up_ua_vP_weakest, dn_ua_vP_weakest, up_share_pct_vP_weakest, dn_share_pct_vP_weakest | currents of the seed whose up or dn current is the least share of the nominal's, and both shares in percent |
| lock_residual_pct | largest net charge of a seed's period against its up charge |

## Results

The figures of this section and the next two come from the first pump, before its redesign for mismatch (pump-mismatch-redesign.md, which gives the figures of the present pump). Figures from `signoff sim signoff/fenring.toml pump --corner C` (schematic, transistors, no layout). Static phase is the divider behind the reference (positive late), mismatch is (up - dn) over their mean.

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

## Attempts at the spur row

Figures in this section come from the trial form of `benches/pump.tcl` described under the first attempt, run as `tclsh benches/pump.tcl C` at each corner with one deck at a time (schematic, transistors, no layout). The residual is the net charge of a seed's period in lock against its up charge, and the phase is the divider behind the reference.

### First attempt: a wider, bracketed phase search

Before the change the bench refused a seed at every corner. At tt seed 4 at 0.55 V ended with 31.28 % residual, because one Newton step and one secant step do not reach the zero of a seed that sits 205 ps off the reference. At ss and ff one seed would have locked more than 0.8 ns off the reference, outside the search.

A trial form of the bench replaced the two search passes with runs of one whole period: a Newton step on the seed's mean current, secant steps until the net charge changes sign, then false position inside the bracket, kept out of its outer quarters, with at most eight trials a seed and only the seeds not yet found run again. A seed counted as found below 2 % residual. The divider edge was kept between 0.4 and 1.8 ns so that every run starts with both clocks low, and larger phases moved the reference edge by an `alter` of its pulse up to 2.35 ns, so the search covered -1.95 to +1.40 ns. The lock criterion (20 % residual in the final period) was kept. The search had unit tests of its own (known zero from both sides, trials in both orders, a bent curve, the limits, garbled and short trials). It is not in the bench, because the ff run did not complete (below).

At tt every seed was found within seven trials (30, 26, 9, 4, 4, 3 and 0 seeds left after the passes), the largest residual is 1.80 % and the spur is -51.38 dBc (0.55 V, seed 4, -205.6 ps), 16.4 dB inside the limit. The corner took 924 s of CPU. The nominal pump gives -93.04, -101.91 and -84.64 dBc at the three points, and the leakage in hiz is at most -0.48 nA.

| seed | 0.15 V: spur (dBc), phase (ps), residual (%), mismatch (%) | 0.35 V: the same | 0.55 V: the same |
|---|---|---|---|
| 1 | -75.41, +56.7, 0.31, -38.7 | -78.38, +65.5, 0.47, -63.5 | -78.89, +51.2, 0.73, -51.7 |
| 2 | -72.31, +79.1, 0.80, -55.9 | -84.06, +39.9, 1.43, -59.9 | -85.58, +44.2, 0.01, -54.5 |
| 3 | -68.42, +56.6, 1.37, -14.4 | -67.88, +79.4, 0.12, -27.0 | -72.62, -22.4, 1.54, -0.3 |
| 4 | -76.27, +58.0, 1.08, -29.2 | -83.14, +68.5, 0.04, -66.8 | -51.38, -205.6, 0.22, +28.7 |
| 5 | -71.98, +64.7, 1.80, -10.4 | -77.19, +58.1, 1.69, -25.9 | -82.29, +67.0, 0.88, -25.6 |
| 6 | -70.09, +67.3, 0.87, -17.3 | -72.08, +77.9, 0.05, -29.2 | -70.86, -35.4, 0.84, +2.3 |
| 7 | -73.52, +41.2, 0.18, -1.6 | -77.46, +50.8, 1.17, -16.7 | -75.46, +56.9, 0.03, -16.4 |
| 8 | -84.37, +236.4, 1.04, -88.7 | -86.46, +170.2, 0.08, -132.5 | -76.96, +150.4, 0.20, -132.4 |
| 9 | -68.90, -59.7, 0.30, +31.0 | -75.37, -45.8, 0.62, +29.0 | -75.03, -37.3, 0.51, +13.4 |
| 10 | -79.98, +16.9, 0.39, -6.3 | -78.52, +23.9, 0.94, -19.5 | -69.70, -28.6, 0.53, +12.0 |

At ss every seed but one was found within four trials. Seed 5 at 0.15 V has no zero of its charge in the search range: at -2.8, +749 and +1428 ps its cycle carries -0.99, -0.60 and -0.31 fC, with 0.42 uA of up current against 2.20 uA of dn current (the nominal pump gives 22.0 and 22.5 uA there). Its up charge grows by about 0.41 fC a nanosecond, so its lock point lies near +2.2 ns, more than half a period late, where no search of one period can hold both edges. The bench fails there with a residual of 52.78 % and prints no `spur_dbc` and no CPU figure (about 16 minutes of wall time with one deck at a time). The worst spur of the seeds that lock is -65.13 dBc (0.55 V, seed 4, -99.7 ps), and seed 5 at 0.15 V, out of lock, gives -54.12 dBc. The largest residual of the other 29 seeds is 1.92 %, and the leakage in hiz is -7.22 nA at 0.55 V.

| seed | 0.15 V: spur (dBc), phase (ps), residual (%), mismatch (%) | 0.3325 V: the same | 0.55 V: the same |
|---|---|---|---|
| 1 | -80.95, +38.9, 0.38, -26.1 | -80.34, +44.2, 1.48, -47.8 | -82.05, +6.9, 0.70, +3.5 |
| 2 | -79.50, +49.0, 0.31, -36.0 | -83.15, +28.9, 1.35, -41.3 | -92.57, +33.7, 1.92, -30.0 |
| 3 | -77.41, +37.7, 0.32, -14.3 | -73.60, +54.9, 0.63, -24.8 | -82.55, -6.3, 0.23, -0.5 |
| 4 | -82.14, +34.8, 1.72, -19.1 | -89.09, +47.9, 1.81, -48.5 | -65.13, -99.7, 0.01, +23.9 |
| 5 | -54.12, +1428.4, 52.78, -135.9 (no lock point) | -83.33, +46.2, 0.65, -26.1 | -87.70, +60.5, 1.75, -24.8 |
| 6 | -79.94, +41.3, 0.59, -12.4 | -77.34, +53.9, 0.35, -25.3 | -82.37, -12.6, 0.89, +2.0 |
| 7 | -81.17, +36.6, 0.48, -2.8 | -81.55, +40.7, 0.58, -17.7 | -78.25, +55.3, 0.42, -16.8 |
| 8 | -85.14, +144.2, 0.85, -67.2 | -98.34, +118.8, 1.44, -93.3 | -74.03, +143.7, 0.07, -88.5 |
| 9 | -75.70, -56.2, 0.75, +29.2 | -79.67, -41.6, 0.45, +27.2 | -75.65, -30.8, 0.13, +10.3 |
| 10 | -84.93, +9.6, 0.20, -4.7 | -84.04, +16.4, 0.90, -18.6 | -75.99, -11.7, 0.60, +10.3 |

At ff the run stopped in its first search pass. Seeds 6 and 10 at 0.3675 V failed with "Timestep too small" at 3.0245 ns on node ref_clk, the falling edge of the reference, with the divider at the nominal phase. The runs of one whole period reach that edge, while the 2 ns passes of the bench end before it, and ngspice also warns of a singular matrix at the detector's nmp3u and nmp3d. The release check passed (0.82 and 0.86 fC) and the leakage in hiz is at most -0.64 nA. The run gives no spur at ff, and the new search was not verified at this corner.

The wider search locks every seed at tt and every seed at ss but one, whose lock point is more than half a period away. The bench keeps its former search, and the row stays pending.

### Second attempt: the devices behind the seed without a lock point

Seed 5 at ss and 0.15 V was rerun at the same state and a phase of +28.6 ps, once with the offsets of one group set to zero and once with that group's offsets alone. The decks were built from the final deck of the ss run above, one deck of thirteen runs (schematic). The currents are those of the two dump switches between pulses, and the widths are charge over current. The seed is not in lock at this phase, so only the currents and widths are compared.

| offsets | devices | up (uA) | dn (uA) | up / dn width (ps) |
|---|---|---|---|---|
| every device | 141 | 0.42 | 2.20 | 20.2 / 408.2 |
| all but pfd | 104 | 0.42 | 2.20 | 26.2 / 493.4 |
| all but the switches and drivers | 119 | 0.42 | 2.20 | 15.7 / 416.9 |
| all but the sources (nmup, nmdn, nrup, nrdn, nrsu, nrsd) | 135 | 0.37 | 2.14 | 23.4 / 349.9 |
| all but the replica amplifier | 127 | 12.97 | 14.24 | 57.8 / 56.2 |
| all but the dump buffer | 127 | 0.42 | 2.95 | 20.2 / 302.1 |
| all but the bias, V/R reference and trim tree | 93 | 0.53 | 2.94 | 23.9 / 328.4 |
| the replica amplifier alone | 14 | 0.47 | 3.89 | 24.5 / 253.1 |
| the sources alone | 6 | 15.19 | 17.56 | 65.5 / 61.6 |
| pfd alone | 37 | 22.00 | 22.47 | 57.6 / 26.0 |

The replica amplifier dominates. Its offsets alone collapse both currents (0.47 and 3.89 uA against about 22 uA), and without them the seed runs at 13 and 14 uA with 58 and 56 ps pulses, close to a normal seed. Its mirror loads (narp1 to narp4, narn5 to narn10) are two-fin devices at twice minimum length carrying about 1 uA, near threshold, so 20 mV on one of them changes its current by more than half and refers a large offset to the input pair. The amplifier drives pbias, the gate of the up source. How the dn side follows it at 0.15 V was not separated in these runs. The sources alone lower the currents by 20 to 30 %, and the detector alone shortens both pulses by about 8 ps.

The cure is a design change of the replica amplifier: mirror loads with more overdrive (fewer fins or a longer channel, at least 150 mV above threshold), so that a 20 mV shift moves their current by a quarter rather than by half, and a larger input pair. The current mirrors of the sources would gain from the same change. No ip/ file was changed.

### Third attempt: what sets the spur

The first harmonic of the ripple follows the product of the charge of a pulse and the phase of the seed, because a seed in lock puts equal up and dn charges into C2 at two times that differ by its phase. For the worst seeds of the first attempt the ratio of first harmonic to that product is nearly constant: 0.294 mV for 5.37 fC and -205.6 ps (tt, 0.55 V, seed 4), 0.060 mV for 2.94 fC and +79.4 ps (tt, 0.35 V, seed 3), and 0.066 mV for 2.64 fC and -99.7 ps (ss, 0.55 V, seed 4), about 0.26 uV for each fC·ps. The seeds with the largest current mismatch carry little charge and give low spurs (tt, 0.35 V, seed 8: -132.5 %, 0.27 fC, -86.46 dBc).

At 4.59 GHz/V and 250 MHz the -35 dBc limit allows 1.94 mV of first harmonic, about 7500 fC·ps, for example 5 fC at 1.5 ns. Every seed that locks within the search sits well inside it, and the worst seed at tt (-51.38 dBc) is 16 dB inside. The phase of the worst tt seed splits into -62 ps from its current ratio (the difference of its widths) and -143 ps of timing skew, so its detector and switch timing count more than its currents. The spur row is therefore not limited by the ripple of a seed in lock but by seeds whose lock point the bench cannot reach, such as seed 5 at ss, and the second attempt gives their cure.

## At the corner crossings

`make crossings` ran the bench at five crossings of process, supply, temperature and passives (doc/crossings.md, schematic). It gave a spur only at ff, 0.665 V and 125 °C with the passives 20% low: -57.33 dBc, the worst seed being seed 5 at 0.15 V, 562 ps off the reference with 7.2% residual. At ss, 0.665 V and 125 °C with the passives 20% low seed 5 at 0.15 V is out of lock again (177% residual). At ff, 0.665 V and -40 °C seed 8 at 0.3325 V is out of lock (34.6% residual, 0.84 uA up against 6.68 uA down, 339 ps late), the currents collapsed as for seed 5 at ss, and the worst spur of all seeds there is -37.91 dBc (0.55 V, seed 4). At the two crossings of -40 °C with the passives 20% high the bench stopped in its release check before the seeds (pump-release-cold.md).

## Independent seeds

The seeds above were drawn with Tcl's seeded generator, whose draws over seeds 1 to 10 lie on a lattice (`mismatch-seed-draws.md`), so they were not independent. The bench now draws with the seeded splitmix64 generator of `tcl/mismatch.tcl`. With those draws (`signoff sim signoff/fenring.toml pump --corner C`, schematic, run folders under `build/pumpdraws/`) the pump bench refuses a seed at every corner and load:

| corner | worst current mismatch of the seeds (%), 0.15 / mid / 0.55 V | refused seed's net charge against its up charge |
|---|---|---|
| tt | -198.5 / -112.0 / -114.3 | 8599 % (9467 % with doubled wire loads) |
| ss | -153.7 / -80.1 / -78.3 | 292 % (353 %) |
| ff | not reached | a run of the third pass stopped with a time step too small (321478 % with doubled wire loads) |

Seed 7 at 0.15 V and tt leaves the up source nearly off against its sink, so no phase of the divider can balance the charge of a period. The spread of the currents, not the bench's search, kept the row open. The pump was then redesigned for mismatch, and every seed now locks at every corner (pump-mismatch-redesign.md).
