# fenring

fenring is an integer-N ring-oscillator PLL clock generator IP on ASAP7 at 0.7 V. It multiplies a 250 MHz reference by N = 16 to 24 into a 4.0 to 6.0 GHz clock for the root of an SoC clock tree, and divides the output by 16 for a built-in frequency monitor. A three-stage ring with a 15-unit graded capacitor bank is steered by a tri-state PFD, a current-steering charge pump with a 4-bit trim and a second-order passive filter. A chain of four TSPC 2/3 cells closes the loop. The control logic `fenring_ctrl` picks the band by a binary search of divider counts, trims the pump current to the oscillator gain it counts, and flags lock.

The ring's current comes from a replica bias whose temperature-shaped share reduces the ring's own drift, so that the band chosen at one end of the junction range still reaches its target at the other. Its transconductor mixes rvt and lvt devices, so that the nmos side turns on before the pmos side turns off even at -40 °C and 0.665 V and the tuning curve keeps its slope in the middle of the window, where the gain trim reads it. No designed resistor sets the ring's frequency, and the pump's unit current is a voltage over a resistor of the filter's kind, so the loop gain does not follow the passive spread. The ring and its bias are sized for phase noise: the ring runs about 1.4 mW at ss, and its bias mirrors the ring current 1 to 1.

```
ref_clk ─► pfd ─up,dn─► cp ─┬─► lpf (vctrl, vc1)                      t[14:0]
             ▲     trim,hiz  │                                            │
             │  vset ───────►├─ vctrl ─► vco_bias ─vbp─► ring + 3 × bank ─► outbuf ─┬─► clk_out (50 fF)
             │               │                                                      │
             └──── fdiv ◄── divider (4 × div23, p[3:0]) ◄───── fb ──────────────────┤
                                                        mon_clk ◄── div16 ◄─────────┘
fenring_ctrl (ref_clk): sequencer, band search, gain trim, lock detect, registers
```

The datasheet is `doc/datasheet.md`. Every analog block is a hand-written SPICE subcircuit in `ip/`, one block a file. The control logic is SystemVerilog in `rtl/`, and `doc/logic.md` is its reference page with the register map. `doc/flow.md` describes its layout through the stock OpenROAD flow on ASAP7. The phase-domain model and its noise budget are in `model/`, and `doc/model.md` gives their equations.

## Pins

The analog top level is the subcircuit `fenring` in `ip/fenring.sp`. The logic drives its digital inputs from the reference domain.

| signal | direction | domain | function |
|---|---|---|---|
| ref_clk | in | | 250 MHz reference, rising edge |
| p0 to p3 | in | ref_clk | feedback divider setting, N = 16 + p |
| t0 to t14 | in | ref_clk | bank thermometer, unit k on while the band code is below 15 − k |
| trim0 to trim3 | in | ref_clk | pump current trim, 20 uA at code 0, 2.5 to 1 over 16 geometric steps |
| hiz | in | ref_clk | pump in high impedance |
| sel_lo, sel_mid, sel_hi | in | ref_clk | vset forces vctrl and the C1 node to 2/7, 1/2 or 5/7 of VDD |
| clk_out | out | | output clock into the 50 fF tree load |
| fdiv | out | | feedback divider output, to the PFD and to fenring_ctrl |
| mon_clk | out | | output divided by 16, to fenring_ctrl's monitor input |
| vdd, vss | supply | | 0.7 V ± 5% |

`fenring_ctrl`'s ports and registers are tabled in `doc/logic.md`.

## Results

