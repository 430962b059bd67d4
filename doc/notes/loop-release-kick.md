# Pump kick against the error at the release

In the check run at tt the divider was 15 to 18 ps late at the first two reference edges after the release, and vctrl stepped down by 1.21 and 0.79 mV where every later cycle stepped up by about 0.5 mV. The check passed, because it judged only the change of vctrl over all ten cycles. With the 50 ps step of the present check run and the pump as it was (saved waveforms of that run at tt), the charge that entered the filter was -1.25 fC and -0.61 fC in the first two cycles, with the divider 45 and 48 ps late, and the error grew to 50.8 ps before it fell.

The pump's replica and reference amplifiers had 2 uA tails and were still slewing their outputs down from vdd after the power-up of the check run, so the up source was not fully on when the pump left high impedance. Their tails are now 8 uA (`ip/cp.sp`).

The check run now judges every cycle after the release. The charge that entered the filter in the cycle (C2 times the step of vctrl plus C1 times the step of vc1, from half a period before the reference edge to half a period after it) must have the sign of the phase error measured from the pump's zero, the error at which the pump bench gives no net charge at the trim and vctrl of the run. Cycles within 5 ps of that zero are not judged, and at least three cycles must be. The step of vctrl alone cannot be judged this way. It turns negative in a correct loop once the error shrinks by more than about 6% a cycle, because the resistor hands the last cycle's charge on to C1, and in the same run it did so in cycles 6 to 9 with the divider still 17 to 33 ps late and 0.5 to 1.0 fC going in.
