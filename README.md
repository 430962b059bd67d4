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

Figures of the schematic come from the netlists in `ip/` on transistors, with junction areas and estimated wire loads and no layout. Figures of the model come from the phase-domain model or the behavioural loop, whose parameters the same bench measures on the schematic at that corner. Every figure below comes from one `signoff run signoff/fenring.toml` as `make check` runs it on a clean clone, and its run is the bench named in the last column. Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, -40 °C, passives -20%), and "2x" doubles every wire load.

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 1.848 | 1.192 | 3.063 | vco, schematic |
| range_high (GHz) | at least 6.0 | 11.56 | 7.543 | 18.42 | vco, schematic |
| band_overlap (%) | at least 30 | 66.06 | 61.66 | 71.29 | vco, schematic |
| range_low_2x (GHz) | at most 4.0 | 1.848 | 1.192 | 3.062 | vco, schematic, 2x |
| range_high_2x (GHz) | at least 6.0 | 11.34 | 7.416 | 18.04 | vco, schematic, 2x |
| band_overlap_2x (%) | at least 30 | 66.84 | 62.35 | 71.40 | vco, schematic, 2x |
| divider_headroom (%) | at least 10 | ≥ 10.00 | ≥ 10.00 | ≥ 10.00 | vco, schematic, feedback divider and div16 |
| range_low, range_high, band_overlap, divider_headroom at -40 °C and 0.665 V | as above | | | 2.713, 16.06, 68.52, ≥ 10.00 | vco, schematic, the project's own rows |
| drift_low (V) | at least 0.15 | | 0.195 | 0.303 | drift, schematic |
| drift_high (V) | at most 0.55 | | 0.466 | 0.445 | drift, schematic |
| ramp_lock (lock drops) | 0 | 0 | 0 | 0 | system, model |
| bandwidth_low (MHz) | at least 6 | 6.88 | 7.196 | 7.239 | model, model |
| bandwidth_high (MHz) | at most 12 | 9.877 | 11.21 | 10.02 | model, model |
| peaking (dB) | at most 2 | 1.216 | 0.916 | 1.65 | model, model |
| jitter (ps rms) | at most 4, ss | | 1.713 | | model, an estimate from simulated sensitivities and device noise |
| spur (dBc) | at most -35 | not measured | not measured | not measured | pump, schematic, ten mismatch seeds, open |
| power (mW) | at most 20, tt | 2.385 | | | power, schematic, locked at 6.0 GHz |
| lock_typ, lock_corners (ns) | at most 500 | 281.8 | 153.8 | 265.8 | loop, settling run |
| lock_typ_slips, lock_corners_slips | 0 | 0 | 0 | 0 | loop, settling run |
| lock_typ_2x (ns) | at most 500 | 285.8 | | | loop, settling run, 2x |
| model_agreement (%) | at most 20 | 1.62 | 10.70 | 8.08 | loop, check run on transistors against the model |
| logic_bench (failures) | 0 | 0 | | | logic, Verilator around a behavioural loop |
| logic_reset (unknown outputs) | 0 | 0 | | | reset, Icarus |
| cold_lock (us), stretch | at most 8 | 7.067 | 7.067 | 7.067 | system, model |
| ramp_margin (mV), stretch | | 161.5 | 79.10 | 106.5 | system, model |
| peaking_trim_off (dB), stretch | at most 2 | 1.268 | 0.952 | 1.72 | model, model |
| static_phase (ps), stretch | at most 15 | 6.527 | 3.631 | 0.329 | loop, settling run |
| area (µm²), no limit | | 18398 | | | power, an estimate from the netlists |

The divider headroom is a lower bound. Both dividers are checked at every ratio from 16 to 24, and div16, at 10% above the ring's highest frequency with vctrl at VDD in the bands that the search can visit, each over six output periods, so 10 means at least 10%. The rows at -40 °C and 0.665 V on the ff corner are the project's own. They keep the crossing where the first sweeps could not start (`doc/notes/sweep-start-ff-cold.md`).

The ring's own drift at mid-window (drift_mid_pct of the drift runs) is 5.64% at ss and 1.69% at ff against the plan's 3% budget, and the drift rows still hold. The ring moves about 12.5 GHz/V with its supply against a tuning gain near 4.5 GHz/V at ss, because both temperature-shaped bias shares take their gates from VDD or VDD/2 (`doc/notes/ring-noise-redesign.md`).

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

The ring reaches -82.2 dBc/Hz at 1 MHz from 6.0 GHz with a figure of merit of 156.2 dB. Before the ring and its bias were resized for noise (0.22 mW at ss), the oscillator alone integrated to 4.39 ps inside a 6 MHz loop. `doc/phase_noise_ss.png` plots the phase noise by source of the same model run at ss, and `make ring-noise CORNER=ss` prints the ring's noise by device.

### Calibration and lock

