.subckt other a b vss
R9 a b 1k
C9 b vss 5p
.ends other
.subckt lpf vctrl vc1 vss
Rz vctrl vc1 {6k*rscale}   $ zero resistor
C1 vc1 vss {30p*cscale}
C2 vctrl vss {1p*cscale}
Cw vctrl vss {cwire}
.ends lpf
