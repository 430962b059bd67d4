# fenring

fenring is an integer-N ring-oscillator PLL clock generator IP on ASAP7 at 0.7 V. It multiplies a 250 MHz reference by N = 16 to 24 into a 4.0 to 6.0 GHz clock for the root of an SoC clock tree, and divides the output by 16 for a built-in frequency monitor. A three-stage ring with a 15-unit graded capacitor bank is steered by a tri-state PFD, a current-steering charge pump with a 4-bit trim and a second-order passive filter. A chain of four TSPC 2/3 cells closes the loop. The control logic `fenring_ctrl` picks the band by a binary search of divider counts, trims the pump current to the oscillator gain it counts, and flags lock.

The ring's current comes from a replica bias whose temperature-shaped share reduces the ring's own drift, so that the band chosen at one end of the junction range still reaches its target at the other. No designed resistor sets the ring's frequency, and the pump's unit current is a voltage over a resistor of the filter's kind, so the loop gain does not follow the passive spread. The ring and its bias are sized for phase noise: the ring runs about 1.4 mW at ss, and its bias mirrors the ring current 1 to 1.

```
ref_clk ─► pfd ─up,dn─► cp ─┬─► lpf (vctrl, vc1)                      t[14:0]
             ▲     trim,hiz  │                                            │
             │  vset ───────►├─ vctrl ─► vco_bias ─vbp─► ring + 3 × bank ─► outbuf ─┬─► clk_out (50 fF)
             │               │                                                      │
             └──── fdiv ◄── divider (4 × div23, p[3:0]) ◄───── fb ──────────────────┤
                                                        mon_clk ◄── div16 ◄─────────┘
fenring_ctrl (ref_clk): sequencer, band search, gain trim, lock detect, registers
```

Every analog block is a hand-written SPICE subcircuit in `ip/`, one block a file. The control logic is SystemVerilog in `rtl/`, and `doc/logic.md` is its reference page with the register map. The phase-domain model and its noise budget are in `model/`, and `doc/model.md` gives their equations.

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

Figures of the schematic come from the netlists in `ip/` on transistors, with junction areas and estimated wire loads and no layout. Figures of the model come from the phase-domain model or the behavioural loop, whose parameters the same bench measures on the schematic at that corner. Every figure below comes from one `signoff run signoff/fenring.toml` as `make check` runs it on a clean clone, and its run is the bench named in the last column. Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, -40 °C, passives -20%), each with 0.15 fF on every local net. The same rows with every wire load doubled are tabled under "Doubled wire loads".

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 1.848 | 1.192 | 3.063 | vco, schematic |
| range_high (GHz) | at least 6.0 | 11.56 | 7.543 | 18.42 | vco, schematic |
| band_overlap (%) | at least 30 | 66.06 | 61.66 | 71.29 | vco, schematic |
| divider_headroom (%) | at least 10 | ≥ 10.00 | ≥ 10.00 | ≥ 10.00 | vco, schematic, feedback divider and div16 |
| range_low, range_high, band_overlap, divider_headroom at -40 °C and 0.665 V | as above | | | 2.713, 16.06, 68.52, ≥ 10.00 | vco, schematic, the project's own rows |
| drift_low (V) | at least 0.15 | | 0.195 | 0.303 | drift, schematic |
| drift_high (V) | at most 0.55 | | 0.466 | 0.445 | drift, schematic |
| ramp_lock (lock drops) | 0 | 0 | 0 | 0 | system, model |
| bandwidth_low (MHz) | at least 6 | 6.88 | 7.196 | 7.239 | model, model |
| bandwidth_high (MHz) | at most 12 | 9.877 | 11.21 | 10.02 | model, model |
| peaking (dB) | at most 2 | 1.216 | 0.916 | 1.65 | model, model |
| jitter (ps rms) | at most 4, ss | | 1.711 | | model, an estimate from simulated sensitivities and device noise |
| spur (dBc) | at most -35 | not measured | not measured | not measured | pump, schematic, ten mismatch seeds, open |
| power (mW) | at most 20, tt | 2.385 | | | power, schematic, locked at 6.0 GHz |
| lock_typ, lock_corners (ns) | at most 500 | 281.8 | 153.8 | 265.8 | loop, settling run |
| lock_typ_slips, lock_corners_slips | 0 | 0 | 0 | 0 | loop, settling run |
| model_agreement (%) | at most 20 | 1.62 | 10.70 | 8.08 | loop, check run on transistors against the model |
| logic_bench (failures) | 0 | 0 | | | logic, Verilator around a behavioural loop |
| logic_reset (unknown outputs) | 0 | 0 | | | reset, Icarus |
| cold_lock (us), stretch | at most 8 | 7.067 | 7.067 | 7.067 | system, model |
| ramp_margin (mV), stretch | | 161.5 | 79.10 | 106.5 | system, model |
| peaking_trim_off (dB), stretch | at most 2 | 1.268 | 0.952 | 1.72 | model, model |
| static_phase (ps), stretch | at most 15 | 6.527 | 3.631 | 0.329 | loop, settling run |
| area (µm²), no limit | | 18398 | | | power, an estimate from the netlists; the sign-off run printed it at tt only and judged it not measured, since at ss and ff the estimate did not yet read signoff's netlist list (mended after the run) |