On the behavioural loop of the system bench, which runs `fenring_ctrl` through ngspice's d_cosim, the band search and gain trim end about 5.8 µs after reset and lock is flagged at 7.067 µs at ss. The four 20 µs temperature ramps between -40 and 125 °C at 4.0 and 6.0 GHz never drop the lock flag, and vctrl keeps at least 79.10 mV from the ends of its 0.15 to 0.55 V window at ss, the least of the three corners. The logic bench closes its own loops around a behavioural model in Verilator and checks cold start at every N on a slow and a fast ring, a target out of reach (cal_fail), one-count errors in each trim count, a 0.9% offset at N = 24 (lock drops after 257 reference cycles), an N = 16 to 17 write in lock, refused values of N and manual band and trim.

### Open items

`signoff/pending` lists what is not met. The spur bench refuses a mismatch seed that is not in lock, and at every corner one of its ten seeds of 20 mV is not. At ss one seed has no lock point within the bench's phase search at all, because the offsets of the replica amplifier's near-threshold mirror loads leave its up source at 0.42 uA against 2.20 uA down. A wider search that locked every seed at tt gave -51.4 dBc there, and the cure (more overdrive in the replica amplifier and the pump's mirrors) is recorded with three attempts in `doc/notes/pump-spur-bench.md`. The model's agreement with the transistors is met since the model is given the free-running offset of the whole IP over the span of the check cycles, because that frequency still falls for about 35 ns after an open-loop start while the nodes behind the bank's switched-off units settle by leakage (`doc/notes/loop-model-agreement.md`). The same settling makes the oscillator sweeps read up to about 1% fast in the upper bands at ss, and stays open. The monitor counter, the logic's flow and the datasheet come in a later step, and the README's results table stands in for the datasheet.

### Run time

The whole `make check` took 53 minutes on 8 cores on a clean clone: 46 minutes for the rows and 7 for the three faults. The table gives each bench's CPU time where the bench prints it, and otherwise its wall time from the run folders of the same run, in which the load reached 22 on the 8 cores. signoff starts the benches in the order of the locked rows, so the loop bench, the longest, started 21 minutes into the run and set its length. The power bench runs at every corner because the area row has no corner of its own.

| bench | tt | ss | ff | 2x, tt / ss / ff |
|---|---|---|---|---|
| vco | 15 min wall | 15 min wall | 19 min wall | 2 / 3 / 2 min wall |
| vco at -40 °C and 0.665 V | | | 9 min wall | |
| drift | | 14 min wall | 10 min wall | |
| model | 352 s | 366 s | 374 s | |
| pump, stopped at the seed out of lock | 8 min wall | 8 min wall | 9 min wall | |
| system | 16 min wall | 17 min wall | 18 min wall | |
| power | 658 s | 654 s | 690 s | |
| loop | 1500 s | 1605 s | 1466 s | 1405 s at tt |
| logic, reset | 1 min wall, no corner | | | |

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
| `make model` | tuning curves, pump currents, detector delay and filter at the corner, the trim the logic would pick at every N, bandwidth, peaking and the jitter budget |
| `make pump` | detector, pump and filter with the ring's gain at three vctrl points and ten mismatch seeds, reference spur and leakage |
| `make system` | the behavioural loop with `fenring_ctrl` through d_cosim, cold start and four temperature ramps |
| `make power` | the whole IP locked at 6.0 GHz from the loop presets at N = 24, supply power and area estimate |
| `make loop` | the closed loop at 5.0 GHz from preset band, trim and vctrl, the settling run and the check run against the model |
| `make logic`, `make reset` | the logic bench in Verilator and the reset test in Icarus |
| `make ring-noise` | the ring's phase noise by device at 6.0 GHz, outside CI |
| `make noise-plot` | phase noise by source from the last model run, outside CI |
| `make divider-char`, `make pump-char` | block characterisation of the dividers and of the detector and pump |
| `make test` | the tcltest suite, with the model's Python tests |
| `make cases` | rewrites the generated waveform cases of the tests |

## The loop bench

The whole transistor loop takes about 50 minutes of CPU for one corner (`doc/notes/loop-run-time.md`), so the loop bench uses the two-run form at every corner. The settling run keeps the detector, pump, filter and ladder on transistors and replaces the oscillator and feedback divider by a phase-domain model (`model/vcodiv.va`) whose tuning curve is fitted to the same bench's sweep of the chosen band at that corner, and gives settle_ns, slips and static_phase_ps after a 200 ps step. The check run is the whole IP on transistors for ten reference cycles, started in lock, with a 50 ps reference step as the pump is released. It must count exactly 20 output cycles in every divider period, correct with the right sign over the run, and put charge into the filter with the sign of the error, measured from the pump's zero, in every cycle after the release. Its errors are compared cycle by cycle with the model's step response (step_error_pct). The two runs go side by side. `tclsh benches/loop.tcl tt -whole` runs the whole transistor loop for the full settling time, outside CI.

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
| `tools/` | setup and the trim table's generator |
| `doc/` | design review, logic, model and measurement pages, and the design notes |

