# Loop bandwidth at -40 °C and 0.665 V

At both crossings of the coldest junction with the lowest supply the model bench misses bandwidth_low, the lowest closed-loop bandwidth after the gain trim over N = 16 to 24. The figures are the model's, fitted at each crossing to the schematic blocks, from `make crossings` (run folders under `build/crossings/slow_cold/model` and `build/crossings/fast_cold_low/model`).

| crossing | settings | bandwidth, lowest (MHz) | at N | bandwidth, highest (MHz) | peaking (dB) |
|---|---|---|---|---|---|
| slow and cold | ss, 0.665 V, -40 °C, passives +20% | 5.895 | 22 | 11.30 | 1.04 |
| fast and cold at low supply | ff, 0.665 V, -40 °C, passives -20% | 5.810 | 20 | 10.52 | 1.93 |

The specification asks for at least 6 MHz. The other three crossings meet it, the least being 7.46 MHz (ss, 125 °C, passives -20%), and the nominal ff corner, which differs from the fast cold crossing only in its supply of 0.735 V, gave 7.24 MHz in the clean-clone sign-off run of the README.

## Cause

The trim is chosen from the count difference between vctrl at 2/7 and 5/7 of VDD (0.19 and 0.475 V at 0.665 V), which measures a band's mean gain over that swing. Cold and at the low supply the tuning curves are steep at the bottom of the window, flatten between 0.19 and 0.33 V and steepen again above. Band 5 at the fast cold crossing runs at 4.398, 4.648, 5.110, 5.769 and 6.307 GHz at 0.15, 0.19, 0.3325, 0.475 and 0.55 V, a slope of 6.3 GHz/V over the first span, 3.2 over the second and 4.6 over the third, while the counts see a mean of 3.9 GHz/V. Band 14 at the slow cold crossing has the same shape (4.842, 5.101, 5.577, 6.232 and 6.814 GHz). Where the loop locks in the flat part, the gain at the lock point is well below the mean that the counts report and the trim does not make it up.

At the fast cold crossing N = 18, 20, 22 and 24 lock between 0.27 and 0.29 V:

| N | band | lock vctrl (V) | trim | Icp (uA) | Kvco at lock (GHz/V) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|
| 16 | 2 | 0.3957 | 10 | 44.06 | 3.299 | 10.519 | 1.307 |
| 17 | 3 | 0.3473 | 9 | 41.45 | 2.772 | 7.657 | 1.592 |
| 18 | 4 | 0.2761 | 9 | 41.45 | 2.408 | 6.301 | 1.819 |
| 19 | 4 | 0.3681 | 9 | 41.45 | 3.464 | 8.599 | 1.477 |
| 20 | 5 | 0.2929 | 8 | 38.99 | 2.607 | 5.810 | 1.928 |
| 21 | 5 | 0.3728 | 9 | 41.45 | 3.923 | 8.825 | 1.454 |
| 22 | 6 | 0.2907 | 9 | 41.45 | 2.860 | 6.133 | 1.854 |
| 23 | 6 | 0.3655 | 9 | 41.45 | 4.140 | 8.483 | 1.490 |
| 24 | 7 | 0.2732 | 8 | 38.99 | 3.219 | 5.964 | 1.891 |

At the slow cold crossing N = 22 locks at 0.305 V in band 14 with 2.675 GHz/V and trim 10 (29.04 uA), and gives 5.895 MHz. Its neighbours N = 21 and 23 lock higher on the curve (0.41 and 0.38 V, 4.3 and 4.0 GHz/V) and take trim 11. The same effect, milder, makes the bandwidth swing between neighbouring N at the nominal corners (doc/model.md).

## Proposal

The cure belongs to the gain trim, for example counts taken about the lock point or a trim table that allows for the curve's shape, and it is not attempted here. Until then the miss is held by a project row on the model bench, which is cheap (468 and 396 s of CPU, 294 and 267 s of wall time at the two crossings with two workers):

```
[[spec]]
name = "bandwidth_low_cold_low_supply"
figure = "model.bw_low_mhz"
min = 6
unit = "MHz"
at = {temp = -40, vdd = 0.665}
corners = ["ss", "ff"]
reason = "the specification allows 0.665 V at -40 C, where the lock points fall in the flat part of the tuning curves"
about = "bandwidth_low at -40 C and 0.665 V (model)"
```

with the pending row `fenring:spec:bandwidth_low_cold_low_supply`, 5.81 MHz at ff (N = 20) and 5.90 MHz at ss (N = 22) against 6 MHz, because at -40 °C and 0.665 V the trim's counts average a gain that the lock point does not see.
