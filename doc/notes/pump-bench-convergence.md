# Bench convergence

The pump bench with trapezoidal integration and a 5 ps step ceiling stopped with "timestep too small" just after the second reference edge at tt, and gear did the same. A 3 ps ceiling runs cleanly and gives the same currents within 1 % of a 1 ps ceiling (code 10, tt), at 30 s of CPU a run instead of 80 s.

The preset bench stopped on the select edge, at different corners and levels for each change of integration method, reltol or capacitance at the driver gate. The flagged node was always the gate of a select driver. Two changes made every corner and level run: the selects that stay low are driven by sources instead of inverter drivers, and the bench integrates with gear at reltol 1e-4. Gear is acceptable there because the bench measures settling and not frequency.

## Search pass at ff, seed 7

With the trim chosen at the lock point the trim code at ff changed, and the fourth search pass at 0.15 V stopped again in the clean-clone sign-off run. Seed 7's transient stalled at 3.05 ns, on the reference's falling edge (node ref_clk), with and without the 100 Gohm node shunt. The shorter step was then taken on the shunted deck, and there seed 7 lost its operating point (the pseudo-transient operating point fails at 2.5 ps, and run alone seed 7's operating point fails with the shunt at any step). Without the shunt its operating point holds and its transient completes at 2.5 ps and at 2 ps, while 3 and 3.5 ps stall. The retry order now follows the failure (`fenring::spice::retry_deck`): a transient that stalls part way runs first with the 2.5 ps step alone, a lost operating point first with the shunt alone, and the second retry takes both. The whole pass at 2.5 ps without the shunt completed all ten seeds in 62 s of CPU.
