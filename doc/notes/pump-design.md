# Phase detector, charge pump, loop filter and preset ladder

The phase-frequency detector (`pfd`) compares the reference with the divider output and drives a current-steering charge pump (`cp`) that feeds the loop filter (`lpf`). A rising reference edge ahead of the divider edge gives a wider up pulse, which sources current into vctrl and raises the oscillator frequency. The preset ladder (`vset`) forces vctrl and vc1 to 2/7, 1/2 or 5/7 of VDD before the loop is closed. All four are schematic netlists in ip/, and every figure below comes from transistor-level simulation unless it says otherwise.

## Ports

| subcircuit | port | direction | function |
|---|---|---|---|
| pfd | ref | in | reference clock, rising edge active |
| pfd | div | in | divider output, rising edge active |
| pfd | up, upb | out | up pulse and its complement |
| pfd | dn, dnb | out | dn pulse and its complement |
| cp | up, upb, dn, dnb | in | from the PFD |
| cp | trim0 to trim3 | in | static current code, trim3 is the most significant bit |
| cp | hiz | in | high parks both currents in the dump node, no current into vctrl |
| cp | vctrl | out | pump output |
| lpf | vctrl, vc1 | - | filter nodes |
| vset | sel_lo, sel_mid, sel_hi | in | static, at most one high; all low leaves the ladder off |
| vset | vctrl, vc1 | out | preset nodes |

Every subcircuit except lpf ends its port list with vdd and vss, and lpf ends with vss.

## Phase-frequency detector

Each side is a true single-phase flip-flop with its data input tied high. Node x is precharged while the clock is low and reset is low. The rising clock edge then pulls y low through a two-high NMOS stack, and an inverter makes up (or dn) high. Reset pulls x low, x pulls y high and the output falls. x and y are dynamic in parts of the cycle, for up to 3.8 ns with the 200 ps high time of the divider output, and they hold that long at 125 C. An operating point leaves them undefined, so a static check through the PFD needs a reset edge first (see pump-idle-operating-point.md).

Reset is the NOR of the two y nodes followed by a starved inverter and a driver. The starving NMOS has a 4 kohm resistor (times rscale) in its source and its gate at 0.42 VDD from a 116 kohm/84 kohm divider (times rscale). The resistor sets most of its current, so a threshold offset moves the delay far less than it did with the device alone near threshold (pfd-reset-delay-mismatch.md). The device still works close to threshold, where its current rises with temperature, and this cancels most of the gate-delay spread between the slow, hot corner and the fast, cold one (see pfd-reset-delay-spread.md). The coincident pulse is 42 ps at tt, 45 ps at ss and 38 ps at ff, which covers the switching time of the pump, so there is no dead zone.

up comes from y through an inverter and an always-on pass gate, and upb through two inverters, so both paths are two stages deep. Their crossings differ by 3.5 to 6.1 ps, the most at ss. dn and dnb are built the same way.

| devices | nfin | reason |
|---|---|---|
| precharge stack of x (rst, clock) | 4, 4 | rearms x in the low half of the clock |
| reset pull-down of x | 6 | little of the reset delay is spent here |
| y pull-up, y pull-down stack | 6; 6, 6 | fast clock-to-output and reset-to-output edges |
| NOR pull-up stack, pull-downs | 4, 4; 2, 2 | starts the reset fast, the end of reset is not critical |
| starved inverter: PMOS, switch, starving NMOS | 2, 4, 20 | the starving device and its 4 kohm source resistor set the delay |
| reset driver | 6, 6 | four gates of 6 and 4 fins |
| output inverters and pass gate | 6 | drive the NAND and NOR of the pump |
| first upb inverter | 2 | light load on y |

The bias divider draws 3.5 uA, and the bias node carries 20 fF (times cscale).

## Charge pump

Each current cell is steered between vctrl and a dump node. The up source (slvt, 4 fins, 21 nm) feeds two equal rvt PMOS switches (32 fins), and the dn sink (4 fins, 42 nm) is fed by two equal NMOS switches (6 fins). Both run at 5 to 12 uA a fin over the trim, so that a 20 mV threshold offset moves their current by a quarter at most (pump-mismatch-redesign.md). The up switches are rvt because px idles within 70 mV of vdd at vctrl 0.55 V (see cp-idle-leakage.md), and 32 fins keep their drop small enough for the source to deliver its current there at ss. A unity-gain buffer holds the dump node at vctrl, so the source and sink drains do not move when a current is steered, and no charge is shared with vctrl at the switching instants. The dump node carries 1 pF (times cscale) because the buffer delivers only its 4 uA tail current while one current is steered away (see cp-dump-static-current.md).

