.subckt lpf vctrl vc1 vss
Rz vc1 vctrl 6k
C2 vss vctrl 1p
C1 vss vc1 30p
.ends lpf
