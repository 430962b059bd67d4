# Behavioural loop of the system bench

The system bench (`benches/system.tcl`) closes the loop around the control logic with behavioural blocks whose figures it measures on transistors at the same corner. It gives the cold-start lock time and the four temperature ramps. Every figure it prints comes from the model.

## Blocks

| block | model | source of its figures |
|---|---|---|
| ring, bank, bias, buffer | Verilog-A table (`fenring_ring`, generated per corner and compiled by OpenVAF), phase integrated as its excess over the target | transistor sweeps of the vco bench's testbench at -40, 0, 42.5, 85 and 125 C |
| feedback divider | the ring model's own divided phase, N = 16 + p from the logic, and the delay of the output flop and gate of `div23` | 15 ps a flop and 5 ps a gate, estimates |
| monitor divider | the ring model's phase over 16, with a flop's delay | as above |
| detector | two XSPICE flops cleared by their AND | reset delay from the pump runs (41.1 ps at tt) |
| pump | current into vctrl from up and dn, off in hiz | up and dn currents of codes 0, 8 and 15 at mid-window, log-linear between |
| filter | the `lpf` subcircuit of the netlist | the netlist |
| vset | current from the selected tap, 2/7, 1/2 or 5/7 of VDD, through 760 ohm times rscale of ladder and 200 ohm (vc1) or 1.5 kohm (vctrl) of pass device | the ladder of `ip/vset.sp`, pass devices estimated |
| logic | `fenring_ctrl` through d_cosim and Verilator | `rtl/` |

The reference is a 250 MHz pulse with 20 ps edges through 200 ohm into 10 fF. The die temperature reaches the ring as a voltage (10 mV per degree) from a PWL source.

## Ring table

Every band is swept at mid-window (VDD/2) at the five temperatures. Those points decide the band search, which compares counts at mid-window only. The bands that the search can choose for 4.0 and 6.0 GHz at -40 C, 125 C and the corner's own temperature, with a neighbour that lies within one count of the 128-cycle comparison, are also swept at 0.10 V, 2/7 and 5/7 of VDD and 0.60 V. Each of their curves is a least-squares cubic in vctrl. Any other band takes the shape of the nearest fully swept band, scaled to its own mid-window point, and is marked as filled in `ring_table.txt` in the run folder. The model interpolates linearly between temperatures and between bands.

A sweep point runs 0.9 ns and five periods of a lower bound of its frequency at 3 ps or less, and the last four periods are measured. Against the vco bench's longer runs this reads within 0.05% in bands 0 and 15.

## Runs

The logic is reset until 7 ns and N is written at 19 ns, after its reset synchroniser, so calibration restarts with the right N within the first cycles. Lock time runs from the reset release to the first rise of lock.

| run | N | temperature |
|---|---|---|
| cold start (tt only) | 24 | the corner's |
| ramp at 4.0 GHz, up and down | 16 | held at the start until 9.5 us, then 20 us to the other end, then held 0.5 us |
| ramp at 6.0 GHz, up and down | 24 | as above |

At ss (125 C) and ff (-40 C) the 6.0 GHz ramp that starts at the corner's own temperature is the cold start. A ramp run that is not locked when its ramp starts counts as one drop. Every run that ends in lock must hold the model's excess phase still over its last 400 ns, within 0.01% of the target, which checks the divider ratio.

## Results

The figures below come from `signoff sim signoff/fenring.toml system --corner CORNER` on the model, with the ring table, pump currents and reset delay measured on the schematic netlists at that corner. Lock time counts from the reset release. The margin is the least distance of vctrl from 0.15 or 0.55 V during the 20 us of each ramp.

| corner | run | N | band | trim | lock (us) | vctrl during the ramp (V) | drops |
|---|---|---|---|---|---|---|---|
| tt | cold start, 25 C | 24 | 10 | 8 | 7.067 | | |
| tt | ramp -40 to 125 C | 16 | 6 | 7 | 7.067 | 0.3260 to 0.3688 | 0 |
| tt | ramp 125 to -40 C | 16 | 6 | 8 | 7.067 | 0.3259 to 0.3688 | 0 |
| tt | ramp -40 to 125 C | 24 | 10 | 7 | 7.067 | 0.3498 to 0.3940 | 0 |
| tt | ramp 125 to -40 C | 24 | 10 | 8 | 7.067 | 0.3498 to 0.3940 | 0 |
| ss | ramp -40 to 125 C | 16 | 11 | 10 | 7.067 | 0.2922 to 0.3676 | 0 |
| ss | ramp 125 to -40 C | 16 | 11 | 9 | 7.067 | 0.2924 to 0.3677 | 0 |
| ss | ramp -40 to 125 C | 24 | 15 | 11 | 6.535 | 0.3044 to 0.3546 | 0 |
| ss | ramp 125 to -40 C, the cold start | 24 | 15 | 10 | 7.067 | 0.3043 to 0.3545 | 0 |
| ff | ramp -40 to 125 C | 16 | 0 | 6 | 7.067 | 0.4235 to 0.4467 | 0 |
| ff | ramp 125 to -40 C | 16 | 1 | 6 | 7.067 | 0.3067 to 0.3295 | 0 |
| ff | ramp -40 to 125 C, the cold start | 24 | 5 | 4 | 7.067 | 0.3384 to 0.3609 | 0 |
| ff | ramp 125 to -40 C | 24 | 5 | 6 | 7.067 | 0.3384 to 0.3610 | 0 |

| corner | lock_us | ramp_drops | ramp_margin_mv | CPU (min) | wall (min), 2 at once |
|---|---|---|---|---|---|
| tt | 7.067 | 0 | 155.97 | 13.6 | 8.2 |
| ss | 7.067 | 0 | 142.21 | 19.6 | 15.0 |
| ff | 7.067 | 0 | 103.33 | 26.9 | 18.3 |

The 6.0 GHz run at ss that starts at -40 C locks 0.53 us earlier because its search ends in band 15, where the final comparison with the band above is skipped. At ff the 4.0 GHz target lies between bands 0 (3.80 GHz at mid-window, -40 C) and 1 (4.18 GHz), so calibration at -40 C chooses band 0 and at 125 C band 1. Band 0 sets the least margin of all corners, with vctrl at 0.4467 V at 125 C.

The bench runs its ngspice processes three at once (`SYSTEM_JOBS` sets another count), and the figures above were run two at once on a loaded machine. The CPU time is above the ten minutes a corner that was aimed at. The ramps take about 100 s each at tt, and the ring table about 5 minutes. The 4.0 GHz ramp at ff that runs in band 0 took 825 s against 150 to 225 s for the other three at ff, with the same number of time points and iterations, so its time went into the device loads. The cause was not found.
