# Gain-trim range under mismatch at ff

At ff, mismatch seed 5 gives a gain-trim count difference of 101 for 4.0 GHz (band 3, N = 16, Kvco 3.70 GHz/V against 2.70 in the nominal's band 0), above the top row of the trim table (94 to 99 for code 0), and 99 for 6.0 GHz, the table's last count, so fenring_ctrl would end its calibration in FAIL and raise cal_fail (schematic, `tclsh benches/mismatch.tcl ff bank`, run folder build/bench/mismatch-ff-1.5e-16, figures_bank.txt). The band steps, overlap and coverage of that seed are met.

## Cause

The count difference is Kvco/N over the 2/7 to 5/7 chord, and the table maps 38 to 99 counts onto the pump's 2.5 to 1 current range. At ff the nominal already counts 69 and 75 (codes 6 and 4), in the upper half of the table. Seed 5 offsets the ring's header `Nhead` 27.2 mV below its replica `Nrefhead` in the bias, which slows the whole ring and raises the gain in the band that the search picks, as at tt and ss (`doc/mismatch.md`). The 20 mV of the specification applies to every device whatever its size, so the 312-fin header pair carries the offset of a minimum device.

## Fix

Three ways were open:

1. Let the table's top row take every difference above 93 up to a bound, so that code 0 is used with the loop gain a few percent high.
2. Widen the pump's trim range at the low-current end.
3. Give the header mirror more overdrive, which lowers the ring's sensitivity to the pair's offset and also narrows the spread of coverage and gain.

The first is made. Code 0 now takes differences from 94 to 108 (`tools/trim_table.tcl`, `model/trim_table.txt`, `rtl/fenring_trim_table.sv`). At 108 counts code 0 leaves Icp·Kvco/N 12% above the design point of 96.8 counts, half of the ±24% that the model's rows budget for count, rounding and curvature, and a difference above 108 still ends in cal_fail. At 101 counts the excess is 4%. The logic bench holds a ring of 1.34 per volt, which counts 102 at N = 20 and must calibrate to code 0 and lock (cold_high_gain_n20), and one of 1.60 per volt, which counts 122 and must end in cal_fail (fail_gain_above_table).

The third is made in part. The header pair is now slvt at 84 nm, which moves the ring about a quarter less for the same offset (`doc/notes/ring-header-offset.md`).
