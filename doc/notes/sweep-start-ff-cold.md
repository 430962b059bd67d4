# Sweep start at ff, -40 °C and 0.665 V

The oscillator sweeps started the ring from an initial condition on all three ring nodes (0, 0.45 and 0.2 V). At the fast process, -40 °C and 0.665 V the initial operating point failed in several bands: gmin and source stepping both gave up and the transient stopped with "timestep too small" on vctrl (`signoff sim signoff/fenring.toml vco --corner ff --at temp=-40 --at vdd=0.665`, first failure in band 0 at 0.55 V). The same deck without the initial condition converged and the ring ran at full swing, so the start of the sweep failed and not the oscillator. Two mid-rail values forced on a ring whose rail sits near 0.45 V leave the stages in a state that no static solution holds.

The sweep now holds one ring node (o1) low and lets the other nodes and the bias find their own operating point. Band 0 at 0.55 V then converged at that crossing, and its first period came within 0.003% of the later ones (258.04 against 258.03 ps). The new start was then run at every process corner, at 0.665 and 0.735 V and at -40 and 125 °C with the corner's passive spread, in bands 0, 5, 10 and 15, at vctrl 0.10, 0.15, VDD/2, 0.55, 0.60 V and VDD: all 288 points converged and the ring ran in each.

At that crossing the vco bench then met every row (`signoff sim signoff/fenring.toml vco --corner ff --at temp=-40 --at vdd=0.665`: coverage 2.707 to 15.04 GHz, overlap 69.72%, both dividers correct at 10% above the ring's 9.07 GHz top), and the header and the logs ran at -40 °C and 0.665 V. The crossing stays in sign-off as the rows `range_low_ff_cold_low_supply`, `range_high_ff_cold_low_supply`, `band_overlap_ff_cold_low_supply` and `divider_headroom_ff_cold_low_supply`.
