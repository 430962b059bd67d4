# fenring datasheet

fenring is an integer-N PLL clock generator for the root of an SoC clock tree on ASAP7 at 0.7 V. It multiplies a 250 MHz reference by N = 16 to 24 into a 4.0 to 6.0 GHz clock in steps of 250 MHz, calibrates its oscillator band and loop gain by itself after reset, flags lock, and measures its own output frequency with a built-in monitor. The IP is a pre-layout design on the kit's predictive models, so no figure below comes from a drawn layout. Doubled wire loads stand in for layout.

The IP is two parts. The analog macro `fenring` (`ip/fenring.sp`) holds the phase-frequency detector, the charge pump with its 4-bit current trim, the second-order passive filter, the preset ladder, the three-stage ring oscillator with its 15-unit band bank and replica bias, the output buffer, the feedback divider (four TSPC 2/3 cells) and the monitor's divide-by-16. The control logic `fenring_ctrl` (`rtl/`) runs on the reference clock and holds the band search, the gain trim, the lock detector, the monitor counter and the register bus.

## Pins

| signal | direction | domain | function |
|---|---|---|---|
| ref_clk | in | | 250 MHz reference, rising edge, to the detector and to fenring_ctrl |
| rst_n | in | async | fenring_ctrl reset, active low |
| addr[2:0], wdata[7:0], we | in | ref_clk | register bus, one write for each cycle that we is high |
| rdata[7:0] | out | ref_clk | register selected by addr, one cycle after addr |
| lock | out | ref_clk | lock flag |
| cal_done, cal_fail | out | ref_clk | calibration finished, calibration failed |
| mon_flag | out | ref_clk | last monitor window off by 1% or more, or above the monitor's range |
| clk_out | out | | output clock, drives 50 fF of clock tree |
| vdd, vss | supply | | 0.7 V ± 5% |

The macro's control inputs (p, t, trim, hiz, sel_lo, sel_mid, sel_hi) and its fdiv and mon_clk outputs connect only to fenring_ctrl. They are tabled in the README, and the logic's ports and registers in `doc/logic.md`.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 0.665 | 0.70 | 0.735 | V |
| junction temperature | -40 | | 125 | °C |
| reference frequency | | 250 | | MHz |
| divider ratio N | 16 | | 24 | |
| output frequency | 4.0 | | 6.0 | GHz |
| output load | | 50 | | fF |

The temperature figures below (vctrl after a full temperature swing, and lock through the ramps) hold with the supply at its value at calibration, because the drift and system benches keep the supply at the corner's value through every temperature. The ring follows its supply at 12.17 GHz/V at ss, 2.6 times its tuning gain of 4.65 GHz/V there (ring_pushing_ghz_per_v and the local slope at N = 24 of the model bench, sign-off run of ef677c5, schematic), so a supply change after calibration needs a new calibration. By those two figures alone, an estimate and not a run, a change of 35 mV would move vctrl by about 0.09 V and a change across the whole 70 mV range by about 0.18 V, against the 89 mV and 123 mV that the temperature swing leaves at the ends of the window at ss. No run of the project has measured lock with the supply moving after calibration. With auto_recalibrate set, a lock lost this way starts a new calibration, and the clock is off its target until that calibration ends.

## Characteristics

Each figure is the least favourable over the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, -40 °C, passives -20%), each with 0.15 fF on every local net, from the clean-clone sign-off run of commit ef677c5 whose per-corner table is in the README (`make check`). Every locked row of the specification was met at tt, ss and ff, and the specification's bandwidth row, bandwidth and peaking, at -40 °C and 0.665 V at tt, ss and ff too. The bandwidth, peaking and calibration under ten mismatch seeds were missed, in five rows of the project's own, each listed in `signoff/pending`. The source column says whether the figure comes from the schematic on transistors or from the phase-domain model fitted to the schematic blocks of the same corner.

