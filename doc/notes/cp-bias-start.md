# Pump bias start-up and the kick at the release

In the check run of the loop bench at tt the first two cycles after the release from hiz moved vctrl down by 1.21 and 0.79 mV although the divider was 15 to 18 ps late, and every later cycle moved it up. The run starts from zero supply with `uic` and releases the pump about 14 ns later, and the pump's bias was not settled by then.

Both amplifier outputs of the pump started at vdd, because their compensation capacitors (Caf on afo, Cpb on pbias) were tied to vdd. The reference amplifier had to slew afo down across 100 fF with its 2 uA tail before the pass device and the dn sink (nbias) could turn on, and only then could the replica amplifier slew pbias down across 200 fF with its own 2 uA tail. At tt pbias was still 0.60 V against its settled 0.39 V at 14 ns, so the up source was nearly off while the dn sink already ran at most of its current, and each coincident reset pulse drew charge out of vctrl. With the pump released at 14 ns the scratch deck below gave -0.98 and -0.29 mV for the first two cycles and +0.94 mV for the third, the pattern of the loop's check run.

Two changes mend it, and neither moves a settled current:

| device | before | now | effect |
|---|---|---|---|
| Caf, afo to vdd | 100 fF | 25 fF | afo slews down four times faster, nbias is up by 6 ns (tt) |
| Cpb, pbias | 200 fF to vdd | 120 fF to vdd, 80 fF to vss | pbias starts at 0.6 VDD, near its settled 0.56 to 0.61 VDD |

The bias now settles within 11 ns of power-up at tt and 14 ns at ss, without ringing. A release at 10 ns with the divider 20 ps late moves vctrl up by 0.34 mV in the first cycle at tt. At ss a release at 10 ns still loses 0.11 mV in the first cycle, and the pump bench's release at 12 ns puts 0.36 and 0.44 fC into the filter in the first two cycles. The split of Cpb lets 40 % of a fast supply step reach the gate of the up source until the replica amplifier corrects it, and no bench of the project drives the supply with such steps yet.

A first repair gave the replica amplifier 8 uA tails instead of 2 uA. It settled the bias as fast, but the wider tail moved the amplifier's offset near the rail, and the up/dn mismatch at vctrl 0.55 V and ss rose from +7.5 % to +16.5 % (code 10, `tclsh benches/pump_char.tcl ss`). A 8 uA tail on the reference amplifier raised the code 0 current from 19.8 to 22.3 uA at tt. Both were undone.

In the check run of `signoff sim signoff/fenring.toml loop --corner tt` (whole IP on transistors) every reference edge after the release now raises vctrl. Across each edge, from 0.1 ns before to 0.3 ns after, vctrl rises by 0.325, 0.322, 0.267 and 0.250 mV at errors of 15.5, 14.1, 12.5 and 10.9 ps, and the error falls from 15.49 to 3.10 ps in ten cycles. With doubled wiring the rises are 0.55 to 0.79 mV at errors of 25.6 to 31.6 ps. Sampled just before each edge, vctrl falls by up to 0.04 mV in the last cycles, as C2 shares its charge with C1 through R. That fall is no kick, and a check on vctrl alone must take it across the edge.

The pump bench keeps this case as a check: the detector, pump and filter start from zero supply, the pump is released at 12 ns with the divider 20 ps late, and the charge of each of the next two cycles (release_charge_fc_0 and _1) must be positive, or the bench fails.

Seen on a scratch deck of pfd, cp and lpf with 200 ohm sources and 20 ps edges, code 10, vctrl 0.35 V, supply from zero with `uic`, tt and ss, schematic.

Since the redesign for mismatch (pump-mismatch-redesign.md) the reference amplifier drives nbias, which starts at 0.6 VDD from its own split capacitor, and pbias is tied through 50 kohm to the diode voltage pmain, so it follows the reference as soon as nbias is up. The release check at 12 ns passes at tt, ss and ff with 0.55 to 1.01 fC in each of the two cycles.
