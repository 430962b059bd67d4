* filter without its ripple capacitor
.subckt lpf vctrl vc1 vss
Rz vctrl vc1 {6k*rscale}
C1 vc1 vss {30p*cscale}
.ends lpf
