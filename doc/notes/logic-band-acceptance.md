# Band acceptance measured in log frequency

With the model's drift raised to 3% over the junction range, cold_slow_n18 failed: the search chose band 11 where the bench expected band 12. At 125 °C the two bands count 120.22 and 134.17 over 128 cycles against a target of 128, so band 12 is nearer by 1.6 counts. Each count of the final comparison can be up to one edge off, and the logic read both as 7 from the target and kept the lower band on the tie.

The logic behaved as designed. The bench judged a neighbour in log frequency (half the step between the bands plus 1/128), while the comparison works on linear counts, and band 11 missed by 0.00002 in the log. The bench now judges in counts: a neighbour passes when its distance from 128 lies within one count of the mean distance of the two bands, which is the resolution of the comparison. The expected band is also taken in counts.
