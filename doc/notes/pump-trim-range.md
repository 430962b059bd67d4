# Pump trim over 5 to 1 on a fixed-drop tapped reference (not adopted)

A pump trim of 15 uA times 5^(code/15) at tt, 5 to 1 in steps of 11.3%, with a gain-trim table of count differences from 24 to 143, was designed and run on every bench below, and was not adopted. The present 2.5 to 1 trim is filled by the Kvco count alone (38 to 108 counts), so a fast mismatch seed whose target falls in a low band counts 31 to 37 and ends in cal_fail (seeds 6 and 7, and 8 at ss, in `doc/mismatch.md`). The wider trim removed every cal_fail at the trim table, but it moved two rows that are met today. bandwidth_high_mismatch rose to 14.35 MHz at tt and 16.44 MHz at ff against 12 MHz, because a seed with a fast ring trims to the low codes, where a threshold offset moves the mirrors' current most, and the gain trim counts Kvco alone. end_band_mismatch_n24 refused one seed at ss, on oscillator offsets that the 30 new pump devices re-dealt. The trim's range therefore waits for the measurement of the leading side's current (`doc/notes/trim-leading-side-method.md`), which would see the pump's share of that error. The design, its figures and the causes are kept here for that work. The netlist, the table and the logic bench of this attempt are not in `ip/`, `rtl/` or `benches/`.

## Design

The reference amplifier holds the selected tap of a resistor string half a VDD under vdd, against the midpoint of a divider of two 100 kohm resistors. The reference sink (Nref) draws its current through the resistance above that tap and a four-level tree of 16-fin slvt NMOS switches. A second tree of minimum PMOS switches carries the tap's voltage to the amplifier and no current, so the drop across the current tree (about 45 mV at code 15 and ss) stays out of the current. The resistance above tap k is 0.35 V over 3.75 uA times 5^(k/15), 93.3 to 18.7 kohm, and the dn sink is four times Nref. Because the drop is the same at every code, the offset of the amplifier's pair scales every code by one factor, which is what lets a current counted at one code carry to another (`doc/notes/trim-leading-side-method.md`). The former ladder put the offset against 120 mV at code 0 and 300 mV at code 15.

In the table, code k takes the differences from the count of code k + 1/2 to that of code k - 1/2 around the design point (36 uA at 0.7 per volt, 53.76 counts). Each end code takes one whole step beyond its own count: code 0 from 123 to 143 and code 15 from 24 to 27, so the loop gain is at most one step off there, and a difference outside the table marks a broken loop.

The codes switch no segments in or out. Every mirror carries the whole range, so the ratio between neighbouring codes moves smoothly with the seed and never steps where a segment joins. The cost is overdrive at code 0, where the mirrors run at a fifth of their code 15 current.

## Attempts

Every figure here is from the schematic, with the commands named. Screening points are operating points of the pump alone with one output switch on and vctrl held by a source (not committed).

### First attempt: wide switches

Values: Nref 1 fin at 42 nm, dn sink 4 fins at 42 nm, up source 4 fins, up switches 64 fins, replica bound 50 kohm. At ss and 0.55 V the up current fell 20% below dn at code 8 and 47% at code 15 (screening, 33.3 against 53.9 uA), and at 0.15 V the dn sink lost 39% of its code 15 current to its drain voltage.

The up source was then widened to 6 fins and the replica's bound raised to 80 kohm, the sinks moved to 84 nm at the same ratio of width to length (dn sink 8 fins, Nref 2), and the dn switches doubled to 12 fins. At ss and 0.55 V the up current then fell 9.9% below dn at code 8 and 17% at code 11. The pump bench (`FENRING_JOBS=2 nice -n 10 tclsh benches/pump.tcl C`) gave a spur of -64.89 dBc at ss (223 s of CPU) and -42.98 dBc at ff (272 s), against -75.87 and -56.93 dBc before, and the worst static phase under mismatch reached -274.1 ps at ff (seed 1, 0.3675 V), with skews of up to 169 ps.

