# Lock high after an NDIV write

After an accepted NDIV write from 24 to 23 in lock, lock stayed high for three reference cycles, and in the second of them it was high beside hiz, sel_mid and busy. The write reached the detector only through the registered ndiv_changed pulse, the sequencer's state and the registered running flag, one cycle each.

The register block now decodes a write that restarts or stops the sequence (recalibrate, enable cleared, or an NDIV value that is accepted and differs from N) before the edge that takes it, and the detector clears at that edge. Lock therefore falls with the edge at which p changes. The detector stays cleared in the two cycles before running falls, so it cannot qualify in between. The logic bench now fails any cycle in which lock is high beside hiz or a vset level, and the previous logic failed ndiv_16_to_17 on that check as well as the two new lock_falls cases.
