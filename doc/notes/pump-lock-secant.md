# Pump bench lock search at tt

In the clean-clone sign-off run of commit 0e1b628 the pump bench at tt refused seed 4 at 0.55 V with a residual of 228% of its up charge. Its three search passes had tried divider delays of -22.58, -21.83 and -21.80 ps, so the seed had settled, but the secant through the last two trials, 0.03 ps apart, took the charge noise of the runs for a slope and moved the final period to -108.4 ps. The ring's gain at that point, 3.06 GHz/V, had changed with the lvt transconductor, and with it the seed's path through the passes.

The search now takes its steps from `fenring::pumpspur::lock_step`, which keeps a secant only while its slope lies within a quarter to four times the seed's mean current, the slope that a shift of the divider edge gives, and takes the Newton step on the mean current otherwise. `FENRING_JOBS=2 signoff sim -j 1 signoff/fenring.toml pump --corner C` then found every seed at every point, with a largest residual of 0.77% at tt, and spurs of -57.46, -65.49 and -47.45 dBc at tt, ss and ff (schematic).
