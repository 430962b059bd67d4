# Area estimate without signoff's netlist

In the clean-clone sign-off run the area row (a stretch row that binds nothing) was judged not measured, because at ss and ff the power bench ran only the area estimate, and `benches/area.tcl` read every file of `ip/` instead of the netlist that signoff passes in `SIGNOFF_NETLIST`. signoff refuses the figures of a command bench that never reads that netlist. At tt the bench's supply runs read it, so the tt figure (18398 um2) stood.

The estimate now takes the leaf netlists from the `.include` lines of `SIGNOFF_NETLIST` and only the parents (vco, divider, fenring) from `ip/`, and fails when that file has no include. Run alone it still reads every file of `ip/`. `signoff sim signoff/fenring.toml power --corner ss` then reported the area as measured (18398 um2).
