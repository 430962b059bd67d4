# Gain-trim range under mismatch at ff

At ff, mismatch seed 5 gives a gain-trim count difference of 101 for 4.0 GHz (band 3, N = 16, Kvco 3.70 GHz/V against 2.70 in the nominal's band 0), above the top row of the trim table (94 to 99 for code 0), and 99 for 6.0 GHz, the table's last count, so fenring_ctrl would end its calibration in FAIL and raise cal_fail (schematic, `tclsh benches/mismatch.tcl ff bank`, run folder build/bench/mismatch-ff-1.5e-16, figures_bank.txt). The band steps, overlap and coverage of that seed are met.

## Cause

The count difference is Kvco/N over the 2/7 to 5/7 chord, and the table maps 38 to 99 counts onto the pump's 2.5 to 1 current range. At ff the nominal already counts 69 and 75 (codes 6 and 4), in the upper half of the table. Seed 5 offsets the ring's header `Nhead` 27.2 mV below its replica `Nrefhead` in the bias, which slows the whole ring and raises the gain in the band that the search picks, as at tt and ss (`doc/mismatch.md`). The 20 mV of the specification applies to every device whatever its size, so the 312-fin header pair carries the offset of a minimum device.

## Fix

Three ways are open, none of them made here:

1. Let the table's top row take every difference above 93 up to a bound that a working ring cannot reach, so that code 0 is used with the loop gain a few percent high. At 101 counts code 0 leaves Icp·Kvco/N about 4% above the design point (96.8 counts), well inside the ±24% that the model's rows budget for count, rounding and curvature. This changes `tools/trim_table.tcl`, its two generated tables and a logic bench case.
2. Widen the pump's trim range at the low-current end.
3. Give the header mirror more overdrive, which lowers the ring's sensitivity to the pair's offset and also narrows the spread of coverage and gain.

The first is the smallest and is proposed. Until one is made, the item stays open as `trim-range-mismatch`.
