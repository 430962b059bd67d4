# Ring frequency against the header pair's offset

The ring's current is the bias current mirrored 1 to 1 from the replica header `Nrefhead` in vco_bias to the ring header `Nhead`. Both carry the specification's 20 mV of threshold offset whatever their size, so the mirror error of a seed is the pair's offset times gm/I of the header. With the first pair (lvt, 42 nm, 312 fins, near threshold) an offset of 30 mV on `Nhead` moved band 0 at ff and mid-window by +20.7% and -22.0% (3.807 GHz nominal).

That spread meets the logic's end-band rule (`doc/logic.md`). At N = 16 the search ends in band 0 whenever band 0 runs above 4.0 GHz at mid-window, and the final comparison then refuses band 0 when it counts more than 135 in 128 reference cycles, that is above 4.250 GHz. At ff, seeds 3 and 4 put band 0 at 4.640 and 4.584 GHz (counts 148 and 146), so their calibration ends in cal_fail, although band 0 reaches 4.0 GHz lower in the window. The benches chose bands with `fenring::vcoband::search`, which lacked the rule, so no bench saw it. The search now applies the rule and fails with the error code FENRING CAL_FAIL, so a bench that would choose a band the logic refuses fails, and the mismatch bench counts such seeds at N = 16 and N = 24.

The same rule at N = 24 refuses band 15 when it counts fewer than 121, below 5.672 GHz. Before the bank's off units were pulled up to VDD, seed 7 at ss put band 15 at 5.618 GHz and failed there too. The pull-ups raised band 15 at ss by about 3.4% and left band 0 unchanged, because every unit of band 0 is switched in.

## Sensitivity by device

Change of band 0 at ff and mid-window for +20 mV on one device of vco_bias or ring, with the header pair of attempt 2 below (3.862 GHz nominal):

| device | change (%) |
|---|---|
| Nhead | +10.6 |
| Nrefhead | -9.1 |
| Nshape_pos | +3.4 |
| Ntap1, Ntap2 | -1.6, +1.7 |
| Nshape_neg, Ntune_n, Ntune_p, Nrefup | +1.2, +1.0, -0.6, -0.6 |
| each ring stage device | +0.9 to +1.1 |

Weighted by the seeds' draws, the pair gives +11.4% of seed 3's +17.5% and +14.8% of seed 4's +14.5%. A perfect pair would still leave about ±5% from the other devices.

## Attempts

Every figure is a schematic figure from the vco bench's loaded oscillator (`fenring::vcoband::run_groups`), one transient point at mid-window, with the seeds' alter lines of `fenring::mismatch::seed_alters` on all 60 devices of vco_bias, ring and the three banks. The probe runs are under build/probe of the working tree and were not kept as benches. The end-band part of the mismatch bench (`tclsh benches/mismatch.tcl C ends`) makes the same runs for the committed netlists. The limit columns are band 0 at ff at most 4.250 GHz for N = 16 and band 15 at ss at least 5.672 GHz for N = 24. Runs marked "before pull-ups" were made before the bank's pull-ups were merged, which changes only the ss band 15 figures.

| attempt | header pair | ff band 0, nominal | ±30 mV on Nhead | ss band 15, nominal | ff band 0, worst seed | ss band 15, worst seed | outcome |
|---|---|---|---|---|---|---|---|
| 0 | lvt, 42 nm | 3.807 GHz | +20.7 / -22.0% | 6.631 GHz | 4.640 GHz (seed 3) | 5.869 GHz (seed 7) | first design, seeds 3 and 4 fail at ff |
| 1 | lvt, 84 nm | 3.612 GHz | +17.0 / -18.2% | | | | vbp 46 mV lower, the ss sinks lose headroom |
| 1b | lvt, 168 nm | 3.288 GHz | +13.5 / -14.4% | 5.138 GHz before pull-ups | | | too slow at ss |
| 2 | slvt, 84 nm | 3.862 GHz | +15.5 / -17.0% | 6.579 GHz | 4.548 GHz (seed 3), 4.462 GHz (seed 4) | 5.990 GHz (seed 7) | kept, seeds 3 and 4 still fail at ff |
| 2b | slvt, 168 nm | 3.574 GHz | +12.1 / -13.1% | 5.624 GHz before pull-ups | | | too slow at ss |
| 3 | slvt, 84 nm, replica diode without Nrefup | 3.625 GHz | | 6.101 GHz | | | slower at both corners |
| 3b | slvt, 168 nm, replica diode without Nrefup | 3.380 GHz | | 5.544 GHz | | | too slow at ss |
| 4 | slvt, 84 nm, Nshape_pos 64 and Nshape_neg 28 fins | 3.690 GHz | | 6.140 GHz before pull-ups | 4.391 GHz (seed 3) | 5.520 GHz (seed 5) before pull-ups | both ends worse against their limits |

Attempt 2 keeps vbp within 6 mV of the first pair's (0.309 V at ff, band 0, mid-window), so the sinks of the transconductor keep their headroom and the tuning curves move by under 2%. It lowers the pair's share of a seed's error by about a quarter. Longer pairs (1, 1b, 2b) lower it further but need more gate drive, which pulls vbp down and starves the sinks at ss, and the replica without its pull-up copy (3, 3b) sets vbp at a header's gate voltage with a drain voltage unlike the ring header's, which lowers the mirror ratio at every corner.

