# Run time of the loop bench

A 20 ns slice of the whole loop on transistors (every block of `ip/fenring.sp`, about 380 devices, 3 ps largest step, three slices run side by side) took 122 s of CPU at tt, 121 s at ss and 126 s at ff. The loop bench needs 460 ns of closed loop after a 26 ns open-loop start, so one corner would take about 50 minutes, past the 30 minutes that the specification allows a corner.

The loop bench therefore uses the two-run form of the specification at every corner. The settling run keeps the detector, pump, filter and ladder on transistors and puts the oscillator and the feedback divider in the phase domain (`model/vcodiv.va`, compiled by OpenVAF), with the tuning curve fitted to the same bench's sweep of the chosen band at that corner. The check run is the whole loop on transistors for ten reference cycles, started in lock, with a 50 ps reference step at the release. `tclsh benches/loop.tcl tt -whole` runs the whole transistor loop instead, as a longer run outside CI.

Run one after the other, the presets, the settling run and the check run took about 36 minutes of wall time at a corner. The bench now runs the settling run in the background while the check run, its two open-loop starts and the pump bench run in the foreground, so two ngspice processes run at once. The band search sweeps only the bands that the search reads (6 or 7 of 16, the slow low bands never), which halves the presets, and the open-loop starts keep three steady divider periods instead of four.

| corner | CPU | wall | run |
|---|---|---|---|
| tt | 1240 s | 1051 s | loop bench at tt |
| ss | 1325 s | 1127 s | loop bench at ss |
| ff | 1106 s | 697 s | loop bench at ff |
| tt, cwire 0.3 fF | 1147 s | 700 s | loop bench at tt with doubled wire loads |

The free-running start that gives the model its offset (`loop-model-agreement.md`, attempt 3) runs beside the check run once the settling run has finished, so two ngspice processes still run at once. With it, the three corners run side by side gave the figures below.

| corner | CPU | wall | run |
|---|---|---|---|
| tt | 1589 s | 1068 s | loop bench at tt, with the free run |
| ss | 1649 s | 999 s | loop bench at ss, with the free run |
| ff | 1581 s | 1054 s | loop bench at ff, with the free run |

The free run covers about 58 ns of the whole IP, so it adds about 350 s of CPU at a corner by the 20 ns slices above. The check lane now waits for the settling run before its check run starts, which adds the settling run's excess over the aligned start to the wall time.

CPU counts the bench and every ngspice it ran. The machine's 8 cores were shared with other work at a load near 11 during these runs, and at tt and ss a second loop bench ran beside it for part of the time, so the wall times are upper bounds.
