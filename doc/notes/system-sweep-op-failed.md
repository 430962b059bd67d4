# System bench sweep start at tt and -40 °C

With the lvt transconductor the system bench at tt stopped on its first tuning-curve deck at -40 °C: the point of band 6 at vctrl 0.10 V found no operating point ("singular matrix" on xvco.o1 and a ring device's thermal node, then "Transient op failed, timestep too small"). The sweep's retry ran a deck again a point at a time only when the error named the transient's initial timepoint, so an operating point that failed before the transient ended the bench, and ramp_lock, cold_lock and ramp_margin at tt had no figure in the clean-clone sign-off run of commit 0e1b628.

Both messages now count as a lost start (`fenring::system::start_lost`, as the vco and mismatch benches already read them), so the deck runs again a point at a time and a point that fails again starts from its own operating point. In `FENRING_JOBS=2 signoff sim -j 1 signoff/fenring.toml system --corner tt` the failing point converged from its own operating point (curve0_single000_free), and the bench gave no lock drop, lock at 7.079 µs and a least ramp margin of 142.61 mV (model).
