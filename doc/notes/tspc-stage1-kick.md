# Stage 1 of a TSPC flop kicked up at the clock edge

In the hold check at ff process, 125 C, 0.70 V and a 3 GHz input (`tclsh benches/divider_char.tcl ff -hold`), the divider failed for N = 17 to 23 while N = 16, 24 and 31 passed. For N = 20 the output periods held 12 and 20 input edges in turn, because cell 3 divided by 3 although p3 was low.

In cell 3, a falls at the rising clock edge when the cell leaves state (1, 0). It fell while the clock of cell 3, which comes from the fo inverter of cell 2, was still rising, so the clocked PMOS of stage 1 was not yet off. The PMOS stack above it charged up and pushed xa, which had been sampled low, from 0 V to about 0.18 V. With p3 low nothing holds xa low while the clock is high, and at 125 C the evaluate NMOS gated by xa discharged ya through the whole high phase (about 1.3 ns). ya fell to 0.35 V, a rose to 0.39 V and the next edge took the wrong branch. Whether the kick was large enough depended on the simulator's step (a 6.7 ps maximum step failed, 5 ps passed), so the margin was small either way.

Each stage 1 of div23 (xa and xc) and of div16 now has a weak keeper, two series NMOS of one fin and 42 nm length gated by the stage 2 node and by the clock. When stage 1 was sampled low, stage 2 stays high and the keeper holds stage 1 low for the rest of the high phase. When stage 1 was sampled high, stage 2 falls and turns the keeper off, after a short fight at the edge. N = 17 and 20 then divide correctly at the same corner with the 6.7 ps step. The fight costs speed. At ss the divider limit fell from 18.24 GHz to 14.29 GHz and the div16 limit from 26.96 GHz to 17.38 GHz (`tclsh benches/divider_char.tcl ss` before and after), which still leaves margin over 11 GHz.
