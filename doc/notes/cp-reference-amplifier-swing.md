# Pump reference amplifier out of swing

The V/R reference forces the selected ladder tap across Rref through a PMOS pass device driven by a five-transistor amplifier. With a 16-fin lvt pass device the node across Rref sat 14 mV above the tap at code 10 (tt), so the reference current was 11.8 uA instead of 18.4 uA. The pass device needed a gate near 0.3 V, which is below the tail of the lvt input pair, so the output transistor of the amplifier was in triode and the loop gain collapsed.

The input pair is now rvt, which lowers the tail, and the pass device is a 32-fin slvt device, which raises the gate voltage it needs. The remaining error is under 1 mV at code 0 and 4 mV at code 15 over the three corners. It comes from the finite gain of the amplifier against the 0.12 V swing its output needs across the codes. Together with the mirror error it left code 15 at 47.4 uA (tt), so the ladder taps are now stretched by the error measured at tt, and code 15 gives 49.8 uA.

Seen with a DC operating point of the pump at tt, codes 0, 10 and 15, schematic.

The pass device and Caf have since been removed: the reference amplifier now drives the gate of the reference sink directly, with twice the drop across Rref (pump-mismatch-redesign.md).
