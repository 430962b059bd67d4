.subckt pfd_bias vb vdd vss
Rb1 vdd vb {8.2k*rscale}                             $ vb near 0.39 v at tt, 38 ua
Nb vb vdd vss vss nmos_lvt l=21n nfin=1              $ triode, its resistance rises where the gates are slow (hot, slow process, low supply), which lifts vb there instead of letting it follow vdd
Cvbh vb vss {20f*cscale}                             $ keeps vb still when ss jumps
.ends pfd_bias

.subckt pfd ref div up upb dn dnb vdd vss

* ref flip-flop
Nmp1u su1 rst vdd vdd pmos_lvt l=21n nfin=4          $ precharge stack, rearms x within the ref high time
Nmp2u xu ref su1 vdd pmos_lvt l=21n nfin=4           $ same as its stack partner
Nmn1u xu rst vss vss nmos_lvt l=21n nfin=6           $ reset pull-down, 6 fins so few ps of the reset delay are here
Nmp3u yu xu vdd vdd pmos_lvt l=21n nfin=6            $ clears up, 6 fins for the same reason
Nmn2u yu ref sy_u vss nmos_lvt l=21n nfin=6          $ 2-high stack, 6 fins for a fast ref-to-up edge
Nmn3u sy_u xu vss vss nmos_lvt l=21n nfin=6          $ same as its stack partner
Cw_xu xu vss {cwire}
Cw_su1 su1 vss {cwire}
Cw_yu yu vss {cwire}
Cw_sy_u sy_u vss {cwire}

* div flip-flop
Nmp1d sd1 rst vdd vdd pmos_lvt l=21n nfin=4          $ mirrors the ref side
Nmp2d xd div sd1 vdd pmos_lvt l=21n nfin=4           $ mirrors the ref side
Nmn1d xd rst vss vss nmos_lvt l=21n nfin=6           $ mirrors the ref side
Nmp3d yd xd vdd vdd pmos_lvt l=21n nfin=6            $ mirrors the ref side
Nmn2d yd div sy_d vss nmos_lvt l=21n nfin=6          $ mirrors the ref side
Nmn3d sy_d xd vss vss nmos_lvt l=21n nfin=6          $ mirrors the ref side
Cw_xd xd vss {cwire}
Cw_sd1 sd1 vss {cwire}
Cw_yd yd vss {cwire}
Cw_sy_d sy_d vss {cwire}

* reset: nor of the inverted states, then a starved inverter
Nmp4 sn yu vdd vdd pmos_lvt l=21n nfin=4             $ nor pull-up stack, fast start of the reset
Nmp5 both yd sn vdd pmos_lvt l=21n nfin=4            $ same as its stack partner
Nmn4 both yu vss vss nmos_lvt l=21n nfin=2           $ pull-down only ends the reset, half the stack width
Nmn5 both yd vss vss nmos_lvt l=21n nfin=2           $ same as nmn4
Nmp6 late both vdd vdd pmos_lvt l=21n nfin=2         $ ends the reset, small
Nmn6 late both ss vss nmos_lvt l=21n nfin=4          $ switch above the starving device, shares late onto ss
Nms ss vb sdeg vss nmos_lvt l=21n nfin=20           $ starving device, wide so that rdeg rather than its threshold sets most of the current
Rdeg sdeg vss {12k*rscale}                           $ degeneration, 20 mv on nms moves the pulse by 1.3 to 4 ps instead of 3.4 to 5.1
Nmp7 rst late vdd vdd pmos_lvt l=21n nfin=6          $ drives four reset gates
Nmn7 rst late vss vss nmos_lvt l=21n nfin=6          $ drives four reset gates
Cw_sn sn vss {cwire}
Cw_both both vss {cwire}
Cw_late late vss {cwire}
Cw_ss ss vss {cwire}
Cw_sdeg sdeg vss {cwire}
Cw_vb vb vss {cwire}
Cw_rst rst vss {cwire}

* up and upb, one inversion plus a pass gate against two inversions
Nmp8u ua yu vdd vdd pmos_lvt l=21n nfin=6            $ up driver, the pump nand is its load
Nmn8u ua yu vss vss nmos_lvt l=21n nfin=6            $ up driver
Nmp9u up vss ua vdd pmos_lvt l=21n nfin=6            $ pass gate stands in for the second inverter of upb
Nmn9u up vdd ua vss nmos_lvt l=21n nfin=6            $ pass gate stands in for the second inverter of upb
Nmp10u ub yu vdd vdd pmos_lvt l=21n nfin=2           $ small first stage, light load on yu
Nmn10u ub yu vss vss nmos_lvt l=21n nfin=2           $ small first stage, light load on yu
Nmp11u upb ub vdd vdd pmos_lvt l=21n nfin=6          $ upb driver, same as up
Nmn11u upb ub vss vss nmos_lvt l=21n nfin=6          $ upb driver, same as up
Cw_ua ua vss {cwire}
Cw_ub ub vss {cwire}

* dn and dnb
Nmp8d da yd vdd vdd pmos_lvt l=21n nfin=6            $ mirrors the up side
Nmn8d da yd vss vss nmos_lvt l=21n nfin=6            $ mirrors the up side
Nmp9d dn vss da vdd pmos_lvt l=21n nfin=6            $ mirrors the up side
Nmn9d dn vdd da vss nmos_lvt l=21n nfin=6            $ mirrors the up side
Nmp10d db yd vdd vdd pmos_lvt l=21n nfin=2           $ mirrors the up side
Nmn10d db yd vss vss nmos_lvt l=21n nfin=2           $ mirrors the up side
Nmp11d dnb db vdd vdd pmos_lvt l=21n nfin=6          $ mirrors the up side
Nmn11d dnb db vss vss nmos_lvt l=21n nfin=6          $ mirrors the up side
Cw_da da vss {cwire}
Cw_db db vss {cwire}
xbias vb vdd vss pfd_bias                            $ own cell, drawn last in the mismatch stream so that the older devices keep their seeds

.ends pfd