Figures of the schematic come from the netlists in `ip/` on transistors, with junction areas and estimated wire loads and no layout. Figures of the model come from the phase-domain model or the behavioural loop, whose parameters the same bench measures on the schematic at that corner. Every figure below comes from one `signoff run signoff/fenring.toml` as `make check` runs it on a clean clone (commit ef677c5, 06:09 to 06:46 of one run, the run of "Run time" below), and its run is the bench named in the last column. Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, -40 °C, passives -20%), each with 0.15 fF on every local net. The same rows with every wire load doubled are tabled under "Doubled wire loads".

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 1.694 | 1.085 | 2.843 | vco, schematic |
| range_high (GHz) | at least 6.0 | 11.91 | 7.519 | 19.35 | vco, schematic |
| band_overlap (%) | at least 30 | 60.74 | 52.96 | 65.87 | vco, schematic |
| divider_headroom (%) | at least 10 | ≥ 10.00 | ≥ 10.00 | ≥ 10.00 | vco, schematic, feedback divider and div16 |
| range_low, range_high, band_overlap, divider_headroom at -40 °C and 0.665 V | as above | | | 2.469, 16.90, 65.48, ≥ 10.00 | vco, schematic, the project's own rows |
| drift_low (V) | at least 0.15 | | 0.2394 | 0.2844 | drift, schematic |
| drift_high (V) | at most 0.55 | | 0.4271 | 0.5030 | drift, schematic |
| ramp_lock (lock drops) | 0 | 0 | 0 | 0 | system, model |
| bandwidth_low (MHz) | at least 6 | 8.877 | 8.889 | 9.210 | model, model |
| bandwidth_high (MHz) | at most 12 | 9.632 | 10.04 | 10.05 | model, model |
| peaking (dB) | at most 2 | 0.986 | 0.726 | 1.417 | model, model |
| the specification's bandwidth row at -40 °C and 0.665 V: bandwidth_low, bandwidth_high, peaking (MHz, MHz, dB) | at least 6, at most 12, at most 2 | 7.796, 8.866, 1.084 | 7.426, 8.060, 0.825 | 7.916, 9.143, 1.590 | model, model, each corner's passives (rows bandwidth_low_, bandwidth_high_ and peaking_cold_low_supply at ss and ff, and their _tt_ rows at tt) |
| jitter (ps rms) | at most 4, ss | | 1.533 | | model, an estimate from simulated sensitivities and device noise |
| spur (dBc) | at most -35 | -57.46 | -65.49 | -47.45 | pump, schematic, ten mismatch seeds, every seed in lock |
| power (mW) | at most 20, tt | 2.362 | | | power, schematic, locked at 6.0 GHz (24 output cycles in every divider period, phase error within 4.30 ps) |
| lock_typ, lock_corners (ns) | at most 500 | 273.8 | 297.8 | 209.8 | loop, settling run, final window 1.0 to 1.2 µs |
| lock_typ_slips, lock_corners_slips | 0 | 0 | 0 | 0 | loop, settling run |
| model_agreement (%) | at most 20 | 2.57 | 8.96 | 5.38 | loop, check run on transistors against the model, over 20 cycles |
| the same with R halved, Kvco halved in the model (%), must exceed 20 | | 35.39, 47.42 | 60.32, 80.53 | 35.36, 50.40 | loop, the bench's own check |
| end_band_mismatch_n16, end_band_mismatch_n24 (seeds) | 0 | | 0, 0 | 3 (missed), 0 | mismatch, schematic, ten seeds, the project's own rows |
| bandwidth_low_mismatch (MHz) | at least 6 | 5.071, missed | 6.031 | 5.413, missed | mismatch_gain, model on each seed's schematic blocks, ten seeds, the project's own row |
| bandwidth_high_mismatch (MHz) | at most 12 | 11.52 | 10.40 | 12.10, missed | mismatch_gain, as above |
| peaking_mismatch (dB) | at most 2 | 1.515 | 0.961 | 2.164, missed | mismatch_gain, as above |
| calibration_mismatch (seeds in cal_fail) | 0 | 1, missed | 2, missed | 3, missed | mismatch_gain, as above |
| logic_bench (failures) | 0 | 0 | | | logic, Verilator around a behavioural loop |
| logic_reset (unknown outputs) | 0 | 0 | | | reset, Icarus |
| monitor_error (%) | at most 0.1 | 0.0444 | | | monitor, Verilator, logic with a set output frequency |
| monitor_flag (windows) | at most 2 | 2 | | | monitor, Verilator, logic with a set output frequency |
| setup_slack (ns) | at least 0 | 0.8434 | | | flow, routed logic at the slow corner, 5% derate |
| hold_slack (ns) | at least 0 | 0.0191 | | | flow, routed logic at the fast corner, 5% derate |
| route_violations | 0 | 0 | | | flow, routed logic |
| cold_lock (us), stretch | at most 8 | 7.079 | 7.079 | 7.079 | system, model |
| ramp_margin (mV), stretch | | 142.6 | 137.3 | 63.19 | system, model |
| peaking_trim_off (dB), stretch | at most 2 | 1.033 | 0.760 | 1.483 | model, model |
| static_phase (ps), stretch | at most 15 | 2.880 | 4.973 | 1.904 | loop, settling run, mean of the final window |
| area (µm²), no limit | | 14028 | | | power, an estimate from the netlists |

