# Pump under threshold mismatch

With the independent seeds of `tcl/mismatch.tcl` (20 mV one sigma on every device of pfd and cp) the first pump left a seed with its up source nearly off (pump-spur-bench.md, under "Independent seeds"), and no phase of the divider balanced its charge. This note records the redesign of the pump's bias and the three attempts that led to it.

The screening deck is an operating point of the pump alone with both outputs switched to vctrl, which a source holds at 0.15, 0.35 and 0.55 V, and every seed's alter lines before it (schematic, tt unless given). The up and dn currents are those of the two output switches. A seed's draws depend on the device list, so the seeds of different attempts, and those of the pump bench, which draws for pfd as well, are not the same draws.

## Where the current went

The first pump ran every mirror that sets a current near threshold: the up source at 32 fins and the dn sink at 16 fins for 20 to 50 uA, the reference diode at 8 fins, and the replica amplifier's loads at about 1 uA in two fins. Near threshold 20 mV of offset changes a current by about 1.8 times, and the operating point of the first pump at code 0 gave these seeds:

| seed | 0.15 V: up / dn (uA) | 0.35 V: up / dn (uA) |
|---|---|---|
| nominal | 18.35 / 18.34 | 20.25 / 20.23 |
| 3 | 2.43 / 27.16 | 3.17 / 30.48 |
| 4 | 70.91 / 5.26 | 74.71 / 5.71 |
| 9 | 0.67 / 15.10 | 7.56 / 16.59 |

Three mechanisms add up. Each output device differs from its replica by the offsets of two devices, so the output currents move apart even when the replica is balanced. The replica amplifier's offset moves the replica's midpoint off vctrl, and near 0.15 V it drove the midpoint to the rail (seed 9), which leaves the up source off. And the reference amplifier's pair offset, 28 mV one sigma between two devices, adds straight to the 60 mV that code 0 puts across Rref, so a seed can lose most of its reference current, after which every mirror runs further below threshold.

## First attempt: mirrors with overdrive

The sources, replica sources and reference diode were resized to 5 to 12 uA a fin at 42 nm (up source 4 fins, dn sink 4, reference diode 2). There 20 mV moves a current by 17 to 25 % instead of 80 %. The nominal stayed balanced (20.16 / 20.14 uA at 0.55 V), but seeds still collapsed: seed 3 gave 3.94 / 19.85 uA at 0.15 V and seed 9 gave 0.13 / 16.99 uA, with the replica midpoint driven to 1 mV. The amplifiers, not the mirrors, now set the worst seeds.

## Second attempt: a bounded replica amplifier

The gate of the up sources (pbias) was tied through 30 kohm to the gate of a PMOS diode (pmain) that carries a copy of the reference current, so the replica amplifier steers pbias by at most its output current times the resistor. No offset of the amplifier can then turn the up source off. The worst seed was still far out, 2.02 / 10.81 uA at 0.15 V (seed 3 of the new draws), because its reference amplifier's pair drew +27.9 and -9.8 mV against 60 mV across Rref, so the whole pump ran on about 60 % of the nominal reference current and its mirrors nearer threshold.

## Third attempt: a larger reference drop

The reference amplifier now drives nbias, the gate of the reference sink, whose drain is the foot of Rref, so the drop no longer has to leave room for a pass device and a diode below it. Rref is 12 kohm and carries 120 to 300 mV over the codes, twice the former drop. The amplifier's lvt pair keeps its tail under nbias at code 0 (tap at 0.58 V) and above ground at code 15 (0.38 V), and its one-fin slvt loads leave room for the pair at the top of that range.

Two changes followed from the corners. At ss and 0.55 V the up source works in triode with about 0.1 V across it, and with 4 fins at 42 nm it fell 15 % short of the sink at code 10 even with pbias pulled down to 56 mV and no bound. The up sources are now slvt at 21 nm, whose doubled W/L gives more current in triode at the same gate voltage, and the up switches have 32 fins instead of 16, which halves the drop in front of the source. The bound was raised to 50 kohm, 100 to 200 mV of reach.

