# Sweep frequency before the bank settles

The whole IP runs about 0.3% slower than the tuning curve fitted to the oscillator sweep. The fb load was suspected first, but it is not the cause: at tt in band 8 at mid-window the sweep gave 4.75986 GHz with 1.1 fF on fb, the same with the wire load added, and 4.75987 GHz with the real first div23 cell and div16 on fb (and with the whole divider), which doubled the run time. The output buffer isolates the ring from that net. The sweep now loads fb with the dividers' measured input capacitance plus its wire load, so the doubled-load rows double that net too.

The difference comes from the start of each sweep point. Each run starts from an operating point in which the ring is static, and the floating node between each off unit of the bank and its switch then holds the charge of that static state. In oscillation that charge settles through the off switch's leakage over several nanoseconds, and the ring slows as it does. At ss in band 15 at 0.55 V the period, taken against its value at 8 ns, was short by 0.64% at 1.1 ns, 0.25% at 2.1 ns and 0.05% at 5 ns. Band 0, whose units are all on, settles within its first period, and band 8 lies between (0.34% short at 1.9 ns).

The sweep judges the edges after 0.6 ns, as before, so its figures stay comparable with the earlier runs, and reads up to about 1% fast in the upper bands at ss. That margin is small against every oscillator row. A start with the bank's floating nodes at their oscillating charge, or a longer settling time in the runs that the loop's fit takes, would remove it.
