# fenring

fenring is an integer-N ring-oscillator PLL clock generator IP on ASAP7 at 0.7 V. It multiplies a 250 MHz reference by N = 16 to 24 into a 4.0 to 6.0 GHz clock for the root of an SoC clock tree, and divides the output by 16 for a built-in frequency monitor. A three-stage ring with a 15-unit graded capacitor bank is steered by a tri-state PFD, a current-steering charge pump with a 4-bit trim and a second-order passive filter. A chain of four TSPC 2/3 cells closes the loop.

The ring's current comes from a replica bias whose temperature-shaped share reduces the ring's own drift, so that the band chosen at one end of the junction range still reaches its target at the other. No designed resistor sets the ring's frequency, and the pump's unit current is a voltage over a resistor of the filter's kind, so the loop gain does not follow the passive spread.

```
ref_clk ─► pfd ─up,dn─► cp ─┬─► lpf (vctrl, vc1)                      t[14:0]
             ▲     trim,hiz  │                                            │
             │  vset ───────►├─ vctrl ─► vco_bias ─vbp─► ring + 3 × bank ─► outbuf ─┬─► clk_out (50 fF)
             │               │                                                      │
             └──── fdiv ◄── divider (4 × div23, p[3:0]) ◄───── fb ──────────────────┤
                                                        mon_clk ◄── div16 ◄─────────┘
```

Every block is a hand-written SPICE subcircuit in `ip/`, one block a file. The control logic `fenring_ctrl` is not built yet, and its rules are in `doc/logic.md`.

## Results

Every figure below comes from the schematic netlists in `ip/` on transistors, with estimated wire loads and no layout, in the benches of `signoff run signoff/fenring.toml` as `make check` runs it. The loop figures come from the two runs described below, and each names its run. Corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, -40 °C, passives -20%), and "2x" doubles every wire load.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 1.845 | 1.190 | 3.056 | vco |
| range_high (GHz) | at least 6.0 | 10.90 | 7.172 | 17.25 | vco |
| band_overlap (%) | at least 30 | 67.84 | 63.13 | 71.68 | vco |
| range_low_2x (GHz) | at most 4.0 | 1.843 | 1.189 | 3.052 | vco, 2x |
| range_high_2x (GHz) | at least 6.0 | 10.20 | 6.755 | 16.05 | vco, 2x |
| band_overlap_2x (%) | at least 30 | 68.24 | 64.05 | 72.13 | vco, 2x |
| divider_headroom (%) | at least 10 | ≥ 50 | ≥ 50 | ≥ 50 | vco, feedback divider and div16 |
| drift_low (V) | at least 0.15 | | 0.2022 | 0.3066 | drift |
| drift_high (V) | at most 0.55 | | 0.4605 | 0.4474 | drift |
| power (mW) | at most 20 | 0.645 | | | power deck, locked at 6.0 GHz, trim 8 |
| lock_typ, lock_corners (ns) | at most 500 | 217.8 | 297.8 | 269.8 | loop, settling run |
| lock_typ_slips, lock_corners_slips | 0 | 0 | 0 | 0 | loop, settling run |
| lock_typ_2x (ns) | at most 500 | 257.8 | | | loop, settling run, 2x |
| static_phase (ps), stretch | at most 15 | 3.55 | 15.09 (missed) | 0.21 | loop, settling run |
| area (µm²), no limit | | 17110 | | | power deck post step, an estimate from the netlists that `signoff sim` prints and `signoff run` leaves unjudged |

The divider headroom is a lower bound. Both dividers are checked at every ratio from 16 to 24 at 10% above the ring's highest frequency in the bands that the search can visit, and the first cell and div16 at 30% and 50% above, so 50 means at least 50%. The check run of the loop bench counted 20 output cycles in every divider period and corrected with the right sign at every corner. The static phase error misses its stretch limit at ss by 0.1 ps. The ring's own drift at mid-window (drift_mid_pct of the same drift runs) reaches 5.8% at ss and 1.7% at ff against the plan's 3% budget, and the drift rows still hold with 52 mV to spare at the low end.

Rows of the model, the control logic and its flow are not built yet, and they stand in `signoff/pending` with the three faults that wait for those parts. The stretch rows cold_lock, ramp_margin and peaking_trim_off wait for the same parts and are printed as not measured. No datasheet is written yet, and this table stands in for it. The whole signoff run took 53 minutes on 8 cores (`make check` on a clean clone): 36 minutes for the rows and 14 for the fault, which runs the vco bench again at three corners. That is above the 30 minutes that CI aims at. The loop bench's settling run needs its 3 ps step (a 6 ps step stalled at the pump's release), and the vco bench checks each divider ratio in a run of its own.

## Using it

The benches need ngspice 45 with the ASAP7 models under `PDK_ROOT` (default `/opt/pdk`), OpenVAF, tclsh with tcllib, and the sign-off command `signoff`, which judges every figure against the locked limits in `signoff/fenring.limits.toml`. Only the last line of its report, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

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
| `make power` | the whole IP locked at 6.0 GHz, supply power and area estimate |
| `make loop` | the closed loop at 5.0 GHz from preset band, trim and vctrl with a 200 ps phase step |
| `make divider-char`, `make pump-char` | block characterisation of the dividers and of the detector and pump |
| `make test` | the tcltest suite of the measurement and bench libraries |

## The loop bench

The whole transistor loop takes about 50 minutes of CPU for one corner (`doc/notes/loop-run-time.md`), so the loop bench uses the two-run form at every corner. The settling run keeps the detector, pump, filter and ladder on transistors and replaces the oscillator and feedback divider by a phase-domain model (`model/vcodiv.va`) whose tuning curve is fitted to the same bench's sweep of the chosen band at that corner. It gives settle_ns, slips and static_phase_ps. The check run is the whole IP on transistors for ten reference cycles, started in lock with the divider 20 ps late. It must count exactly 20 output cycles in every divider period and move vctrl the way that reduces the error, or the bench fails. The check runs of the same `make check` gave these figures (whole IP on transistors).

| corner | offset at the start | first error | last error | open-loop step | last step | vctrl change | counts |
|---|---|---|---|---|---|---|---|
| tt | +0.028% | 15.41 ps | 10.69 ps | -1.06 ps | -2.08 ps | +0.56 mV | 20 in all 9 |
| ss | -0.058% | 23.49 ps | 48.20 ps | +1.86 ps | -0.78 ps | +2.19 mV | 20 in all 9 |
| ff | +0.007% | 19.00 ps | 6.86 ps | -0.11 ps | -1.06 ps | +0.40 mV | 20 in all 9 |
| tt, 2x | -0.060% | 25.57 ps | 40.65 ps | +2.19 ps | -0.89 ps | +1.85 mV | 20 in all 9 |

`tclsh benches/loop.tcl tt -whole` runs the whole transistor loop for the full settling time, outside CI.

## Repository

| folder | content |
|---|---|
| `ip/` | the subcircuits: leaves vco_bias, ring, bank, outbuf, div23, div16, pfd, cp, lpf, vset, and the parents vco, divider, fenring |
| `benches/` | the Tcl benches and the power deck |
| `tcl/` | ngspice runner, measurement library, oscillator sweeps, divider and pump checks |
| `model/` | the phase-domain oscillator and divider of the settling run |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tcltest files, their inputs in `tests/cases/`, and the fault patches |
| `doc/` | design review, measurement library, logic rules and the design notes |
