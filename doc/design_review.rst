Design review
=============

The plan of fenring was reviewed before design work by reviewers who had no part in it, and again by a reading of the plan and the specification. Each finding below gives the failing case, its severity, the fix or the reason for none, and the bench or run that covers it. A finding whose part is not built yet is listed in ``signoff/pending`` until that part lands.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff a band chosen at -40 C with the target half a 7% step from mid-window needs 0.568 V at 125 C, past the 0.55 V end of the window (gain 0.5 per volt, 6% drift end to end).
     - high
     - Relative gain at least 0.6 per volt at mid-window, drift within 3%, band steps near 9%, a 128-cycle final band comparison. The built oscillator has 10% steps and a gain of 0.66 to 0.95 per volt, which leaves room for the drift it has.
     - ``drift`` bench at ss and ff (rows drift_low, drift_high), targets at both sides of every band change; ``system`` bench, 0 lock drops through the four 20 us ramps at tt, ss and ff (row ramp_lock).
   * - 2
     - With R 7 kohm, C1 15 pF, C2 0.75 pF and 50 uA the loop reaches 13.9 MHz and 2.44 dB over the passive corners.
     - high
     - R 6.7 kohm, C1 22.25 pF, C2 0.225 pF, 36 uA at 0.7 per volt, as built in ``ip/lpf.sp`` and ``ip/cp.sp``. The first filter, 6 kohm, 30 pF and 1 pF, left the lock at ss too little margin (row 46).
     - ``model`` bench rows bandwidth_low, bandwidth_high and peaking at every N and corner, and the test of the budget on the first filter in ``model/test_pll.py``.
   * - 3
     - A resistor-set ring current makes the frequency follow 1/(R C), and a 7% bank cannot then span the passive spread.
     - high
     - No designed resistor sets the ring's frequency. The bias is a transistor transconductor (``ip/vco_bias.sp``) and only the bank capacitors carry the passive spread.
     - ``vco`` bench rows range_low, range_high and band_overlap at tt, ss and ff, with nominal and doubled wire load.
   * - 4
     - Gain-trim counts over a 0.19 V swing differ by about 20, so Kvco/N is known to 10% against a 6.3% trim step.
     - medium
     - Calibration levels at 2/7 and 5/7 of VDD from ``ip/vset.sp``, 256-cycle counts.
     - ``logic`` bench cases with a one-count error in each trim count, where KVCO moves by exactly one and the trim stays within one code.
   * - 5
     - A bias that cancels first-order drift leaves a bow in mid-range that two end temperatures do not see.
     - medium
     - Tuning curves at -40, 0, 42.5, 85 and 125 C.
     - ``drift`` bench, which also prints the largest mid-window drift of the chosen bands (drift_mid_pct).
   * - 6
     - At N = 16 a 1% offset is 20.48 counts and a window can read 20, so the flag can take three windows.
     - medium
     - Flag at floor(1.28 N) counts or more.
     - ``monitor`` bench cases at +1.00% and -1.00% for N = 16, 20 and 24, each from 16 starts across a window (row monitor_flag).
   * - 7
     - A 12-bit monitor count wraps, so a loop stuck at 13 GHz with N = 20 reads 2560 and raises no flag.
     - medium
     - 14-bit Gray counter, MON saturates at 4095 and an overflow bit sets mon_flag.
     - ``monitor`` bench cases at 9, 13 and 14 GHz, where MON reads 4095 and STATUS shows overflow and mon_flag.
   * - 8
     - The planned bench times add to about 211 CPU minutes, and a transistor loop may take 12 to 50 minutes a corner.
     - medium
     - Short benches, faults aimed at short benches, a timed slice of the transistor loop before the loop bench, recorded run times.
     - Run times in ``README.md``; the slice timing is in ``doc/notes/loop-run-time.md``.
   * - 9
     - Cold start takes 8.2 us with three settlings through R into C1.
     - low
     - vset forces the C1 node too; 64-cycle search steps, a 128-cycle last comparison and 256-cycle trim counts.
     - ``system.lock_us``, 7.07 us at tt, ss and ff (stretch row cold_lock).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Locked at N = 24 with vctrl at its limit and the output 0.9% low, every 64-cycle window differs by 0 or 1 count, so lock stays high while the loop slips a cycle about every 111 reference cycles. The monitor stays below its threshold too.
     - high
     - The lock detector keeps the count difference running across windows and drops lock once it has moved by two or more (``doc/logic.md``).
     - ``logic`` bench case with the output 0.9% low at N = 24, where lock drops 257 reference cycles after the offset starts.
   * - 11
     - MON at addresses 5 and 6 can tear between its two byte reads. At N = 16 the counts 0x7FF and 0x800 read as 0x8FF or 0x700, 12% off.
     - high
     - The first cycle at address 5 copies the whole count into a holding register, whose bytes addresses 5 and 6 then return. Software reads address 5 first (``doc/logic.md``).
     - ``monitor`` bench, which reads MON over the bus at address 5 and then 6, and reads across a window end from 4 cycles before to 3 after it, with address 5 held for 2 and for 6 cycles (``doc/notes/monitor-read-order.md``).
   * - 12
     - An NDIV write in lock from 16 to 17 can leave the loop in a band whose window no longer reaches the target, with lock still high.
     - high
     - An accepted NDIV write that changes N clears lock and runs the band search and gain trim again, except in manual mode (``doc/logic.md``).
     - ``logic`` bench cases with an N = 16 to 17 write in lock, after which the search and trim run again and lock returns, and a write of the N already held, which changes nothing.
   * - 13
     - No bench checked that div16 divides correctly, so a div16 that misses edges at 6 GHz would raise mon_flag on a good clock while every row passed.
     - medium
     - div16 is checked with the feedback divider in the ``vco`` bench at every corner, at 3 GHz and from 10% above the ring's highest frequency upwards, and div_headroom_pct reports the smaller headroom of the two dividers.
     - ``vco`` bench, row divider_headroom.

