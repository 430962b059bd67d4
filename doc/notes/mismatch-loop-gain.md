# Loop gain under mismatch

The gain trim counts Kvco alone, so it cannot see the pump. With 20 mV on every device the pump's up and dn currents of one seed can differ by a factor of two, and at a lock point only the leading pulse's width moves with phase. The loop's gain is then the leading side's current times Kvco, and a seed whose leading side is weak leaves the bandwidth row.

The mismatch bench's gain part (`tclsh benches/mismatch.tcl C gain`, `doc/mismatch.md`) follows each of ten seeds through its own calibration, with the seed's offsets on the detector, pump, ladder, ring, bias and bank, and feeds the phase-domain model with the schematic measurements of the seed. At every N from 16 to 24 (branch h-mismatch, model fed with schematic block measurements):

| corner | nominal bandwidth (MHz) | seeds' bandwidth (MHz) | nominal peaking (dB) | seeds' peaking (dB) | seeds in cal_fail |
|---|---|---|---|---|---|
| tt | 8.51 to 9.78 | 4.85 (seed 1) to 11.08 (seed 2) | 1.07 | 1.53 (seed 1) | 6, 7 |
| ss | 8.69 to 9.39 | 5.84 (seed 1) to 10.24 (seed 2) | 0.82 | 1.04 (seed 1) | 6, 7, 8 |
| ff | 8.55 to 9.49 | 4.65 (seed 1) to 11.59 (seed 2) | 1.48 | 2.28 (seed 1) | 6, 7 |

The gain part takes Kvco at each lock from the parabola through the ladder's three levels. At the nominal's lock for N = 22 a central difference of 20 mV gives 3.61, 3.86 and 3.63 GHz/V at tt, ss and ff against 4.30, 3.82 and 4.74 from the parabola, because the tuning curves flatten in the middle of the window at tt and ff. The bandwidths above are therefore high at tt and ff by up to about a fifth, and the peaking low.

## Cause

Seed 1's dn source gives about half the current of its up source (15.2 against 33.2 uA at ff, N = 20). The pump adds charge at zero error, so the loop settles with the divider 92 ps ahead and only the dn pulse moves with phase. The trim read this seed's high Kvco (5.2 GHz/V) and chose code 2, which leaves the dn current at 15.2 uA, and the loop runs at 4.65 MHz with 2.28 dB of peaking. Seeds 3 and 9 show the same with the other side or a smaller margin (5.74 MHz at ff for seed 3, whose up source is the weak one).

Seeds 6 and 7, and seed 8 at ss, run fast rings. Each target then falls in a low band where Kvco is 1.9 to 2.8 GHz/V, and the count difference of 31 to 37 lies below the trim table's first row (38), so the logic ends in cal_fail. At ff seeds 6 and 7 also refuse band 0 by the end-band rule at 4.0 GHz.

## Fix

Not made yet. The trim must set the product that fixes the loop's gain, the leading side's current times Kvco, on the loop's own pump, with a trim range of about 5 to 1 so that the low-gain seeds stay inside the table. The gain part reads the trim law and rule from `tcl/tuning.tcl`, so it follows a new trim without change, and its rows (bandwidth_low_mismatch, bandwidth_high_mismatch, peaking_mismatch and calibration_mismatch) stay open until then.