The switch gates come from a NAND and a NOR per side, which also take hiz. With hiz high both output switches are held off and both dump switches on, so the currents keep flowing into the dump and the pump resumes without a settling transient.

| switch | gate | on when |
|---|---|---|
| up to vctrl | NAND(up, not hiz) | up high, hiz low |
| up to dump | NOR(upb, hiz) | up low, or hiz high |
| dn to vctrl | NOR(dnb, hiz) | dn high, hiz low |
| dn to dump | NAND(dn, not hiz) | dn low, or hiz high |

### Current reference and trim

A five-transistor amplifier with an lvt input pair forces the selected tap of a 70 kohm ladder onto the foot of Rref = 12 kohm. Its output is nbias, the gate of the reference sink (Nref, 2 fins, 42 nm) that draws the current through Rref, so no pass device and no diode stand between Rref and the sinks. Rref and the ladder are resistors of the same kind as the filter resistor, so the reference current is a VDD ratio divided by Rref. It follows VDD/rscale, and Icp times the filter resistance does not follow the resistor spread. The dn sink is twice Nref, and the replica dn sink and the copy that feeds the up bias (Nrfp) equal it.

The taps sit at VDD(1 - x) with x = 0.1714 times 2.5^(code/15), which gives 20 uA at code 0 and 50 uA at code 15 in 6.3 % steps. Rref carries 120 mV at code 0 and 300 mV at code 15 at tt, twice the drop of the first design, because the offset of the amplifier's pair adds straight to it. The amplifier and the mirrors leave a systematic error from -0.3 % at code 0 to +7.2 % at code 15 (tt), so each x is stretched by that error. A four-level tree of minimum PMOS switches selects the tap, driven by the trim bits and their inverses, and it carries no DC current because it feeds a gate.

| code | nominal current at tt |
|---|---|
| 0 | 20.0 uA |
| 5 | 27.1 uA |
| 10 | 36.8 uA |
| 15 | 50.0 uA |

Each code n gives 20 uA times 2.5^(n/15) at tt, VDD_corner/0.7 V/rscale times that at the other corners.

### Up/dn matching

The gate of both PMOS sources (pbias) is the gate voltage of a PMOS diode (pmain, 2 fins) that carries a copy of the reference current, moved by the replica amplifier. The amplifier's output current flows through the 50 kohm resistor (times rscale) between pmain and pbias, so it can move pbias by at most its 2 to 4 uA times that resistor, 100 to 200 mV. A half-size replica of one up cell and one dn cell, with its switches always on, is held at vctrl by the amplifier, so the up current equals the dn current at the actual vctrl, including the triode region of the PMOS source near 0.55 V at ss. The bound keeps an offset of the amplifier from starving the up source, as a seed of the first design did with its output driven to the rail. The replica amplifier and the dump buffer have complementary slvt input pairs that share a folded output, so their inputs work from 0.15 to 0.55 V at 0.665 V supply and their outputs swing close to both rails. The replica loop is compensated by 200 fF on pbias, 120 fF of it to vdd and 80 fF to vss. The reference loop is compensated by 100 fF on nbias, 60 fF of it to vdd and 40 fF to vss, so that nbias starts at 0.6 VDD with the supply, near its settled 0.53 to 0.69 VDD.

| block | devices (nfin, length) | reason |
|---|---|---|
| bias | 180 kohm into a 2-fin diode, 2-fin mirrors | about 2 uA, independent of the trim so the reference always starts |
| reference amplifier | lvt pair 2 fins, slvt mirror 1 fin, tail 2 fins, all 42 nm | the tail stays under nbias at code 0 and above ground at code 15 |
| up bias | 2-fin lvt copy of nbias into a 2-fin slvt diode, 50 kohm to pbias | bounds the replica amplifier's reach |
| replica amplifier | slvt pairs 4 fins, lvt mirrors 2 fins, tails 2 fins, all 42 nm | rail-to-rail input and output |
| dump buffer | as the replica amplifier with 4-fin tails | twice the slew for the dump node |
| tap selection | 30 PMOS, 1 fin | carry only gate current |

## Loop filter

R = 6 kohm (times rscale) runs from vctrl to vc1, C1 = 30 pF (times cscale) from vc1 to vss and C2 = 1 pF (times cscale) from vctrl to vss.

## Preset ladder

