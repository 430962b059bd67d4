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
     - ``drift`` bench at ss and ff (rows drift_low, drift_high), targets at both sides of every band change; ``system.ramp_drops`` is pending with the model.
   * - 2
     - With R 7 kohm, C1 15 pF, C2 0.75 pF and 50 uA the loop reaches 13.9 MHz and 2.44 dB over the passive corners.
     - high
     - R 6 kohm, C1 30 pF, C2 1 pF, 36 uA at 0.7 per volt, as built in ``ip/lpf.sp`` and ``ip/cp.sp``.
     - Model rows bandwidth_low, bandwidth_high and peaking, pending with the model.
   * - 3
     - A resistor-set ring current makes the frequency follow 1/(R C), and a 7% bank cannot then span the passive spread.
     - high
     - No designed resistor sets the ring's frequency. The bias is a transistor transconductor (``ip/vco_bias.sp``) and only the bank capacitors carry the passive spread.
     - ``vco`` bench rows range_low, range_high and band_overlap at tt, ss and ff, with nominal and doubled wire load.
   * - 4
     - Gain-trim counts over a 0.19 V swing differ by about 20, so Kvco/N is known to 10% against a 6.3% trim step.
     - medium
     - Calibration levels at 2/7 and 5/7 of VDD from ``ip/vset.sp``, 256-cycle counts.
     - Logic bench with one-count errors in each count, pending with the logic.
   * - 5
     - A bias that cancels first-order drift leaves a bow in mid-range that two end temperatures do not see.
     - medium
     - Tuning curves at -40, 0, 42.5, 85 and 125 C.
     - ``drift`` bench, which also prints the largest mid-window drift of the chosen bands (drift_mid_pct).
   * - 6
     - At N = 16 a 1% offset is 20.48 counts and a window can read 20, so the flag can take three windows.
     - medium
     - Flag at floor(1.28 N) counts or more.
     - Monitor bench at +-1.00%, pending with the logic.
   * - 7
     - A 12-bit monitor count wraps, so a loop stuck at 13 GHz with N = 20 reads 2560 and raises no flag.
     - medium
     - 14-bit Gray counter, MON saturates at 4095 and an overflow bit sets mon_flag.
     - Monitor bench at 9, 13 and 14 GHz, pending with the logic.
   * - 8
     - The planned bench times add to about 211 CPU minutes, and a transistor loop may take 12 to 50 minutes a corner.
     - medium
     - Short benches, faults aimed at short benches, a timed slice of the transistor loop before the loop bench, recorded run times.
     - Run times in ``README.md``; the slice timing is in ``doc/notes/loop-run-time.md``.
   * - 9
     - Cold start takes 8.2 us with three settlings through R into C1.
     - low
     - vset forces the C1 node too; 64-cycle search steps, a 128-cycle last comparison and 256-cycle trim counts.
     - ``system.lock_us``, pending with the model.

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
     - Logic bench case with a steady 0.9% offset, pending with the logic.
   * - 11
     - MON at addresses 5 and 6 can tear between its two byte reads. At N = 16 the counts 0x7FF and 0x800 read as 0x8FF or 0x700, 12% off.
     - high
     - While the address is 5 the other byte is copied into a holding register every cycle, and address 6 returns that register. Software reads address 5 first (``doc/logic.md``).
     - Monitor bench reading MON over the bus, pending with the logic.
   * - 12
     - An NDIV write in lock from 16 to 17 can leave the loop in a band whose window no longer reaches the target, with lock still high.
     - high
     - An accepted NDIV write that changes N clears lock and runs the band search and gain trim again, except in manual mode (``doc/logic.md``).
     - Logic bench case with an N = 16 to 17 change in lock, pending with the logic.
   * - 13
     - No bench checked that div16 divides correctly, so a div16 that misses edges at 6 GHz would raise mon_flag on a good clock while every row passed.
     - medium
     - div16 is checked with the feedback divider in the ``vco`` bench at every corner, at 3 GHz and from 10% above the ring's highest frequency upwards, and div_headroom_pct reports the smaller headroom of the two dividers.
     - ``vco`` bench, row divider_headroom.
