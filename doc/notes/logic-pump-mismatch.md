# Logic bench cases with an unequal pump

Finding 36 of the design review: the gain trim counts the ring's gain only, so a pump whose up or dn current is off moves the loop's bandwidth, and no row ran the bandwidth under mismatch. The logic bench checked the trim code and KVCO only, never the loop gain they lead to.

## What the bench computes

`benches/logic/loop_bandwidth.svh` writes `bandwidth()` of `model/pll.py` again in SystemVerilog: the open loop Icp·Kvco·Z(s)·e^(−s·delay)/(N·s) with the filter R from vctrl to the C1 node, C1 and C2, the closed loop G/(1 + G), and the first point below −3.0103 dB on the model's grid (6000 points evenly in log f from 1 kHz to half the reference), bisected with the point before it. A test in `tests/logic.test` builds it alone and compares five loops with the model's answers to one part in a million.

The bench takes Kvco at the lock point as the ring's relative gain times its frequency at the C1 node's voltage, N, the model's R, C1 and C2, and the sampling delay of half a reference period and the leading pulse at zero phase. Icp is the current of the leading side. With a static phase in lock only the leading pulse's width moves with phase, so the loop's gain takes the up current when the reference leads and the dn current when the divider leads.

The analog model now carries the up and dn currents as shares of the trim law's current (written once, in trim_current, from I_RATIO) and a detector skew of whole 10 ps steps, by which one pulse outlasts the other once both are high. It gives the static phase from its balance of charge: both pulses carry current together for 30 ps (3 steps) after the later edge, the skew lengthens one of them, and the leading pulse lengthens until up current times up pulse equals dn current times dn pulse. With the up current 30% low and no skew the reference leads by 30·(1/0.7 − 1) = 12.9 ps; with 50 ps of skew on the up pulse the divider leads by 0.7·80 − 30 = 26 ps. The model also counts which edge comes first in each detector cycle, and the bench requires the side the case names to come first in at least 90% of 500 cycles in lock. It came first in all 500 in every case.

## Where

With no mismatch the trimmed loop's bandwidth is 8.518 MHz at every N on the fast ring and 9.297 to 10.722 MHz on the slow one (`tclsh benches/logic.tcl`, build/logic). The fast ring's gain at the lock point rises with N as its frequency does, so Kvco/N and the bandwidth stay put. The fast ring is the lowest, so the four cases run on it, at N = 22 as in the finding.

## Results

| case | leading side and current | bandwidth | against 6 to 12 MHz |
|---|---|---|---|
| pump_up_low_reference_leads | reference, up 21.47 µA | 5.761 MHz | 0.239 MHz (4.0%) short: listed miss |
| pump_up_low_divider_leads | divider, dn 30.67 µA | 8.518 MHz | pass |
| pump_dn_low_divider_leads | divider, dn 21.47 µA | 5.761 MHz | 0.239 MHz (4.0%) short: listed miss |
| pump_dn_low_reference_leads | reference, up 30.67 µA | 8.518 MHz | pass |

The loop's gain falls by the 30% of the leading current, and the bandwidth by 32%. Both misses are the finding itself: the trim cannot see the pump. The slow ring's loops would have stayed inside the row (6.24 to 7.13 MHz at 0.7 of trims 12 to 14, model/pll.py), so a case there would have hidden the miss.

## Listing the misses

logic.failures is the logic_bench row's figure, so a missed case would fail the row and CI. `benches/logic/known_misses.txt` lists each miss with its reason, and `benches/logic.tcl` prints a listed case that fails as `listed miss: NAME (reason)` and leaves it out of `failures = N`. A listed case that passes is named so that its line can be removed, and a listed name that is no case of the run stops the bench. The cases stay in the bench with their limits unchanged. When the gain trim takes the pump's current into account, or the trim law changes (another worker moves I_RATIO from 2.5 towards 5, with a table generated for it), the bench's figures follow from the model's I_RATIO and the limits file without any change here, and the list must then be checked against the run.

The cold starts are now judged on the same bandwidth too, and all of them lie within the row.

## With the filter of 6.7 kΩ, 22.25 pF and 0.225 pF

After the filter change for the lock tail (`doc/notes/loop-lock-window.md`), the logic bench (`tclsh benches/logic.tcl`, logic bench's analog model with the new filter) gives 8.593 MHz on the fast ring at trim 7 and 6.044 MHz in both cases where the 30% low side leads, 0.044 MHz (0.7%) over the row. Both cases pass, so their lines left `benches/logic/known_misses.txt`. The cause is unchanged: the trim still cannot see the pump, and the margin comes only from the smaller ripple capacitor's lag at the crossing.
