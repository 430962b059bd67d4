# Lock check of the power bench

The power row is the supply power of the whole IP locked at 6.0 GHz (`benches/power.tcl`, tt only). The bench used to judge lock by the mean output frequency over its averaging window, within 0.1% of 6.0 GHz. Because the preset vctrl is corrected until an open-loop start of the same deck runs within 0.1% of the target, the IP also passed that check with a dead pump.

## Check

The averaging window is judged by `fenring::powercheck::judge` (`tcl/powercheck.tcl`, tests in `tests/power.test`). Edges are rising crossings of half VDD. The run fails unless every rule holds.

| rule | value |
|---|---|
| divider edges within half a reference period of each reference edge in the window | exactly 1 |
| output edges in each divider period that ends in the window | exactly 24 |
| phase error, divider edge less reference edge, at each reference edge in the window | within 45 ps |

Over ten cycles a free-running IP at the target frequency cannot be told from a locked one, so the loop is given an error to correct. The reference is placed 60 ps off the divider at the release, on the side to which the free-running divider drifts (late when the open-loop start runs slow). Without a working pump the error can then only grow from 60 ps, and the 45 ps bound lies 15 ps inside it. The loop must bring the error under the bound within twelve cycles of the release, and the supply is averaged over the ten cycles after those. The mean frequency over the window is still printed and held within 0.1%.

## Runs at tt

`FENRING_JOBS=2 tclsh benches/power.tcl tt`, schematic, band 10, trim 7, preset vctrl 0.3693 V, open-loop start 0.0469% slow, so the step was +60 ps.

The first version waited eight cycles and used a 40 ps bound, from the loop model (`model/pll.py step`) with the sweep's gain and the trim's current, which put the error at 23 to 30 ps after eight cycles for a start 0.03 to 0.06% off. The transistors took the error from 59.9 ps at the release to 41.4 ps after eight cycles, and the bench failed its own check. The dead-pump run below shows why: after the open-loop start the whole IP's free-running frequency keeps falling (`loop-model-agreement.md`), and over the run its divider drifted by about 4.4 ps a cycle (0.11%) instead of the 1.9 ps (0.047%) of the start. The wait is now twelve cycles and the bound 45 ps.

| run | phase errors in the window (ps) | output edges a divider period | verdict |
|---|---|---|---|
| bench as it stands | 32.97 falling to 22.87 | 24 in all ten | locked |
| same deck, hiz held high for the whole run (dead pump) | 110.68 rising to 152.48 | 24 in all ten | fails the bound |

The locked run gave power_mw = 2.3862 at 6.00166 GHz over the window (freq_offset_pct = 0.0277, as the loop still pulls the error in) and power_cpu_s = 923 and 972 in two runs of the same decks, against 2.385 mW and 712 s in the clean-clone sign-off run with the old window. The longer wait adds 40 ns of the whole IP on transistors to the run, which accounts for most of the difference. The dead-pump run is the first version's power deck, which up to its stop equals the present one, with `vhiz` held at VDD and run on to the end of the present window. Both runs count 24 output cycles in every divider period, so the count alone would not have caught the dead pump either.