| parameter | condition | limit | figure | source |
|---|---|---|---|---|
| lowest frequency reached | 0.15 V ≤ vctrl ≤ 0.55 V, every band | ≤ 4.0 GHz | 2.843 GHz (ff) | schematic |
| highest frequency reached | 0.15 V ≤ vctrl ≤ 0.55 V, every band | ≥ 6.0 GHz | 7.519 GHz (ss) | schematic |
| overlap of adjacent bands | share of a band's span | ≥ 30% | 52.96% (ss) | schematic |
| divider headroom | both dividers, above the ring's top frequency | ≥ 10% | ≥ 10% | schematic |
| vctrl after a full temperature swing | band chosen at -40 or 125 °C, supply held at its value at calibration | 0.15 to 0.55 V | 0.2394 to 0.5030 V | schematic |
| lock through temperature ramps | 20 µs ramps between -40 and 125 °C both ways, 4.0 and 6.0 GHz, supply held at its value at calibration | no drop of the lock flag | no drop, vctrl at least 63.19 mV inside its window (ff) | model |
| closed-loop bandwidth | after gain trim, N = 16 to 24 | 6 to 12 MHz | 8.877 to 10.05 MHz | model |
| closed-loop bandwidth at -40 °C and 0.665 V, the specification's bandwidth row at that point | tt, ss and ff with each corner's passives, after gain trim, N = 16 to 24 | 6 to 12 MHz | 7.426 (ss) to 9.143 MHz (ff) | model |
| peaking at -40 °C and 0.665 V, the same row | as above | ≤ 2 dB | 1.590 dB (ff) | model |
| closed-loop bandwidth under mismatch | ten seeds of 20 mV on every loop device, N = 16 to 24 | 6 to 12 MHz | 5.071 (tt) to 12.10 MHz (ff), missed | model on each seed's schematic blocks |
| peaking under mismatch | as above | ≤ 2 dB | 2.164 dB (ff), missed | model on each seed's schematic blocks |
| peaking | after gain trim, N = 16 to 24 | ≤ 2 dB | 1.417 dB (ff) | model |
| integrated jitter | 10 kHz to 100 MHz, 6.0 GHz, ss | ≤ 4 ps rms | 1.533 ps rms | model, an estimate from simulated sensitivities and device noise |
| reference spur | over the vctrl window and ten mismatch seeds | ≤ -35 dBc | -47.45 dBc (ff) | schematic |
| lock time | from preset band, trim and vctrl, 5.0 GHz | ≤ 500 ns | 297.8 ns (ss) | schematic, judged by the settling run's last 200 ns |
| lock from cold start | reset to lock flag, search and trim included | ≤ 8 µs | 7.079 µs | model |
| static phase error | before any trim | ≤ 15 ps | 4.973 ps (ss) | schematic |
| monitor reading error | N = 16 to 24, 3.5 to 7.9 GHz | ≤ 0.1% | 0.0444% | logic on a set output frequency |
| monitor flag delay | offset of 1% either way, or past 4095 counts | ≤ 2 windows | 2 windows | logic on a set output frequency |
| supply power | 6.0 GHz, tt | ≤ 20 mW | 2.362 mW | schematic |
| control logic timing | routed, slow corner setup and fast corner hold, 5% derate | ≥ 0 | 843 ps setup, 19.1 ps hold | routed layout of the logic |
| area | transistors and capacitors, no layout | | 14028 µm² | estimate from the netlists |

## Plots

![Tuning curves of the 16 bands at tt, ss and ff](tuning_curves.png)

![Lock transient at tt from the loop presets](lock_transient_tt.png)

![Phase noise by source at ss and 6.0 GHz](phase_noise_ss.png)

The tuning curves give each band's frequency at 0.15 V, mid-window and 0.55 V from the vco bench of the sign-off run (schematic). The lock transient is the loop bench's settling run at tt (schematic), with vctrl, the C1 node and the phase of each divider edge against the reference. The phase noise by source comes from the model bench at ss in the same run, and its jitter is an estimate from simulated sensitivities and device noise. `model/plot_datasheet.py` and `model/plot_noise.py` draw them from the run folders.

## Start-up and programming

After rst_n is released the logic calibrates at N = 20 without any bus access. It settles vctrl at mid-window, searches the 16 bands, trims the pump current to the counted oscillator gain and releases the pump, and cal_done rises. Lock follows within 8 µs of reset. A write of a new N to NDIV (address 1) runs the same sequence again and clears lock at once. When the search cannot reach the target within its end bands, or the counted gain lies outside the trim table, cal_fail rises and the pump is held in high impedance at mid-window.

Lock is declared after four steady windows of 64 reference cycles. After a loss, the sticky bit lost (STATUS bit 7) is set, and lock is declared again only after 64 steady windows, so a loop that slips slowly never shows lock. With auto_recalibrate set, a loss starts calibration again.

The monitor counts mon_clk (the output divided by 16) over windows of 2048 reference cycles, so a window at the expected frequency counts 128·N. MON is read at address 5 and then address 6, and the output frequency is MON · 16 · 250 MHz / 2048. The first cycle at address 5 holds the whole count, so the two bytes always belong to one window. mon_flag rises when a window is off by 1% or more either way, and the overflow bit marks a count past 4095. The window restarts at every start of calibration, so the band search never raises the flag.
