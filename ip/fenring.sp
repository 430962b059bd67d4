* fenring: detector, pump, filter, preset ladder, oscillator, feedback and monitor dividers
.subckt fenring ref_clk p0 p1 p2 p3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ trim0 trim1 trim2 trim3 hiz sel_lo sel_mid sel_hi
+ clk_out fdiv mon_clk vdd vss
xpfd ref_clk fdiv up upb dn dnb vdd vss pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd vss cp
xlpf vctrl vc1 vss lpf
xvset sel_lo sel_mid sel_hi vctrl vc1 vdd vss vset
xvco vctrl t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 clk_out fb vdd vss vco
xdiv fb fdiv p0 p1 p2 p3 vdd vss divider
xmon fb mon_clk vdd vss div16

* wiring
cwup up vss {cwire}
cwupb upb vss {cwire}
cwdn dn vss {cwire}
cwdnb dnb vss {cwire}
cwvctrl vctrl vss {cwire}
cwvc1 vc1 vss {cwire}
cwfb fb vss {cwire}
.ends
