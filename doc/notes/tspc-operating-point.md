# TSPC benches without an operating point

The first divider bench (tt, 10 GHz, N = 31) stopped before its transient began. ngspice's operating point ended with NaN on every node, after gmin stepping and source stepping had both failed. The same div23 cell alone converged with its clock held high and failed with its clock held low.

With the clock low, every TSPC output node and several stack nodes sit between two off devices, so they have no DC path and the Newton iteration on the BSIM-CMG models diverges. In the chain, the later cells always have a low clock somewhere, so no input level avoids this.

The benches in `tcl/divcheck.tcl` therefore skip the operating point (`tran ... uic`) and ramp every supply and every p input from 0 V to its level in 20 ps. The divider then starts in an arbitrary state, so the first 1.25 output periods are not judged. A bench that needs an operating point of these cells must use the same start.
