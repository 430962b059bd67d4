* filter with the design's values and a parent that includes it
.subckt other a b
R1 a b 1k
.ends other
.subckt lpf vctrl vc1 vss
Rz vctrl vc1 {6k*rscale}   $ zero
C1 vc1 vss {30p*cscale}
C2 vctrl vss {1p*cscale}   $ ripple
.ends lpf
