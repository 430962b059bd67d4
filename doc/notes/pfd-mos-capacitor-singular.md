# MOS capacitors with all terminals on vss

Two gate capacitors in the PFD were drawn as FinFETs with drain, source and body on vss. At ss the operating point printed "singular matrix" at the internal drain nodes during gmin stepping, which the runner treats as a failed run (`tclsh benches/pump_char.tcl ss`, code 15, vctrl 0.55 V).

The capacitor on the delay node was removed and the one on the starving bias was replaced by a 20 fF capacitor scaled by cscale. Removing them also showed that the old delay had relied on the starving bias being kicked up through the drain capacitance of the starving device. With vb held firmly the divider was moved from 0.30 VDD to 0.35 VDD and the delay was tuned again.
