# Sign-off configuration slips

The loop bench's cell list in `signoff/fenring.toml` left out div16, which the top level instantiates for the monitor, so under `signoff run` the transistor decks stopped with "unknown subckt ... div16" at every corner while the same bench passed outside sign-off, where it includes the files of `ip/` itself. The list now holds every leaf of `ip/fenring.sp`.

The pending list carried rows for the stretch rows cold_lock, ramp_margin and peaking_trim_off. A stretch row gates nothing, so nothing failed under those rows, and signoff fails a pending row under which nothing fails. They were removed, and the README names the stretch rows that are not measured yet.