Scaling one bias device by 1.25 moved the ratio of ss band 15 to ff band 0 (1.704 in attempt 2) to 1.704 (Ntune_n), 1.698 (Ntune_p), 1.684 (Nshape_pos), 1.656 (Nshape_neg) and 1.697 (Nrefup). With attempt 2's spreads of +17.8% at ff and -9.0% at ss, both end rules hold only above a ratio of 1.726, so no resizing of the bias alone clears both corners.

## Rows with the slvt pair

Schematic figures with the bank's off units pulled up to VDD, from `FENRING_JOBS=2 signoff sim signoff/fenring.toml BENCH --corner C --out build/try_BENCH_C`, which also runs the doubled wire load and the ff crossing at -40 °C and 0.665 V. The README's figures were made with the first pair and floating off units, so the change of a row is not the pair's alone.

| row | limit | ss | ss, 2x | ff | ff, 2x | ff, -40 °C, 0.665 V |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 1.191 | 1.191 | 3.129 | 3.128 | 2.784 |
| range_high (GHz) | at least 6.0 | 7.550 | 7.423 | 19.38 | 18.96 | 16.94 |
| band_overlap (%) | at least 30 | 57.16 | 57.96 | 69.84 | 70.01 | 66.69 |
| divider_headroom (%) | at least 10 | ≥ 10 | | ≥ 10 | | ≥ 10 |
| drift_low (V) | at least 0.15 | 0.2221 | 0.2313 | 0.2697 | 0.2700 | |
| drift_high (V) | at most 0.55 | 0.4506 | 0.4550 | 0.4854 | 0.4700 | |
| jitter (ps), an estimate | at most 4 | 1.707 | 1.672 | | | |

The drift at mid-window is 3.98% at ss and 3.34% at ff, against 5.64% and 1.69% in the README's run, so ff now exceeds the plan's 3% budget while its drift rows keep 120 and 65 mV. The model bench at ss gives a ring phase noise of -82.49 dBc/Hz at 1 MHz from 6.0 GHz (FoM 156.7 dB), bandwidth 8.41 to 10.19 MHz and peaking 0.84 dB, and the supply pushing is 12.51 GHz/V, as before, because the pair does not change how the bias current follows VDD. The CPU of the vco bench was 791 s at ss and 766 s at ff, of the drift bench 1007 s at ss and 736 s at ff, and of the model bench 616 s at ss, as the benches print it.

At tt the vco bench gives 1.870 to 11.94 GHz with 63.86% overlap and at least 10% of divider headroom (618 s of CPU), and 1.869 to 11.71 GHz and 64.66% with doubled wire loads. The model bench gives bandwidth 7.37 to 9.69 MHz and peaking 1.17 dB at tt, and 7.14 to 9.71 MHz and 1.67 dB at ff (7.07 to 9.67 MHz and 1.68 dB with doubled wire loads), with 214 and 234 s of CPU.

The bank part of the mismatch bench with this pair counts no failed calibration at ss and two at ff, both at N = 16 by the end-band rule (`doc/mismatch.md`).

## Band 0 lowered in the bank

Enlarging unit 14 alone would widen the step from band 1 to band 0 to about 17%, and with a band's span of about 0.23 in ln f at ss the overlap of those two bands would fall to about 27%, under the specification's 30%. The extra load is therefore spread over the five units that only the lowest bands switch in: units 10 to 14 take 11.7% of the band above instead of 10% (41.6, 46.8, 52.0, 58.4 and 65.4 fF, with one switch fin a femtofarad), so bands 4 to 0 each step about 1.7% wider and band 0 sits about 8% lower. The bands from 5 up, which hold the loop's presets at tt and ss, move only through the larger off switches of those units, by about 0.2% (band 8 at tt, where the loop's preset vctrl moved from 0.3518 to 0.3543 V at 0.79 per volt). The overlap of the widened steps at ss is about 50% by the same estimate.

The ends part of the mismatch bench at ff (`FENRING_JOBS=2 tclsh benches/mismatch.tcl ff ends`, schematic, 203 s of CPU) then gives band 0 at 3.543 GHz for the nominal and at most 4.172 GHz (seed 3, 133 counts) and 4.094 GHz (seed 4, 131 counts), so no seed is refused at N = 16 or N = 24, against seeds 3 and 4 at 145 and 142 counts before. Seed 3 keeps 2 counts (1.6%) to the rule.

## Status

The ring's sensitivity to the pair's offset is a quarter lower, and with band 0 lowered in the bank no seed of ten ends in cal_fail at ff, seed 3 with 2 counts to spare. The spread between ff and ss at mid-window comes in large part from the supply, because the bias current moves by about 3.0 per volt of its value with VDD (`doc/notes/ring-noise-redesign.md`) and ff runs 70 mV above ss. A bias whose shaped shares do not follow VDD would lower band 0 at ff and raise band 15 at ss together, and would also cure the supply pushing.