The sign-off run ended in SIGNOFF OPEN. Every locked row of the specification (`signoff/fenring.limits.toml`) was met at tt, ss and ff. At -40 °C and 0.665 V the specification's bandwidth row, bandwidth and peaking, was met at tt, ss and ff too, with 1.426 MHz to spare on bandwidth_low at ss and 0.410 dB on peaking at ff. The specification's bandwidth, peaking and calibration under ten mismatch seeds were missed, in five rows of the project's own that hold them, each listed in `signoff/pending` with its reason: bandwidth_low_mismatch, bandwidth_high_mismatch at ff, peaking_mismatch, calibration_mismatch and end_band_mismatch_n16 at ff. The four faults each failed their rows on the patched copy. The first four of these misses share one cause. The gain trim counts the oscillator's gain alone, while the loop's gain also follows the current of the pump's leading side, which under mismatch ranges from about half of the nominal seed's (seed 1's dn side) to 1.3 times it (seed 2).

bandwidth_high_mismatch misses at ff. Its seed 2, whose pump gives 1.68 times the trim law at its trim, reaches 12.10 MHz, and no design point of the trim table holds that seed and the logic bench's pump with one side 30% weak together (`doc/notes/transconductor-overlap.md`), so the row waits for the leading side's current. The loop filter is 6.7 kΩ, 22.25 pF and 0.225 pF (`doc/notes/loop-lock-window.md`). The logic's worst setup path is the second cycle of the gain trim's calculation, 0.843 ns beyond the flow's 10% clock uncertainty (`doc/flow.md`).

The divider headroom is a lower bound. Both dividers are checked at every ratio from 16 to 24, and div16, at 10% above the ring's highest frequency with vctrl at VDD in the bands that the search can visit, each over six output periods, so 10 means at least 10%. The rows at -40 °C and 0.665 V on the ff corner are the project's own. They keep the crossing where the first sweeps could not start (`doc/notes/sweep-start-ff-cold.md`).

The ring's own drift at mid-window (drift_mid_pct of the drift runs) is 4.12% at ss and 3.34% at ff against the plan's 3% budget, and the drift rows still hold, with 47 mV left at the top of the window at ff. The ring moves 12.17 GHz/V with its supply against a tuning gain of 4.65 GHz/V at ss and N = 24 (ring_pushing_ghz_per_v and the local slope of the model bench at ss), because both temperature-shaped bias shares take their gates from VDD or VDD/2 (`doc/notes/ring-noise-redesign.md`). The ramps keep every lock, with the least ramp margin at ff.

### Doubled wire loads

Nothing analog is drawn on ASAP7, so every row that the specification holds at the nominal wire load of 0.15 fF is held again with every wire load doubled to 0.3 fF, which stands in for layout. Four of these rows are the specification's and run in sign-off: range_low_2x, range_high_2x and band_overlap_2x on the vco bench at every corner, and lock_typ_2x on the loop bench at tt. Eight are the project's own rows with the specification's limits, drift_low_2x, drift_high_2x, ramp_lock_2x, bandwidth_low_2x, bandwidth_high_2x, peaking_2x, spur_2x and jitter_2x. They stand in `doubled/fenring-doubled.toml`, outside `signoff/` so that `make check` does not run them, and `make doubled` runs them outside CI (`signoff run doubled/fenring-doubled.toml --only spec`), because with them the sign-off run could not stay under an hour (`doc/notes/ci-time.md`). That configuration has the corners of the locked limits and the benches of the sign-off run (`signoff/parts/benches.toml`), and `tests/doubled.test` holds its corners, row names and limits to the locked ones. Every doubled-load run measures its own blocks, so the model of a doubled-load row is fitted to the doubled-load schematic of the same run. The table is printed by `make margins` (`tools/margins.tcl`) from the values of a sign-off run and of the doubled-load run named below it. Each cell gives the figure and, in brackets, its margin to the limit in the row's unit, positive when met, and "moved" is the doubled-load margin less the nominal one.