The operating points at code 7 over ten seeds then gave no current under 8 uA at tt and ss, and the largest ratio of up to dn current was 3.2 (seed 4, tt, 0.35 V: 50.10 / 15.75 uA). That seed's output devices differ from their replicas by 57 mV on the up side and 67 mV on the dn side, both about 2.5 sigma, which no bias can hide.

The ladder was then stretched by the error of the new reference at tt (-0.3 % at code 0 to +7.2 % at code 15), after which every code lies within 0.4 % of 20 uA times 2.5^(code/15) at tt.

## Results

Figures of the pump bench (`FENRING_JOBS=2 tclsh benches/pump.tcl C`, schematic, transistors, run folders build/bench/pump-C-1.5e-16). The weakest seed is the one whose up or dn current is the least share of the nominal's, and the currents are those between pulses in lock.

| corner | point | spur, worst seed (dBc) | spur, no mismatch (dBc) | static phase, nominal (ps) | static phase, worst seed (ps) | current mismatch, worst seed (%) | weakest seed: up / dn (uA), share of nominal | nominal up / dn (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.15 V | -66.82 (seed 9) | -82.14 | -5.13 | -70.6 | +37.1 | 7: 21.94 / 17.85 (87 / 71 %) | 25.34 / 25.27 |
| tt | 0.35 V | -72.12 (seed 9) | -89.55 | -2.95 | -57.8 | -45.5 | 7: 23.01 / 19.17 (75 / 63 %) | 30.66 / 30.65 |
| tt | 0.55 V | -67.37 (seed 5) | -79.60 | -2.79 | -60.0 | +21.0 | 1: 22.36 / 19.28 (72 / 62 %) | 31.22 / 31.32 |
| ss | 0.15 V | -75.87 (seed 9) | -89.01 | -8.67 | -54.0 | +26.1 | 4: 15.83 / 15.85 (77 / 77 %) | 20.45 / 20.47 |
| ss | 0.3325 V | -76.66 (seed 9) | -88.66 | -5.01 | -44.2 | +29.4 | 7: 20.38 / 17.70 (80 / 69 %) | 25.53 / 25.53 |
| ss | 0.55 V | -81.20 (seed 5) | -72.45 | +10.99 | -30.7 | +13.8 | 7: 19.99 / 17.99 (76 / 68 %) | 26.15 / 26.37 |
| ff | 0.15 V | -56.88 (seed 9) | -78.95 | -4.14 | -99.7 | +47.5 | 1: 23.05 / 18.52 (76 / 61 %) | 30.35 / 30.33 |
| ff | 0.3675 V | -63.61 (seed 9) | -81.34 | -2.85 | -80.4 | -63.5 | 1: 29.55 / 19.44 (83 / 55 %) | 35.64 / 35.61 |
| ff | 0.55 V | -60.64 (seed 5) | -72.06 | -4.98 | -74.6 | +32.2 | 1: 26.57 / 19.45 (73 / 54 %) | 36.35 / 36.30 |

| corner | spur_dbc | lock_residual_pct | leak_na | release_charge_fc_0, _1 | cpu_s |
|---|---|---|---|---|---|
| tt | -66.82 | 2.47 | -0.48 | 0.73, 0.75 | 652 |
| ss | -75.87 | 2.77 | -8.80 | 0.55, 0.58 | 748 |
| ff | -56.88 | 4.26 | -0.64 | 0.99, 1.01 | 818 |

Every seed locks at every corner, and no current of any seed falls under 53 % of the nominal's. The worst spur is -56.88 dBc at ff, 21.9 dB inside the limit, from seed 9 at 0.15 V, 100 ps off the reference. As in the third attempt of pump-spur-bench.md, the worst seeds are those with the largest phase, and seed 9's phase comes mostly from timing skew between its up and dn paths (53 ps at tt and 77 ps at ff, 0.15 V) rather than from its currents (+13 % there). The nominal static phase is within 11 ps at every point, the most at ss and 0.55 V, where the up source works in triode.

The release check puts more charge into the filter than before at ss (0.55 and 0.58 fC against 0.36 and 0.44) and at ff (0.99 and 1.01 against 0.82 and 0.86). The leakage in hiz is the sum of the pump's and the preset ladder's. At ss and 0.55 V it reads -8.80 nA against -7.2 nA before, although the pump's own share fell from 1.04 nA to 0.54 nA (operating point of the pump alone in hiz, code 15), because that share now flows the same way as the ladder's -8.3 nA instead of against it.

With every wire load doubled (`FENRING_JOBS=2 signoff sim signoff/fenring.toml pump --corner C --at cwire=3e-16 --out build/pump2x_C`, schematic):

| corner | point | spur, worst seed (dBc) | spur, no mismatch (dBc) | static phase, nominal (ps) | static phase, worst seed (ps) |
|---|---|---|---|---|---|
| tt | 0.15 V | -66.01 (seed 9) | -86.47 | -4.36 | -71.3 |
| tt | 0.35 V | -71.43 (seed 9) | -88.47 | -1.67 | -58.5 |
| tt | 0.55 V | -65.73 (seed 5) | -76.76 | -0.61 | -62.7 |
| ss | 0.15 V | -75.13 (seed 9) | -89.12 | -7.97 | -56.8 |
| ss | 0.3325 V | -75.92 (seed 9) | -89.06 | -3.41 | -46.6 |
| ss | 0.55 V | -79.96 (seed 5) | -71.57 | +14.24 | -31.7 |
| ff | 0.15 V | -57.10 (seed 9) | -75.38 | -2.37 | -96.3 |
| ff | 0.3675 V | -64.40 (seed 9) | -87.97 | +0.07 | -77.8 |
| ff | 0.55 V | -61.80 (seed 5) | -74.10 | -1.82 | -76.1 |

| corner | spur_dbc | lock_residual_pct | release_charge_fc_0, _1 | cpu_s |
|---|---|---|---|---|
| tt | -65.73 | 0.58 | 0.67, 0.69 | 769 |
| ss | -75.13 | 1.71 | 0.51, 0.54 | 744 |
| ff | -57.10 | 2.53 | 0.97, 0.98 | 739 |

The doubled load moves no spur by more than 1.3 dB. The nominal static phase at ss and 0.55 V grows to +14.24 ps, 0.8 ps inside the 15 ps limit. There the up source works in triode and the up pulse of the nominal is 7 ps wider than its dn pulse. In the run at the nominal load the nominal's last period there still carries 0.06 fC (4.6 % of its up charge), so that phase is read on a state that has not quite settled.

## Noise

The model bench at ss after the change (`FENRING_JOBS=2 tclsh benches/model.tcl ss`, run folder build/bench/model-ss-1.5e-16) estimates 1.728 ps of jitter from simulated sensitivities and device noise, of which the pump gives 0.317 ps, against 1.711 and 0.30 ps before. The pump's output noise with both currents on (the model bench's noise deck at ss, code 9, vctrl 0.3445 V, schematic) fell at 10 MHz from 5.7 to 4.7 pA/√Hz, but at 10 kHz it rose from 22 to 49 pA/√Hz. The denser mirrors have a sixteenth (up source) to a quarter (dn sink, reference sink) of their former gate area, and their flicker noise grows as the area shrinks. The reset pulse at ss is also longer, 45.4 ps against 41.0 ps, and the pump's noise is weighted by its on-time. Because the kit's mismatch does not depend on a device's size, longer and wider mirrors at the same W/L would take the flicker noise back without giving up the overdrive. That change was not made here, and the pump's share stays 0.02 ps above its former figure.

## Search pass stalled at ff

In the clean-clone sign-off run on the merged netlists, with bank units 10 to 14 enlarged, the pump bench at ff stopped in its fourth search pass at 0.15 V with "timestep too small" at 3.0245 ns, naming `ref_clk`, the reference's falling edge. Its rerun with the 100 Gohm node shunt stopped at the same time, as the first attempt of `pump-spur-bench.md` had seen at 0.3675 V. The same deck with a 2.5 ps or a 2 ps largest step in place of 3 ps completed. A search deck that stalls with the shunt as well now runs a third time with a 2.5 ps largest step (`fenring::spice::shorter_step`, `tests/spice.test`). The bench at ff then completed (`FENRING_JOBS=3 tclsh benches/pump.tcl ff`, schematic, 555 s of CPU), with the pass stalling twice and completing at 2.5 ps, spur_dbc -57.47 dBc (0.15 V, the worst seed 92 ps off the reference) and every seed in lock (largest residual 7.70%).
