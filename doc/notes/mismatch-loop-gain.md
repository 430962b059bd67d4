# Loop gain under mismatch

The gain trim counts Kvco alone, so it cannot see the pump. With 20 mV on every device the pump's up and dn currents of one seed can differ by a factor of two, and at a lock point only the leading pulse's width moves with phase. The loop's gain is then the leading side's current times Kvco, and a seed whose leading side is weak leaves the bandwidth row.

The mismatch bench's gain part (`FENRING_JOBS=2 nice -n 10 tclsh benches/mismatch.tcl C gain`, `doc/mismatch.md`) follows each of ten seeds through its own calibration, with the seed's offsets on the detector, pump, ladder, ring, bias and bank, and feeds the phase-domain model with the schematic measurements of the seed. Kvco at each lock is the local slope from two runs of the seed's ring 20 mV either side of it (`doc/notes/kvco-local-slope.md`). At every N from 16 to 24 (model fed with schematic block measurements, run folders build/bench/mismatch-C-1.5e-16), with the figures of the earlier runs, which read Kvco from the parabola through the ladder's levels, in parentheses:

| corner | nominal bandwidth (MHz) | seeds' bandwidth (MHz) | nominal peaking (dB) | seeds' peaking (dB) | seeds in cal_fail |
|---|---|---|---|---|---|
| tt | 7.06 to 9.69 (8.51 to 9.78) | 4.41 (seed 1) to 10.36 (seed 8); before 4.85 (seed 1) to 11.08 (seed 2) | 1.20 (1.07) | 1.64 (seed 1; 1.53) | 6, 7 |
| ss | 7.88 to 9.93 (8.69 to 9.39) | 5.54 (seed 1) to 9.98 (seed 10); before 5.84 (seed 1) to 10.24 (seed 2) | 0.87 (0.82) | 1.07 (seed 1; 1.04) | 6, 7, 8 |
| ff | 6.59 to 8.04 (8.55 to 9.49) | 4.01 (seed 1) to 9.83 (seed 8); before 4.65 (seed 1) to 11.59 (seed 2) | 1.76 (1.48) | 2.56 (seed 1; 2.28) | 6, 7 |

The parabola read Kvco up to 31% above the local slope at the nominal's locks at ff (4.74 against 3.63 GHz/V at N = 22), because the tuning curves flatten in the middle of the window, so the earlier figures were high by up to a fifth and the peaking low. The nominal's lowest bandwidths now lie within 0.06 MHz of the model bench's at tt and ff (7.06 against 7.11 MHz, 6.59 against 6.62 MHz). At ss the nominal's lowest is 7.88 MHz at N = 17, where the model bench gives 8.51 MHz with the same Kvco (2.72 GHz/V), because the ladder's own levels give a count difference one higher (51 against 50) and the trim one code lower (10 against 11). The trim still reads the parabola, as the logic does.

## Cause

Seed 1's dn source gives about half the current of its up source (15.3 against 33.3 uA at ff, N = 23). The pump adds charge at zero error, so the loop settles with the divider 92 ps ahead and only the dn pulse moves with phase. The trim read this seed's high Kvco (6.0 GHz/V on the parabola, 5.0 GHz/V locally) and chose code 2, which leaves the dn current at 15.3 uA, and the loop runs at 4.01 MHz with 2.56 dB of peaking. Seeds 3, 5 and 9 show the same with the other side or a smaller margin (4.89 MHz at ff for seed 3, whose up source is the weak one, 4.90 MHz for seed 5 and 5.47 MHz for seed 9).

Seeds 6 and 7, and seed 8 at ss, run fast rings. Each target then falls in a low band where Kvco is 1.9 to 2.8 GHz/V, and the count difference of 31 to 37 lies below the trim table's first row (38), so the logic ends in cal_fail. At ff seeds 6 and 7 also refuse band 0 by the end-band rule at 4.0 GHz.

## Fix

Not made yet. The trim must set the product that fixes the loop's gain, the leading side's current times Kvco, on the loop's own pump, with a trim range of about 5 to 1 so that the low-gain seeds stay inside the table. The gain part reads the trim law and rule from `tcl/tuning.tcl`, so it follows a new trim without change, and its rows (bandwidth_low_mismatch, bandwidth_high_mismatch, peaking_mismatch and calibration_mismatch) stay open until then.