| row | limit | tt nominal | tt doubled | tt moved | ss nominal | ss doubled | ss moved | ff nominal | ff doubled | ff moved |
|---|---|---|---|---|---|---|---|---|---|---|
| range_low | <= 4.0 GHz | 1.7137 (2.2863) | 1.7133 (2.2867) | 0.0004 | 1.0908 (2.9092) | 1.0906 (2.9094) | 0.0002 | 2.8708 (1.1292) | 2.8699 (1.1301) | 0.0009 |
| range_high | >= 6.0 GHz | 11.8784 (5.8784) | 11.6536 (5.6536) | -0.2248 | 7.5151 (1.5151) | 7.3889 (1.3889) | -0.1262 | 19.2796 (13.2796) | 18.8668 (12.8668) | -0.4128 |
| band_overlap | >= 30 % | 59.26 (29.26) | 59.46 (29.46) | 0.2 | 52.02 (22.02) | 52.21 (22.21) | 0.19 | 64.84 (34.84) | 65.05 (35.05) | 0.21 |
| drift_low | >= 0.15 V | not held | not held | | 0.2269 (0.0769) | 0.2327 (0.0827) | 0.0058 | 0.2586 (0.1086) | 0.259 (0.109) | 0.0004 |
| drift_high | <= 0.55 V | not held | not held | | 0.4506 (0.0994) | 0.4579 (0.0921) | -0.0073 | 0.494 (0.056) | 0.4958 (0.0542) | -0.0018 |
| ramp_lock | <= 0 | 0 (0) | no figure | | 0 (0) | no figure | | 0 (0) | no figure | |
| bandwidth_low | >= 6 MHz | 7.2974 (1.2974) | 7.4249 (1.4249) | 0.1275 | 8.1091 (2.1091) | 7.7531 (1.7531) | -0.356 | 7.1581 (1.1581) | 7.1824 (1.1824) | 0.0243 |
| bandwidth_high | <= 12 MHz | 9.5155 (2.4845) | 9.1178 (2.8822) | 0.3977 | 9.4501 (2.5499) | 9.482 (2.518) | -0.0319 | 9.098 (2.902) | 9.1941 (2.8059) | -0.0961 |
| peaking | <= 2 dB | 1.1384 (0.8616) | 1.1239 (0.8761) | 0.0145 | 0.7741 (1.2259) | 0.7994 (1.2006) | -0.0253 | 1.7207 (0.2793) | 1.7163 (0.2837) | 0.0044 |
| jitter | <= 4 ps | not held | not held | | 1.5394 (2.4606) | 1.545 (2.455) | -0.0056 | not held | not held | |
| spur | <= -35 dBc | -56.31 (21.31) | -56.07 (21.07) | -0.24 | -66.53 (31.53) | -68.25 (33.25) | 1.72 | -46.24 (11.24) | -46.1 (11.1) | -0.14 |
| lock_typ | <= 500 ns | 317.82 (182.18) | 309.83 (190.17) | 7.99 | not held | not held | | not held | not held | |

The table's figures, nominal and doubled, were made before the lvt transconductor and have not been made again: the nominal ones come from the clean-clone sign-off run of commit d6958d4, and the doubled-load ones from `make doubled` on a clean clone of the same commit after it (`signoff run doubled/fenring-doubled.toml --only spec`, then the loop bench at tt, ss and ff with 0.3 fF). Seven of its eight rows were met. ramp_lock_2x gave no figure at ff, because the system bench refused the run: its ramp at 6.0 GHz settled in band 4, whose mid-window frequency at 0, 42.5 and 85 °C the bench had estimated and not measured, and a ramp judged on estimated bands fails. The ramps at tt and ss dropped no lock, with least ramp margins of 147.1 and 89.19 mV, and the ramps at 4.0 GHz at ff dropped none either. This stands in `signoff/pending` as doubled-ramp-ff.

Of the margins, range_high moved most, by 0.13 to 0.41 GHz, because the doubled load slows the ring by about 2%, and it keeps at least 1.39 GHz at ss. bandwidth_low lost 0.36 MHz at ss and keeps 1.75 MHz, and bandwidth_high gained 0.40 MHz at tt, where the doubled-load run chose other trims. drift_high lost 7 mV at ss and 2 mV at ff, the peaking margins moved by under 0.03 dB, the jitter margin by 0.006 ps and the spur margins by 0.14 to 1.72 dB.

