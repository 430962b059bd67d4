# Static phase error at ss

The settling run of the loop bench gave a static phase error of 15.1 ps at ss against 3.6 ps at tt and 0.2 ps at ff, above the 15 ps stretch limit at ss. The figure is the mean phase error over the last 100 ns of the 460 ns after a 200 ps phase step.

The pump is not its source. In lock, with the loop started at its settled phase, the detector and pump hold the divider within a few picoseconds of the reference at every point of the vctrl window and at every corner (`pump` bench, table below). The up/dn current mismatch is largest at vctrl 0.55 V and ss (+7.5 % at code 10, `tclsh benches/pump_char.tcl ss`), and its share of the phase error is the mismatch times the 41 ps reset pulse, about 3 ps.

The figure comes from the tail of the lock transient. After the 200 ps step the error overshoots to about -22 ps at 100 ns and then decays with a time constant of about 230 ns at ss, close to the filter zero R·C1 (260 ns at ss with both passives 20 % high, 180 ns at tt, 115 ns at ff). At 460 ns the tail still holds several picoseconds, and more at ss than at the other corners. A scratch settling deck at ss (band 13, trim 9, vctrl 0.3325 V, 200 ps step, an intermediate pump with 8 uA replica tails) gave -21.9 ps at 121 ns, -16.1 ps at 201 ns, -8.1 ps at 361 ns, -5.5 ps at 461 ns and a mean of -6.7 ps over the last 100 ns.

No change to the pump lowers the tail, which is set by the loop's zero and by the window of the measurement. The pump was left as it is, and the window is a matter of the loop bench.
