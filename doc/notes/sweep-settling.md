# Sweep frequency before the bank settles

The whole IP runs about 0.3% slower than the tuning curve fitted to the oscillator sweep. The fb load was suspected first, but it is not the cause: at tt in band 8 at mid-window the sweep gave 4.75986 GHz with 1.1 fF on fb, the same with the wire load added, and 4.75987 GHz with the real first div23 cell and div16 on fb (and with the whole divider), which doubled the run time. The output buffer isolates the ring from that net. The sweep now loads fb with the dividers' measured input capacitance plus its wire load, so the doubled-load rows double that net too.

The difference comes from the start of each sweep point. Each run starts from an operating point in which the ring is static, and the floating node between each off unit of the bank and its switch then holds the charge of that static state. In oscillation that charge settles through the off switch's leakage over several nanoseconds, and the ring slows as it does. At ss in band 15 at 0.55 V the period, taken against its value at 8 ns, was short by 0.64% at 1.1 ns, 0.25% at 2.1 ns and 0.05% at 5 ns. Band 0, whose units are all on, settles within its first period, and band 8 lies between (0.34% short at 1.9 ns).

The sweep judges the edges after 0.6 ns, as before, so its figures stay comparable with the earlier runs, and reads up to about 1% fast in the upper bands at ss. That margin is small against every oscillator row. A start with the bank's floating nodes at their oscillating charge, or a longer settling time in the runs that the loop's fit takes, would remove it.

## With the plates pulled up

The off units' plates are now pulled up to vdd (`bank-off-units.md`), so they no longer settle by leakage, and a sweep point settles within a few nanoseconds. It still does not settle within the sweep's 0.6 ns, and the sign of its error has turned. At the operating point the ring is static, and each plate sits at vdd against the static level of its node. Once the ring runs, the plates follow the node's mean level and the pull-ups bring them back to vdd with about 0.8 ns, the time constant of a pull-up with the largest units. The frequency rises as they do. Band 15 at ss, held from the operating point at 0.3325 V (`tclsh benches/bankstep.tcl ss 15 15`, schematic), gave these windows against its settled 6.6678 GHz.

| window (ns) | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 4 | 4 to 5 | 5 to 6 |
|---|---|---|---|---|---|---|
| frequency against settled (ppm) | -21986 | -5030 | -1368 | -372 | -117 | -39 |

The vco bench read 6.613 GHz for the same point (`tclsh benches/vco.tcl ss`), 0.82% slow, and 8.349 GHz for band 13 at tt, 0.32% below its settled 8.3756 GHz. The sweeps therefore read up to about 0.8% slow in the upper bands at ss, where they read up to 1% fast before. The margins of the oscillator rows are large against this, and the item stays open. A start whose plates already carry the charge of the running ring, or a later start of the measurement, would remove it. The later start would need about 4 ns more a point.
