# Model and transistors apart on the phase step at ss

The check run of the loop bench applies a 50 ps reference step as the pump is released and compares the phase error at each of the ten reference cycles with the step response of `model/pll.py`. The bench measures the model's parameters at the same corner: Kvco as the slope of the cubic fitted to its own sweep of the chosen band at the lock vctrl, the pump current (mean of up and dn) and the detector's reset delay from the pump bench at the chosen trim and the lock vctrl, and R, C1 and C2 from the netlist with rscale and cscale. The model also gets the measured step and the start's frequency offset. At tt the largest difference was 6.1 ps at cycle 9, 12.2% of the step, and at ff 4.1 ps at cycle 9, 8.3%. At ss it was 19.7 ps at cycle 9, 39.5%, against the limit of 20% (loop bench at tt and ss, check run on transistors against the model).

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, transistors (ps) | 49.92 | 51.84 | 52.45 | 51.94 | 50.88 | 49.20 | 47.47 | 45.47 | 43.56 | 41.62 |
| ss, model (ps) | 49.89 | 49.27 | 46.85 | 43.41 | 39.51 | 35.50 | 31.62 | 28.02 | 24.77 | 21.89 |

The pump is not the cause. The charge that entered the filter in each cycle of the ss run, over the error from the pump's zero, gives 27 to 30 uA against the 29.5 uA that the model uses. The oscillator is. A fit of the output frequency of every period in the last 44 ns of the check run to vctrl, through a first-order lag, gives 2.6 GHz/V with a 0.5 ns lag at ss, where the band sweep gives 3.68 GHz/V at the lock vctrl. At tt the same fit gives 4.03 GHz/V against 4.02 GHz/V from the sweep. In the whole IP at ss the oscillator therefore turns the proportional kick of each cycle into about two thirds of the phase that the model expects, and the transistor loop closes the step more slowly. The whole IP also ran about 1% slower than the sweep at the preset vctrl at ss (its open-loop probe moved vctrl by 14 mV), against 0.3% at tt, so the sweep's testbench does not load or bias the ring as the IP does at ss.

With doubled wire loads at tt, which no row of the model holds, the difference reached 13.9 ps (27.8%) in the same way, with the whole IP 0.06% slow after its probe had moved vctrl by 2.9 mV.

The row stays open. The model's Kvco must come from a measurement that sees the oscillator as the IP drives it, for example a sweep of the whole IP's open loop at two vctrl values near lock, or the ring's sweep testbench must be brought to the IP's loading.
