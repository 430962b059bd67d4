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

## Three runs at once and the held start

The check run and the free run no longer wait for the settling run. They start as soon as the check lane has its aligned start, so the settling run, the free run and the check run (then the pump bench) run side by side, three ngspice processes at most. In the clean-clone sign-off run at ss the check lane was ready at 15.6 minutes and waited until the settling run ended at 24.3 minutes.

The free run repeated the last open-loop start. Its deck differed from that start's only in the stop time, and ngspice took the same steps: in the clean-clone sign-off run the first 7419 of the 7420 rows of `check_retry.txt` at ss, and of `check_open.txt` at tt and ff, equal the rows of `check_free.txt`. The last row differs because the shorter run ends on its stop. The corrected starts of the check lane are therefore held runs (ngspice in pipe mode). Each pauses at the end of its 22 ns span, writes its waveforms and waits. The start that is kept runs on to the end of the free window as `check_free`, and a start that needs a retry is stopped at its pause. The free run now adds 36 ns of the whole IP at ss instead of 58 ns.

The pause watches a source equal to time (`vclock`), because `stop when time > t` makes ngspice set a breakpoint at t, which the uninterrupted run does not have and which moves every later step. The extra source changes the order of the sparse matrix, so the held run's node voltages differ from the plain deck's in the ninth or tenth digit. A held run of the ss free-run deck of the sign-off run, paused at 22 ns, gave every divider edge of `check_retry` and `check_free` to 1 fs and a free-running offset of -4878554.36 Hz against -4878554.46 Hz (schematic, ss).

## The retry at ss

The first correction divides the probe's frequency error by the preset gain, which the band sweep measures between 2/7 and 5/7 of vdd (0.778 per volt at ss, 3.89 GHz/V at 5 GHz). Near the lock vctrl the whole IP's slope is 3.25 GHz/V at ss (check_probe 4.96304 GHz at 0.27504 V, check_open 4.99389 GHz at 0.28454 V, clean-clone sign-off run), so the first correction leaves the start 0.122% slow, past the 0.1% limit, and the retry at 0.28642 V lands 0.0004% fast. At tt and ff the first correction is enough. A first slope closer to the IP's would save the retry at ss, but it moves the start vctrl and with it every figure of the check run, so the retry stays. It costs one 22 ns start of the whole IP, and its waveforms are no longer computed a second time by the free run.

## Settling run

Nearly all of the settling run's CPU goes into device evaluation: the first 40 ns of the ss deck took 62.5 s, of which 55.4 s were matrix loads, at 2.3 iterations for each of 13484 time points. The 3 ps largest step sets the number of time points, so the run's CPU follows its length and its step. These changes were tried on settling decks of the clean-clone sign-off run, and none is kept.

| change | outcome |
|---|---|
| 4 ps largest step | stopped at ff after 1.88 ns on a time step too small (`loop-timestep-stall.md`) |
| KLU in place of Sparse | 59.8 s against 60.5 s for the first 40 ns at ss, values not identical |
| only the four written vectors saved | identical values, about 1 s less of output handling for the first 40 ns at ss, none measurable on 8 ns of the whole IP |
| shorter closed run | not run, because the error still moves in the final window (tt: from -8.9 to -4.4 ps over the last 25 cycles), so static_phase_ps would move with the window |

## Before and after

The ss runs below ran the bench directly (`tclsh benches/loop.tcl ss`) on the same machine within an hour, with a load of 5 to 8 on its 8 cores. Every figure that the bench prints, but for its CPU and wall time, is identical to the clean-clone sign-off run at ss, before and after, and at tt after.

| run | loop_cpu_s | loop_wall_s | settling run ends | check lane ready | bench ends |
|---|---|---|---|---|---|
| ss, clean-clone sign-off run, load 14 to 23 | 2055 s | 2246 s | 24.3 min | 15.6 min | 37.4 min |
| ss, before | 1840 s | 1086 s | 12.0 min | 7.8 min | 18.1 min |
| ss, three runs at once and the held start | 1757 s | 830 s | 11.8 min | 7.3 min | 13.8 min |
| ss, the same, second run | 1637 s | 750 s | 11.6 min | 7.2 min | 12.5 min |
| tt, clean-clone sign-off run | 1883 s | 2223 s | | | |
| tt, three runs at once and the held start | 1554 s | 693 s | | | |

The check lane now ends the bench, 1 to 2 minutes after the settling run at ss. Two runs of the same bench differed by 120 s of CPU, so the CPU figures carry about 7% of noise from the machine's load, and the CPU fell by less than the 22 ns of the whole IP that the free run no longer repeats. In the first of those runs the free run's last 36 ns took 6.2 minutes beside the check run and the settling run, against 2.5 minutes for its first 22 ns beside the settling run alone, so the runs slow each other when three run at once.

## Doubled wire loads

With every wire load doubled, sign-off holds only lock_typ_2x, at tt, and that row reads settle_ns of the settling run. The bench therefore makes the check lane (open-loop starts, check run and free run) at doubled loads only when `FENRING_LOOP_CHECK` is set, and `make doubled` sets it for tt, ss and ff. At tt the settling run alone took 677 s of CPU against 1506 s for both runs, with settle_ns 285.83, no slips and static_phase_ps 4.546 in both, the same as the clean-clone sign-off run (`signoff sim signoff/fenring.toml loop --corner tt --at cwire=3e-16`, with and without the variable, run side by side on a machine otherwise idle).

## Twenty check cycles without the free run

The check run now covers 20 reference cycles (`loop-model-agreement.md`, attempt 4), and the free run is gone, because the model no longer takes the IP's offset over the check window. The open-loop starts are plain runs again, as nothing continues them. The check lane runs its starts, the check run of about 94 ns of the whole IP and the pump bench one after the other, beside the settling run, so two ngspice processes run at once for most of the bench. The pull-ups add 45 devices to the whole IP.

| corner | loop_cpu_s | loop_wall_s | load at the start | run |
|---|---|---|---|---|
| ss | 1738 s | 1050 s | 6.8 | `tclsh benches/loop.tcl ss`, offset over the last period before the release |
| tt | 1779 s | 1067 s | 7.4 | `tclsh benches/loop.tcl tt`, the same |
| tt | 1641 s | 982 s | 7.5 | `tclsh benches/loop.tcl tt`, with the frequency step |
| ss | 1518 s | 918 s | 5.5 | `tclsh benches/loop.tcl ss`, with the frequency step |

Every run had FENRING_JOBS=3, and the load is the one-minute load average of the machine's 8 cores as the bench started. In the first ss run the settling run ended 11 minutes in, and the check lane ended the bench. With doubled wire loads the check run is now made at tt in CI as well, so that lock_typ_2x rests on both runs, and that bench costs about as much as the nominal one instead of the 702 s of its settling run alone.
