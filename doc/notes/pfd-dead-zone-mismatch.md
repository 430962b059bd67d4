# Dead zone of the detector under mismatch

After the reset path's starving device was degenerated (`pfd-reset-delay-mismatch.md`), the mismatch bench's detector part ran only at ff, and stopped there with a time step too small on the driver node gref in the deck of seeds 1, 3, 5, 7 and 9 at code 15, so it printed no dead-zone figure. The part called the shared retry (`fenring::spice::retry_deck`), which only shortens transients whose first step equals their largest step, and the detector decks run at 1 ps first and 3 ps largest.

The part now retries with its own `fenring::mismatch::retry_deck`, which cuts the largest step of every transient (1.5 ps for the detector) and adds the 100 Gohm node shunt at a second stall. At ff the deck ran again at 1.5 ps and completed, and the part printed its figures at every corner (schematic, branch h-mismatch, `doc/mismatch.md`):

| corner | dead zone | least gain of a step at zero | pulses at zero error | largest skew |
|---|---|---|---|---|
| tt | 0 ps | 0.549 (seed 2, code 0) | 36.61 to 48.05 ps | 1.1 ps |
| ss | 0 ps | 0.550 (seed 6, code 0) | 41.28 to 50.36 ps | 1.9 ps |
| ff | 5 ps (seed 2, code 0) | 0.403 (seed 2, code 0) | 31.69 to 44.19 ps | 0.8 ps |

The 5 ps at ff is one step, from 0 to +5 ps, at 0.40 of the up side's gain, beside a step from -5 to 0 ps at 1.9 of the dn side's, so the charge of the zero-error cycle lies about 0.1 fC above the line through its neighbours. That is the size of one cycle's scatter, which set the bench's 5 ps steps, and the bench cannot tell it from a dead region of 5 ps. The claim that the detector has no dead zone holds only to that resolution, and at ff a dead zone of up to 5 ps is not ruled out. A finer answer needs cycles averaged over several periods at each offset.
