# Oscillator sweep with the dividers on fb

The first oscillator sweep loaded fb with the real divider and div16. The operating point did not converge with their dynamic nodes, and each failed attempt took minutes; with a zero start instead every point took 17 s, so the 48 points of one corner would have taken 14 minutes and the divider checks another 14 (vco bench at tt).

The output buffer isolates the ring from the fb load, so the sweep now loads fb with the dividers' input capacitance and starts from an operating point, at about 1 s a point. The dividers are checked in their own runs, driven through 200 ohm and two inverters. The headroom search checks every ratio at 10% above the ring's top frequency and only the first cell's two ratios above that, in three periods each.