Fourteen units of 240 ohm (times rscale) give taps at 2/7, 1/2 and 5/7 of VDD. Each level has its own slvt PMOS switch at the top and rvt NMOS switch at the bottom, sized so that the ratio of NMOS to PMOS on-resistance equals f/(1 - f) for its tap fraction f. A resistance common to both switches then leaves the tap unchanged, and the slvt/rvt pair keeps the ratio within about 5 % over the corners (see vset-switch-resistance.md).

| level | top PMOS slvt | bottom NMOS rvt | pass devices to vc1, vctrl |
|---|---|---|---|
| 2/7 | 64 | 144 | NMOS lvt 64, 6 |
| 1/2 | 96 | 86 | NMOS lvt 96, 8 |
| 5/7 | 128 | 46 | PMOS rvt pair 224 and 224 (vc1), 224 and 8 (vctrl), parked to vss when off |

With no select high every switch is off, and the ladder floats to within a few millivolts of vdd through the leakage of the slvt top switches. The pass devices are chosen so that each one next to vctrl or vc1 is then reverse biased (see vset-off-leakage.md). Each select is buffered by two inverters inside the block.

## Measured performance

The figures of this section were taken on the first pump and detector, before the redesign for mismatch, and have not been taken again on the present ones. The pump bench's figures of the present design are in pump-mismatch-redesign.md. Figures come from `tclsh benches/pump_char.tcl CORNER` (schematic, transistors). The pump currents come from the charge per reference cycle at three phase offsets, with up = (Q(+100 ps) - Q(0))/100 ps and dn = (Q(0) - Q(-100 ps))/100 ps, where a positive offset puts ref ahead. The reference runs at 250 MHz, ref and div reach the PFD through 200 ohm and a kit inverter with 20 ps source edges, div has a 200 ps high time, and vctrl is held at 0.35 V by a source unless a row says otherwise. Mismatch is (up - dn) divided by their mean. Power is the supply of the PFD and pump at zero phase offset, which is the locked state.

| figure | tt | ss | ff |
|---|---|---|---|
| up current, code 0 (uA) | 19.8 | 16.8 | 26.5 |
| dn current, code 0 (uA) | 20.3 | 16.5 | 26.3 |
| up current, code 10 (uA) | 36.5 | 29.4 | 48.8 |
| dn current, code 10 (uA) | 37.0 | 29.1 | 48.5 |
| up current, code 15 (uA) | 49.6 | 39.3 | 66.3 |
| dn current, code 15 (uA) | 50.1 | 39.0 | 66.0 |
| code 10 current against tt | 1.000 | 0.796 | 1.324 |
| VDD/0.7 V/rscale | 1.000 | 0.792 | 1.313 |
| worst up/dn mismatch at 0.15 V, codes 0, 10, 15 (%) | -0.8 | -1.4 | 3.4 |
| worst up/dn mismatch at 0.35 V, codes 0, 10, 15 (%) | -2.4 | 2.0 | 0.9 |
| worst up/dn mismatch at 0.55 V, codes 0, 10, 15 (%) | 0.7 | 7.5 | 3.8 |
| reset delay (ps) | 41.1 | 41.0 | 39.2 |
| reset delay, 0.3 fF wiring (ps) | 45.6 | 46.9 | 42.5 |
| up/upb and dn/dnb skew (ps) | 4.4 | 6.1 | 3.5 |
| charge slope over +-20 ps, code 10 (uA) | 36.2 | 29.8 | 50.0 |
| worst deviation from a line over +-20 ps (%) | 6.5 | 3.1 | 6.0 |
| charge monotonic over +-20 ps (1 = yes) | 1 | 1 | 1 |
| leakage into vctrl, hiz high (nA) | 1.27 | -1.32 | -1.58 |
| leakage into vctrl, pump idle (nA) | -0.016 | 1.043 | -0.016 |
| PFD and pump power in lock, code 10 (uW) | 86.9 | 66.3 | 119.6 |
| preset 2/7: static error (mV) | 0.06 | 0.29 | 0.05 |
| preset 2/7: settling to 2 mV from the far rail (ns) | 157 | 228 | 99 |
| preset 2/7: ladder current (uA) | 200 | 157 | 263 |
| preset 1/2: static error (mV) | 0.01 | 0.34 | 0.13 |
| preset 1/2: settling to 2 mV from the far rail (ns) | 156 | 237 | 98 |
| preset 1/2: ladder current (uA) | 200 | 157 | 264 |
| preset 5/7: static error (mV) | 0.07 | 0.27 | 0.17 |
| preset 5/7: settling to 2 mV from the far rail (ns) | 173 | 256 | 109 |
| preset 5/7: ladder current (uA) | 198 | 155 | 261 |
| preset off: supply current (nA) | 13.2 | 426.3 | 4.4 |
| preset off: worst leakage into vctrl and vc1 (nA) | -0.46 | -8.26 | -0.62 |
| CPU time of the corner (s) | 772 | 720 | 659 |

