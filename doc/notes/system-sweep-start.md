# Sweep start of the system bench at ss, 85 C

The first ss run of the system bench stopped in its tuning-curve sweep at 85 C with "Timestep too small; initial timepoint: trouble with node vctrl". The deck swept bands 11 and 15 at 0.10, 0.19, 0.475 and 0.60 V, and both points at 0.19 V failed their initial operating point after gmin and source stepping, while the points before and after them converged.

The sweep takes the vco bench's testbench, which starts the ring from an .ic on its three nodes, and runs every point in one deck with `alter` between them. The same point converged when it ran alone in its own deck with the same .ic, so the failure depends on the solution that the previous point leaves as the starting guess. This is the start problem that the vco and drift benches met at ff, -40 C and 0.665 V.

A deck that fails on its initial timepoint is now run again one point a deck. A point that still fails runs without the .ic, from its own operating point, for 2 ns longer, and its frequency is taken from the last four periods as before. At ss, 85 C and 0.19 V, band 11 then ran at 3.630 GHz in its own deck.
