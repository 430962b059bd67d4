* filter with its capacitors on each other's node
.subckt lpf vctrl vc1 vss
Rz vctrl vc1 {6k*rscale}
C1 vctrl vss {30p*cscale}
C2 vc1 vss {1p*cscale}
.ends lpf
