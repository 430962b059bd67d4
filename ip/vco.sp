* oscillator: bias, ring, a bank on each node, buffer
.subckt vco vctrl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 clk_out fb vdd vss
xbias vctrl vbp vdd vss vco_bias
xring vbp o1 o2 o3 vdd vss ring
xbank1 o1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss bank
xbank2 o2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss bank
xbank3 o3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss bank
xbuf o3 clk_out fb vdd vss outbuf

* wiring
cwvbp vbp vss {cwire}
cwo1 o1 vss {cwire}
cwo2 o2 vss {cwire}
cwo3 o3 vss {cwire}
.ends
