# End-band count at the comparison's worst start

The mismatch bench judged an end band by floor(128·f/target), the count of a comparison that starts just after a divider edge. The logic's final comparison is the difference of two samples of a free-running counter 128 reference cycles apart, so a band holding x edges in the window counts floor(x) or floor(x) + 1 by the start's phase. Band 0 at 4.23 GHz holds 135.36 edges for 4.0 GHz. The bench passed it at 135, while the logic refuses it on about a third of starts, where it counts 136.

The bench now judges band 0 at its higher count and band 15 at its lower, since the rule refuses band 0 on a high count and band 15 on a low one (`fenring::mismatch::compare_counts` and `fenring::mismatch::end_band`). The band search of the bank and gain parts applies the same rule (`fenring::mismatch::search`), and the gain part judges every seed's trim count against the table in sign-off (row calibration_mismatch). The tests in `tests/mismatch.test` hold the 135.36-edge case, an exact fit of 135 edges, band 15 at 120.96 and 121.0 edges, and both orders of a passing and a refused band 0.
