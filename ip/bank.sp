* graded bank: unit k is switched in when the band code drops below 15 - k
.subckt bank node t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vss
cbase node vss {88f*cscale} $ sets the top band with the ring's own 36 fF

cu0 node x0 {16f*cscale} $ first in, trimmed up against the off-switch load
Nsw0 x0 t0 vss vss nmos_lvt l=21n nfin=16 $ a fin a femtofarad, R*C near 3 ps
cwx0 x0 vss {cwire}

cu1 node x1 {16.4f*cscale} $ near 10% of the band's load, trimmed from the tt sweep
Nsw1 x1 t1 vss vss nmos_lvt l=21n nfin=16 $ a fin a femtofarad, R*C near 3 ps
cwx1 x1 vss {cwire}

cu2 node x2 {17.6f*cscale} $ near 10% of the band's load, trimmed from the tt sweep
Nsw2 x2 t2 vss vss nmos_lvt l=21n nfin=16 $ a fin a femtofarad, R*C near 3 ps
cwx2 x2 vss {cwire}

cu3 node x3 {18.4f*cscale} $ 10% of the load of the band above
Nsw3 x3 t3 vss vss nmos_lvt l=21n nfin=20 $ a fin a femtofarad, R*C near 3 ps
cwx3 x3 vss {cwire}

cu4 node x4 {20.4f*cscale} $ 10% of the load of the band above
Nsw4 x4 t4 vss vss nmos_lvt l=21n nfin=20 $ a fin a femtofarad, R*C near 3 ps
cwx4 x4 vss {cwire}

cu5 node x5 {22f*cscale} $ 10% of the load of the band above
Nsw5 x5 t5 vss vss nmos_lvt l=21n nfin=24 $ a fin a femtofarad, R*C near 3 ps
cwx5 x5 vss {cwire}

cu6 node x6 {24f*cscale} $ 10% of the load of the band above
Nsw6 x6 t6 vss vss nmos_lvt l=21n nfin=24 $ a fin a femtofarad, R*C near 3 ps
cwx6 x6 vss {cwire}

cu7 node x7 {26.4f*cscale} $ 10% of the load of the band above
Nsw7 x7 t7 vss vss nmos_lvt l=21n nfin=28 $ a fin a femtofarad, R*C near 3 ps
cwx7 x7 vss {cwire}

cu8 node x8 {29.2f*cscale} $ 10% of the load of the band above
Nsw8 x8 t8 vss vss nmos_lvt l=21n nfin=28 $ a fin a femtofarad, R*C near 3 ps
cwx8 x8 vss {cwire}

cu9 node x9 {32f*cscale} $ 10% of the load of the band above
Nsw9 x9 t9 vss vss nmos_lvt l=21n nfin=32 $ a fin a femtofarad, R*C near 3 ps
cwx9 x9 vss {cwire}

cu10 node x10 {35.2f*cscale} $ 10% of the load of the band above
Nsw10 x10 t10 vss vss nmos_lvt l=21n nfin=36 $ a fin a femtofarad, R*C near 3 ps
cwx10 x10 vss {cwire}

cu11 node x11 {38.8f*cscale} $ 10% of the load of the band above
Nsw11 x11 t11 vss vss nmos_lvt l=21n nfin=40 $ a fin a femtofarad, R*C near 3 ps
cwx11 x11 vss {cwire}

cu12 node x12 {42.4f*cscale} $ 10% of the load of the band above
Nsw12 x12 t12 vss vss nmos_lvt l=21n nfin=44 $ a fin a femtofarad, R*C near 3 ps
cwx12 x12 vss {cwire}

cu13 node x13 {46.8f*cscale} $ 10% of the load of the band above
Nsw13 x13 t13 vss vss nmos_lvt l=21n nfin=48 $ a fin a femtofarad, R*C near 3 ps
cwx13 x13 vss {cwire}

cu14 node x14 {51.6f*cscale} $ 10% of the load of the band above
Nsw14 x14 t14 vss vss nmos_lvt l=21n nfin=52 $ a fin a femtofarad, R*C near 3 ps
cwx14 x14 vss {cwire}
.ends
