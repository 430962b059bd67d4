# Pump bias start-up and the kick at the release

In the check run of the loop bench at tt the first two cycles after the release from hiz moved vctrl down by 1.21 and 0.79 mV although the divider was 15 to 18 ps late, and every later cycle moved it up. The run starts from zero supply with `uic` and releases the pump about 12 ns later, and the pump's bias was not settled by then.

Both amplifier outputs of the pump start at vdd, because their compensation capacitors (Caf on afo, Cpb on pbias) are tied to vdd. The reference amplifier had to slew afo down across 100 fF with its 2 uA tail before the pass device and the dn sink (nbias) could turn on, and only then could the replica amplifier slew pbias down across 200 fF with its own 2 uA tail. At tt pbias was still 0.60 V against its settled 0.39 V at 14 ns, so the up source was nearly off while the dn sink already ran at most of its current. Each coincident reset pulse then drew charge out of vctrl. At 14 ns the scratch deck below gave -0.98 and -0.29 mV for the first two cycles and +0.94 mV for the third.

The replica amplifier now has 8 uA tails (8 fins instead of 2), and the reference loop's pole capacitor Caf is 25 fF instead of 100 fF. The reference amplifier keeps its 2 uA tail, because a 4 times larger tail moved its systematic offset and raised the code 0 current from 19.8 to 22.3 uA at tt. pbias now settles within 10 ns of power-up at tt and 13 ns at ss, and the first cycle after a release at 12 ns moves vctrl up by 0.33 mV (tt) and 0.19 mV (ss). Neither loop rings, and the ripple of pbias and nbias in steady state is the same as before (0.7 and 0.3 mV peak to peak at tt).

The pump bench keeps this case as a check: the detector, pump and filter start from zero supply, the pump is released at 12 ns with the divider 20 ps late, and the charge of each of the next two cycles (release_charge_fc_0 and _1) must be positive, or the bench fails.

Seen on a scratch deck of pfd, cp and lpf with 200 ohm sources and 20 ps edges, code 10, vctrl 0.35 V, supply from zero with `uic`, tt and ss, schematic.
