.subckt vset sel_lo sel_mid sel_hi vctrl vc1 vdd vss

* select buffers, static controls into large switch gates
Nsl1 sbl sel_lo vdd vdd pmos_lvt l=21n nfin=4        $ light load on sel_lo, edges of a few ns are fine
Nsl2 sbl sel_lo vss vss nmos_lvt l=21n nfin=4        $ light load on sel_lo
Nsl3 sal sbl vdd vdd pmos_lvt l=21n nfin=6           $ drives the nmos gates of the low level
Nsl4 sal sbl vss vss nmos_lvt l=21n nfin=6           $ drives the nmos gates of the low level
Nsm1 sbm sel_mid vdd vdd pmos_lvt l=21n nfin=4       $ as for the low level
Nsm2 sbm sel_mid vss vss nmos_lvt l=21n nfin=4       $ as for the low level
Nsm3 sam sbm vdd vdd pmos_lvt l=21n nfin=6           $ as for the low level
Nsm4 sam sbm vss vss nmos_lvt l=21n nfin=6           $ as for the low level
Nsh1 sbh sel_hi vdd vdd pmos_lvt l=21n nfin=4        $ as for the low level
Nsh2 sbh sel_hi vss vss nmos_lvt l=21n nfin=4        $ as for the low level
Nsh3 sah sbh vdd vdd pmos_lvt l=21n nfin=6           $ as for the low level
Nsh4 sah sbh vss vss nmos_lvt l=21n nfin=6           $ as for the low level

* ladder of 14 units of 240 ohm, switched at both ends by the selected level
Ntl lt sbl vdd vdd pmos_slvt l=21n nfin=64           $ with nbl, ron_n/ron_p = 2/5 so the 2/7 tap holds
Ntm lt sbm vdd vdd pmos_slvt l=21n nfin=96           $ with nbm, equal resistance so the 1/2 tap holds
Nth lt sbh vdd vdd pmos_slvt l=21n nfin=128          $ with nbh, ron_n/ron_p = 5/2 so the 5/7 tap holds
Rl1 lt thi {960*rscale}                              $ 4 units, vdd to 5/7
Rl2 thi tmid {720*rscale}                            $ 3 units, 5/7 to 1/2
Rl3 tmid tlo {720*rscale}                            $ 3 units, 1/2 to 2/7
Rl4 tlo lb {960*rscale}                              $ 4 units, 2/7 to vss
Nbl lb sal vss vss nmos_rvt l=21n nfin=144           $ pairs with ntl
Nbm lb sam vss vss nmos_rvt l=21n nfin=86            $ pairs with ntm
Nbh lb sah vss vss nmos_rvt l=21n nfin=46            $ pairs with nth

* pass devices, each reverse biased while the ladder is off and floats up to vdd
Nlc vctrl sal tlo vss nmos_lvt l=21n nfin=6          $ vctrl pass, only c2 to charge
Nl1 vc1 sal tlo vss nmos_lvt l=21n nfin=64           $ vc1 pass, 160 ohm at ss beside the 1 kohm ladder
Nmc vctrl sam tmid vss nmos_lvt l=21n nfin=8         $ vctrl pass, only c2 to charge
Nm1 vc1 sam tmid vss nmos_lvt l=21n nfin=96          $ vc1 pass, 210 ohm at ss with 0.33 v of gate drive
Nhp thi sbh ph vdd pmos_rvt l=21n nfin=224           $ top-tap pass, regular threshold so its leakage into the park stays small
Nhk ph sbh vss vss nmos_lvt l=21n nfin=2             $ parks ph at vss when off, carries only leakage
Nhc vctrl sbh ph vdd pmos_rvt l=21n nfin=8           $ vctrl pass, reverse biased by the park when off
Nh1 vc1 sbh ph vdd pmos_rvt l=21n nfin=224           $ vc1 pass, regular threshold for low leakage at vc1 0.55 v

* wiring
Cw_lt lt vss {cwire}
Cw_thi thi vss {cwire}
Cw_tmid tmid vss {cwire}
Cw_tlo tlo vss {cwire}
Cw_lb lb vss {cwire}
Cw_sbl sbl vss {cwire}
Cw_sbm sbm vss {cwire}
Cw_sbh sbh vss {cwire}
Cw_sal sal vss {cwire}
Cw_sam sam vss {cwire}
Cw_sah sah vss {cwire}
Cw_ph ph vss {cwire}

.ends vset
