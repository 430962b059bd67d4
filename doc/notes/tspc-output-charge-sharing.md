# Charge sharing in the TSPC output stage

div16 at ff process, 125 C, 0.70 V with a 1 GHz input divided by 3 and 13 in turn instead of 16, although it was correct at 3 GHz.

In the third and fourth stages, each output held high dropped from 0.70 V to 0.58 V at the moment its clock fell. The output stage had the NMOS gated by y next to the output and the clocked NMOS at the foot. As the clock fell, y precharged and turned its NMOS on, which connected the output to the stack node below it. That node had been discharged while the clock was high, so the output lost charge to it. The next stage used this output as its clock, and a 0.58 V level left its clock PMOS partly on. During the long high phase of the slow stages that PMOS charged x, so y discharged and the stage toggled on a wrong edge.

The clocked NMOS now sits next to the output and the NMOS gated by y at the foot, in div16 and in both flops of div23. With the clock low the clocked device is off and isolates the output from the stack node. After the change div16 divides correctly at that corner down to 0.5 GHz and the divider (N = 31) down to 1 GHz.