The divider headroom is a lower bound. Both dividers are checked at every ratio from 16 to 24, and div16, at 10% above the ring's highest frequency with vctrl at VDD in the bands that the search can visit, each over six output periods, so 10 means at least 10%. The rows at -40 °C and 0.665 V on the ff corner are the project's own. They keep the crossing where the first sweeps could not start (`doc/notes/sweep-start-ff-cold.md`).

The ring's own drift at mid-window (drift_mid_pct of the drift runs) is 5.64% at ss and 1.69% at ff against the plan's 3% budget, and the drift rows still hold. The ring moves about 12.5 GHz/V with its supply against a tuning gain near 4.5 GHz/V at ss, because both temperature-shaped bias shares take their gates from VDD or VDD/2 (`doc/notes/ring-noise-redesign.md`).

### Doubled wire loads

Nothing analog is drawn on ASAP7, so every row that the specification holds at the nominal wire load of 0.15 fF is held again with every wire load doubled to 0.3 fF, which stands in for layout. The oscillator rows and lock_typ_2x are rows of the specification. Drift, ramp drops, bandwidth, peaking, jitter and spur at 0.3 fF are the project's own rows (the `_2x` rows of `signoff/fenring.toml`) with the specification's limits. Every doubled-load run measures its own blocks, so the model of a doubled-load row is fitted to the doubled-load schematic of the same run. The table is printed by `make margins` (`tools/margins.tcl`) from the values of the sign-off run above. Each cell gives the figure and, in brackets, its margin to the limit in the row's unit, positive when met, and "moved" is the doubled-load margin less the nominal one.

| row | limit | tt nominal | tt doubled | tt moved | ss nominal | ss doubled | ss moved | ff nominal | ff doubled | ff moved |
|---|---|---|---|---|---|---|---|---|---|---|
| range_low | <= 4.0 GHz | 1.8482 (2.1518) | 1.8477 (2.1523) | 0.0005 | 1.1918 (2.8082) | 1.1915 (2.8085) | 0.0003 | 3.063 (0.937) | 3.062 (0.938) | 0.001 |
| range_high | >= 6.0 GHz | 11.5566 (5.5566) | 11.3412 (5.3412) | -0.2154 | 7.5426 (1.5426) | 7.4161 (1.4161) | -0.1265 | 18.4163 (12.4163) | 18.0379 (12.0379) | -0.3784 |
| band_overlap | >= 30 % | 66.06 (36.06) | 66.84 (36.84) | 0.78 | 61.66 (31.66) | 62.35 (32.35) | 0.69 | 71.29 (41.29) | 71.4 (41.4) | 0.11 |
| drift_low | >= 0.15 V | not held | not held | | 0.1949 (0.0449) | 0.2046 (0.0546) | 0.0097 | 0.303 (0.153) | 0.3039 (0.1539) | 0.0009 |
| drift_high | <= 0.55 V | not held | not held | | 0.4663 (0.0837) | 0.4607 (0.0893) | 0.0056 | 0.4445 (0.1055) | 0.4449 (0.1051) | -0.0004 |
| ramp_lock | <= 0 | 0 (0) | 0 (0) | 0 | 0 (0) | 0 (0) | 0 | 0 (0) | 0 (0) | 0 |
| bandwidth_low | >= 6 MHz | 6.8805 (0.8805) | 7.4471 (1.4471) | 0.5666 | 7.1957 (1.1957) | 7.1199 (1.1199) | -0.0758 | 7.2391 (1.2391) | 7.14 (1.14) | -0.0991 |
| bandwidth_high | <= 12 MHz | 9.8769 (2.1231) | 9.8548 (2.1452) | 0.0221 | 11.2092 (0.7908) | 10.2307 (1.7693) | 0.9785 | 10.0185 (1.9815) | 8.9254 (3.0746) | 1.0931 |
| peaking | <= 2 dB | 1.2164 (0.7836) | 1.1586 (0.8414) | 0.0578 | 0.916 (1.084) | 0.922 (1.078) | -0.006 | 1.6502 (0.3498) | 1.666 (0.334) | -0.0158 |
| jitter | <= 4 ps | not held | not held | | 1.7106 (2.2894) | 1.9496 (2.0504) | -0.239 | not held | not held | |
| spur | <= -35 dBc | no figure | no figure | | no figure | no figure | | no figure | no figure | |
| lock_typ | <= 500 ns | 281.83 (218.17) | 285.83 (214.17) | -4 | not held | not held | | not held | not held | |

