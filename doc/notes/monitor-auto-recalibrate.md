# Monitor flag late with auto_recalibrate

Finding 43 of the design review: with auto_recalibrate set, a loss of lock started calibration, and every start of calibration restarted the monitor's window (`doc/notes/monitor-window-restart.md`), so the offset that lost lock was read only by the second window after the restart. The monitor bench had no case with auto_recalibrate set, so nothing caught it.

## The cases

The monitor bench's source now moves its output 10% down at sel_lo and 10% up at sel_hi when a case asks for it, so that the gain trim reads a difference near 51 (code 10) and calibration ends in lock. The new cases set auto_recalibrate at N = 16, where 1% is 20.48 counts against the threshold of 20, lock the logic, and start an offset at 16 points spread across a window, as the offset cases do: auto_recalibrate_plus_1pct_n16 and auto_recalibrate_minus_1pct_n16 at exactly ±1.00%, and auto_recalibrate_dead_n16 with both dividers stopped. Each start must lose lock and start calibration before the flag, and the flag must rise within two windows. The windows are counted as the reference cycles from the start to the flag over 2048, because a window that restarts in between no longer ends where the count began; where the windows run on, this is the same count as the window ends the other cases count. After a dead oscillator, which ends the calibration in cal_fail, a write of recalibrate brings lock back for the next start.

## Runs

`tclsh benches/monitor.tcl`, run folder build/monitor, behavioural source:

| logic | plus 1% | minus 1% | dead oscillator |
|---|---|---|---|
| as it was: the window restarts at every start of calibration | 3 windows from all 16 starts, up to 17.256 µs | 3 windows from all 16, up to 17.424 µs | 3 windows from all 16, up to 16.656 µs |
| the window kept through a calibration after a loss of lock | 1 or 2, up to 15.296 µs | 1 to 3: 2 starts at 3 windows, up to 22.396 µs | 1 or 2, up to 8.196 µs |
| the window kept, and each window under that calibration flagged | 1 or 2, up to 8.744 µs | 1 or 2, up to 8.744 µs | 1 or 2, up to 8.196 µs |

The first row reproduces the finding (17.3 µs and 16.5 µs in the review). The second is the review's fix alone. Its two late starts at −1% come from the trim levels: on a copy of the bench that printed the window ends, the offset started 1228 cycles into a window, lock fell 189 cycles later, sel_lo came 729 cycles after the start and sel_hi 1114 cycles after it. The window that ended 820 cycles after the start held the offset and 91 cycles of the low level and read 2032; the next one held the rest of the low level, all 388 cycles of the high level and the offset, and read 2036, 12 counts off, inside the threshold of 20. Only the third window read 2028 and raised the flag. A real band search moves the output further still, by whole bands at mid-window, so a window that holds part of the calibration measures the calibration rather than the offset.

## Fix

A calibration that software asks for (a write of recalibrate, or an NDIV write that changes N) still restarts the window, so that its search raises no flag. One that a loss of lock starts keeps the window running, and `fenring_ctrl` holds a bit, recovering, from the cycle after that start until the sequence reaches RUN or FAIL (the sequencer's new output calibrating, decoded from its state). `fenring_monitor` remembers whether recovering was high in any cycle of a window, and such a window raises mon_flag at its end whatever its count; MON and overflow still take the count. A 1% offset loses lock within about 260 cycles (155 to 259 in the bench) and the calibration takes at most about 1450 cycles, so it runs in the window in which the offset starts or in the next, and the flag rises at the end of one of them. The third row of the table is this logic; every earlier case of the bench reads and flags exactly as before, error_pct 0.0444 and flag_windows 2.

The cost is that with auto_recalibrate set every loss of lock raises mon_flag for the one or two windows the calibration runs in, even when the offset that lost lock, a slow slip of 0.1% for instance, was under 1%. The output does leave its target by more than 1% in those windows, on purpose, and software that sets auto_recalibrate learns of the recalibration from the flag and from the lost bit. The flag falls at the end of the first whole window in range after the calibration. In the logic bench's auto_recalibrate case the calibration ended and lock returned before the window end, so the flag was reported high for 0 cycles within the case.

The RTL grew by two registers (recovering and the monitor's disturbed bit) and the lint, synthesis and reset checks stay clean.
