# Lock declared again while the loop slips

At N = 24 with the output held 0.3% low, lock dropped about 700 reference cycles after the offset and rose again four windows later, over and over. In the logic bench's offset_0p3pct_n24 case the previous detector held lock high for 11,875 of the 19,299 cycles after the first loss, and for 15,651 of 17,955 at 0.1%. The loss bit did not exist, so software could not see that lock had gone.

The detector used the same four-window qualification after a loss as after calibration. A steady error e moves the running difference by 64·e counts a window, which is 0.19 counts at 0.3% and 0.064 counts at 0.1%, so four windows stayed within one count and lock was declared again each time.

A loss now sets the sticky bit lost (STATUS bit 7), and lock is declared again only after 64 windows within one count of the reference value. An error of 0.073% or more moves the difference by three counts within that span, which breaks it even when a sample is one edge off. A start of calibration returns the detector to four windows, so the cold-start lock time stays at 7.066 µs. With the new detector lock stays low for the rest of 20,000 cycles at 0.3% and at 0.1%, and after a real recovery it returned 4160 cycles after the loss (relock_after_recovery), and 4224 with the gain trim at the lock point.