The bandwidth rows moved most, by up to 1.09 MHz, and they follow the gain trim's codes more than the load. The doubled load slows the ring by about 2% (range_high), so each N locks a little higher on its band's curve or in the next band up. At ss and ff, N = 16 moves from the top of band 10 (ss, 0.40 V) or band 0 (ff, 0.43 V) to the lower part of the next band, where the gain is lower and its count difference five to seven counts higher, and its bandwidth falls from 11.21 to 7.15 MHz at ss and from 10.02 to 7.18 MHz at ff. The bandwidth_high margin therefore grows by about 1 MHz at both corners. At tt, N = 23 counts one less, takes trim 7 instead of 6, and rises from 6.88 to 7.51 MHz. Of the margins that shrank, jitter lost most, 0.24 ps of its 2.29 ps at ss, because N = 24 at 6.0 GHz now locks in band 15 at 0.25 V instead of band 14 at 0.39 V, where the ring runs on less current and its phase noise at 1 MHz rises from -82.2 to -81.5 dBc/Hz (model estimate). range_high lost 0.13 GHz at ss, 8% of its margin, and the drift, peaking and lock margins moved by under 0.02 V, 0.02 dB and 4 ns. The ramps kept every lock, and their least distance from the vctrl window grew at ss from 79.1 to 107.9 mV (ramp_margin, a stretch figure of the same system runs).

With doubled wire loads sign-off judges the loop's settling run alone, at tt (lock_typ_2x), so the bench makes its check run there only when `FENRING_LOOP_CHECK` is set. `make doubled` runs both runs at tt, ss and ff outside CI (`signoff sim signoff/fenring.toml loop --corner C --at cwire=3e-16`, schematic settling run and check run against the model fitted in the same run):

| corner | settle_ns | slips | static_phase_ps | model_agreement (%) | loop CPU (s) |
|---|---|---|---|---|---|
| tt, 2x | 285.83 | 0 | 4.546 | 5.25 | 1506 |
| tt, nominal (sign-off run) | 281.83 | 0 | 6.527 | 1.62 | |
| ss, 2x | 89.85 | 0 | 0.035 | 12.09 | 1729 |
| ss, nominal (sign-off run) | 153.8 | 0 | 3.631 | 10.70 | |
| ff, 2x | 265.8 | 0 | 1.352 | 9.19 | 1544 |
| ff, nominal (sign-off run) | 265.8 | 0 | 0.329 | 8.08 | |

### Corner crossings

Each block's shortest bench ran once at the five crossings of process, supply, temperature and passive spread that the specification allows, outside CI (`make crossings`, `doc/crossings.md`). The oscillator rows (coverage, overlap, divider headroom) and the drift rows hold at every crossing (schematic), and the feedback divider and div16 divide correctly at 3.0 GHz, their slowest rate, at both 125 °C crossings. bandwidth_low misses at -40 °C and 0.665 V, with 5.895 MHz at ss and 5.810 MHz at ff (model), because the cold tuning curves flatten in the middle of the window where some N lock, while the gain trim counts the mean gain between 2/7 and 5/7 of VDD (`doc/notes/bandwidth-cold-low-supply.md`). The spur was measured at one crossing only, -57.33 dBc at ff, 0.665 V and 125 °C (schematic, with the first pump and earlier seed draws). At ss, 0.665 V and -40 °C the detector and pump decks lost their operating points, and they now retry once with a 100 GΩ shunt on every node. The crossings were run before the pump's redesign, the slvt header pair and the bank's pull-ups, and have not been run again since.

