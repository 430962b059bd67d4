.subckt lpf vctrl vc1 vss
Rz vctrl vc1 {6.7k*rscale}     $ sets the loop zero with c1
C1 vc1 vss {22.25p*cscale}     $ rz c1 sets the lock tail at ss
C2 vctrl vss {0.225p*cscale}   $ small, because its lag at the crossing raises bandwidth and peaking under mismatch
.ends lpf
