* lvt half of the transconductor's nmos side
.subckt vco_tune vctrl vbp vss
Ntune_nl vbp vctrl vss vss nmos_lvt l=42n nfin=15 $ lvt turns on below mid-window, cold and at 0.665 V
.ends

* replica bias: complementary transconductor plus a temperature-shaped share
.subckt vco_bias vctrl vbp vdd vss
* half-supply tap for the shaped share
Ntap1 half half vss vss nmos_lvt l=42n nfin=24 $ equal diodes split vdd in two at any temperature
Ntap2 vdd vdd half vss nmos_lvt l=42n nfin=24 $ as Ntap1
chalf half vss {600f*cscale} $ quiet gate for the shaped share
cwhalf half vss {cwire}

* replica of one ring stage: header, then an on pull-up
Nrefhead replica vbp vdd vdd pmos_slvt l=84n nfin=312 $ as Nhead, at 1 to 1 because 3 to 1 added 4.8 dB of bias noise to the ring
Nrefup vbp vss replica vdd pmos_slvt l=21n nfin=96 $ ring pull-up copy at the mirror ratio, gate held on
cwrep replica vss {cwire}

* transconductor at twice minimum length. The lvt devices keep the two sides overlapping
* at -40 C and 0.665 V, so the tuning curve has no flat middle for the gain trim to miss.
Ntune_n vbp vctrl vss vss nmos_rvt l=42n nfin=15 $ rvt keeps the top-of-window bias near its zero-tc point
Ntune_p vbp vctrl vdd vdd pmos_lvt l=42n nfin=26 $ lvt still subtracts at mid-window cold, carries the gain at the low end
xtune vctrl vbp vss vco_tune $ own cell, drawn last in the mismatch stream so that the older devices keep their seeds

* temperature-shaped share
Nshape_pos vbp half vss vss nmos_slvt l=42n nfin=48 $ slvt near vdd/2 rises with temperature
Nshape_neg vbp vdd vss vss nmos_lvt l=42n nfin=36 $ fully on, falls with temperature and sets the balance

cvbp vbp vdd {800f*cscale} $ filters the header gate
.ends
