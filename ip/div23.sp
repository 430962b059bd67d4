* div23: tspc 2/3 cell of the modulus chain
.subckt div23 fin fo modin modout p vdd vss

* flop a, samples nor(a, modout and p)
Npa1 xa1 a vdd vdd pmos_rvt l=21n nfin=2 $ three-high stack charges xa in the low clock phase
Npa2 xa2 modout xa1 vdd pmos_rvt l=21n nfin=2 $ three-high stack charges xa in the low clock phase
Npa3 xa2 p xa1 vdd pmos_rvt l=21n nfin=2 $ three-high stack charges xa in the low clock phase
Npa4 xa fin xa2 vdd pmos_rvt l=21n nfin=2 $ three-high stack charges xa in the low clock phase
Nna1 xa a vss vss nmos_rvt l=21n nfin=1 $ has most of a period, light xa load
Nna2 xa modout xa3 vss nmos_rvt l=21n nfin=1 $ swallow path, has a full period
Nna3 xa3 p vss vss nmos_rvt l=21n nfin=1 $ swallow path, has a full period
Nka1 xa ya ka1 vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low xa while the clock is high
Nka2 ka1 fin vss vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low xa while the clock is high
Npa5 ya fin vdd vdd pmos_rvt l=21n nfin=1 $ precharge has the low clock phase
Nna4 ya xa ya1 vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Nna5 ya1 fin vss vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the clock-to-output delay
Npa6 a ya vdd vdd pmos_rvt l=21n nfin=2 $ drives the a net and the output buffer
Nna6 a fin a1 vss nmos_rvt l=21n nfin=2 $ drives the a net and the output buffer
Nna7 a1 ya vss vss nmos_rvt l=21n nfin=2 $ drives the a net and the output buffer

* flop c, samples ab, so c is a one period late
Npc1 xc1 ab vdd vdd pmos_rvt l=21n nfin=1 $ light load on the ab net
Npc2 xc fin xc1 vdd pmos_rvt l=21n nfin=1 $ light load on the fin net
Nnc1 xc ab vss vss nmos_rvt l=21n nfin=1 $ light load on the ab net
Nkc1 xc yc kc1 vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low xc while the clock is high
Nkc2 kc1 fin vss vss nmos_rvt l=42n nfin=1 $ weak keeper holds a low xc while the clock is high
Npc3 yc fin vdd vdd pmos_rvt l=21n nfin=1 $ precharge has the low clock phase
Nnc2 yc xc yc1 vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the modout delay
Nnc3 yc1 fin vss vss nmos_rvt l=21n nfin=2 $ evaluate stack sets the modout delay
Npc4 c yc vdd vdd pmos_rvt l=21n nfin=1 $ drives one nand input
Nnc4 c fin c1 vss nmos_rvt l=21n nfin=1 $ drives one nand input
Nnc5 c1 yc vss vss nmos_rvt l=21n nfin=1 $ drives one nand input

* output buffer
Npb1 ab a vdd vdd pmos_rvt l=21n nfin=1 $ keeps the load on the dynamic a net small
Nnb1 ab a vss vss nmos_rvt l=21n nfin=1 $ keeps the load on the dynamic a net small
Npb2 fo ab vdd vdd pmos_rvt l=21n nfin=3 $ drives the next cell clock, 14 fins
Nnb2 fo ab vss vss nmos_rvt l=21n nfin=3 $ drives the next cell clock, 14 fins

* modout = modin and c, c is high only in the state a low, c high
Npm1 mob modin vdd vdd pmos_rvt l=21n nfin=1 $ modin has a full period of slack
Npm2 mob c vdd vdd pmos_rvt l=21n nfin=1 $ nand pull-up, one device on
Nnm1 mob modin mo1 vss nmos_rvt l=21n nfin=2 $ stacked pair, doubled
Nnm2 mo1 c vss vss nmos_rvt l=21n nfin=2 $ stacked pair, doubled
Npm3 modout mob vdd vdd pmos_rvt l=21n nfin=2 $ drives the previous cell, own swallow stack and fdiv load
Nnm3 modout mob vss vss nmos_rvt l=21n nfin=2 $ drives the previous cell, own swallow stack and fdiv load

* wiring
Cxa1 xa1 vss {cwire}
Cxa2 xa2 vss {cwire}
Cxa3 xa3 vss {cwire}
Cxa xa vss {cwire}
Cya ya vss {cwire}
Cya1 ya1 vss {cwire}
Ca a vss {cwire}
Ca1 a1 vss {cwire}
Cka1 ka1 vss {cwire}
Cxc1 xc1 vss {cwire}
Cxc xc vss {cwire}
Ckc1 kc1 vss {cwire}
Cyc yc vss {cwire}
Cyc1 yc1 vss {cwire}
Cc c vss {cwire}
Cc1 c1 vss {cwire}
Cab ab vss {cwire}
Cmob mob vss {cwire}
Cmo1 mo1 vss {cwire}
.ends div23
