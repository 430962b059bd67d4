# Device noise of the ASAP7 cards

The ASAP7 model cards set no noise parameter, so BSIM-CMG's defaults give both the thermal and the flicker noise of every device. Before the ring's phase noise was built on them, the drain current noise of one device of each kind in the ring was compared with 4kT·γ·gm at a ring bias, in `.noise` with the drain held by a voltage source whose current is sensed by a CCVS. The white part is read at 1 GHz after removing the flicker part (the `_1overf` contribution that ngspice reports for each device).

| device | corner | bias (Vgs, Vds) | Id | gm | white PSD | γ | flicker PSD at 1 MHz | flicker corner |
|---|---|---|---|---|---|---|---|---|
| nmos_slvt, 48 fins, 21 nm | tt, 25 °C | 0.40 V, 0.30 V | 750 uA | 4.57 mS | 9.4e-23 A²/Hz | 1.25 | 3.8e-22 A²/Hz | 4.0 MHz |
| pmos_lvt, 78 fins, 21 nm | tt, 25 °C | -0.45 V, -0.25 V | 763 uA | 5.17 mS | 7.6e-23 A²/Hz | 0.90 | 1.9e-22 A²/Hz | 2.5 MHz |
| nmos_slvt, 48 fins, 21 nm | ss, 125 °C | 0.40 V, 0.30 V | 584 uA | 3.18 mS | 8.7e-23 A²/Hz | 1.24 | 2.7e-22 A²/Hz | 3.1 MHz |
| pmos_lvt, 78 fins, 21 nm | ss, 125 °C | -0.45 V, -0.25 V | 606 uA | 3.08 mS | 6.8e-23 A²/Hz | 1.01 | 1.4e-22 A²/Hz | 2.1 MHz |

The default thermal noise gives γ between 0.9 and 1.25 at these biases, close to the usual short-channel values, so the white noise is credible for a budget. The default flicker noise falls exactly as 1/f (the ratio between 100 kHz and 1 MHz is 10.0 in power) and its corner lies at 2 to 4 MHz in these devices, so flicker carries much of the phase noise near and inside the loop bandwidth. Its level is a property of the defaults, not a measured one, and the jitter figures built on it say so.

Two tool facts were needed. ngspice reports per-device noise only when `.noise` is given a points-per-summary argument, and then names the vectors `onoise_n.<instance path>` with suffixes for the parts (`_1overf`, `_id`, `_igd` and others). KLU breaks `.noise`, and the runs here use the default sparse solver.