### Mismatch

Every device carries its own seeded draw of 20 mV threshold offset, one sigma, whatever its size. The pump bench runs ten seeds on every device of the detector and pump at each corner and point, and every seed must lock within its search. With the redesigned pump no seed's up or dn current falls under 53% of the nominal's at any corner (pump bench, schematic), where the first pump left a seed with its up source nearly off. Sign-off also runs the end bands of ten seeds of the oscillator at ss and ff (bench `mismatch`, rows end_band_mismatch_n16 and end_band_mismatch_n24 of the project's own) and judges them by the logic's end-band rule, so a seed whose calibration would end in cal_fail fails a row.

The longer runs of `make mismatch CORNER=C` (`doc/mismatch.md`, schematic, outside CI) sweep every band of every seed and the gain trim. At ss and ff no seed ends in cal_fail with the slvt header pair and the pulled-up bank (ends part at ff after bank units 10 to 14 were enlarged, band 0 at most 4.172 GHz against the rule's 4.25 GHz; bank part at ss), the least overlap is 51.86% (ss), Kvco moves by -26.6 to +36.0% with the seed at ff, and the gain trim holds Icp·Kvco/N within -11.8 to +9.7% of nominal, with count differences of 56 to 96 against the table's 38 to 108. The detector's pulses at zero error span 31.7 to 44.2 ps at ff after its reset device was degenerated (25.7 to 59.4 ps before), inside the plan's 30 to 50 ps, with no dead zone. The bank part at tt and the detector part at tt and ss were not run again after these changes. Both benches draw with a seeded splitmix64 generator (`doc/notes/mismatch-seed-draws.md`).

### Jitter by source

At ss, 6.0 GHz (N = 24), the model bench gives these contributions, integrated from 10 kHz to 100 MHz. They are estimates from simulated sensitivities and device noise: the ring's from its impulse sensitivity function (kicks in one transient) and `.noise` of every device of ring, header and bias at the cycle's bias points, with the kit's default noise parameters (`doc/notes/asap7-device-noise.md`), the pump's from `.noise` at the lock bias weighted by its on-time, and the filter resistor's as 4kTR. The detector, divider and buffer are counted as gate jitter from their gate counts (1 fF and 10 ps a gate), not from `.noise`, and the reference as a -150 dBc/Hz floor.

| source | jitter (ps rms) |
|---|---|
| ring oscillator | 1.46 |
| filter resistor | 0.81 |
| pump | 0.30 |
| divider | 0.15 |
| reference | 0.10 |
| detector | 0.09 |
| buffer | 0.05 |
| total | 1.71 |

The ring reaches -82.2 dBc/Hz at 1 MHz from 6.0 GHz with a figure of merit of 156.2 dB. Before the ring and its bias were resized for noise (0.22 mW at ss), the oscillator alone integrated to 4.39 ps inside a 6 MHz loop. `doc/phase_noise_ss.png` plots the phase noise by source of a model run at ss, and `make ring-noise CORNER=ss` prints the ring's noise by device.

### Calibration and lock

On the behavioural loop of the system bench, which runs `fenring_ctrl` through ngspice's d_cosim, the band search and gain trim end about 5.8 µs after reset and lock is flagged at 7.067 µs at ss. The four 20 µs temperature ramps between -40 and 125 °C at 4.0 and 6.0 GHz never drop the lock flag, and vctrl keeps at least 79.10 mV from the ends of its 0.15 to 0.55 V window at ss, the least of the three corners. The logic bench closes its own loops around a behavioural model in Verilator and checks cold start at every N on a slow and a fast ring, a target out of reach (cal_fail), one-count errors in each trim count, a 0.9% offset at N = 24 (lock drops after 257 reference cycles), an N = 16 to 17 write in lock, refused values of N and manual band and trim.

### Open items

`signoff/pending` lists what is not met. The monitor counter, the logic's flow with its layout fault and the datasheet are not built yet, and the README's results table stands in for the datasheet. The lock detector declares lock again while the loop slips, the logic bench has no case at the end-band margin, and lock stays high for three cycles after an NDIV write. The gain trim misses bandwidth_low at -40 °C and 0.665 V. The ring still moves about 12.5 GHz/V with its supply at ss, near three times its tuning gain, and its own drift at mid-window exceeds the plan's 3% budget while the drift rows hold. With the bank's plates pulled up the oscillator sweeps read up to about 0.8% slow in the upper bands at ss, because the plates need about 5 ns after the sweep's static start. The redesigned pump's share of the jitter rose from 0.30 to 0.32 ps at ss, and its leakage in hiz at ss now adds to the preset ladder's. The pump bench's release check and the detector's spread under mismatch have not been run again at every corner and crossing since the redesign.

### Run time

The whole `make check` took 49.5 minutes on 8 cores on a clean clone (2967 s): under a minute for set-up and tests, 45.7 minutes for the rows and 3 for the three faults. signoff starts the benches in the order of the locked rows, eight at a time, so the loop bench starts once the vco, drift, system, model, pump and power runs have started. It started 15 minutes in (21 before) and its four runs ended by 41 minutes, and the three doubled-load pump runs ended the rows at 45.7 minutes. The benches used about 357 CPU-minutes against about 470 in the run before. The cuts (`doc/notes/ci-time.md`) change no figure: every row reads the same as in the run before, but for the ramp margin, which moved by 0.02 mV at tt and ff (161.49 to 161.51 and 106.51 to 106.49 mV) within its numerical noise (`doc/notes/system-bench-cpu.md`). The table gives each bench's CPU time as the bench prints it, from the same run.

| bench | tt | ss | ff | 2x, tt / ss / ff |
|---|---|---|---|---|
| vco | 633 s | 673 s | 747 s | 164 / 176 / 141 s |
| vco at -40 °C and 0.665 V | | | 722 s | |
| drift | | 790 s | 636 s | — / 676 / 590 s |
| model | 190 s | 358 s (with noise) | 193 s | 165 / 352 / 179 s |
| pump, stopped at the seed out of lock | 657 s | 639 s | 646 s wall, stopped on a time step too small | 537 / 484 / 518 s |
| system | 753 s | 737 s | 764 s | 674 / 562 / 678 s |
| power | 712 s | area only | area only | |
| loop | 1562 s | 1659 s | 1561 s | 702 s at tt, settling run only |
| logic, reset | 2 min wall, no corner | | | |

## Using it

The benches need ngspice 45 with the ASAP7 models under `PDK_ROOT` (default `/opt/pdk`), OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang, g++, tclsh with tcllib, Python 3 with venv, and the sign-off command `signoff`, which judges every figure against the locked limits in `signoff/fenring.limits.toml`. `tools/setup` checks them and installs numpy, scipy and matplotlib from PyPI into `build/venv`. Only the last line of the sign-off report, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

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
| `make logic`, `make reset` | the logic bench in Verilator and the reset test in Icarus |
| `make ring-noise` | the ring's phase noise by device at 6.0 GHz, outside CI |
| `make noise-plot` | phase noise by source from the last model run, outside CI |
| `make divider-char`, `make pump-char` | block characterisation of the dividers and of the detector and pump |
| `make margins` | the margin table of the rows held at both wire loads, from the last sign-off run's values |
| `make doubled` | both runs of the closed loop at tt, ss and ff with doubled wire loads, outside CI (sign-off makes them at tt) |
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
| `benches/` | the Tcl benches, and the SystemVerilog testbenches of the logic |
| `tcl/` | ngspice runner, measurement libraries, oscillator sweeps, divider, pump, spur, loop and ring noise procedures |
| `model/` | the phase-domain model and noise budget, the gain-trim table, and the Verilog-A oscillators of the settling and spur runs |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tcltest files, their inputs in `tests/cases/`, and the fault patches |
| `tools/` | setup, the trim table's generator, the crossings runner and the margin table |
| `doc/` | design review, logic, model, crossings, mismatch and measurement pages, and the design notes |

