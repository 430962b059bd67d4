# Drift slope of the first transconductor

The ring itself drifts up with temperature at low current and down at high current (about +3% at 300 uA and -1.5% at 500 uA from -40 to 125 C). The first transconductor, an lvt pair in complement with a fixed share, drifted the same way across the window, because an lvt device at 0.55 V of gate drive is past its zero-temperature point. The sum drifted 11 to 13% at the window ends (DC sweep of the bias combined with the ring's frequency table, tt).

The pair is now rvt, whose zero-temperature point lies near the top of the window, and the fixed share is split into an slvt device at half supply, which rises with temperature, and a fully-on lvt device, which falls. The split and the device sizes were set by a sweep of the bias over flavours and fin counts at tt, ss and ff, scored on the worst drift over five temperatures and the spread of the gain. In transient runs of the ring and bias the drift at fixed vctrl is 1.5 to 5.7% over the window and the gain 0.66 to 0.95 per volt; the drift bench gives the figures of the built oscillator.
