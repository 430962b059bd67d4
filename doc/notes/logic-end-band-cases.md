# End-band margin not seen by the logic bench

The end-band rule fails the search when it ends at band 0 with the 128-cycle count more than 7 above 128, or at band 15 with it more than 7 below. No ring of the logic bench had an end band near that limit, so copies of the logic with the margin at 0 or at 20 counts passed every case.

The behavioural model now has an end-band ring that is scaled as a whole so that band 0 counts exactly 134 or 136 at N = 16, or band 15 exactly 122 or 120 at N = 31. A display added to the copies showed that the comparison read exactly those counts. With the margin at 0 the copy failed band_0_above_6 and band_15_below_6 (cal_fail where calibration should pass), and with the margin at 20 it failed band_0_above_8 and band_15_below_8 (lock where cal_fail was expected). The copies were run once and are not kept.
