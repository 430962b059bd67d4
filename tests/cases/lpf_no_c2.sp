.subckt lpf vctrl vc1 vss
Rz vctrl vc1 6k
C1 vc1 vss 30p
.ends lpf