Up/dn mismatch, (up - dn) over their mean, for the same command:

| vctrl | code | tt | ss | ff |
|---|---|---|---|---|
| 0.15 V | 0 | -0.8 % | +0.2 % | +3.4 % |
| 0.15 V | 10 | -0.7 % | -0.7 % | +1.6 % |
| 0.15 V | 15 | -0.7 % | -1.4 % | +1.2 % |
| 0.35 V | 0 | -2.4 % | +2.0 % | +0.9 % |
| 0.35 V | 10 | -1.2 % | +1.1 % | +0.6 % |
| 0.35 V | 15 | -0.9 % | +0.8 % | +0.5 % |
| 0.55 V | 0 | -0.6 % | +7.0 % | +3.8 % |
| 0.55 V | 10 | +0.4 % | +7.5 % | +2.6 % |
| 0.55 V | 15 | +0.7 % | +6.9 % | +2.2 % |

One corner takes 660 to 770 s of CPU, almost all of it in 30 transients of the PFD and pump of 20 to 30 s each.

The present pump and detector at tt (`FENRING_JOBS=2 tclsh benches/pump_char.tcl tt`, schematic, the same definitions as above):

| figure | tt |
|---|---|
| up / dn current, code 0 (uA) | 19.9 / 20.1 |
| up / dn current, code 10 (uA) | 36.7 / 37.0 |
| up / dn current, code 15 (uA) | 50.0 / 50.4 |
| up/dn mismatch at 0.15 V, codes 0, 10, 15 (%) | +1.5, +3.8, +6.4 |
| up/dn mismatch at 0.35 V, codes 0, 10, 15 (%) | -0.8, -0.7, -0.9 |
| up/dn mismatch at 0.55 V, codes 0, 10, 15 (%) | -0.5, -6.8, -13.1 |
| reset delay (ps) | 42.2 |
| reset delay, 0.3 fF wiring (ps) | 46.4 |
| up/upb and dn/dnb skew (ps) | 4.4 |
| charge slope over +-20 ps, code 10 (uA) | 37.1 |
| worst deviation from a line over +-20 ps (%) | 4.6 |
| charge monotonic over +-20 ps (1 = yes) | 1 |
| leakage into vctrl, hiz high (nA) | 2.10 |
| leakage into vctrl, pump idle (nA) | -0.017 |
| PFD and pump power in lock, code 10 (uW) | 100.7 |
| CPU time of the corner (s) | 715 |

The mismatch at the ends of the window grows with the code, to -13.1 % at 0.55 V and code 15, against +0.7 % before. There the up source works in triode and the replica amplifier reaches the end of its bounded reach about pmain, so the bound that keeps a seed's up source on also limits how far the nominal can be corrected. ss and ff were not run again.

## Bench procedures

The package fenring::pumpcheck (tcl/pumpcheck.tcl) holds the pump bench for later loop benches.

| procedure | returns |
|---|---|
| currents NAME VCTRL DIR ?CODES? | dict of code to up and dn current at corner NAME (tt, ss or ff), one transient per code |
| pick_trim TABLE CURRENT | lowest code whose up and dn currents both reach CURRENT |
| measure CORNER CODE VCTRL DIR ?HIZ? | up, dn, charges per cycle, supply current, reset delay and complement skew of one run, CORNER being a dict from fenring::spice::corner |
| transfer CORNER CODE VCTRL DIR OFFSETS | charge per cycle for each phase offset in ps |

## Limitations

The hiz leakage is the worst charge per reference cycle over the period. It is about 1.5 nA at all three corners, including ff at -40 C where the devices leak far less, so most of it is error of the integrated source current rather than leakage. The idle figure, taken with the clocks stopped, is the better measure of leakage.

The preset ladder pulls up to 8 nA out of vc1 at ss when vc1 sits at 0.55 V, through the outer device of the top-tap pair. It is under 0.1 nA at 0.35 V.

The reference and mirror error was taken out of the trim ladder at tt only. At ss and ff the codes keep the error left over by the corner, which is shown in the table above.

The dump buffer cannot supply a static one-sided current. Phase errors of more than a few hundred picoseconds, as in acquisition, pull the dump node away from vctrl until the next reset, which only adds charge-sharing error while the loop is far from lock.
