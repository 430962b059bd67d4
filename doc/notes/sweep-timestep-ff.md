# Sweep step collapse at ff with doubled wire loads

The vco bench at ff with every wire load doubled stopped in band 0 at 0.15 V with "timestep too small" at vctrl, 2.8 ns into the run. The same point ran at nominal wire load, and it ran with trapezoidal integration at less than half the step (3.052 GHz) and with Gear integration at the usual step (3.047 GHz). The trapezoidal rule rang on the stiff node between the filter resistor and the bias's input pair.

The oscillator sweeps of the vco, drift and loop benches now use Gear integration. The two methods differ by 0.15% at that point, far inside every margin of the oscillator rows.