Review of the first loop
------------------------

The first closed loop was read at its landing, with an estimate of the ring's phase noise from its impulse sensitivity function and ``.noise`` at ss and 6.0 GHz. Figures below come from the schematic, and the jitter from the model, estimated from simulated sensitivities and the kit's default device noise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The first ring (0.22 mW of ring and bias at ss) integrates to 4.39 ps from 10 kHz to 100 MHz inside a 6 MHz loop at ss and 6.0 GHz, more than the whole loop may have. The bias dominates, its noise multiplied by the 3 to 1 mirror into the rail.
     - high
     - Ring devices, bank capacitors and bank switches at four times their size and current, every bias device at twelve times, so the mirror is 1 to 1 and all node voltages stay where they were. The oscillator alone gives 1.51 ps in a 6 MHz loop (``doc/notes/ring-noise-redesign.md``).
     - ``model.jitter_ps`` at ss (1.71 ps in the model run at ss, ring 1.46 ps); ``make ring-noise`` prints the noise by source and the FoM; ``tests/ringnoise.test``.
   * - 15
     - In the tt check run the pump put -1.25 and -0.61 fC into the filter in the two cycles after its release from hiz, with the divider 45 and 48 ps late. The up source was still recovering from its parking, and the check passed on the total.
     - high
     - The replica and reference amplifiers of the pump start faster (larger tails), so the up source is on before the release (``doc/notes/loop-release-kick.md``).
     - The check run judges the charge into the filter in every cycle after the release against the sign of the error from the pump's zero, and fails on a wrong sign (``tcl/loopcheck.tcl``, ``tests/loopcheck.test``); 0 wrong of 10 at tt, ss and ff.
   * - 16
     - The drift bench returned a sampled end for a target off the curve and dropped points where the ring does not run, so a ring dead at 0.10 V read 0.15 V.
     - high
     - Off-curve targets and dead points inside 0.15 to 0.55 V fail the bench with the band, temperature and target named.
     - ``needed-*`` cases of ``tests/tuning.test``; ``drift`` bench at ss and ff.
   * - 17
     - The static phase error was 15.1 ps at ss against 3.6 at tt and 0.2 at ff, which looked like a mismatch of the up and down currents or delays at ss.
     - medium
     - The pump is not the source. In lock the nominal pump holds 0.5 to 4.8 ps at ss, about 1.5 ps from current mismatch and 3 ps from pulse-width skew at 0.55 V, and the 15.1 ps was the tail of the lock transient, whose time constant at ss is close to the filter zero (``doc/notes/pump-static-phase.md``). No pump change was made for it.
     - The pump bench prints the static phase error, charge and current mismatch and skew at every vctrl point; the stretch row static_phase of the loop bench.
   * - 18
     - The whole signoff run took 42 to 53 minutes with half the rows built, and the fault reran the whole vco bench at three corners.
     - medium
     - Decks run side by side inside the benches (at most three at once), the loop's settling and check runs go in parallel, sweeps are sized from each band's measured rate, and the bank fault aims at the doubled-load row, whose run skips the divider checks.
     - Bench CPU times in ``README.md`` and ``doc/notes/loop-run-time.md``.
   * - 19
     - search, thermometer, visited_bands, needed, chosen, fit_cubic, trim_code and divider_headroom had no tests, and the drift bench's worst pick passed with its comparison reversed.
     - medium
     - The procedures moved into ``tcl/tuning.tcl`` and ``tcl/vcoband.tcl`` with known-answer tests, the worst pick with records in both orders.
     - ``tests/tuning.test``, ``tests/vcoband.test``.
   * - 20
     - The power figure was read without a completion mark, from presets typed into the deck.
     - medium
     - The power bench is a command bench that takes band, trim and vctrl from the loop presets at N = 24 in the same run, and fails on a cut run, a failed measure or an output more than 0.1% off 6.0 GHz.
     - ``power`` bench at tt.
   * - 21
     - The oscillator sweeps could not start at ff, -40 C and 0.665 V ("timestep too small" at the initial operating point).
     - medium
     - The sweep starts from one ring node held low, which converged at 288 points over every process corner, both supply ends and both temperature ends (``doc/notes/sweep-start-ff-cold.md``).
     - Rows range_low, range_high, band_overlap and divider_headroom at ``at = {temp = -40, vdd = 0.665}`` on the ff corner.
   * - 22
     - The ring moves 1.5% in frequency for 1% of supply, twice its tuning gain, because the bias currents follow VDD.
     - medium
     - Not fixed. Both temperature-shaped shares take their gates from VDD or VDD/2, and a supply-independent gate needs a reference that would change the drift shaping the drift rows rely on. Pushing is now measured beside the noise.
     - ``pushing_hz_per_v`` of the ring noise measurement; ``ring-supply-pushing`` in ``signoff/pending``.
   * - 23
     - The oscillator sweep loaded fb with a fixed 1.1 fF and no wire load, and the whole IP ran 0.3% slower than the fitted curve.
     - low
     - fb is loaded with the dividers' measured capacitance plus a wire load. The real dividers on fb moved the frequency by under 0.001%, so the gap comes from the sweep reading the ring before the nodes behind the switched-off bank units settle (``doc/notes/sweep-settling.md``).
     - ``vco`` bench; the settling gap stays open as ``sweep-settling`` in ``signoff/pending``.
   * - 24
     - divider_headroom was judged over three output periods, and the loop bench's 200 ps step came out at 208 to 224 ps unchecked.
     - low
     - Dividers are judged over six periods. A probe run sets the step, and a step more than 10% off fails the bench.
     - ``tests/divcheck.test``, ``deviation-*`` cases of ``tests/loopcheck.test``; ``loop`` bench.
   * - 25
     - The test runner let a skipped test pass, two pump check tests asserted only an inequality, and the waveform cases had no generator.
     - low
     - A skip fails unless listed with its reason, the pump tests assert exact known answers, and ``tests/cases/generate.tcl`` rewrites the waveform cases.
     - ``tests/runner.test``, ``tests/pumpcheck.test``, ``tests/cases.test``.
   * - 26
     - The model's step response ran 57% of the 50 ps step away from the transistor loop's at ss. The whole IP's frequency keeps falling for about 35 ns after its open-loop start while the nodes behind the bank's switched-off units settle by leakage, so the start offset given to the model (averaged over 4 to 20 ns) did not hold during the check cycles (14 to 54 ns).
     - medium
     - A free-running start of the whole IP, run beside the check run, gives the model the mean offset over exactly the span of the check cycles (``doc/notes/loop-model-agreement.md``, attempt 3). The settling of the bank nodes itself stays open as ``sweep-settling``.
     - ``loop.step_error_pct`` at tt, ss and ff (row model_agreement); ``window-*`` cases of ``tests/loopbench.test``.
   * - 27
     - The decks of one run folder start side by side, and every deck rewrote the folder's ``.spiceinit`` in place, so an ngspice that started during the rewrite read it empty and ran without the device models (seen once in the system bench at ss, ``doc/notes/spiceinit-race.md``).
     - medium
     - ``.spiceinit`` is written only when it changes, through a twin file renamed into place.
     - ``write-init-keeps-file`` in ``tests/spice.test``; the system bench at ss.