Cause: the skew is the charge that each switching moves between the dump node and vctrl. When a switch turns on, its source node (px or nx) swings from the dump's voltage to vctrl's, and the dump buffer's offset times that node's capacitance goes into the filter every cycle. The 64-fin up switches and 12-fin dn switches doubled that capacitance. Fix: the switches went back to 32 and 6 fins. With 64 fins the switch took only 9 mV of the 115 mV at ss and 0.55 V, so the wider switch bought almost none of the up source's headroom.

### Second attempt: the final design of this trim

Values: up source 6 fins (slvt, 21 nm), up switches 32 fins, dn sink 8 fins (lvt, 84 nm), dn switches 6 fins, Nref 2 fins (84 nm), replica bound 80 kohm, fixed drop VDD/2. The stretch of the resistors for the error of the amplifier and mirrors at tt runs from +0.7% at code 0 to -2.2% at code 15, after which the screening point at tt and 0.35 V gives 15.00, 31.80 and 74.94 uA at codes 0, 7 and 15.

The pump characterisation (`nice -n 10 tclsh benches/pump_char.tcl C build/pumpchar-C`) gives the current of every code at 0.35 V:

| code | ss up / dn (uA) | ff up / dn (uA) |
|---|---|---|
| 0 | 11.72 / 12.00 | 19.68 / 19.28 |
| 3 | 16.19 / 16.46 | 27.05 / 26.65 |
| 7 | 24.75 / 25.04 | 41.40 / 41.00 |
| 8 | 27.47 / 27.76 | 46.03 / 45.63 |
| 11 | 37.17 / 37.54 | 63.19 / 62.79 |
| 15 | 52.84 / 53.62 | 95.30 / 95.04 |
| code 15 over code 0, dn | 4.47 | 4.93 |
| least and greatest step, dn | 1.085, 1.111 | 1.107, 1.114 |

| figure | ss | ff |
|---|---|---|
| up/dn mismatch at 0.15 V, codes 0, 10, 15 | -0.3%, +4.2%, +9.3% | +1.7%, +1.9%, +4.7% |
| up/dn mismatch at 0.35 V, codes 0, 10, 15 | -2.3%, -1.0%, -1.5% | +2.0%, +0.7%, +0.3% |
| up/dn mismatch at 0.55 V, codes 0, 10, 15 | -0.0%, -16.2%, -32.1% | +2.6%, -0.1%, -2.7% |
| leakage in hiz / idle (nA) | -1.17 / -0.38 | -1.21 / -0.03 |
| reset delay, complement skew (ps) | 45.4, 6.1 | 38.0, 3.4 |
| PFD and pump power in lock, code 10 (uW) | 75.7 | 136.4 |
| charge slope over +-20 ps at code 10 (uA), worst deviation from a line | 33.4, 2.5% | 56.5, 7.0% |
| CPU (s) | 446 | 404 |

The top codes at ss fall short of 5 to 1 (4.47), because at 53 uA the dn sink and Nref lose overdrive to their drain voltages. At ss and 0.55 V the up source works in triode with about 0.1 V across it, and up falls 16.2% under dn at code 10 and 32.1% at code 15.

The pump bench (`FENRING_JOBS=2 nice -n 10 tclsh benches/pump.tcl C`, run folders build/bench/pump-C-1.5e-16) with the codes that its calibration picks:

