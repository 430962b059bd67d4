# Ring rail too close to the supply at ss

A ring of lvt inverters (48 fins, 30 fF a node) has its zero-drift operating point, where the frequency at a fixed current does not move with temperature, near 500 uA and a rail of 0.53 V at tt and 0.58 V at ss. At ss the supply is 0.665 V, so the header would have under 0.1 V across it at the top of the window and would leave saturation (ring table runs with an ideal current source at tt, ss and ff).

slvt inverters of the same size reach the same frequency at a rail 0.1 V lower, and their zero-drift current of 400 uA puts the rail at 0.42 to 0.46 V. The ring now uses slvt devices and the header keeps about 0.2 V at ss.
