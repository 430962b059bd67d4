# CI time with the doubled-load rows

With the doubled-load rows the clean-clone `make check` took 69 minutes on 8 cores, past the 60 minutes that CI must stay under. The benches used about 470 CPU-minutes, so even with every core busy the rows could not have finished in under an hour. signoff starts the benches in the order of the locked rows, eight at a time, and the loop bench, whose settling run is a serial 12 to 24 minutes, started 21 minutes in because the vco runs that held the first slots took 17 to 21 minutes.

## Cuts

Each cut leaves the decks whose figures the rows read as they were, or was compared figure by figure before it was kept.

| bench | change | note |
|---|---|---|
| vco | divider checks above 4 GHz at a largest step of 1/25 of the input period, all in one queue, longest first | `divider-check-cpu.md` |
| drift | curve phases of all temperatures in one queue; the 0.60 V point only where a target lies past 0.55 V | `drift-bench-cpu.md` |
| system | mid-window sweeps only for the bands that calibration reads; the ring model takes a band count; runs start as their inputs come in | `system-bench-cpu.md` |
| loop | settling, check and free runs side by side; the free run continues the held open-loop start | `loop-run-time.md` |
| loop, doubled loads | the settling run alone in sign-off, which lock_typ_2x reads; `make doubled` makes both runs | `loop-run-time.md` |

Running the benches off the loop's path at a lower priority was also tried, and dropped before a sign-off run. A model of the schedule showed the run bound by its CPU, so priority moves little, and during the loop benches' runs the other benches would then wait near their 30-minute time-outs.

## Result

The clean-clone `make check` after the cuts took 49.5 minutes (2967 s): 45.7 minutes for the rows and 3 for the faults. The benches used about 357 CPU-minutes. The loop bench started 15 minutes in and its four runs ended by 41 minutes. Every row reads as before, but for the ramp margin at tt and ff, which moved by 0.02 mV.

The settling run stays the longest serial run (3 ps largest step, `loop-timestep-stall.md`), and the system bench's ramps still resolve every ring period, so these two set the floor of the run time for now.

## After the redesigns of the pump, the bank and the bias

The clean-clone `.ci/run` with the twenty-cycle check runs, the doubled-load check run at tt, the power bench's longer lock check, the end-band mismatch bench and the system bench's ring-phase model took 61.5 minutes on 8 cores: 54.5 minutes for the rows (3267 s) and 5.6 minutes for the faults (336 s). The system bench's cut (about 250 s of CPU a run, `system-bench-cpu.md`) did not cover what the other changes added. The load stood near 16 on the 8 cores through most of the rows, because signoff runs eight benches at once and most of them run two or three decks side by side.

The power bench started 19 minutes in and its whole-IP run was still going when its 30-minute time-out stopped it. The run itself takes about 16 CPU-minutes with one deck, so under that load it needs well over 30 minutes of wall time, and its time-out is now 60 minutes. CI time stays open as `ci-time` in `signoff/pending`.

## With the monitor, the flow and the trim at the lock point

The clean-clone `.ci/run` after the monitor, the logic's flow with its layout fault, the lock detector's repairs and the gain trim at the lock point took 73.0 minutes on 8 cores: a minute for set-up and tests, 51.2 minutes for the rows (3069 s) and 21.2 minutes for the four faults (1272 s). The benches used about 402 CPU-minutes, of which the flow bench took about 26 and the two model runs at -40 °C and 0.665 V about 7. The rows ended about 3 minutes earlier than the 54.5 of the run before, because the model bench no longer measures the ring's noise away from ss and the loop bench started 14.5 minutes in.

The faults set the excess. Three of them ended within 6 minutes, and the layout fault ran 15 minutes more on its own. With clk_ref at 4 ps every path of the reference domain violates setup, and the flow repairs each of them in vain after the clock tree and after global routing before it routes. The gain trim's arithmetic, a divider and a multiplier in one reference cycle, added about 1,200 cells and many such paths, and the same fault took 9.4 minutes alone before it (NUM_CORES 4, `doc/flow.md`).