| figure | ss | ff |
|---|---|---|
| calibrated trim | 7 | 6 |
| spur, worst seed (dBc) | -72.97 | -53.68 |
| nominal static phase at 0.15 V / mid / 0.55 V (ps) | -7.04 / -4.24 / +2.66 | -2.46 / -0.69 / -2.67 |
| nominal up / dn at 0.55 V (uA) | 25.99 / 25.59 | 38.09 / 37.92 |
| worst static phase over the seeds (ps) | -75.4 (seed 9, 0.15 V) | -125.8 (seed 1, 0.3675 V) |
| largest skew over the seeds (ps) | 59.1 | 89.2 |
| weakest seed's least share of the nominal current | 59.9% (seed 1, dn, 0.55 V) | 43.1% (seed 1, dn, 0.55 V) |
| leakage in hiz with the preset ladder (nA) | -8.64 | -0.64 |
| release charge in two cycles (fC) | 0.66, 0.68 | 1.12, 1.13 |
| lock residual (%) | 1.71 | 0.26 |
| CPU (s) | 231 | 291 |

Before this change the bench read -75.87 and -56.93 dBc, a nominal static phase of +10.99 ps at ss and 0.55 V, skews of up to 77 ps at ff, a weakest share of 54%, -8.80 nA and release charges of 0.55, 0.58 fC (ss) and 0.99, 1.01 fC (ff). At ss and 0.55 V the nominal now settles 2.66 ps off with up and dn within 1.6% at the calibrated code 7, which answers finding 39 for the codes that the nominal uses. Above code 10 the up current still falls more than 16% short there, so at ss the lock points of those codes must stay below 0.55 V. The spur at ff is 3.3 dB above the former figure and 18.7 dB inside the limit. The release charge is larger because the check runs at code 10, which now gives 43.9 uA at tt against 36.8 uA. The seeds are new dies for the pump bench too, because the pump's device list changed, so the weakest share is a figure over ten other draws.

The model bench (`FENRING_JOBS=2 nice -n 10 tclsh benches/model.tcl C`, model fed with the schematic block measurements of the same run) calibrates to codes 8 and 9 at ss and 5 and 6 at ff:

| figure | ss | ff |
|---|---|---|
| bandwidth (MHz) | 8.394 to 9.254 | 7.825 to 8.783 |
| peaking (dB) | 0.839 | 1.567 |
| peaking with the trim one code off (dB) | 0.897 | 1.684 |
| jitter, an estimate from simulated sensitivities and device noise (ps) | 1.743, pump 0.275 | not held |
| CPU of the model part (s) | 230 | 111 |

Before, the sign-off run read 8.612 to 9.356 MHz and 0.827 dB at ss, and 7.481 to 8.879 MHz and 1.614 dB at ff.

At the two cold crossings of 0.665 V (`FENRING_JOBS=2 nice -n 10 signoff sim signoff/fenring.toml model --corner C --at temp=-40 --at vdd=0.665`) the model gives 6.439 to 9.283 MHz, 0.980 dB and 1.053 dB one code off at ss, and 6.295 to 8.727 MHz, 1.818 dB and 1.952 dB one code off at ff, against 6.516 and 6.571 MHz before for bandwidth_low_cold_low_supply. A step of 11.3% moves the loop further than one of 6.3%, so the peaking with the trim one code off at the fast and cold crossing keeps only 0.048 dB of the 2 dB. The bench exits with an error at both crossings, because it measures the ring's noise only at the corner's own temperature and so prints no jitter there. The whole pump bench with this trim (`signoff sim signoff/fenring.toml pump --corner C --at ...`) ran at the five crossings, and every release put charge of the right sign into the filter in both cycles and every seed locked:

| crossing | spur (dBc) | release charge (fC) | CPU (s) |
|---|---|---|---|
| slow and cold | -56.65 | 0.61, 0.62 | 398 |
| passives against transistors, fast | -50.67 | 0.64, 0.68 | 280 |
| fast and hot at low supply | -68.30 | 1.04, 1.04 | 259 |
| fast and cold at low supply | -53.39 | 0.99, 1.00 | 250 |
| passives against transistors, slow | -76.15 | 0.94, 0.95 | 222 |

