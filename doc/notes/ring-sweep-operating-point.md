# Sweep start lost at one mismatch seed

The first mismatch run at ff with the slvt header pair stopped at seed 2. The deck's first point, band 1 at 0.15 V, failed its transient operating point with o1 held at 0 V ("Transient op failed, timestep too small", after gmin and source stepping failed on a singular matrix at an internal node of the ring's pull-down Nn3). Every other point of that deck ran (`tclsh benches/mismatch.tcl ff bank`, build/bench/mismatch-ff-1.5e-16/seed2_a1.log, schematic). The nominal and seed 1 had run, and no seed had lost a start with the first pair.

## Cause

The start holds one ring node low and leaves the rest to the operating point. At ff and 0.15 V the ring's current is lowest and most of its nodes are held only by devices near or below threshold, so the matrix can become singular for a particular set of offsets. The failure is in the start, since the seven other bands of the same deck started from the same state and ran.

## Fix

A sweep deck that stops on a time step too small now runs once more with 100 GΩ from every node to ground (`fenring::vcoband::run_decks`), as the detector and pump decks already do. The shunt draws at most 7 pA against the ring's milliamperes. The first log is kept as NAME.first.log, so a retried deck can be found in its run folder.
