# Mismatch draws of consecutive seeds

The pump bench draws each device's threshold offset with `fenring::pumpspur::draws`, which calls Tcl's `srand(seed)` and then two `rand()` a device for a Box-Muller pair. Tcl's generator is a multiplicative congruential one whose state after `srand(s)` is proportional to s, so the k-th uniform of seed s is s times a fixed constant, modulo one (`srand(1)` gives 0.13153779 first, `srand(2)` gives 0.26307558). Over the ten seeds 1 to 10 the draws of one device therefore lie on a lattice and are not independent.

The effect was found in the first detector run of the mismatch bench, which used these draws. The pfd's starving device `Nms` is the 19th device of the pump bench's list, and it drew +33.6, +23.8, +15.6, +4.4, +33.5, +23.5, +15.4, +5.8, +31.8 and +21.8 mV at seeds 1 to 10. The reset delay was shorter than without mismatch at every seed: the coincident pulses were 28.1 to 39.3 ps wide at all ten seeds against 41.0 ps (tt, schematic, `tclsh benches/mismatch.tcl tt` with every device of pfd and cp offset; its run folder, build/bench/mismatch-tt-1.5e-16, was overwritten by the rerun with the new draws). Among the first 20 devices of a list, the 19th is the one with all ten draws of one sign. The spread of a device over 400 seeds is still near 20 mV, so a check of the spread alone does not show the fault.

## Fix

The mismatch bench draws with `fenring::mismatch::draws`, a splitmix64 stream started from the seed, whose output mixes the state so that consecutive seeds give unrelated draws. Its tests in `tests/mismatch.test` hold its first outputs to the published splitmix64 values, check that each of the first five devices spreads by 20 mV with a mean near zero over 400 seeds, and that none of the first 20 devices draws one sign at all ten seeds 1 to 10, which the old draws fail at the 19th.

The seed numbers are still 1 to 10, but the mismatch bench's seed n no longer has the pump bench's offsets. The pump bench keeps `fenring::pumpspur::draws`, because changing it changes every deck of that bench, and its spur figures come from the lattice draws. Moving the pump bench to `fenring::mismatch::draws` is a one-line change in `benches/pump.tcl` (the draws call in the seed loop) and is proposed for it.