Two changes are proposed and not made yet. Spreading the trim's arithmetic over a few cycles of the trim step shrinks the logic and its paths, and gives back the setup margin. A layout fault that the flow shows as fast, such as a core too small for the router, could replace the period typed in ns, provided it fails its row by value. Neither was run in a clean-clone CI run, and CI time stays open as `ci-time` in `signoff/pending`.

## Cuts after the layout fault

The benches were cut again with every row kept, each cut compared figure by figure at one corner before it was kept:

| bench | change | note |
|---|---|---|
| loop | the settling run at an 8 ps largest step with a charge tolerance of 1e-18 C | `loop-cpu-settling-step.md` |
| pump | the lock decks at the same step and tolerance, with the seeds' operating point started from the first pass; no leakage or release check with doubled loads | `pump-cpu-lock-step.md`, `pump-bench-cpu.md` |
| vco, drift | sized sweep points at 60 steps a period of twice their known rate, shared decks, the divider's stall retried at 1/100 of the period first | `sweep-step-cpu.md`, `divider-check-cpu.md`, `drift-bench-cpu.md` |
| model, system | mid-window sweeps only of the bands that the search reads, tuning curves after the band choice has settled | `model-bench-cpu.md`, `system-bench-cpu.md` |
| flow | the trim calculation over three cycles, one site of padding, no repair after global routing and no last-gasp repair, eight threads | `trim-calculation-step.md`, `flow-cpu.md` |

The ngspice default charge tolerance (1e-14 C) lies far above the charge of any node of these decks, so their steps had been set by the largest step alone. With the tolerance at 1e-18 C the error control shortens the steps at the detector's and pump's edges and lengthens them between, and the same decks run at an 8 ps largest step without a stall. The whole-IP runs of the loop's check run and of the power bench ran slower at the tighter tolerance and keep their settings.

The doubled-load rows of drift, ramp drops, bandwidth, peaking and jitter, the project's own rows, were moved to `doubled/fenring-doubled.toml`, which `make doubled` runs outside CI (it first stood in `signoff/doubled/`, where `make check` never ran it). In the sign-off run before the cuts their runs took about 80 CPU-minutes. The rows of the specification with doubled loads (range, overlap and lock_typ_2x) stay in sign-off.

The clean-clone `.ci/run` with these cuts (commit cfce880) ended in SIGNOFF PASS in 51.3 minutes: 1.2 minutes for set-up and tests, 38.7 minutes for the rows (2320 s) and 11.3 minutes for the faults (678 s). The benches used about 304 CPU-minutes, and the rows were bound by CPU, with the load near 16 until the last runs. The same decks printed 13 to 20% more CPU than in the run before (vco at tt 660 s against 568 s on the same decks), so the machine ran slower in this run. The loop and power benches' serial whole-IP lanes ran 21 to 24 minutes under that load, and the layout fault's flow took the last 6 minutes of the faults alone.

That left too little margin under the hour on a slower machine, so two more changes were made. spur_2x moved to the doubled-load configuration as well (its three pump runs took 18.5 CPU-minutes in the run above), and the vco, drift, system, model, pump and mismatch benches lower their own priority to a niceness of 5 (`fenring::spice::lend_priority`), so that the whole-IP lanes of the loop and power benches are not slowed by benches that have time to spare.

The clean-clone `.ci/run` with both changes (commit 128bbbb) ended in SIGNOFF PASS in 45.9 minutes: 1.3 minutes for set-up and tests, 35.3 minutes for the rows (2118 s) and 9.3 minutes for the faults (559 s). The benches used about 268 CPU-minutes. The loop runs at the nominal load ended 30.5 to 32.4 minutes in, 16 minutes after their start against 23 in the run before, and the rows ended with the loop's doubled-load run at tt, which started 22.5 minutes in because the niced pump runs held their slots longer. The layout fault's flow ended last, 9.3 minutes after the faults started.

