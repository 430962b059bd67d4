# Run time of the whole transistor loop

A 20 ns slice of the whole loop on transistors (every block of `ip/fenring.sp`, about 380 devices, 3 ps largest step, three slices run side by side) took 122 s of CPU at tt, 121 s at ss and 126 s at ff. The loop bench needs 460 ns of closed loop after a 26 ns open-loop start, so one corner would take about 50 minutes, past the 30 minutes that the specification allows a corner.

The loop bench therefore uses the two-run form of the specification at every corner. The settling run keeps the detector, pump, filter and ladder on transistors and puts the oscillator and the feedback divider in the phase domain (`model/vcodiv.va`, compiled by OpenVAF), with the tuning curve fitted to the same bench's sweep of the chosen band at that corner. The check run is the whole loop on transistors for ten reference cycles, started in lock with the divider 20 ps late; it must count exactly 20 output cycles in every divider period and raise vctrl. `tclsh benches/loop.tcl tt -whole` runs the whole transistor loop instead, as a longer run outside CI.
