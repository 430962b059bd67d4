.subckt lpf vctrl vc1 vss
Rz vctrl vc1 {6k*rscale}   $ sets the loop zero with c1
C1 vc1 vss {30p*cscale}    $ zero capacitor, 30x c2 for phase margin
C2 vctrl vss {1p*cscale}   $ ripple pole, well above the loop bandwidth
.ends lpf