The mismatch bench's gain part at ss (`FENRING_JOBS=2 nice -n 10 tclsh benches/mismatch.tcl ss gain`, 441 s of CPU) read count differences of 33 to 70 at every seed and N, inside the table, and no seed ended in cal_fail at the trim. Seed 2 ended in cal_fail at N = 24 at the end band, because its band 15 counts 118 for 6.0 GHz against the rule's 121. The loop's single draw stream runs over the pump's devices before the oscillator's, so the 30 devices of the current tree give every oscillator device of a seed a new offset. Seeds 1 to 10 are therefore new dies, and the fast rings of the former seeds 6, 7 and 8 are not among them. Their count differences of 31 to 37 fall in rows 13 to 11 of the new table. The ends part (`FENRING_JOBS=2 nice -n 10 tclsh benches/mismatch.tcl C ends`, 111 s of CPU each) refuses no end band at ff and band 15 of seed 2 at ss. The lowest bandwidth was 5.225 MHz (seed 7, N = 18, its dn current of 14.62 uA leading), the highest 11.962 MHz (seed 2) and the highest peaking 1.113 dB.

At tt (587 s of CPU) and ff (504 s) every seed calibrated at every N, with differences of 42 to 84 and 52 to 102, so calibration_mismatch counts no seed there. Seed 2 misses bandwidth_high_mismatch with 14.352 MHz at tt (N = 22) and 16.436 MHz at ff (N = 24). Its ring has 40% more gain than the nominal's, the trim picks codes 2 and 3, and its pump gives 43 to 47 uA there, about 1.8 times the nominal's at those codes, because the offset between Nref and the sinks moves the current most at a fifth of the top current (1.79 times the nominal's dn current at code 0 and 1.16 at code 15 in the screening points at ff). The gain trim counts Kvco alone and cannot see the pump, so this waits for the measurement of the leading side's current. Seed 1 (dn 18.91 uA against 45.17 uA up at ff, dn leading) gives the lowest bandwidth, 4.249 MHz at tt and 3.996 MHz at ff, and the highest peaking, 1.685 dB at tt and 2.564 dB at ff.

### Screens not taken

The dn sink at half its width (4 fins at 84 nm, twice the overdrive) raised the weakest seed's dn current at code 6 and ff from 43% to 59% of the nominal, but it took the code 15 current at ss and 0.35 V from 53.5 to 42.6 uA, so the top of the range was lost. The up source at 4 fins left the seeds' spread of up current unchanged at ff (2.5 to 2.9 times the nominal at code 0 for seeds 9 and 10 either way), because those seeds' replica midpoint sits about 50 mV off vctrl and their output devices differ from the replica's, and it cost 7 points of up current at ss and 0.55 V. Neither was taken.

## Ratio between codes under mismatch

Screening points of every code over ten seeds (the pump alone, each side switched to vctrl at mid-window, schematic) give the ratio of neighbouring codes and of code 15 to code 0:

| corner | nominal step | steps over the seeds | code 15 over code 0, nominal | over the seeds |
|---|---|---|---|---|
| ss, 0.3325 V | 1.081 to 1.111 | 1.051 to 1.154 | 4.38 (up), 4.43 (dn) | 2.65 to 7.85 |
| ff, 0.3675 V | 1.107 to 1.113 | 1.060 to 1.185 | 4.89 (up), 4.90 (dn) | 2.58 to 11.2 |

Each seed's steps lie within 0.04 of each other over the 15 steps (seed 3, up, ss), so the ratio between neighbouring codes moves smoothly with the seed and never jumps where a segment joins. Over the whole range the ratio spreads, because a threshold offset moves a mirror's current by more at a fifth of the current, and the weakest seeds are those whose offset takes the dn sink near threshold at code 0 (seed 1, 5.5 uA at ss against 11.9 uA). A measurement of the leading side's current at one code carried to another must allow for that spread, which grows with the distance between the two codes, by up to 7% a code at the worst seed (seed 1, dn, ff). A mirror that kept its overdrive over a 5 to 1 range would need its width switched with the code, which puts the offset of a new device into the ratio at every switching point.
