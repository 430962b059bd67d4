# Dump node under a static up or dn state

With up held high and dn low at DC the dump node fell to 13 mV against a vctrl of 0.15 V. In that state the whole dn current is steered into the dump, and the dump buffer can only deliver the tail current of its amplifier (4 uA). Static measurements of the pump current are therefore not representative of the loop.

The dump node now carries a 1 pF capacitor (times cscale), which holds it within a few millivolts through a lone 100 ps pulse at 50 uA, and the buffer recovers it between reference edges. Pump currents are measured only with the PFD switching, from the charge per reference cycle.

Seen with a DC operating point of the pump at tt, code 10, schematic.
