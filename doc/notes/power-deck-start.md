# Power deck averaged during acquisition

The first power deck released the pump at time zero with the reference at an arbitrary phase to the divider, from a vctrl taken from an older sweep. The loop was still acquiring during the averaging window and the output ran at 5.68 GHz instead of 6.0 GHz (power deck at tt, 0.614 mW).

The next deck started at the vctrl where an open-loop start of the same deck ran at 6.0 GHz (0.4057 V in band 10), aligned the reference to the divider's first steady edge and released the pump after three reference cycles. Its band, trim and vctrl were typed into the deck, and its post step read the averaged frequency without checking that the transient had completed.

The power bench is now a command bench (`benches/power.tcl`). It takes band, trim and vctrl from the loop bench's presets at N = 24 in the same run (`tcl/loopbench.tcl`), corrects vctrl and aligns the reference from two open-loop starts of the whole IP as the loop bench does, and averages the supply over ten reference cycles from two cycles after the release. A run that does not complete, a measure that fails, or an output more than 0.1% from 6.0 GHz over the averaging window fails the bench. At tt it chose band 10 and trim 8 and gave 0.667 mW at 5.9992 GHz in 675 s of CPU (power bench at tt, schematic).

The power row is held at tt only. At ff the same bench gave 0.896 mW at 5.9998 GHz. At ss it failed its frequency check (5.9928 GHz over the window), because the vctrl correction from the first open-loop start, made with the sweep's gain of 0.698 per volt in band 15, left the second start 0.17% slow and the loop was still pulling in while the supply was averaged. The whole IP's oscillator gain at ss lies well below the sweep's (`loop-model-agreement.md`), so one correction step falls short there. A start still more than 0.1% off is now corrected once more with the gain measured between the two starts, and at ss the bench then gave 0.481 mW at 5.9970 GHz in 641 s of CPU. The loop bench shares the correction, and none of its starts so far has needed the second step (0.06% at most).
