# Logic flow

fenring_ctrl is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts at `$FLOW_HOME` on the asap7 platform. The design is described by `flow/config.mk` and `flow/constraint.sdc` alone, and the flow bench (`benches/flow.tcl`, `make flow`) runs the stock Makefile with its WORK_HOME in the run folder, so the stock tree is never written. The sources are read from `rtl/fenring_ctrl.f` in compile order and passed to slang all at once, so logic added to that list is picked up without a change to the flow.

![routed fenring_ctrl, M1 to M5](flow_routed.png)

The picture shows M1 (grey), M2 (blue), M3 (red), M4 (green) and M5 (yellow) of the routed block from the GDS of the run tabled under Results. It is written by `make flow-image FLOW_RUN=<run folder>` (`tools/flow_image.py`, KLayout through `$PYTHON_EXE`).

## Settings

| variable | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog sources |
| CORNER | WC | synthesis against the slow libraries |
| CORNERS | slow fast | repair at both corners, with `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)` |
| HOLD_SLACK_MARGIN | 20 ps | hold repair target of the flow |
| CORE_UTILIZATION | 40% | leaves room for the monitor counter and the lock detector's changes |
| CORE_MARGIN | 2 µm | |
| PLACE_DENSITY | 0.45 | spreads the cells over the core, which took about a fifth off the detailed router's CPU against the platform's 0.60 |
| NUM_CORES | 4 | the detailed router, which takes most of the run, scales with threads; the figures were the same with 2 and 4 |

Everything else is the platform's default, including the RVT cells and the routing layers M2 to M7.

## Clocks and constraints

The SDC is written in ps and fF, as the asap7 libraries are.

| clock | port | period | frequency | source |
|---|---|---|---|---|
| clk_ref | clk_ref | 4000 ps | 250 MHz | reference input |
| fdiv | fdiv | 2667 ps | 375 MHz | feedback divider, 6 GHz divided by 16 |
| mon_clk | mon_clk | 2000 ps | 500 MHz | monitor clock |

Each clock carries a setup uncertainty of 10% of its own period and a hold uncertainty of 20 ps. The 10% is the design margin for reference jitter and for the logic still to be added. A timing derate of 5% is applied early and late to every cell and net, so the slow corner is timed 5% slow and the fast corner 5% fast.

Every input other than a clock is driven by a BUFx2 and has an input delay of 20% of the reference period on clk_ref. Every output carries 2 fF and an output delay of 20% of the reference period on clk_ref. rst_n is timed as an ordinary input, so its release is checked against the reset synchroniser on clk_ref.

The divider count, and later the monitor count, cross into the reference domain as Gray code through two-flop synchronisers. The crossings are not cut. Every path between two different clocks has a maximum delay of one period of its launching clock (set_max_delay with -ignore_clock_latency) and no hold check. This keeps the skew across a Gray bus below one count, which a false path or an asynchronous clock group would leave unbounded. No path within one clock domain has an exception.

## Measurement

The figures are not taken from the flow's logs. After the flow has finished, the bench opens the final ODB with the flow's SPEF twice in OpenROAD, once with the slow libraries alone for setup and once with the fast libraries alone for hold, reads `flow/constraint.sdc` with the clocks propagated and reports the worst path of every path group (`benches/flow/timing.tcl`). The worst of those is the figure. The violation count is the last count of the detailed router's log, and it must equal the number of markers in the router's final report. A failed flow step, a missing file, a report that does not complete or a count that does not match stops the bench with a non-zero exit and no figure. The parsing is in `tcl/flow.tcl` and its tests in `tests/flow.test`.

## Results

The figures come from the flow bench of the clean-clone sign-off run (`make check`), on the logic with the frequency monitor, the lock detector's loss bit and the gain trim at the lock point (routed layout, extracted by the flow's OpenRCX).

| figure | row | limit | value |
|---|---|---|---|
| flow.setup_slack_ns, slow corner, 5% derate | setup_slack | at least 0 | 0.0304 ns |
| flow.hold_slack_ns, fast corner, 5% derate | hold_slack | at least 0 | 0.0145 ns |
| flow.route_violations | route_violations | at most 0 | 0 |

| clock | worst setup path (end) | setup slack | worst hold path (end) | hold slack |
|---|---|---|---|---|
| clk_ref | gain trim code, bit 1 | 0.030 ns | divider count synchroniser, reset pin | 14.5 ps |
| mon_clk | monitor Gray counter, bit 11 | 0.923 ns | monitor counter, bit 0 | 20.7 ps |
| fdiv | divider counter, bit 11 | 1.651 ns | divider counter, bit 0 | 22.0 ps |

The gain trim's arithmetic sets the worst setup slack. It forms the lock offset u = round(16E/S) and the difference S + B·u/4 from the three counts in one reference cycle, a divider and a multiplier in series, and it meets the 4 ns period with 30 ps to spare beyond the 10% clock uncertainty. Spreading that arithmetic over a few cycles of the trim step, which has hundreds of cycles to spare, would restore the margin, and is not done yet. The flow repairs hold to its 20 ps margin before routing, and routing takes a few ps of it. A larger margin stopped the flow (`doc/notes/flow-hold-margin.md`). The timing runs report drivers without parasitics in the SPEF (60 in the run before the trim was added), which were not traced further.

Synthesis gives 3,394 cells (346 flip-flops) and 424 µm², and the routed design takes 473 µm² of a 1,053 µm² core (45%), with 88 hold buffers from the repair. The detailed router ended with 0 violations, and its report holds no marker. In the sign-off run, with every core busy, the flow's steps took 23 minutes of wall time and 26 CPU-minutes. Before the gain trim moved to the lock point the same flow gave 0.943 ns of setup slack (2,216 cells, 334 flip-flops) in 14.9 CPU-minutes and 9.6 minutes of wall time with NUM_CORES at 2, and 7.2 minutes with 4 (`tclsh benches/flow.tcl` on a copy of the project), with the same three figures at both thread counts. Before the monitor was added it gave 1.661 ns of setup slack and 19.6 ps of hold slack (206 flip-flops).

## Layout fault

`tests/faults/flow_reference_period_ns.patch` types the reference period as 4, in ns, where the SDC counts in ps, and is registered against setup_slack. The flow then constrains clk_ref to 4 ps and repairs in vain. The port delays, a fraction of that period, shrink to 0.8 ps as well, so the inputs also miss hold. Applied to a copy of the project and run once with `tclsh benches/flow.tcl`, it printed a setup slack of -1.318 ns and a hold slack of -0.0756 ns with no route violation, so it fails setup_slack and hold_slack. That run took 14.6 CPU-minutes and 9.1 minutes of wall time on two threads. On the logic with the monitor and with NUM_CORES at 4 it printed -2.010 ns, -0.0759 ns and 0 violations in 19.3 CPU-minutes and 9.4 minutes of wall time, most of the extra time against the clean run going to timing repair after the clock tree and after global routing.
