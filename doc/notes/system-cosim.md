# The logic in the behavioural loop through d_cosim

The system bench runs `fenring_ctrl` inside ngspice through the XSPICE code model d_cosim, with the library built by ngspice's `vlnggen` script from Verilator. The facts below were found on this machine (ngspice 45, Verilator 5.046) and are what the bench relies on.

## Building the library

`vlnggen` names its output after the first argument that ends in `.v`. A run given only `.sv` files finds none and names everything `verilated` (`verilated_obj_dir`, `verilated.so`), so a library looked for under the top file's name is missing. The wrapper `benches/system/fenring_cosim.v` is therefore a `.v` file and comes first, and the library is `fenring_cosim.so`. The RTL files follow in the order of `rtl/fenring_ctrl.f`, with absolute paths, because the script runs Verilator in the run folder.

The bench still checks that the library exists and is newer than every source. Where `vlnggen` leaves the objects but no library, it repeats the script's own link step (`g++ --shared` of `verilator_shim.o`, `verilated.o`, `verilated_threads.o` and `Vlng__ALL.a`). A missing verilator, g++ or ngspice fails the bench.

## Port order and vector width

The library does not keep the module's port order, so the wrapper carries every input in one vector `pins_in[15:0]` and every output in one vector `pins_out[30:0]`. The shim maps entry 0 of a d_cosim node list to the most significant bit of the vector, for inputs and outputs alike, so the node lists in the deck run from bit 15 (clk_ref) and bit 30 (p[3]) downwards.

| pins_in bits | signal | pins_out bits | signal |
|---|---|---|---|
| 15 | clk_ref | 30 to 27 | p[3:0] |
| 14 | rst_n | 26 to 12 | band_t[14:0] |
| 13 | fdiv | 11 to 8 | trim[3:0] |
| 12 | mon_clk | 7 | hiz |
| 11 | we | 6, 5, 4 | sel_lo, sel_mid, sel_hi |
| 10 to 8 | addr[2:0] | 3, 2 | lock, cal_done |
| 7 to 0 | wdata[7:0] | 1, 0 | cal_fail, mon_flag |

The shim selects bits with `1 << i` on an int, so a vector of more than 32 bits is read wrongly. rdata would make the output vector 39 bits wide, so it stays inside the wrapper. The loop needs no bus reads.

Before the loop runs, the bench checks the bit order with known answers on the logic alone. It writes NDIV = 17, 22 and 24 and reads p back as 1, 6 and 8, then selects manual band 5 and trim 11 and reads band_t and trim back. Band 5 lights units 0 to 9, which a reversed vector would show as units 5 to 14, and trim 11 (1011) reverses to 13.

## Time steps

Every XSPICE gate, flop and bridge is given its delay, because the code models default to 1 ns. The logic's outputs come 50 ps after its inputs. An adc_bridge sees a crossing only at the next analog time point, so an edge that reaches the logic through one is late by up to one time step. No ring-rate signal crosses a bridge. The ring model gives the divided clock fdiv, whose edges set their own time steps through a 1 pF capacitor on its node, and the largest step is 250 ps.

## Phase of the ring model

The Verilog-A ring integrates only the excess of its frequency over the target, in kilocycles, on a capacitor-like state, and adds the target's phase from `$abstime`. The state stays near a few kilocycles in lock and during the ramps, so neither the relative tolerance nor the integration error grows with the run's length. A whole-phase state would reach 180 000 cycles in a 30 us run at 6 GHz.

The divided phase has a state of its own, the excess of f/N over 250 MHz, with N = 16 + p read from the logic's p outputs as levels. A divided phase taken as the ring's phase over N would jump when N is written. Both states carry the same 1 fF bench capacitor, so in lock the divided phase is the ring's phase over N to the same 0.1% of the excess as before.

fdiv rises where the divided phase passes a whole cycle. Its steep part is a tanh of the sine with a slope of 50, and a second term ten times wider makes the time step shrink before the steep part arrives. Near the falling crossing, which nothing reads, the slope drops to 2. With a constant frequency and the 250 ps step, the adc_bridge saw the rising crossings 2.5 to 5 ps late (3.8 ps on average) and only the first one after the start 10 ps late, against up to 23 ps with the bridge on the ring's own clock. The edge then passes the delay of the divider's output flop and gate (15 and 5 ps) and 1 ps of the bridge, 21 ps in all, as the digital divider's output did. mon_clk is the ring's phase over 16 with no capacitor, because nothing in the loop reads it yet.
