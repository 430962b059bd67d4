# Drift figure cut off at the window's edge

The drift bench dropped every point of a tuning curve where the ring did not run, and returned the nearest sampled voltage for a target that lay beyond the running points. A ring that stopped at 0.10 V in the chosen band therefore gave vctrl_low_v = 0.15 V for a target that really needed less, and the row read exactly its limit instead of failing.

The control voltage a target needs is now found by `::fenring::tuning::needed` in `tcl/tuning.tcl`. A point inside the window (0.15 to 0.55 V) where the ring does not run is an error, and so is a target outside the running points. Points outside the window where the ring does not run are still dropped, because they only shorten the curve, and a target they would have served then fails as off the curve. The bench collects every such failure, prints each with its band, temperature, target and the end it was chosen at, and then fails. The lowest and highest of the remaining figures are picked by `::fenring::tuning::extremes`, whose tests give the records in both orders. `tests/tuning.test` holds the cases.
