include = "other.toml"

[[corner]]
name = "tt"

[[spec]]
name = "width"
figure = "bench.width"
min = 6
unit = "MHz"

[[spec]]
name = "width_2x"
figure = "bench.width"
min = 6
unit = "MHz"
at = {cwire = 3e-16}

[[spec]]
name = "ripple"
figure = "bench.ripple"
max = 2
unit = "dB"
corners = ["ss", "ff"]
reason = "held at two corners"

[[spec]]
name = "ripple_2x"
figure = "bench.ripple"
max = 2
unit = "dB"
at = {cwire = 3e-16}
corners = ["ss", "ff"]

[[spec]]
name = "window"
figure = "bench.level"
min = 0.15
max = 0.55
unit = "V"

[[spec]]
name = "alone"
figure = "bench.alone"
max = 1

[[bench]]
name = "bench"
minutes = 5
