# Pump operating point at ss and -40 °C

At the slow and cold crossing (ss, 0.665 V, -40 °C, passives +20%) the model bench stopped before any figure: its pulse, transfer and static decks of the detector and pump failed their operating points. The transient decks stopped with "Transient op failed, timestep too small" on the driver node gref after gmin and source stepping had both given up, and the static deck, the pump alone, found the currents of codes 0 to 4 and of the up side of code 5 and then failed on x1.hizb for the dn side of code 5. The neighbouring codes solved to sensible currents (21.28 uA up at code 5), so the solver lost the operating point, not the pump its bias. Cold at the slow process the devices that hold several pump and detector nodes run far below threshold, and those nodes see almost no conductance.

Tried on copies of the failing decks from the run folder (schematic, one deck at a time):

| change | static deck, code 5 dn | pulse deck |
|---|---|---|
| none | fails on x1.hizb | fails on gref |
| itl1=500 | fails | |
| gminsteps=50 srcsteps=50 itl1=300 | fails | fails (100 steps) |
| nodeset of the detector's yu and yd at VDD | | fails |
| gmin=1e-10 with rshunt=1e12 | | fails |
| rshunt=1e12 | -21.28 uA | fails |
| rshunt=1e11 | | completes |
| rshunt=1e10 | | completes, charges within 0.05% of 1e11 |

The decks of the pump in the model bench (`fenring::spice::run_shunted` for the pulse, transfer, static and noise decks) now run once more with `.options rshunt=1e11` when ngspice stops on a time step too small, and keep the first log as NAME.first.log. 100 Gohm draws at most 7 pA from a node, against the pump's hiz leakage of about 0.5 to 7 nA and its 20 to 50 uA pulses. Runs that converge as they are, as at every nominal corner, are not changed. With the retry the model bench completed at the crossing (`make crossings`, 468 s of CPU), and its figures are in doc/crossings.md.

The pump bench stopped the same way at the crossing, in its leakage deck (an operating point with the pump in hiz and vctrl and vc1 held at 0.15 V, VDD/2 and 0.55 V), after its band calibration. Its own runner now retries such a deck with the same shunt. A copy of that leakage deck with the shunt gave -0.014, -0.076 and -0.382 nA. The shunts on vctrl and vc1 carry up to 11 pA of that (at 0.55 V), so leakage figures from a retried deck are larger in magnitude by up to that much.
