# Initial step of the settling run off its 200 ps

The settling run printed initial steps of 208 to 224 ps for its nominal 200 ps (220.1 ps at tt), and nothing judged them. The reference was placed 200 ps ahead of the phase-domain divider's first edge, but the error is read at the first reference edge after the release, one cycle later. Two squaring inverters delay fdiv behind the model's own edge, and the fitted frequency at the preset vctrl differs slightly from 5.0 GHz, so the error drifts in that cycle.

The bench now runs the settling deck for one cycle past the release with the pump held, reads the error at the first reference edge after the release and moves the reference by its excess. At tt the probe read 219.99 ps and the settling run then started at 200.07 ps. The check run's 50 ps step is set the same way from its open-loop start, whose divider edge after the release is taken as it is instead of extrapolating from the first steady edge (45.0 ps before, with the start 0.03% fast). Either step more than 10% from its nominal value fails the bench.
