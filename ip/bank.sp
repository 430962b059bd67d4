* graded bank: unit k is switched in when the band code drops below 15 - k
.subckt bank node t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss
cbase node vss {88f*cscale} $ sets the top band with the ring's own 36 fF

* switches take a fin a femtofarad, for R*C near 3 ps. An off unit's plate is pulled up
* to vdd, so that it never swings below vss to turn its switch back on, and it reaches its
* level within a few ns after a start or a band change instead of settling by leakage.
* The pull-up is the least rvt device, about 15 kohm at ss, so the largest plate settles
* with about 1 ns. It also damps the ring's swing a little and raises the upper bands.

cu0 node x0 {16f*cscale} $ first in, trimmed up against the off-switch load
Nsw0 x0 t0 vss vss nmos_lvt l=21n nfin=16
Npu0 x0 t0 vdd vdd pmos_rvt l=21n nfin=1
cwx0 x0 vss {cwire}

cu1 node x1 {16.4f*cscale} $ near 10% of the band's load, trimmed from the tt sweep
Nsw1 x1 t1 vss vss nmos_lvt l=21n nfin=16
Npu1 x1 t1 vdd vdd pmos_rvt l=21n nfin=1
cwx1 x1 vss {cwire}

cu2 node x2 {17.6f*cscale} $ near 10% of the band's load, trimmed from the tt sweep
Nsw2 x2 t2 vss vss nmos_lvt l=21n nfin=16
Npu2 x2 t2 vdd vdd pmos_rvt l=21n nfin=1
cwx2 x2 vss {cwire}

cu3 node x3 {18.4f*cscale} $ 10% of the load of the band above
Nsw3 x3 t3 vss vss nmos_lvt l=21n nfin=20
Npu3 x3 t3 vdd vdd pmos_rvt l=21n nfin=1
cwx3 x3 vss {cwire}

cu4 node x4 {20.4f*cscale} $ 10% of the load of the band above
Nsw4 x4 t4 vss vss nmos_lvt l=21n nfin=20
Npu4 x4 t4 vdd vdd pmos_rvt l=21n nfin=1
cwx4 x4 vss {cwire}

cu5 node x5 {22f*cscale} $ 10% of the load of the band above
Nsw5 x5 t5 vss vss nmos_lvt l=21n nfin=24
Npu5 x5 t5 vdd vdd pmos_rvt l=21n nfin=1
cwx5 x5 vss {cwire}

cu6 node x6 {24f*cscale} $ 10% of the load of the band above
Nsw6 x6 t6 vss vss nmos_lvt l=21n nfin=24
Npu6 x6 t6 vdd vdd pmos_rvt l=21n nfin=1
cwx6 x6 vss {cwire}

cu7 node x7 {26.4f*cscale} $ 10% of the load of the band above
Nsw7 x7 t7 vss vss nmos_lvt l=21n nfin=28
Npu7 x7 t7 vdd vdd pmos_rvt l=21n nfin=1
cwx7 x7 vss {cwire}

cu8 node x8 {29.2f*cscale} $ 10% of the load of the band above
Nsw8 x8 t8 vss vss nmos_lvt l=21n nfin=28
Npu8 x8 t8 vdd vdd pmos_rvt l=21n nfin=1
cwx8 x8 vss {cwire}

cu9 node x9 {32f*cscale} $ 10% of the load of the band above
Nsw9 x9 t9 vss vss nmos_lvt l=21n nfin=32
Npu9 x9 t9 vdd vdd pmos_rvt l=21n nfin=1
cwx9 x9 vss {cwire}

* units 10 to 14 take 11.7% of the band above instead of 10%, which puts band 0 8% lower,
* so that the fastest mismatch seeds at ff keep band 0 under the end-band rule at 4.0 GHz
cu10 node x10 {41.6f*cscale}
Nsw10 x10 t10 vss vss nmos_lvt l=21n nfin=42
Npu10 x10 t10 vdd vdd pmos_rvt l=21n nfin=1
cwx10 x10 vss {cwire}

cu11 node x11 {46.8f*cscale}
Nsw11 x11 t11 vss vss nmos_lvt l=21n nfin=48
Npu11 x11 t11 vdd vdd pmos_rvt l=21n nfin=1
cwx11 x11 vss {cwire}

cu12 node x12 {52f*cscale}
Nsw12 x12 t12 vss vss nmos_lvt l=21n nfin=52
Npu12 x12 t12 vdd vdd pmos_rvt l=21n nfin=1
cwx12 x12 vss {cwire}

cu13 node x13 {58.4f*cscale}
Nsw13 x13 t13 vss vss nmos_lvt l=21n nfin=58
Npu13 x13 t13 vdd vdd pmos_rvt l=21n nfin=1
cwx13 x13 vss {cwire}

cu14 node x14 {65.4f*cscale}
Nsw14 x14 t14 vss vss nmos_lvt l=21n nfin=66
Npu14 x14 t14 vdd vdd pmos_rvt l=21n nfin=1
cwx14 x14 vss {cwire}
.ends
