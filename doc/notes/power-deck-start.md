# Power deck averaged during acquisition

The first power deck released the pump at time zero with the reference at an arbitrary phase to the divider, from a vctrl taken from an older sweep. The loop was still acquiring during the averaging window and the output ran at 5.68 GHz instead of 6.0 GHz (power deck at tt, 0.614 mW).

The deck now starts at the vctrl where an open-loop start of the same deck runs at 6.0 GHz (0.4057 V in band 10), aligns the reference to the divider's first steady edge and releases the pump after three reference cycles. Its post step fails the bench when the averaged output frequency lies more than 0.1% from 6.0 GHz.
