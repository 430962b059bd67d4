# Jitter at ss is set by the ring's noise

The model bench at ss (`signoff sim signoff/fenring.toml model --corner ss`, model estimate from simulated sensitivities and device noise) gives 4.84 ps rms from 10 kHz to 100 MHz at 6.0 GHz against the 4 ps of the jitter row. The ring alone gives 4.78 ps of it. The filter resistor adds 0.71 ps, the pump 0.26 ps and the dividers, detector, buffer and reference less than 0.15 ps each.

## Cause

The ring at band 15 and 0.303 V draws 0.22 mW at ss and reaches -72.4 dBc/Hz at 1 MHz (FoM 154.5 dB). Flicker noise dominates, and most of it comes from the replica bias (the nshape devices reach -77 dBc/Hz of 1/f^3 noise at 1 MHz on their own) and the ring's header, which feed the rail. The loop at N = 24 has a bandwidth of 7.7 MHz, and the ring's noise between 1 and 10 MHz is barely suppressed.

## What the loop can do

With the same ring, raising the pump current raises the bandwidth and lowers the jitter only slowly: 4.32 ps at 10.4 MHz, 3.98 ps at 13.0 MHz and 3.69 ps at 16.0 MHz (pump current scaled by 1.3, 1.6 and 2.0 in the same budget). The bandwidth row allows at most 12 MHz at every N, and the spread over N already spans 7.7 to 10.7 MHz at ss, so the loop cannot close the row.

## Fix

The ring and its bias must be redesigned for noise, as the review of the first loop asked (finding 14). The ring's contribution must fall by at least 2 dB to meet 4 ps with the present loop, and by about 6 dB to reach the plan's 2.5 ps for the ring. The bias's flicker noise into the rail is the first target: longer or wider shaping devices, or a filter between the bias and the header. This is attempt 1 of the jitter row.

The ring and its bias were then resized (`doc/notes/ring-noise-redesign.md`): ring devices, bank capacitors and switches at four times, the bias at twelve times, so the mirror is 1 to 1. The model bench of a clean-clone `make check` gives 1.71 ps at ss, 1.46 ps of it from the oscillator, and the row is met.
