# Preset ladder leaking into the filter when off

With every select low, the first preset ladder with transmission gates at its taps pushed 0.79 uA into vc1 and 74 nA into vctrl at ss (vctrl and vc1 held at 0.15 V, operating point). The slvt top switches leak far more than the rvt bottom switches, so the idle ladder floats to within 10 mV of vdd. The PMOS half of every gate then sits at zero gate-source voltage with 0.1 to 0.5 V across it. Regular-threshold gates only brought this down to 67 nA.

Every pass device next to vctrl or vc1 is now reverse biased when the ladder is off. The 2/7 and 1/2 taps use NMOS passes, whose source is then vc1 or vctrl and whose gate is at vss. The 5/7 tap uses a PMOS pair whose middle node is parked at vss when off, so the outer device sees its gate at vdd and both terminals below it. The leakage into the filter at ss is now 4.3 nA at 0.15 V, under 0.1 nA at 0.35 V and 8 nA at 0.55 V, and the off ladder draws about 0.4 uA from vdd.

Seen with an operating point of the preset ladder alone at ss, schematic.
