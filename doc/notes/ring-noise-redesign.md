# Ring and bias sized for phase noise

The first ring (0.22 mW of ring and bias at ss) integrated to 4.4 ps rms from 10 kHz to 100 MHz inside a 6 MHz loop, more than the 2.5 ps that the jitter budget gives the oscillator and more than the 4 ps of the whole loop. The bias supplied most of that noise. Its devices feed the header's gate and reach the ring as noise in the rail current, to which the ring's frequency is directly sensitive (the rail's ISF is flat, with a dc term equal to its rms), and the 3 to 1 mirror multiplied their noise current by 9 in power. Flicker noise of the fully-on lvt device of the shaped share was the largest single source.

The ring now runs four times the first ring's current with every device and bank capacitor scaled by four, and the bias mirrors it at 1 to 1, so every bias device carries twelve times its first current. All voltages stay where they were, so the tuning curves, the drift shaping and the band steps carry over. The relative share of the fixed loads (wire, buffer input) falls, which widens the top of the range at ss.

## Attempts

All noise figures come from `make ring-noise CORNER=ss` (schematic, estimated from simulated sensitivities and the kit's default device noise) at the band and vctrl where the search puts 6.0 GHz. Jitter is the oscillator alone inside a second-order type-2 loop with a damping of 0.707. Range, overlap and drift come from the vco and drift benches run directly (`tclsh benches/vco.tcl CORNER`), schematic.

| attempt | change | band, vctrl at ss | ring and bias power at ss | L(1 MHz) 1/f^2, 1/f^3 | jitter, 6 and 8 MHz loop | worst source | pushing against tuning gain |
|---|---|---|---|---|---|---|---|
| 0 | first ring | 15, 0.300 V | 0.219 mW | -75.35, -75.60 dBc/Hz | 4.39, 3.70 ps | xbias.nshape_neg | 11.96 against 3.69 GHz/V (3.2 times) |
| 1 | ring and bank ×4, bias ×12 (mirror 1 to 1) | 14, 0.379 V | 1.407 mW | -84.38, -86.27 dBc/Hz | 1.51, 1.28 ps | xbias.nshape_neg | 12.65 against 4.54 GHz/V (2.8 times) |

Rows of attempt 1, from the vco and drift benches run directly and the loop and power benches through `signoff sim` (schematic). The first ring's figures are those of the README.

| row | limit | tt | ss | ff | first ring, tt / ss / ff |
|---|---|---|---|---|---|
| range_low (GHz) | at most 4.0 | 1.848 | 1.192 | 3.063 | 1.845 / 1.190 / 3.056 |
| range_high (GHz) | at least 6.0 | 11.55 | 7.560 | 18.41 | 10.90 / 7.172 / 17.25 |
| band_overlap (%) | at least 30 | 65.93 | 60.79 | 71.30 | 67.84 / 63.13 / 71.68 |
| range_low_2x (GHz) | at most 4.0 | 1.848 | 1.192 | 3.062 | 1.843 / 1.189 / 3.052 |
| range_high_2x (GHz) | at least 6.0 | 11.34 | 7.433 | 18.03 | 10.20 / 6.755 / 16.05 |
| band_overlap_2x (%) | at least 30 | 66.64 | 61.57 | 71.42 | 68.24 / 64.05 / 72.13 |
| divider_headroom (%) | at least 10 | ≥ 50 (ring top 9.634 GHz) | ≥ 50 (8.015 GHz) | ≥ 50 (11.19 GHz) | ≥ 50 |
| drift_low (V) | at least 0.15 | | 0.1888 | 0.3030 | 0.2022 / 0.3066 |
| drift_high (V) | at most 0.55 | | 0.4658 | 0.4445 | 0.4605 / 0.4474 |
| drift at mid-window (%) | budget 3 | | 5.96 | 1.69 | 5.8 / 1.7 |
| lock_typ (ns), slips | at most 500, 0 | 281.8, 0 | | | 217.8, 0 |
| lock_typ_2x (ns), slips | at most 500, 0 | 289.8, 0 | | | 257.8 |
| static_phase (ps), stretch | at most 15 | 6.78 (4.94 at 2x) | | | 3.55 |
| power (mW) | at most 20 | 2.390 at 5.998 GHz | | | 0.645 |
| area estimate (um2) | none | 18436 | | | 17110 |

The check runs of the loop bench at tt counted 20 output cycles in all 9 divider periods and moved vctrl up (1.05 mV, and 0.91 mV with doubled wire loads) against a divider 17 to 18 ps late. The loop at ss and ff was first run with this ring in a clean-clone `make check`, which locked in 153.8 and 265.8 ns with no slip. The power deck's open-loop start moved with the ring, so its preset vctrl is now 0.3709 V and its reference edge 2.744 ns.

Noise by group at ss and 6.0 GHz, L at 1 MHz (1/f^2 part, 1/f^3 part) in dBc/Hz:

| group | attempt 0 | attempt 1 |
|---|---|---|
| bias | -73.31 (-76.81, -75.87) | -84.52 (-87.97, -87.13) |
| header | -83.94 (-85.53, -89.09) | -90.21 (-91.92, -95.08) |
| pull-downs | -84.96 (-85.30, -96.18) | -90.88 (-91.25, -101.83) |
| pull-ups | -85.58 (-85.87, -97.41) | -91.47 (-91.79, -102.92) |
| thermal bound | -81.89 | -89.99 |
| FoM | 154.5 dB | 156.2 dB |

ISF at ss, 6.0 GHz, normalized to the charge that the rail delivers to one node in a cycle: ring node rms 1.14 and dc 0.58 in attempt 0, 1.21 and 0.59 in attempt 1; rail rms and dc 1.16 and 1.17.

## Supply pushing

Pushing is not reduced. At vctrl 0.35 V and tt, a DC operating point of the scaled bias gives a replica current of 1.378 mA that moves by 4.1 mA/V with the supply (3.0 per volt of its value): 2.86 mA/V from the fully-on share, whose gate is at VDD, 1.87 mA/V from the share at VDD/2, and -0.61 mA/V from the p half of the transconductor, whose source is at VDD. The tuning pair itself carries only 35 uA there. Both shaped shares are what cancels the ring's own drift, and neither has a gate voltage that does not follow the supply, because the design holds no reference. Bringing the pushing below the tuning gain needs a supply-independent gate voltage for the shaped share, or a subtracting branch whose supply slope matches theirs while its temperature slope is rebalanced, and both change the drift shaping that the drift rows rely on. Neither fits the timebox, so the redesign keeps the first bias's pushing, now reported by the ring noise measurement beside the noise (pushing_hz_per_v).

The redesigned ring at the other corners, from `::fenring::ringnoise::measure` alone (schematic, estimated), at the band that the search picks for 6.0 GHz at tt and near 5.2 GHz at ff:

| corner | band, vctrl | f0 | ring and bias power | L(1 MHz) 1/f^2, 1/f^3 | jitter, 6 and 8 MHz loop | tuning gain, pushing | CPU |
|---|---|---|---|---|---|---|---|
| tt | 10, 0.371 V | 6.006 GHz | 2.107 mW | -85.97, -85.76 dBc/Hz | 1.29, 1.08 ps | 4.48, 13.69 GHz/V | 130 s |
| ss | 14, 0.379 V | 5.918 GHz | 1.406 mW | -84.39, -86.28 dBc/Hz | 1.51, 1.28 ps | 4.54, 12.65 GHz/V | 111 s |
| ff | 3, 0.400 V | 5.217 GHz | 3.389 mW | -89.81, -88.25 dBc/Hz | 0.99, 0.83 ps | 4.22, 11.19 GHz/V | 142 s |
