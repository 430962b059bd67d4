# Static phase error at ss

The settling run of the loop bench gave a static phase error of 15.1 ps at ss against 3.6 ps at tt and 0.2 ps at ff, above the 15 ps stretch limit at ss. The figure is the mean phase error over the last 100 ns of the 460 ns after a 200 ps phase step.

The pump is not its source. In lock, with the loop started at its settled phase, the detector and pump hold the divider within 5 ps of the reference at every point of the vctrl window (`signoff sim signoff/fenring.toml pump`, nominal devices, schematic):

| corner | vctrl | static phase (ps) | up/dn current mismatch (%) | skew of the pulse widths (ps) |
|---|---|---|---|---|
| tt | 0.15 V | -1.20 | -0.73 | +1.74 |
| tt | 0.35 V | +0.51 | +0.06 | -0.45 |
| tt | 0.55 V | -0.29 | +1.14 | +0.26 |
| ss | 0.15 V | -2.55 | -2.13 | +2.76 |
| ss | 0.3325 V | -0.50 | +0.11 | +0.63 |
| ss | 0.55 V | -4.81 | +3.77 | +2.84 |

The largest share at ss comes at 0.55 V, where the up source runs near triode and the up current is 3.8 % above the dn current at the calibrated trim (+7.5 % at code 10 in `tclsh benches/pump_char.tcl ss`). With the 41 ps reset pulse that is worth about 2 ps, and the pulse-width skew adds about 3 ps.

The figure comes from the tail of the lock transient. After the 200 ps step the error overshoots to about -22 ps at 100 ns and then decays with a time constant of about 230 ns at ss, close to the filter zero R·C1 (260 ns at ss with both passives 20 % high, 180 ns at tt, 115 ns at ff). At 460 ns the tail still holds several picoseconds, and more at ss than at the other corners. A scratch settling deck at ss (band 13, trim 9, vctrl 0.3325 V, 200 ps step, an intermediate pump with 8 uA replica tails) gave -21.9 ps at 121 ns, -16.1 ps at 201 ns, -8.1 ps at 361 ns, -5.5 ps at 461 ns and a mean of -6.7 ps over the last 100 ns.

No change to the pump lowers the tail, which is set by the loop's zero and by the window of the measurement. The pump was left as it is, and the window is a matter of the loop bench.
