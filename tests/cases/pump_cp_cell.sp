.subckt pfd ref div up dn vdd vss
Nmp1 up ref vdd vdd pmos_lvt l=21n nfin=2
.ends pfd
.subckt cp up dn vctrl vdd vss
Nsw1 vctrl up px vdd pmos_lvt l=21n nfin=4
Cw_px px vss 0.15f
nsw2 vctrl dn nx vss nmos_lvt l=21n nfin=4
.ends cp