Corner crossings, doubled loads and matching
--------------------------------------------

The blocks were run at the five crossings of process, supply, temperature and passive spread (``doc/crossings.md``), with ten fixed seeds of 20 mV threshold mismatch (``doc/mismatch.md``), and the rows held at the nominal wire load were held again at 0.3 fF. Figures are schematic, and the bandwidth figures come from the model fitted to the schematic blocks at that point.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - At ss, 0.665 V and -40 °C the operating points of the detector and pump decks failed in the model and pump benches, on nodes held only by devices far below threshold, although the neighbouring trim codes solved to sensible currents.
     - low
     - A deck whose operating point fails is run once more with a 100 GΩ shunt on every node (at most 7 pA a node). A deck that converges as it is does not change (``doc/notes/pump-start-ss-cold.md``).
     - ``shunted-*`` in ``tests/spice.test``; ``make crossings`` at slow_cold.
   * - 29
     - At -40 °C and 0.665 V the lowest bandwidth after gain trim is 5.81 MHz at ff (N = 20) and 5.90 MHz at ss (N = 22). The cold tuning curves flatten in the middle of the window, where these N lock, while the trim counts the mean gain between 2/7 and 5/7 of VDD.
     - medium
     - The gain trim reads the gain at the lock point from the parabola through the counts at 2/7, 1/2 and 5/7 of VDD, the mid count coming from the final band comparison. The model gave 6.516 MHz at ss and 6.571 MHz at ff there with Kvco from a spline through the sweep (``doc/notes/bandwidth-cold-low-supply.md``). With Kvco read as the local slope at each lock it gives about 4.9 MHz at ss and 5.3 MHz at ff, because the parabola through the three counts reads 3.1 to 4.1 GHz/V where the local slope is 1.98 to 2.35 GHz/V (``doc/notes/kvco-local-slope.md``). Open again, in ``signoff/pending``.
     - Row bandwidth_low_cold_low_supply of the ``model`` bench at ss and ff; ``trim-difference-*`` and ``trim-from-counts-lock-point`` in ``tests/tuning.test``, the trim tests of ``model/test_pll.py`` and ``model/test_budget.py``; logic bench cold starts and ``manual_band_auto_trim``.
   * - 30
     - At -40 °C with the passives 20% high the pump bench's release check fails, because the replica amplifier settles pbias 20 to 40 ns after power-up and the bench releases the pump at 12 ns.
     - low
     - Not fixed. In the IP the pump leaves hiz only after calibration, microseconds after power-up (``doc/notes/pump-release-cold.md``).
     - ``make crossings`` at slow_cold and passives_fast; ``pump-release-cold`` in ``signoff/pending``.
   * - 31
     - The pump bench's mismatch seeds came from Tcl's seeded generator, whose draws over seeds 1 to 10 lie on a lattice. The detector's starving device drew +4 to +34 mV at all ten seeds, so the seeds were not independent.
     - medium
     - Draws come from a seeded splitmix64 generator, shared by the pump and mismatch benches (``doc/notes/mismatch-seed-draws.md``).
     - ``next-known``, ``draws-seeds`` and ``draws-sign`` in ``tests/mismatch.test``; ``pump`` bench.
   * - 32
     - Under ten seeds the detector's pulses at zero error span 25.7 to 59.4 ps at ff and 30.2 to 55.2 ps at tt, outside the 30 to 50 ps budget, from the offset of the reset path's near-threshold starving device. No seed gives a dead zone.
     - low
     - Not fixed. More overdrive on the starving device is proposed (``doc/notes/pfd-reset-delay-mismatch.md``).
     - ``make mismatch``; ``pfd-reset-mismatch`` in ``signoff/pending``.
   * - 33
     - At ff one seed's gain-trim count difference is 101 for 4.0 GHz, above the trim table's 99, so its calibration would end in cal_fail.
     - medium
     - The trim table's code 0 row takes the differences from 94 to 108 (``doc/notes/trim-range-mismatch.md``).
     - ``make mismatch CORNER=ff``, bank part: every difference inside the table, and with the trim at the lock point the three seeds of highest gain read 88 to 99 (``doc/mismatch.md``).
   * - 34
     - The doubled-load rows add about 130 CPU-minutes to CI, which would have taken it past 60 minutes on 8 cores.
     - medium
     - The power bench runs its supply runs only at tt, where the power row is held, and the model bench measures the oscillator's noise only at ss, where the jitter row is held (``-noise`` forces it elsewhere).
     - Bench CPU times in the README from the clean-clone sign-off run.
   * - 35
     - The clean-clone sign-off run took 69 minutes on 8 cores. The loop bench started 21 minutes in and its check run waited for the settling run, the free run repeated the last open-loop start, the vco bench ran its 3 GHz divider checks ahead of the others with a core idle, and the system bench swept every band at five temperatures although calibration reads a few.
     - medium
     - The loop bench runs its settling, check and free runs side by side and continues the held open-loop start as the free run; the divider checks take a largest step of 1/25 of the input period above 4 GHz, in one queue, longest first; the drift curves run to 0.60 V only where a target needs it; the system bench sweeps only the bands that calibration reads and gives the ring model a band count; with doubled loads the loop bench makes its check run only in ``make doubled``, since lock_typ_2x reads the settling run (``doc/notes/ci-time.md``).
     - ``held-*`` in ``tests/loopbench.test``, ``headroom-one-queue`` and ``sweeps-queues`` in ``tests/vcoband.test``, ``run-longest-first`` in ``tests/divcheck.test``, ``short-*`` in ``tests/tuning.test``, ``choose-*``, ``visits-*`` and ``missing-*`` in ``tests/system.test``; bench CPU times in the README from the clean-clone sign-off run.