With doubled wire loads the loop bench makes both its runs at tt in CI, and `make doubled` makes them at tt, ss and ff. In the sign-off run above the doubled-load loop at tt gave settle_ns 261.83 (lock_typ_2x), no slips, static_phase_ps 1.276 and step_error_pct 3.56 (R halved 38.66%, Kvco halved 52.20%), against 273.82, 0, 2.880 and 2.57 at the nominal load, and the sign-off rows range_low_2x, range_high_2x and band_overlap_2x gave 1.694, 1.084 and 2.842 GHz, 11.68, 7.392 and 18.93 GHz, and 60.93, 53.15 and 66.06% at tt, ss and ff. In `make doubled` on d6958d4 the loop settled in 253.86 ns at ss and 237.82 ns at ff with no slips, static phases of 2.737 and 0.076 ps, and step errors of 4.63 and 2.45% (R halved 44.93 and 35.23%, Kvco halved 63.62 and 54.69%).

### Corner crossings

Each block's shortest bench ran once at the five crossings of process, supply, temperature and passive spread that the specification allows, outside CI (`make crossings`, `doc/crossings.md`). The oscillator rows (coverage, overlap, divider headroom) and the drift rows hold at every crossing (schematic), and the feedback divider and div16 divide correctly at 3.0 GHz, their slowest rate, at both 125 °C crossings. bandwidth_low missed at -40 °C and 0.665 V in those runs, with 5.895 MHz at ss and 5.810 MHz at ff (model), where the cold tuning curves went flat in the middle of the window. The specification's bandwidth row at that point, bandwidth and peaking at tt, ss and ff, is now held in sign-off by rows of the project's own and met at tt, ss and ff (table above, `doc/notes/transconductor-overlap.md`). The spur was measured at one crossing only, -57.33 dBc at ff, 0.665 V and 125 °C (schematic, with the first pump and earlier seed draws). At ss, 0.665 V and -40 °C the detector and pump decks lost their operating points, and they now retry once with a 100 GΩ shunt on every node. The crossings were run before the pump's redesign, the slvt header pair, the bank's pull-ups and the lvt transconductor, and have not been run again since.

### Mismatch

