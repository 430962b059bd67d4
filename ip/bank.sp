* graded bank: unit k is switched in when the band code drops below 15 - k
.subckt bank node t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vss
cbase node vss {22f*cscale} $ sets the top band with the ring's own 9 fF

cu0 node x0 {4.0f*cscale} $ first in, trimmed up against the off-switch load
Nsw0 x0 t0 vss vss nmos_lvt l=21n nfin=4 $ a fin a femtofarad, R*C near 3 ps
cwx0 x0 vss {cwire}

cu1 node x1 {4.1f*cscale} $ near 10% of the band's load, trimmed from the tt sweep
Nsw1 x1 t1 vss vss nmos_lvt l=21n nfin=4 $ a fin a femtofarad, R*C near 3 ps
cwx1 x1 vss {cwire}

cu2 node x2 {4.4f*cscale} $ near 10% of the band's load, trimmed from the tt sweep
Nsw2 x2 t2 vss vss nmos_lvt l=21n nfin=4 $ a fin a femtofarad, R*C near 3 ps
cwx2 x2 vss {cwire}

cu3 node x3 {4.6f*cscale} $ 10% of the load of the band above
Nsw3 x3 t3 vss vss nmos_lvt l=21n nfin=5 $ a fin a femtofarad, R*C near 3 ps
cwx3 x3 vss {cwire}

cu4 node x4 {5.1f*cscale} $ 10% of the load of the band above
Nsw4 x4 t4 vss vss nmos_lvt l=21n nfin=5 $ a fin a femtofarad, R*C near 3 ps
cwx4 x4 vss {cwire}

cu5 node x5 {5.5f*cscale} $ 10% of the load of the band above
Nsw5 x5 t5 vss vss nmos_lvt l=21n nfin=6 $ a fin a femtofarad, R*C near 3 ps
cwx5 x5 vss {cwire}

cu6 node x6 {6.0f*cscale} $ 10% of the load of the band above
Nsw6 x6 t6 vss vss nmos_lvt l=21n nfin=6 $ a fin a femtofarad, R*C near 3 ps
cwx6 x6 vss {cwire}

cu7 node x7 {6.6f*cscale} $ 10% of the load of the band above
Nsw7 x7 t7 vss vss nmos_lvt l=21n nfin=7 $ a fin a femtofarad, R*C near 3 ps
cwx7 x7 vss {cwire}

cu8 node x8 {7.3f*cscale} $ 10% of the load of the band above
Nsw8 x8 t8 vss vss nmos_lvt l=21n nfin=7 $ a fin a femtofarad, R*C near 3 ps
cwx8 x8 vss {cwire}

cu9 node x9 {8.0f*cscale} $ 10% of the load of the band above
Nsw9 x9 t9 vss vss nmos_lvt l=21n nfin=8 $ a fin a femtofarad, R*C near 3 ps
cwx9 x9 vss {cwire}

cu10 node x10 {8.8f*cscale} $ 10% of the load of the band above
Nsw10 x10 t10 vss vss nmos_lvt l=21n nfin=9 $ a fin a femtofarad, R*C near 3 ps
cwx10 x10 vss {cwire}

cu11 node x11 {9.7f*cscale} $ 10% of the load of the band above
Nsw11 x11 t11 vss vss nmos_lvt l=21n nfin=10 $ a fin a femtofarad, R*C near 3 ps
cwx11 x11 vss {cwire}

cu12 node x12 {10.6f*cscale} $ 10% of the load of the band above
Nsw12 x12 t12 vss vss nmos_lvt l=21n nfin=11 $ a fin a femtofarad, R*C near 3 ps
cwx12 x12 vss {cwire}

cu13 node x13 {11.7f*cscale} $ 10% of the load of the band above
Nsw13 x13 t13 vss vss nmos_lvt l=21n nfin=12 $ a fin a femtofarad, R*C near 3 ps
cwx13 x13 vss {cwire}

cu14 node x14 {12.9f*cscale} $ 10% of the load of the band above
Nsw14 x14 t14 vss vss nmos_lvt l=21n nfin=13 $ a fin a femtofarad, R*C near 3 ps
cwx14 x14 vss {cwire}
.ends
