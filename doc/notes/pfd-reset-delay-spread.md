# PFD reset delay spread across corners

The first PFD set its reset delay with a resistor (times rscale) into the gate of the reset inverter. The coincident pulse came out at 36 ps (tt), 49 ps (ss) and 28 ps (ff), so ff fell below the 30 ps floor. Gate delays in this kit spread by about 1.6 between ss and ff, and an RC whose resistor follows rscale spreads by 1.5, so no mix of the two fits a 30 to 50 ps window with margin.

The delay is now set by a starved inverter whose starving device is biased at 0.35 VDD by a resistor divider. Near threshold that device conducts more at 125 C than at -40 C, which cancels most of the gate spread. With the pump as load the pulse is 41.1 ps (tt), 41.0 ps (ss) and 39.2 ps (ff) with 0.15 fF wiring, and 45.6, 46.9 and 42.5 ps with 0.3 fF (`tclsh benches/pump_char.tcl CORNER`).

Seen on a scratch PFD deck (ref and div through 200 ohm and a kit inverter, inverter loads) at tt, ss and ff, schematic.
