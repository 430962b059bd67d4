# Dead pump in the power bench

The power bench releases the reference 60 ps off the divider, on the side to which the free-running divider drifts, and judges lock over its averaging window by the output count in every divider period and a phase error within 45 ps (`power-lock-check.md`). The side was taken from the open-loop start's frequency, the mean over four divider periods from the first steady edge. The dead-pump figures behind the 45 ps bound came from a run made before the bank's pull-ups, when the whole IP's frequency kept falling after its start. If a start were read a little fast while the IP actually drifted slow, the step would fall on the side a dead pump drifts away from, and the dead pump could end up within the bound.

## Runs at tt

Both runs are schematic, on the netlists of commit 1bfea03 (branch h-repairs). The locked run is `FENRING_JOBS=1 tclsh benches/power.tcl tt`. The dead-pump run is the power deck of that run with `vhiz` held at VDD for the whole run, written and run by hand in a build folder, outside the product.

| | locked | dead pump |
|---|---|---|
| preset | band 10, trim 8, vctrl 0.3104 V | same deck |
| phase error at the release | -60.07 ps | -60.06 ps |
| phase error over the window (ps) | -18.52 rising to -6.47 | -75.22 falling to -86.13 |
| output edges in each divider period | 24 in all ten | 24 in all ten |
| output over the window | 5.99799 GHz (-0.0335%) | 6.00185 GHz (+0.031%) |
| least distance to the 45 ps bound | 26.48 ps inside (window start) | 30.22 ps outside (window start) |
| verdict | locked | fails the bound |

The locked run gave power_mw = 2.3226 and power_cpu_s = 562, and repeats the worst phase error of the last sign-off run (18.5 ps). The dead pump passes both the count and the 0.1% frequency check, so the phase bound alone catches it, and it does so at every reference edge of the window.

## Reading the start

With the pull-ups the free-running divider holds its rate. After its first steady edge the dead-pump run's divider periods are 3993.4 ps, then 3998.3 to 3999.0 ps for the rest of the run (mean 3998.72 ps, 1.28 ps a cycle early). The first period is 4.5 to 4.9 ps shorter than the next in the probe start, the corrected start and the dead-pump run alike, because the ring is still coming up. The start's frequency counts it, so this start read +0.069% against +0.032% over the run. That is the fast read the estimate assumed. A start whose offset lay between about -0.03% and zero would have been read fast, and a dead pump 1.2 ps a cycle late would have been near 45 ps at the window's start.

The bench now takes the side from the mean period after the first steady one (`fenring::powercheck::drift`). For this start that mean is 3998.49 ps, 0.24 ps from the dead-pump run's mean over 90 ns. The side can thus be misread only for a divider whose offset is below about 0.01% (0.4 ps a cycle). Such a divider moves by less than 9 ps between the release and the window's end, so a dead pump stays more than 51 ps off, whichever side the step falls on. The decks of this run are unchanged by the new rule, since both readings give a fast divider and a step of -60 ps, and the bench as changed repeated every figure of the locked run above (power_cpu_s = 457). The bound stays at 45 ps, which leaves the locked run and the dead pump similar margins.
