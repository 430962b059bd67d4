* div16: four tspc toggle stages, each clocked by the previous stage's output
.subckt div16 in out vdd vss

* stage 1
Np11 x11 q1 vdd vdd pmos_rvt l=21n nfin=1 $ feedback input, light load on q1
Np12 x1 in x11 vdd pmos_rvt l=21n nfin=1 $ charges x1 in the low clock phase
Nn11 x1 q1 vss vss nmos_rvt l=21n nfin=1 $ feedback input, light load on q1
Nk11 x1 y1 k11 vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low x1 while the clock is high
Nk12 k11 in vss vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low x1 while the clock is high
Np13 y1 in vdd vdd pmos_rvt l=21n nfin=1 $ precharge has the low clock phase
Nn12 y1 x1 y11 vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Nn13 y11 in vss vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Np14 q1 y1 vdd vdd pmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback
Nn14 q1 in q11 vss nmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback
Nn15 q11 y1 vss vss nmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback

* stage 2
Np21 x21 q2 vdd vdd pmos_rvt l=21n nfin=1 $ feedback input, light load on q2
Np22 x2 q1 x21 vdd pmos_rvt l=21n nfin=1 $ charges x2 in the low clock phase
Nn21 x2 q2 vss vss nmos_rvt l=21n nfin=1 $ feedback input, light load on q2
Nk21 x2 y2 k21 vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low x2 while the clock is high
Nk22 k21 q1 vss vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low x2 while the clock is high
Np23 y2 q1 vdd vdd pmos_rvt l=21n nfin=1 $ precharge has the low clock phase
Nn22 y2 x2 y21 vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Nn23 y21 q1 vss vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Np24 q2 y2 vdd vdd pmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback
Nn24 q2 q1 q21 vss nmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback
Nn25 q21 y2 vss vss nmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback

* stage 3
Np31 x31 q3 vdd vdd pmos_rvt l=21n nfin=1 $ feedback input, light load on q3
Np32 x3 q2 x31 vdd pmos_rvt l=21n nfin=1 $ charges x3 in the low clock phase
Nn31 x3 q3 vss vss nmos_rvt l=21n nfin=1 $ feedback input, light load on q3
Nk31 x3 y3 k31 vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low x3 while the clock is high
Nk32 k31 q2 vss vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low x3 while the clock is high
Np33 y3 q2 vdd vdd pmos_rvt l=21n nfin=1 $ precharge has the low clock phase
Nn32 y3 x3 y31 vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Nn33 y31 q2 vss vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Np34 q3 y3 vdd vdd pmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback
Nn34 q3 q2 q31 vss nmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback
Nn35 q31 y3 vss vss nmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback

* stage 4
Np41 x41 q4 vdd vdd pmos_rvt l=21n nfin=1 $ feedback input, light load on q4
Np42 x4 q3 x41 vdd pmos_rvt l=21n nfin=1 $ charges x4 in the low clock phase
Nn41 x4 q4 vss vss nmos_rvt l=21n nfin=1 $ feedback input, light load on q4
Nk41 x4 y4 k41 vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low x4 while the clock is high
Nk42 k41 q3 vss vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low x4 while the clock is high
Np43 y4 q3 vdd vdd pmos_rvt l=21n nfin=1 $ precharge has the low clock phase
Nn42 y4 x4 y41 vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Nn43 y41 q3 vss vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Np44 q4 y4 vdd vdd pmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback
Nn44 q4 q3 q41 vss nmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback
Nn45 q41 y4 vss vss nmos_rvt l=21n nfin=2 $ drives the next stage clock and own feedback

* output buffer
Npo out q4 vdd vdd pmos_rvt l=21n nfin=2 $ drives the counter input, one nfin=2 inverter
Nno out q4 vss vss nmos_rvt l=21n nfin=2 $ drives the counter input, one nfin=2 inverter

* wiring
Cx11 x11 vss {cwire}
Cx1 x1 vss {cwire}
Ck11 k11 vss {cwire}
Cy1 y1 vss {cwire}
Cy11 y11 vss {cwire}
Cq1 q1 vss {cwire}
Cq11 q11 vss {cwire}
Cx21 x21 vss {cwire}
Cx2 x2 vss {cwire}
Ck21 k21 vss {cwire}
Cy2 y2 vss {cwire}
Cy21 y21 vss {cwire}
Cq2 q2 vss {cwire}
Cq21 q21 vss {cwire}
Cx31 x31 vss {cwire}
Cx3 x3 vss {cwire}
Ck31 k31 vss {cwire}
Cy3 y3 vss {cwire}
Cy31 y31 vss {cwire}
Cq3 q3 vss {cwire}
Cq31 q31 vss {cwire}
Cx41 x41 vss {cwire}
Cx4 x4 vss {cwire}
Ck41 k41 vss {cwire}
Cy4 y4 vss {cwire}
Cy41 y41 vss {cwire}
Cq4 q4 vss {cwire}
Cq41 q41 vss {cwire}
.ends div16
