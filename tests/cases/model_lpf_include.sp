* netlist that reaches the filter through an include
.include model_lpf.sp
