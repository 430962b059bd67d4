# Pump release at -40 °C with the passives 20% high

At the crossing of the fast process at 0.735 V and -40 °C with the passives 20% high, the pump bench stopped in its release check, before the mismatch seeds and so before any spur figure: "the pump moves vctrl the wrong way after its release from hiz" (`make crossings`, run folder under `build/crossings/passives_fast/pump`, schematic). The check starts the detector, pump and filter from zero supply, releases the pump from hiz at 12 ns with the divider 20 ps late, and needs positive charge into the filter in each of the next two reference cycles. Here the first cycle took 0.804 fC out of the filter and the second put 0.320 fC in. At the slow and cold crossing (ss, 0.665 V, -40 °C, passives +20%) the check failed too, once the bench's operating points had been mended (pump-start-ss-cold.md), with 4.028 and 3.471 fC taken out in the two cycles. At the other three crossings and at the nominal corners the check passed.

## Cause

At both crossings the replica amplifier has not brought pbias, the gate of the up source, to its settled value by the release. Copies of the bench's release deck from the run folder of the fast crossing, with pbias and nbias saved and the release moved, gave (schematic):

| time after power-up | 5 ns | 10 ns | 12 ns | 15 ns | 20 ns | 30 ns |
|---|---|---|---|---|---|---|
| pbias (V) | 0.522 | 0.524 | 0.487 | 0.433 | 0.419 | 0.419 |
| nbias (V) | 0.081 | 0.309 | 0.312 | 0.312 | 0.312 | 0.312 |

| release | first cycle (fC) | second cycle (fC) |
|---|---|---|
| 12 ns (the bench) | -0.804 | +0.320 |
| 20 ns | +0.367 | +0.410 |
| 30 ns | +0.434 | +0.490 |

At the slow and cold crossing the same copies gave:

| time after power-up | 5 ns | 10 ns | 12 ns | 15 ns | 20 ns | 30 ns | 40 ns |
|---|---|---|---|---|---|---|---|
| pbias (V) | 0.458 | 0.511 | 0.483 | 0.443 | 0.376 | 0.334 | 0.334 |
| nbias (V) | 0.029 | 0.273 | 0.331 | 0.339 | 0.340 | 0.340 | 0.340 |

| release | first cycle (fC) | second cycle (fC) |
|---|---|---|
| 12 ns (the bench) | -4.028 | -3.471 |
| 40 ns | +0.486 | +0.495 |

At the fast crossing the dn side (nbias) has settled by 10 ns, but pbias first rises above its start of 0.6 VDD (0.44 V) and then slews down across Cpb and Cpbs, which the +20% passives enlarge, with the tail current that the +20% Rba lowers. It settles between 15 and 20 ns at the fast crossing and between 20 and 30 ns at the slow one, so at a release of 12 ns the up source is still weak and the coincident reset pulses take charge out of the filter. At ss and 125 °C, also with the passives 20% high, the same check passes (cp-bias-start.md gives 14 ns to settle there), so the cold devices' higher thresholds add the rest.

## Proposal

The logic releases the pump only after the band search and gain trim, microseconds after reset, so the IP itself has time for the bias. The check at 12 ns stands for the loop bench's check run, which releases the pump about 14 ns after an open start, and it is not moved here. A faster start of the replica amplifier (a larger share of Cpb to vss, or a start-up current into its tail) is a change to ip/cp.sp that every bench would have to rerun, and it is not made here. Until then the spur of both crossings stays unmeasured, under the open row `fenring:spec:spur`, with a project row in pending: `pump-release-cold`, the replica amplifier settles pbias 15 to 20 ns after power-up at ff and 20 to 30 ns at ss, at -40 °C with the passives 20% high, later than the pump bench's release at 12 ns, so the cycles after the release take up to 4.0 fC out of the filter.

## After the redesign for mismatch

Since the redesign (pump-mismatch-redesign.md) pbias is tied through 50 kohm to the diode voltage pmain and follows the reference as soon as nbias is up, instead of waiting for the replica amplifier to slew its capacitors. The pump bench's release deck (`kick_deck` of benches/pump.tcl, code 10, vctrl 0.35 V, released at 12 ns with the divider 20 ps late) was run alone at both cold crossings with the passives 20% high (schematic). Both cycles now put charge into the filter: 0.605 and 0.632 fC at ff, 0.735 V and -40 °C, and 0.534 and 0.557 fC at ss, 0.665 V and -40 °C. The whole pump bench was not run at these crossings.

