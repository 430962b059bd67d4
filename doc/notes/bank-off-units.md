# Off units of the bank

## Failure

Each unit of the bank is a capacitor from the ring node to a plate (x0 to x14) that an NMOS switch ties to vss. With the switch off, the plate had no dc path but the switch's leakage. It kept the charge of whatever state came before, and it swung with the ring below vss, where the off switch conducts backwards. The plate's mean level then drifted for tens of nanoseconds after a start or a band change, and the ring's frequency with it. This set the whole IP's free-running offset in the loop bench's check run (`loop-model-agreement.md`) and made the sweeps read fast (`sweep-settling.md`).

## Fix

A PMOS pull-up from each plate to vdd, gated by the unit's own thermometer line, holds an off unit's plate near vdd. The plate swings about vdd with the ring (0.49 to 0.80 V at ss in band 13), so it never reaches vss, and the switch stays off. When the unit is on, the pull-up is off and the switch holds the plate at vss. The bank has a vdd port for it.

The pull-up's size trades the settling time against the loss it adds to the ring. Its conductance damps the ring's swing, and a smaller swing raises the frequency of the upper bands. Three sizes ran on the bank settling bench (`tclsh benches/bankstep.tcl ss`, band 12 to 13 at 0.3325 V, schematic). The settling time is the first 1 ns window from which every window lies within 100 ppm of the mean of the last four.

| pull-up | band 13 (GHz) | after the change (ns) | after a start (ns) |
|---|---|---|---|
| none, plate floating | 5.1533 | 13.0, still falling | 4.0 |
| pmos_rvt, l=42n, 1 fin | 5.3134 | 3.0 | 11.0 |
| pmos_rvt, l=21n, 1 fin (kept) | 5.3989 | 3.0 | 8.0 |
| pmos_rvt, l=21n, 2 fins | 5.6937 | 2.0 | 8.0 |

The ring's swing at o1 was 0.02 to 0.34 V with the longer device and 0.05 to 0.31 V with the wider one.

The least device is kept. It is about 15 kohm at ss for a 0.1 V drop, so the largest unit's plate (62 fF with cscale) settles with about 1 ns. The longer device settles as fast after a band change but takes 3 ns longer after a start, and the wider one damps the swing further for no gain in settling. At tt the kept size settles in 2.0 ns after the change and 8.0 ns after a start (`tclsh benches/bankstep.tcl tt`, band 12 to 13 at 0.35 V). The start runs ramp the supply from zero with every node at rest and vctrl held at mid-window, as in the whole-IP decks. About 70 ppm of their last settling is common to every bank, floating or not, and lasts about 10 ns. It is the bias and the ring's rail after the supply ramp.

Before the change, the frequency after the band change still fell by about 7 ppm a nanosecond at 20 ns, so its settled value and settling time in the table are low bounds. `doc/bank_settling_ss.png` plots both change runs (`tools/plot_bankstep.py` from the two logs).

The upper bands now run faster at every corner (band 13 at ss by 4.8%), and band 0, with every unit on, does not move. The vco bench gave range_high 12.03 GHz and band_overlap 65.90% at tt (11.56 GHz and 66.06% before), and 7.786 GHz and 62.09% at ss (7.543 GHz and 61.66%), with range_low unchanged and divider_headroom still at least 10% at both (`tclsh benches/vco.tcl tt` and `ss`, schematic, nominal wire load, 655 s and 784 s of CPU).

From the operating point, as the sweeps start, band 15 at ss settles within 100 ppm in 5.0 ns, while the plates move from the static ring's levels to the running ring's (`sweep-settling.md`).
