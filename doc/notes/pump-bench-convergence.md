# Bench convergence

The pump bench with trapezoidal integration and a 5 ps step ceiling stopped with "timestep too small" just after the second reference edge at tt, and gear did the same. A 3 ps ceiling runs cleanly and gives the same currents within 1 % of a 1 ps ceiling (code 10, tt), at 30 s of CPU a run instead of 80 s.

The preset bench stopped on the select edge, at different corners and levels for each change of integration method, reltol or capacitance at the driver gate. The flagged node was always the gate of a select driver. Two changes made every corner and level run: the selects that stay low are driven by sources instead of inverter drivers, and the bench integrates with gear at reltol 1e-4. Gear is acceptable there because the bench measures settling and not frequency.
