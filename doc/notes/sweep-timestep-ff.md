# Sweep step collapse in band 0 at ff

The vco bench at ff with every wire load doubled stopped in band 0 at 0.15 V with "timestep too small" at vctrl, 2.8 ns into the run. A first fix to Gear integration at the same step then stopped the drift bench at ff in band 0 at mid-window and -40 °C, in the same way. Both points used the sweep's coarsest step, 4.76 ps, one sixtieth of a period at 3.5 GHz. Each point ran with either integration method at 3 ps or 2.5 ps, and with a tighter reltol or a smaller gmin at the old step, so the collapse is a step-size effect of Newton's iteration in that band rather than a fault of the circuit.

The sweeps keep trapezoidal integration and cap the step at 3 ps, which touches bands 0 to 4 only. At the first failing point the frequency differs by 0.15% between the methods, far inside every margin of the oscillator rows.
