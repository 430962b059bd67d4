# System bench ramp in a band it did not measure

`make doubled` on commit d6958d4 gave no ramp_lock_2x figure at ff. The system bench measures the tuning curves at five temperatures only in the bands that it expects the logic to choose for 4.0 and 6.0 GHz, read from the mid-window frequencies at -40 °C (bands 1 and 5 in that run). For the ramp at 6.0 GHz from -40 °C the logic, run through d_cosim, settled in band 4. Band 4's frequency at 0, 42.5 and 85 °C was then only estimated from its neighbours, and the bench refuses a ramp judged on estimated bands, so the row has no figure rather than a figure on an unmeasured curve.

Band 5 sits 6.32 GHz at mid-window at -40 °C with doubled loads, so 6.0 GHz lies close to the edge between bands 4 and 5, and the final comparison of the search can take either. With the nominal loads the same ramp settled in the band that the bench had measured.

The fix is for the bench to measure both neighbours of every expected band across the temperatures, or to measure again after the logic's choice is known, at the cost of one more sweep round. Until then the case stands in `signoff/pending` as doubled-ramp-ff. The ramps at 4.0 GHz at ff, and all four ramps at tt and ss with doubled loads, dropped no lock in the same run.
