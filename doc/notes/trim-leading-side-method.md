# Method for the leading side's current in the gain trim

The loop's bandwidth follows Icp·R·Kvco/N, and at a lock point with a static phase offset only the leading pulse's width moves with phase. The loop therefore uses Iup when the reference leads and Idn when the divider leads. With 20 mV on every device the pump's up and dn currents differ by 21 to 42% (one sigma) at ss and ff, so a trim that counts Kvco alone, or the mean of the two currents, leaves the bandwidth off by the leading side's own error. The trim keeps the ladder's counts at 2/7, 1/2 and 5/7 of VDD for Kvco at the lock point, because their fixed swing of 3/7 VDD gives the finest count, and adds one measurement of the leading side's current. Two methods were weighed.

## Forced currents (chosen)

vset holds the C1 node alone at mid-window while the pump's up current, and then its dn current, flows steadily through R. vctrl then settles at +Iup·R′ and −Idn·R′ from the C1 node, where R′ is R with the ladder's source resistance (16.5 to 17.2% more than R over the corners). Each point is counted over the gain trim's own window, and the logic turns the count into a voltage through the same three-point curve from which it reads Kvco, so the forced counts give the current against the ladder's volts and not a second, coarser Kvco. The counts are made at a fixed trim code. Because the pump's reference holds one fixed drop and the code selects a tap of the reference resistor, the reference amplifier's offset scales every code by the same factor, and the current counted at one code carries to the code that the trim then picks. The side is the sign of the lock offset. With zero net charge, Iup·(td + φ) = Idn·td for a reset pulse td and an offset φ, so the weaker side leads by td times the currents' difference, and the detector's skew adds to that. The forced counts give the difference, but not the skew, which reaches 72 ps under mismatch against a reset pulse of 30 to 50 ps. The side is therefore read at lock by a flip-flop that samples the divider's output at the reference edge. It needs no offset trim, because it reads the sign of the offset itself, and where the offset is near zero either side gives nearly the same gain.

This method uses the ladder, the pump and the counter that the IP already holds. It needs no sampling block, it acts before the loop is closed, and its figures are counts that the logic bench can give known answers for.

## Divider step timed by a sense flip-flop (not chosen)

The loop is locked, a sense flip-flop reads which side leads, and the divider is stepped by one output period in that side's direction. The time until the error crosses back is counted in reference cycles, and it follows the whole loop (the side's current, R, C1, C2, Kvco, N and the detector's delay) at about one cycle in eleven. It was not taken for three reasons:

1. Under mismatch the lock point lies up to about 95 ps from zero phase (detector skew up to 72 ps at ff). A sense flip-flop at zero phase reads the same sign every cycle there, so it needs the trimmed offset delay and the offset loop of the fractional mode before it can see a crossing at the lock point.
2. The crossing time depends on the damping as well as on the gain, so the logic would need a model of the loop to turn a time into a trim code, and one cycle of resolution is near the 11% step of the trim.
3. It steps a loop that is already in lock, so the first lock flag would come later, and the cold-start time (7.08 µs against 8 µs) has little room for the step, its settling and a retrim.
