* top netlist that includes the filter
.include "lpf_scaled.sp"
.subckt top a vss
R1 a vss 1k
.ends top