Every device carries its own seeded draw of 20 mV threshold offset, one sigma, whatever its size. The pump bench runs ten seeds on every device of the detector and pump at each corner and point, and every seed must lock within its search. With the redesigned pump no seed's up or dn current falls under 51% of the nominal's at any corner (51.46%, dn at ff and 0.55 V, pump bench of the sign-off run, schematic), where the first pump left a seed with its up source nearly off. Sign-off also runs the end bands of ten seeds of the oscillator at ss and ff (bench `mismatch`, rows end_band_mismatch_n16 and end_band_mismatch_n24 of the project's own) and judges them by the logic's end-band rule, so a seed whose calibration would end in cal_fail fails a row. The gain part (bench `mismatch_gain`) draws every device of the detector, pump, ladder, ring, bias and bank from one stream a seed, calibrates each seed at N = 16 to 24 as the logic would, and feeds the model with that seed's measured currents, leading side, Kvco at each lock and detector delays. Its rows are the table's bandwidth_low_mismatch, bandwidth_high_mismatch, peaking_mismatch and calibration_mismatch (`doc/mismatch.md`).

The longer runs of `make mismatch CORNER=C` (`doc/mismatch.md`, schematic, outside CI) sweep every band of every seed and the gain trim. With the slvt header pair and the pulled-up bank, but before bank units 10 to 14 were enlarged, the bank part gave no seed ending in cal_fail at ss and two at ff (band 0 of seeds 3 and 4), a least overlap of 51.86% (ss), Kvco moving by -26.6 to +36.0% with the seed at ff, and Icp·Kvco/N after trim within -11.8 to +9.7% of nominal, with count differences of 56 to 96 against the table's 38 to 108. After the units were enlarged, the ends part at ff put band 0 at most at 4.172 GHz against the rule's 4.25 GHz, so no seed fails there, and the sign-off run's end-band rows count no failing seed at ss and refuse band 0 of seeds 6, 7 and 8 at ff, with the loop's single draw stream and the lvt transconductor. The bank part was not run again after the enlargement. With its starving bias tracking the gates' speed, the detector's pulses at zero error span 35.67 to 43.91 ps at tt, 38.37 to 44.64 ps at ss and 34.22 to 43.68 ps at ff over ten seeds, inside the plan's 30 to 50 ps, and no step of the charge against phase error is dead at any corner (detector part, 1 ps decks, `doc/notes/pfd-reset-bias-tracking.md`). At the slow and cold crossing the widest seed still reaches 64.5 ps. The 5 ps of dead zone that the part read at ff before came from its 3 ps time step (`doc/notes/pfd-dead-zone-step.md`). The bank part at tt was not run again after these changes. Both benches draw with a seeded splitmix64 generator (`doc/notes/mismatch-seed-draws.md`).

### Jitter by source

At ss, 6.0 GHz (N = 24), the model bench of the clean-clone sign-off run gives these contributions, integrated from 10 kHz to 100 MHz. They are estimates from simulated sensitivities and device noise: the ring's from its impulse sensitivity function (kicks in one transient) and `.noise` of every device of ring, header and bias at the cycle's bias points, with the kit's default noise parameters (`doc/notes/asap7-device-noise.md`), the pump's from `.noise` at the lock bias weighted by its on-time, and the filter resistor's as 4kTR. The detector, divider and buffer are counted as gate jitter from their gate counts (1 fF and 10 ps a gate), not from `.noise`, and the reference as a -150 dBc/Hz floor.

| source | jitter (ps rms) |
|---|---|
| ring oscillator | 1.25 |
| filter resistor | 0.80 |
| pump | 0.30 |
| divider | 0.16 |
| reference | 0.11 |
| detector | 0.09 |
| buffer | 0.05 |
| total | 1.53 |

The ring reaches -82.5 dBc/Hz at 1 MHz from 6.04 GHz (band 14, 0.3554 V) with a figure of merit of 156.7 dB and 1.38 mW. N = 24 takes trim 10 (29.16 uA), and the loop's bandwidth there is 9.81 MHz. Before the ring and its bias were resized for noise (0.22 mW at ss), the oscillator alone integrated to 4.39 ps inside a 6 MHz loop. `doc/phase_noise_ss.png` plots the phase noise by source of the sign-off run's model bench at ss, and `make ring-noise CORNER=ss` prints the ring's noise by device.

### Calibration and lock

On the behavioural loop of the system bench, which runs `fenring_ctrl` through ngspice's d_cosim, the band search and gain trim end about 5.8 µs after reset and lock is flagged at 7.079 µs at every corner in the sign-off run. In the same run the four 20 µs temperature ramps between -40 and 125 °C at 4.0 and 6.0 GHz never drop the lock flag, and vctrl keeps at least 63.19 mV from the ends of its 0.15 to 0.55 V window at ff, the least of the three corners. The logic bench closes its own loops around a behavioural model in Verilator and checks cold start at every N on a slow and a fast ring, a target out of reach (cal_fail), a gain in the trim table's code 0 row and one above it (cal_fail), a pump with its up or its dn current 30% low with the reference and then the divider leading, which must end within the bandwidth row (the weak side leading ends at 6.245 MHz), one-count errors in each trim count, end bands 6 and 8 counts beyond the end-band margin, a 0.9% offset at N = 24 (lock drops after 257 reference cycles), 0.3% and 0.1% offsets after which lock stays low and the sticky loss bit is set, a recovery after which lock returns on its own after 64 windows, lock falling at the edge of an NDIV or recalibrate write, an N = 16 to 17 write in lock, refused values of N and manual band and trim. The gain trim reads the oscillator gain at the lock point, from the slope of the parabola through its counts at 2/7, 1/2 and 5/7 of VDD tilted by the lock's offset from mid-window (`doc/logic.md`, `doc/notes/bandwidth-cold-low-supply.md`). The monitor bench reads MON over the bus at every N from 16 to 24 and outputs from 3.5 to 7.9 GHz, within 0.0444% of the true frequency, and flags offsets of 1% either way, and outputs past the count range, within two windows (`doc/logic.md`).

### Open items

`signoff/pending` lists what is not met. The gain trim does not yet measure the current of the pump's leading side, which the plan's forced-current method would add (`doc/notes/trim-leading-side-method.md`), so the loop's bandwidth and peaking under mismatch, bandwidth_high_mismatch at ff among them, and calibration of the seeds whose fast rings count below the trim table, miss their rows. A 5 to 1 trim range on a fixed-drop tapped reference was built and run, but without that measurement it raised bandwidth_high_mismatch to 16.4 MHz at ff and was not adopted (`doc/notes/pump-trim-range.md`). The ring still moves about 12.2 GHz/V with its supply at ss, near 2.6 times its tuning gain, so the temperature figures, whose benches hold the supply where it was at calibration, hold only for a supply that stays there, and a supply change after calibration needs a new calibration (datasheet, Operating conditions). Its own drift at mid-window exceeds the plan's 3% budget while the drift rows hold. With the bank's plates pulled up the oscillator sweeps read up to about 0.8% slow in the upper bands at ss. The detector's pulses leave their budget at the slow and cold crossing, the pump's leakage in hiz at ss adds to the preset ladder's, the pump bench's release check has not been run again at every crossing since the pump's redesign, and the doubled-load rows under `make doubled` are stale.

### Run time

The whole clean-clone `.ci/run` took 37.7 minutes on 8 cores (06:08:51 to 06:46:32 of one run): set-up and 975 unit tests, then 30.2 minutes for the rows (1814 s) and 6.5 minutes for the four faults (389 s). The benches of the table used about 218 CPU-minutes, and the flow about 26 more (`doc/notes/flow-cpu.md`). The vco, drift, system, model, pump and mismatch benches run at a niceness of 5, so the serial whole-IP lanes of the loop and power benches keep their share (`doc/notes/ci-time.md`). The table gives each bench's CPU time as the bench prints it, from the same run, with every core busy. `make doubled` was not run on this commit.

| bench | tt | ss | ff | 0.3 fF in sign-off |
|---|---|---|---|---|
| vco | 375 s | 398 s | 399 s | 160 / 178 / 144 s at tt / ss / ff |
| vco at -40 °C and 0.665 V | | | 391 s | |
| drift | | 463 s | 421 s | |
| model | 148 s | 294 s (with noise) | 152 s | |
| model at -40 °C and 0.665 V | 147 s | 193 s | 128 s | |
| pump | 234 s | 228 s | 295 s | |
| system | 337 s | 299 s | 323 s | |
| mismatch, end bands | | 87 s | 100 s | |
| mismatch_gain | 898 s | 842 s | 835 s | |
| power | 537 s | area only | area only | |
| loop, settling run / both runs | 489 / 1027 s | 467 / 982 s | 514 / 1069 s | 470 / 997 s at tt |
| flow, logic, reset, monitor | no corner | | | |

## Using it

The benches need ngspice 45 with the ASAP7 models under `PDK_ROOT` (default `/opt/pdk`), OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts at `FLOW_HOME`, g++, tclsh with tcllib, Python 3 with venv, and the sign-off command `signoff`, which judges every figure against the locked limits in `signoff/fenring.limits.toml`. `tools/setup` checks them and installs numpy, scipy and matplotlib from PyPI into `build/venv`. Only the last line of the sign-off report, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do all the set-up and work:

| command | what it does |
|---|---|
| `make lock` | installs the packages it needs, runs the loop bench at tt and prints its figures |
| `make check` | installs the packages it needs, prints the open items, runs the unit tests and then `signoff run` whole on every configuration in `signoff/` |

`.ci/run` runs `make check`. The benches also run one at a time at one corner, for example `make vco CORNER=ss`.

| target | bench |
|---|---|
| `make vco` | band coverage and overlap from 0.15 to 0.55 V, then the feedback divider and div16 up to the ring's top frequency |
| `make drift` | tuning curves at five temperatures, the vctrl that each band chosen at -40 or 125 °C needs at every other temperature |
| `make model` | tuning curves, pump currents, detector delay and filter at the corner, the trim the logic would pick at every N, bandwidth, peaking, and at ss the jitter budget (elsewhere with `tclsh benches/model.tcl C -noise`) |
| `make pump` | detector, pump and filter with the ring's gain at three vctrl points and ten mismatch seeds, reference spur and leakage |
| `make system` | the behavioural loop with `fenring_ctrl` through d_cosim, cold start and four temperature ramps |
| `make power` | the whole IP locked at 6.0 GHz from the loop presets at N = 24, judged by its divider count and phase error, and its supply power (tt only), and the area estimate |
| `make loop` | the closed loop at 5.0 GHz from preset band, trim and vctrl, the settling run and the check run against the model, with R and Kvco halved beside it |
| `make logic`, `make reset`, `make monitor` | the logic bench in Verilator, the reset test in Icarus and the monitor bench in Verilator |
| `make flow` | the logic through the stock OpenROAD flow on asap7, its routed slack at the slow and fast corners and the router's violations (`doc/flow.md`) |
| `make flow-image` | the picture of the routed logic in `doc/flow_routed.png` from a flow run's GDS |
| `make ring-noise` | the ring's phase noise by device at 6.0 GHz, outside CI |
| `make noise-plot` | phase noise by source from the last model run, outside CI |
| `make datasheet-plots` | the datasheet's tuning curves and lock transient from a sign-off run's folders (`SPEC=`), outside CI |
| `make divider-char`, `make pump-char` | block characterisation of the dividers and of the detector and pump |
| `make margins` | the margin table of the rows held at both wire loads, from the last sign-off run's and doubled-load run's values |
| `make doubled` | the doubled-load rows of drift, ramp drops, bandwidth, peaking, jitter and spur, and both runs of the closed loop at tt, ss and ff with doubled wire loads, outside CI (sign-off makes the loop at tt) |
| `make bank-step` | the ring's frequency against time after a band change and after a start, outside CI |
| `make crossings` | each block's shortest bench at the five corner crossings, outside CI, into `doc/crossings.md` |
| `make mismatch` | ten fixed mismatch seeds on the detector and on the oscillator's bands and gain, outside CI (`doc/mismatch.md`); sign-off runs their end bands at ss and ff (`signoff sim signoff/fenring.toml mismatch --corner ff`) |
| `make test` | the tcltest suite, with the model's Python tests |

## The loop bench

The whole transistor loop takes about 50 minutes of CPU for one corner (`doc/notes/loop-run-time.md`), so the loop bench uses the two-run form at every corner. The settling run keeps the detector, pump, filter and ladder on transistors and replaces the oscillator and feedback divider by a phase-domain model (`model/vcodiv.va`) whose tuning curve is fitted to the same bench's sweep of the chosen band at that corner, and gives settle_ns, slips and static_phase_ps after a 200 ps step. A settling run that stops on a time step too small runs once more with a 2.5 ps largest step instead of 3 ps (`doc/notes/loop-timestep-stall.md`). The check run is the whole IP on transistors for twenty reference cycles, started in lock, with a 50 ps reference step as the pump is released and the reference 0.1% fast from then on. It must count exactly 20 output cycles in every divider period, correct with the right sign over the run, and put charge into the filter with the sign of the error, measured from the pump's zero, in every cycle after the release. Its errors are compared cycle by cycle with the model's response (step_error_pct), which starts from the check run's own frequency offset and vctrl above C1 over the last divider period before the release and takes nothing from the compared cycles. The same comparison with R halved and with Kvco halved in the model (step_error_r_half_pct, step_error_kvco_half_pct) must exceed 20%, or the bench fails because the run could not tell a wrong model from a right one. The two runs go side by side. `tclsh benches/loop.tcl tt -whole` runs the whole transistor loop for the full settling time, outside CI.

## Repository

| folder | content |
|---|---|
| `ip/` | the subcircuits: leaves vco_bias, ring, bank, outbuf, div23, div16, pfd, cp, lpf, vset, and the parents vco, divider, fenring |
| `rtl/` | the control logic fenring_ctrl and its generated trim table package |
| `flow/` | the logic's OpenROAD flow configuration and its constraints |
| `benches/` | the Tcl benches, and the SystemVerilog testbenches of the logic |
| `tcl/` | ngspice runner, measurement libraries, oscillator sweeps, divider, pump, spur, loop and ring noise procedures |
| `model/` | the phase-domain model and noise budget, the gain-trim table, and the Verilog-A oscillators of the settling and spur runs |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tcltest files, their inputs in `tests/cases/`, and the fault patches |
| `tools/` | setup, the trim table's generator, the crossings runner and the margin table |
| `doc/` | datasheet, design review, logic, flow, model, crossings, mismatch and measurement pages, plots, and the design notes |

