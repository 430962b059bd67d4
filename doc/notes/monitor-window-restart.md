# Monitor flag raised by a recalibration

In the first design the monitor window restarted only after an NDIV write that changed N. A write of recalibrate at the same N let the band search run inside a counting window, and the output, which leaves its target during the search, raised mon_flag for one window although nothing was wrong. The monitor bench's case recalibrate (output 10% low for 7 µs after the write) reads MON 3010 against 3072 with the flag set on a copy of the logic built that way.

The window now restarts at every start of calibration (the same restart that the sequencer takes: an accepted NDIV write that changes N, a write of recalibrate, or a loss of lock with auto_recalibrate set), and its first window only takes the starting count. The case passes with MON 3072 and no flag. A write of enable after the logic was disabled still starts calibration inside a window, as `doc/logic.md` says.
