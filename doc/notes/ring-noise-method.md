# Ring phase noise measurement

`tcl/ringnoise.tcl` (package `fenring::ringnoise`) estimates the oscillator's phase noise by source from its impulse sensitivity function (ISF) and the device noise at the cycle's bias points. `::fenring::ringnoise::measure corner dir band vctrl` returns the dictionary that the model bench reads, and `make ring-noise CORNER=ss` runs it alone at the band and vctrl where the search puts 6.0 GHz and prints the sources. The figures are estimates from simulated sensitivities and device noise on the schematic, never random jitter from a noisy run.

## Testbench

The oscillator is built from the leaves as `ip/vco.sp` builds it, with the banks at the band's code, vctrl held by a source, the buffer into the 50 fF tree and the dividers' input load. The buffer has a supply of its own and the ring's supply passes an ammeter, so power_w is the ring and bias alone. The ring starts from its operating point with a 0.4 fC push on o1 instead of an .ic, which failed at ff, -40 °C and 0.665 V. Every transient uses trap integration at a 1 ps step (near 170 points a period at 6 GHz).

## Sensitivity

One transient without kicks runs first, then the same transient with 24 charge kicks on o1 every third cycle and 16 on the rail every fifth cycle. Each kick is a 6 ps trapezoid of current (2 ps edges) carrying 2% (node) or 5% (rail) of qmax, placed at an evenly spread phase of the unkicked cycle, and the signs alternate so that the phase does not wander. The delay of every crossing of o1, o2 and o3 (both edges) against its unkicked twin is averaged between kicks, leaving out 4 ps before a kick and 1.5 cycles after a node kick and 3 cycles after a rail kick, and the step between those means is the kick's phase shift. qmax is the charge that the rail delivers to one node in a cycle (ring current times period over 3), and the ISF is the phase advance over the charge share. The sensitivities of o2 and o3 are those of o1 shifted by their measured lag.

Kicks with 1 ps edges stopped the kicked run once with "timestep too small" at the start of a kick (first ring, tt, band 8, 0.35 V). The edges are now 2 ps long, and a run that still stops that way is repeated once with every kick 0.37 ps later.

Comparing with the unkicked run is needed because the bias settles slowly. The first ring's period still moves by 1.4% over the first 15 ns after the start and by 0.05% between 17 and 38 ns, and the redesigned ring's by 1.7% over its first 27 ns, which a fit to a constant period turned into sensitivities of alternating sign. Against the unkicked twin the delays scatter by about 3 fs rms about their means.

Two checks hold the sensitivity. Kicks with 2 ps edges and with 1 ps edges gave the same figures on the redesigned ring at ss (node ISF rms 1.209 against 1.212, jitter in a 6 MHz loop 1.506 against 1.508 ps). The pushing of the first ring at tt, band 8 and 0.35 V reads 10.61 GHz/V at 4.757 GHz, against 10.4 GHz/V from three separate runs at 0.69, 0.70 and 0.71 V.

## Noise at the bias points

At 24 phases of the last unkicked cycle the ring nodes and the rail are held by voltage sources at their values, and `.noise` gives each device's noise current into every held node (a CCVS senses each holding source) at 1 MHz and at f0, white and flicker apart. A device feeds the node where its noise is largest. A pull-up feeds its output and the rail equally and sees the difference of their sensitivities, a pull-down sees its output's, and the header and every bias device see the rail's. For each source the 1/f^2 level at 1 MHz is (mean(Γ·σ_low)^2 + var(Γ·σ_high)) / (2 qmax^2 ω^2) and the 1/f^3 level is mean(Γ·σ_flicker)^2 / (2 qmax^2 ω^2), where σ^2 is the device's PSD at each phase and ω = 2π·1 MHz. The dc of the modulated sensitivity takes the noise near dc, and its varying part the noise near the harmonics, so the bias noise that the header's gate capacitor filters at f0 is not counted at the harmonics.

The bank switches and the buffer are left out of the sources. The switches of the top band are off, and the buffer sits behind o3.

## Run time

One call takes 123 to 130 CPU seconds at ss and 6.0 GHz, on the first ring and on the redesigned one (four short runs for the tuning gain and pushing, the two long transients near 26 ns each, and 96 small noise analyses). `make ring-noise` adds about 70 seconds for the band search and the tuning curve.
