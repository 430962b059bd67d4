* filter with an unreadable value
.subckt lpf vctrl vc1 vss
Rz vctrl vc1 {six*rscale}
C1 vc1 vss {30p*cscale}
C2 vctrl vss {1p*cscale}
.ends lpf
