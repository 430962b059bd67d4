# fenring

fenring is an integer-N ring-oscillator PLL clock generator IP on ASAP7 at 0.7 V. It multiplies a 250 MHz reference by N = 16 to 24 into a 4.0 to 6.0 GHz clock for the root of an SoC clock tree, and divides the output by 16 for a built-in frequency monitor. A three-stage ring with a 15-unit graded capacitor bank is steered by a tri-state PFD, a current-steering charge pump with a 4-bit trim and a second-order passive filter. A chain of four TSPC 2/3 cells closes the loop.

The ring's current comes from a replica bias whose temperature-shaped share cancels the ring's own drift, so that one band holds lock from -40 to 125 °C. No designed resistor sets the ring's frequency, and the pump's unit current is a voltage over a resistor of the filter's kind, so the loop gain does not follow the passive spread.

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

RESULTS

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

The whole transistor loop takes about 50 minutes of CPU for one corner (`doc/notes/loop-run-time.md`), so the loop bench uses the two-run form at every corner. The settling run keeps the detector, pump, filter and ladder on transistors and replaces the oscillator and feedback divider by a phase-domain model (`model/vcodiv.va`) whose tuning curve is fitted to the same bench's sweep of the chosen band at that corner. It gives settle_ns, slips and static_phase_ps. The check run is the whole IP on transistors for ten reference cycles, started in lock with the divider 20 ps late. It must count exactly 20 output cycles in every divider period and move vctrl the way that reduces the error, or the bench fails. `tclsh benches/loop.tcl tt -whole` runs the whole transistor loop for the full settling time, outside CI.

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