Review of the calibrated loop
-----------------------------

The self-calibrating loop was read at its landing with its clean-clone sign-off run, the pump, bank and bias netlists, the control logic with a probe testbench of its lock detector, the model's step comparison rebuilt from the loop bench's parameters, and a second estimate of the ring's phase noise at ss and 6.0 GHz. Rows 36 to 45 are that review's findings 23 to 32 in order. Figures are schematic unless they are marked as the model's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - No spur figure at any corner. With independent 20 mV draws seed 7 at tt and 0.15 V leaves the up source nearly off, and seed 5 at ss and 0.15 V gives 0.42 uA up against 2.20 uA dn, with no lock point within half a period. The replica amplifier's 2-fin loads near threshold at about 1 uA collapse both currents.
     - high
     - Every mirror that sets a current runs at 5 to 12 uA a fin. The up source's gate comes from a diode fed by a copy of the reference current, and the replica amplifier reaches it only through 50 kohm, so its offset moves the replica midpoint but cannot turn a source off. The reference amplifier drives the reference sink's gate, so Rref takes 120 to 300 mV instead of 60 to 150 mV. The detector's reset starving device is degenerated by 4 kohm. No seed's current falls under 53% of the nominal's (``doc/notes/pump-mismatch-redesign.md``).
     - ``pump`` bench, rows spur and spur_2x at tt, ss and ff over ten seeds, every seed in lock (worst -56.88 dBc at ff in the pump's own runs); ``weakest-*`` and ``filter-charge-*`` in ``tests/pumpspur.test``.
   * - 37
     - At ff seeds 3 and 4 put band 0 at 4.54 to 4.64 GHz at mid-window, so the final comparison counts 145 to 148 against the end-band rule's 135 and the logic raises cal_fail at N = 16. Seed 5's count difference (101) leaves the trim table. The benches chose bands without the rule.
     - high
     - The benches' band search applies the logic's end-band rule and the trim table's range, and fails where the logic would. The ring's header pair is slvt at 84 nm, which moves the ring about a quarter less for the pair's offset. Bank units 10 to 14 step 11.7% instead of 10%, so band 0 sits about 8% lower, while the bands from 5 up move only through the larger off switches (about 0.2% for band 8 at tt). The trim table's code 0 row takes count differences up to 108 (``doc/notes/ring-header-offset.md``, ``doc/notes/trim-range-mismatch.md``).
     - Rows end_band_mismatch_n16 and end_band_mismatch_n24 of the ``mismatch`` bench at ss and ff (ten seeds, band 0 at most 133 counts at ff); ``make mismatch``; logic bench cases ``cold_high_gain_n20`` and ``fail_gain_above_table``.
   * - 38
     - The check run's model was given the whole IP's free-running offset over the same ten cycles it was compared on. With no offset the step error is 58% at ss and 21% at tt. The nodes behind the bank's off units float and settle by leakage for tens of nanoseconds after a start or a band change.
     - high
     - Each off unit's plate is pulled up to vdd by the least rvt device, gated by the unit's own thermometer line, so the frequency settles within 3 ns of a band change at ss (8 ns after a start). The model starts from the check run's own offset and vctrl above C1 over the last whole divider period before the release, and takes no figure from the compared window (``doc/notes/bank-off-units.md``, ``doc/notes/loop-model-agreement.md``).
     - ``loop`` bench, row model_agreement at tt, ss and ff; ``benches/bankstep.tcl`` with ``doc/bank_settling_ss.png``; ``tests/bankstep.test``.
   * - 39
     - Over ten cycles the comparison cannot tell a factor of 2: C1 halved in the model still gives 6.5, 13.6 and 15.1% at tt, ss and ff. The step model's tests pass with Kvco or Icp doubled.
     - medium
     - The check run covers 20 reference cycles, and the reference runs 0.1% fast beside its 50 ps phase step, because with the phase step alone the model with R halved came within 13.8% at tt. The bench prints the comparison with R halved and with Kvco halved, and fails unless both exceed 20%.
     - ``loop`` bench figures step_error_r_half_pct and step_error_kvco_half_pct; ``test_known_answer_tells_doubled_gains`` in ``model/test_pll.py``.
   * - 40
     - At N = 24 with the output 0.3% low lock drops after about 667 cycles and is declared again four windows later, over and over (high 63% of 20,000 cycles, 89% at 0.1%).
     - high
     - A loss sets the sticky bit lost (STATUS bit 7, cleared by a write of 1). After a loss, lock is declared again only when the running difference holds within one count for 64 windows (4096 reference cycles) instead of four, which no steady error of 0.073% or more can do, and a start of calibration restores the four-window rule (``doc/logic.md``, ``doc/notes/lock-relock-slipping.md``). Met.
     - Logic bench (row logic_bench) cases ``offset_0p3pct_n24`` and ``offset_0p1pct_n24``, in which lock stays low for the rest of 20,000 reference cycles after the first loss, and ``relock_after_recovery``; ``auto_recalibrate``.
   * - 41
     - Copies of the logic with the end-band margin at 0 and at 20 counts pass every case of the logic bench.
     - medium
     - The behavioural model has a ring scaled so that its end band counts exactly 134 or 136 at band 0 (N = 16) and 122 or 120 at band 15 (N = 31). The 6-count cases must calibrate and lock, the 8-count cases must end in cal_fail. Copies of the logic with the margin at 0 and at 20 counts each fail two of these cases. Met.
     - Logic bench (row logic_bench) cases ``band_0_above_6``, ``band_0_above_8``, ``band_15_below_6`` and ``band_15_below_8``.
   * - 42
     - After an NDIV write from 24 to 23 in lock, lock stays high for three cycles beside hiz, sel_mid and busy.
     - low
     - Lock falls at the edge that takes a write of recalibrate, a write that clears enable or an accepted NDIV write that changes N, and the bench fails a cycle in which lock is high beside hiz or a vset level (``doc/notes/lock-after-restart-write.md``). Met.
     - Logic bench (row logic_bench) cases ``lock_falls_ndiv_write`` and ``lock_falls_recalibrate``, and the check of every case.
   * - 43
     - With doubled wire loads CI judged lock on the phase-domain settling run alone.
     - medium
     - The loop bench makes its check run at tt with doubled loads in CI as well.
     - ``loop`` bench at tt with every wire load doubled (row lock_typ_2x).
   * - 44
     - The pump bench typed C1 and C2 and left out cwire. The power bench's lock check passed with a dead pump. Two pulse files in ``tests/cases`` had no generator. The bank fault's comment said the top step swallows most of the range.
     - low
     - The pump bench reads the filter from the netlist with the loop bench's reader. The power bench places the reference 60 ps off the divider at the release, on the side a free-running divider drifts to, and requires 24 output cycles in every divider period and a phase error within 45 ps (a dead pump reaches 110.7 to 152.5 ps at tt). The pulse files come from ``tests/cases/pulses.tcl``, and the fault's first lines give its step.
     - ``lock-*`` in ``tests/power.test``; ``filter-charge-*`` in ``tests/pumpspur.test``; ``tests/pumpcheck.test``; the bank fault.
   * - 45
     - At -40 °C and 0.665 V the gain trim leaves bandwidth_low at 5.90 MHz (ss, N = 22) and 5.81 MHz (ff, N = 20).
     - medium
     - The trim takes the slope at the lock point of the parabola through the counts at 2/7, 1/2 and 5/7 of VDD, the lock point placed by the final comparison's mid count, and the table keeps its meaning. The chord of the half swing that holds the lock point was tried first and lowered the slow cold figure to 5.944 MHz, because a lock just above mid-window still lies in the flat part. The model now gives 6.516 MHz at ss (N = 23) and 6.571 MHz at ff (N = 21), and bandwidth_high, peaking and peaking_trim_off hold at both crossings and at tt, ss and ff (``doc/notes/bandwidth-cold-low-supply.md``). Met.
     - Row bandwidth_low_cold_low_supply of the ``model`` bench at ss and ff; ``trim-difference-*`` in ``tests/tuning.test``, ``Trim`` in ``model/test_pll.py``, ``test_trim_at_the_lock_point`` in ``model/test_budget.py``; logic bench cold starts, ``count_error_*`` and ``manual_band_auto_trim``.

Review of the matched loop
--------------------------

The loop was read again at the landing of its matching, monitor and flow work, when the sign-off run first passed. The reading covered a clean-clone sign-off run, small decks of the oscillator, bias and pump at ss and ff, the benches and their measuring code, probe testbenches of the lock detector and the monitor, and the tt settling run carried on to 1.3 us. Rows 46 to 57 are that review's findings 33 to 44 in order. Figures are schematic unless they are marked as the model's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The settling run stopped at 460 ns and took its final value from the last 100 ns, so a slow tail that moved less than 20 ps in that span counted as settled. Carried on to 1.3 us, the sign-off decks settle at 381.8, 473.8 and 273.8 ns at tt, ss and ff against the 297.8, 289.8 and 269.8 ns reported, with static phases of -2.65, -4.62 and -1.44 ps against 10.88, 17.87 and 2.56 ps. At ss the tail follows R C1 and leaves 26 ns of the 500 ns limit.
     - high
     - The settling run lasts 1.2 us and its final window starts after 500 ns. The lock time and the static phase are both taken against that window. The loop filter went from 6 kohm, 30 pF and 1 pF to 6.7 kohm, 22.25 pF and 0.225 pF, which shortens the tail at ss (389.8 ns at ss, 317.8 ns at tt and 237.8 ns at ff in the clean-clone sign-off run of commit d6958d4; ``doc/notes/loop-lock-window.md``).
     - ``loop`` bench, rows lock_typ, lock_corners, lock_typ_2x and static_phase.
   * - 47
     - The model took its step from the first phase error after the release, so the first compared cycle agreed by construction, and a step up to 10% off nominal pulled the model's early cycles along with it.
     - medium
     - The model's step is the applied step plus the mean phase error over the divider periods before the release.
     - ``loop`` bench, row model_agreement at tt, ss and ff.
   * - 48
     - The end-band rows counted floor(128 f/target), while the logic subtracts two samples 128 cycles apart and reads that count or one more, depending on phase. Band 0 at 4.23 GHz (135.36 edges) passed the bench and would fail the logic on about a third of starts. The CI run did not apply the trim table's range.
     - medium
     - The count is judged at the phase that reads it worst, and the CI run applies the trim table's range.
     - ``mismatch`` bench, rows end_band_mismatch_n16 and end_band_mismatch_n24 at ss and ff.
   * - 49
     - The gain trim corrects Kvco only, while 20 mV on each device moves the pump's current by 21 to 42% (one sigma) at ss and ff. The weakest ff seed gives 29.6 uA up and 19.4 uA dn against 35.6 uA nominal, and in the model at ff and N = 22 (7.48 MHz, 1.61 dB) the dn current alone gives 4.31 MHz and 2.41 dB. No row ran the bandwidth under mismatch.
     - high
     - The ``mismatch`` bench holds bandwidth and peaking for every seed of ten at every corner, with the model given each seed's measured currents, the local slope of its tuning curve at each lock and its delays (``doc/notes/kvco-local-slope.md``). A trim of the whole product Icp R Kvco is the revised plan's (rows 58 to 62).
     - ``mismatch`` bench, bandwidth and peaking rows for every seed. Open until the trim of rows 58 to 62 lands.
   * - 50
     - The ring moves 6.9 to 12.9 GHz/V with its supply against 2.4 to 3.9 GHz/V of tuning gain. At ff, band 2 calibrated at -40 C and 0.735 V, then heated to 125 C with the supply at 0.70 V, needs vctrl 0.565 V. At ss, band 13 calibrated at -40 C and 0.665 V, heated and raised to 0.70 V, needs 0.139 V. 10 mV of ripple at 10 MHz gives about 850 ps peak to peak of deterministic jitter.
     - high
     - A quiet supply for the ring's bias and header, with pushing at most a quarter of the tuning gain, a supply ramp of 5% after calibration beside the temperature ramps, and the ripple sensitivity in the datasheet. The ring stays current-fed (row 61).
     - Open. This belongs to the next work on the oscillator's supply (``ring-supply-pushing`` in ``signoff/pending``).
   * - 51
     - 20 mV on the ring's header moves the ring's drift from -40 to 125 C from +1.9% to -3.0 and +8.4% (ss, band 13) and from -3.2% to -7.2 and +2.2% (ff, band 2). Estimated from points at mid-window, that takes the drift rows near 0.137 V at ss and 0.554 V at ff. No bench ran the drift under mismatch.
     - high
     - The 1-to-1 mirror leaves the ring's current path, and the drift rows hold for every seed of ten at ss and ff.
     - Open. This belongs to the next work on the oscillator's supply.
   * - 52
     - At ss, 0.665 V and vctrl 0.55 V the up source and its switch share 115 mV, and at code 11 the up current is 24.0 uA against 31.6 uA dn. The replica's steering is clamped and cannot make up the difference, and the static phase at ss is 17.9 ps.
     - medium
     - The pump's up source gets headroom at 0.55 V and ss.
     - ``pump`` bench at ss, currents and static phase at 0.55 V; stretch row static_phase of the ``loop`` bench at ss.
   * - 53
     - At ff, seed 9 skews the detector's paths by 71.6 ps and gives a static phase of -94.9 ps at 0.15 V. The integer spur stays at -57 dBc, but a sign detector that must find the lock point has to span the skew.
     - medium
     - The ``mismatch`` bench prints the detector's skew for every seed. The detector's starving bias now tracks its gates' speed (``doc/notes/pfd-reset-bias-tracking.md``), and under ten seeds the detector's own skew is at most 1.9 ps at every corner, so the 70 ps of seed 9 at ff lies in the pump. The sense range of a future sign detector must cover what the pump bench prints.
     - ``mismatch`` bench, detector part, skew for every seed.
   * - 54
     - ``make check`` runs only the configurations directly in ``signoff/``, so ``signoff/doubled/fenring-doubled.toml`` never ran in CI while the README described its rows as held. Divider headroom, power, model agreement and the loop at ss and ff have no doubled-load row, ``tests/doubled.test`` passed a copy with spur_2x loosened to -20 dBc, and ``make doubled`` at ss and ff predates the pump's redesign.
     - medium
     - The doubled-load configuration is ``doubled/fenring-doubled.toml``, outside ``signoff/``, and the README names the rows held at 0.3 fF in sign-off and under ``make doubled``. Each doubled-load row must have the figure, bounds, unit and corners of its locked twin at 0.3 fF, and ``make margins`` refuses a configuration that differs. ``make doubled`` must be run again before a release.
     - ``doubled-limits-locked``, ``doubled-limit-loosened``, ``doubled-limit-tightened`` and the other copies in ``tests/doubled.test``. The rerun of ``make doubled`` is open.
   * - 55
     - Since the reset device was degenerated the detector part of the ``mismatch`` bench ran only at ff and stopped before it printed a dead zone, while the README said there is none.
     - medium
     - The detector part prints a dead-zone figure at every corner.
     - ``mismatch`` bench, detector part, at tt, ss and ff with 1 ps decks: no dead step at any corner. The 5 ps read at ff came from the 3 ps time step (``doc/notes/pfd-dead-zone-step.md``). The pulses still leave the 30 to 50 ps budget at the slow and cold crossing (``pfd-reset-mismatch`` in ``signoff/pending``).
   * - 56
     - With auto_recalibrate set, a loss of lock starts calibration, which restarted the monitor's window. A 1% offset then flagged 17.3 us after it began and a dead oscillator 16.5 us, against two windows (16.384 us).
     - medium
     - A calibration started by a loss of lock keeps the monitor's window running. The logic bench also gains cases with unequal pump currents.
     - ``monitor`` and ``logic`` benches, cases with auto_recalibrate set (rows monitor_flag and logic_bench).
   * - 57
     - If the open-loop start read a little fast, a pump held in hiz would sit about 0.4 ps inside the power bench's 45 ps bound at the start of the window. The estimate came from a dead-pump run made before the bank's pull-ups.
     - low
     - On the present netlists at tt the dead pump stays 30.22 ps outside the bound at its nearest and the locked run 26.48 ps inside it. The start's first steady period runs about 5 ps short, which made this start read +0.069% against +0.032% over the run, so the bench now takes the side of the step from the periods after it (``doc/notes/power-dead-pump.md``).
     - ``power`` bench at tt; ``lock-*`` and ``drift-*`` in ``tests/power.test``.

Review of the revised plan
--------------------------

The revised plan (loop gain under mismatch, the oscillator's supply and the fractional mode) was read by two reviewers with the specification and the whole plan, by reading and arithmetic, and the plan was fixed as the table says. Rows 58 to 62 are that review's findings 45 to 49 in order, the part of it that bears on the integer loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 58
     - With a static phase offset only the leading pulse moves with phase, so the loop's gain follows Iup or Idn, not their mean. The weakest ff seed (29.55 uA up, 19.44 uA dn) trimmed to its mean leaves the loop at 0.79 or 1.21 of nominal. Forced points at +Iup R' and -Idn R' would read the asymmetry as curvature and take the gain to 0.63 or 1.63 of nominal.
     - high
     - Kvco is counted over the ladder's fixed swing as now, and the current of the leading side is measured and trimmed with it.
     - Open. The measurement of the leading side's current is not built. The bandwidth and peaking rows for every seed (row 49) will cover it.
   * - 59
     - The reference amplifier's offset adds to the drop across the reference resistor, which is a larger share at code 0 (114 mV at ss) than at code 12 (237 mV), so a 37.7 mV offset gives 26%. Counting at code 12 puts the forced points at 0.05 and 0.61 V.
     - high
     - The count is made at a fixed drop across a tap of the reference resistor.
     - ``pump`` bench, trim under mismatch. A fixed-drop tapped reference with a 5 to 1 trim was built and run but not adopted, because without the leading side's current it raised bandwidth_high_mismatch to 16.4 MHz at ff (``doc/notes/pump-trim-range.md``). Open.
   * - 60
     - The Kvco count alone fills the 2.5 to 1 trim table (42 to 96 counts against 38 to 108). At ss and N = 24 the weakest pump seed needs code 16.8, and at ff a strong pump with ring seed 6 counts above 108. Both would end in cal_fail, where the present trim calibrates them.
     - high
     - 16 codes over about 5 to 1, steps near 11%, and a trim that saturates within a bound instead of failing.
     - ``logic`` bench cases at the ends of the table; ``mismatch`` bench with the trim table's range. Open with row 59 (``doc/notes/pump-trim-range.md``).
   * - 61
     - A voltage-fed ring multiplies the drift's sensitivity to offset. With dlnI/dlnV near 2.4, 10 mV on the rail moves the drift by 1.15%, and the worst of ten regulator offsets (42 mV) adds 4.8%, about 75 mV of vctrl past the window at the lowest gain.
     - high
     - The ring stays current-fed, and the supply of the bias and header is made quiet by a local regulated supply or a cancelling share.
     - Open. This belongs to the next work on the oscillator's supply, whose drift rows must hold for every seed at ss and ff.
   * - 62
     - Forced points shrink the count's swing. With the weakest ff pump seed the half swing is 101 mV and the count difference about 34, so one edge of the mid count times the lock offset gives 22% either way against 9% for the ladder's swing.
     - medium
     - Kvco stays counted over the ladder's fixed swing, at 2/7, 1/2 and 5/7 of VDD, as built.
     - ``trim-difference-*`` in ``tests/tuning.test`` and logic bench cases ``count_error_*`` for the ladder as built. The trim resolution with the leading side's current is open with row 58.
   * - 63
     - At -40 °C and 0.665 V the transconductor's rvt sides left a flat mid-window, where the trim over-read Kvco: 4.90 to 5.27 MHz.
     - high
     - lvt devices overlap the two sides.
     - Rows ``*_cold_low_supply`` of ``model``.
