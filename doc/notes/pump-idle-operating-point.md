# Idle leakage from an operating point

The first idle-leakage check was an operating point with ref and div held low. It reported 92 nA into vctrl at ff and 0.55 V, although the same pump with hiz high and the PFD running leaked 1.5 nA (`tclsh benches/pump_char.tcl ff`). With the clock low, node y of each PFD flip-flop has no driven path, so the operating point gave it an arbitrary level and left the output switches partly on. In the circuit y keeps the high level that the last reset gave it.

The check is now a 13 ns transient in which one coincident edge pair resets the PFD before the clocks stop, and the charge into vctrl is integrated from 5 to 13 ns. It gives 0.02 nA at ff.
