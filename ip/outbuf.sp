* clock buffer from a ring node to the tree and the dividers
.subckt outbuf in clk_out fb vdd vss
* level restore; the ring swings only to its rail, near 0.45 V
Nrp1 a in vdd vdd pmos_sram l=21n nfin=2 $ high vt stays off with the input at the ring rail
Nrn1 a in vss vss nmos_slvt l=21n nfin=6 $ low vt and 3 to 1 put the threshold near half the ring swing
cwa a vss {cwire}

Nrp2 b a vdd vdd pmos_lvt l=21n nfin=4 $ squares the restored edge
Nrn2 b a vss vss nmos_lvt l=21n nfin=4 $ as the pull-up
cwb b vss {cwire}

* divider branch
Nfp fb b vdd vdd pmos_lvt l=21n nfin=10 $ drives div23 and div16 inputs with 10 ps edges
Nfn fb b vss vss nmos_lvt l=21n nfin=10 $ as the pull-up

* tree branch, fanout near 4 into the 50 fF load
Ncp1 c b vdd vdd pmos_lvt l=21n nfin=8 $ taper step
Ncn1 c b vss vss nmos_lvt l=21n nfin=8 $ taper step
cwc c vss {cwire}
Ncp2 clk_out c vdd vdd pmos_lvt l=21n nfin=32 $ 50 fF tree load at 6 GHz
Ncn2 clk_out c vss vss nmos_lvt l=21n nfin=32 $ as the pull-up
.ends
