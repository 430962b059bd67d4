.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd vss

* switch drivers, hiz parks both currents in the dump
Nhz1 hizb hiz vdd vdd pmos_lvt l=21n nfin=1          $ static control, minimum
Nhz2 hizb hiz vss vss nmos_lvt l=21n nfin=1          $ static control, minimum
Ngu1 gupb up vdd vdd pmos_lvt l=21n nfin=3           $ nand into the 32-fin output switch
Ngu2 gupb hizb vdd vdd pmos_lvt l=21n nfin=3         $ nand, same as its partner
Ngu3 gupb up su1 vss nmos_lvt l=21n nfin=4           $ nand stack, fast input next to the output
Ngu4 su1 hizb vss vss nmos_lvt l=21n nfin=4          $ nand stack, same as its partner
Ngu5 su2 hiz vdd vdd pmos_lvt l=21n nfin=4           $ nor stack, static input next to the rail
Ngu6 gup upb su2 vdd pmos_lvt l=21n nfin=4           $ nor stack, same as its partner
Ngu7 gup upb vss vss nmos_lvt l=21n nfin=2           $ nor, turns the dump switch back on
Ngu8 gup hiz vss vss nmos_lvt l=21n nfin=2           $ nor, holds the dump switch on under hiz
Ngd1 sd1 hiz vdd vdd pmos_lvt l=21n nfin=4           $ nor stack, static input next to the rail
Ngd2 gdn dnb sd1 vdd pmos_lvt l=21n nfin=4           $ nor stack, same as its partner
Ngd3 gdn dnb vss vss nmos_lvt l=21n nfin=2           $ nor, turns the output switch off
Ngd4 gdn hiz vss vss nmos_lvt l=21n nfin=2           $ nor, holds the output switch off under hiz
Ngd5 gdnb dn vdd vdd pmos_lvt l=21n nfin=3           $ nand, turns the dump switch on
Ngd6 gdnb hizb vdd vdd pmos_lvt l=21n nfin=3         $ nand, holds the dump switch on under hiz
Ngd7 gdnb dn sd2 vss nmos_lvt l=21n nfin=4           $ nand stack, fast input next to the output
Ngd8 sd2 hizb vss vss nmos_lvt l=21n nfin=4          $ nand stack, same as its partner

* steered current cells
Nmup px pbias vdd vdd pmos_slvt l=21n nfin=4         $ 5 to 12 ua a fin, so 20 mv moves it by a quarter at most; slvt leaves room for nrfp under pmain
Nsuo vctrl gupb px vdd pmos_rvt l=21n nfin=32        $ rvt because px idles 70 mv under vdd at vctrl 0.55 v and ss, 32 fins halve the drop in front of the source
Nsud dump gup px vdd pmos_rvt l=21n nfin=32          $ same as the output switch so px does not move
Nsdo vctrl gdn nx vss nmos_lvt l=21n nfin=6          $ 6 fins keep the drop small at vctrl 0.15 v
Nsdd dump gdnb nx vss nmos_lvt l=21n nfin=6          $ same as the output switch so nx does not move
Nmdn nx nbias vss vss nmos_lvt l=42n nfin=4          $ twice nref at the same density

* replica at half current, its midpoint held at vctrl
Nrup prp pbias vdd vdd pmos_slvt l=21n nfin=2        $ half of the up source
Nrsu xr vss prp vdd pmos_rvt l=21n nfin=16           $ half of an up switch, always on
Nrsd xr vdd nrp vss nmos_lvt l=21n nfin=3            $ half of a dn switch, always on
Nrdn nrp nbias vss vss nmos_lvt l=42n nfin=2         $ half of the dn source

* up bias copied from the reference
Nrfp pmain nbias vss vss nmos_lvt l=42n nfin=2       $ copy of the reference current
Npm pmain pmain vdd vdd pmos_slvt l=21n nfin=2       $ diode, same density as the up source
Rtrim pmain pbias {50k*rscale}                       $ the amplifier only steers pbias about pmain, by at most its 2 to 4 ua times rtrim, so its offset cannot starve the up source

* replica amplifier, rail-to-rail in and out, drives pbias
Nartn artn nba vss vss nmos_lvt l=42n nfin=2         $ tail, 2 ua
Narna arpa xr artn vss nmos_slvt l=42n nfin=4        $ low threshold so the pair works from mid-rail up
Narnb arpb vctrl artn vss nmos_slvt l=42n nfin=4     $ matches its partner
Narp1 arpa arpa vdd vdd pmos_lvt l=42n nfin=2        $ mirror diode, twice minimum length for gain
Narp2 pbias arpa vdd vdd pmos_lvt l=42n nfin=2       $ output source, matches its diode
Narp3 arpb arpb vdd vdd pmos_lvt l=42n nfin=2        $ mirror diode
Narp4 arna arpb vdd vdd pmos_lvt l=42n nfin=2        $ folds the n-pair current down
Nartp artp pba vdd vdd pmos_lvt l=42n nfin=2         $ tail, 2 ua
Narpa arna xr artp vdd pmos_slvt l=42n nfin=4        $ low threshold so the pair works from mid-rail down
Narpb arnb vctrl artp vdd pmos_slvt l=42n nfin=4     $ matches its partner
Narn5 arna arna vss vss nmos_lvt l=42n nfin=2        $ mirror diode
Narn6 pbias arna vss vss nmos_lvt l=42n nfin=2       $ output sink, matches its diode
Narn9 arnb arnb vss vss nmos_lvt l=42n nfin=2        $ mirror diode
Narn10 arpa arnb vss vss nmos_lvt l=42n nfin=2       $ folds the p-pair current up
Cpb pbias vdd {120f*cscale}                          $ dominant pole of the replica loop, split with cpbs
Cpbs pbias vss {80f*cscale}                          $ starts pbias at 0.6 vdd, near its settled value, so the up source is on before the release

* dump buffer, unity gain
Nadtn adtn nba vss vss nmos_lvt l=42n nfin=4         $ tail, 4 ua
Nadna adpa vctrl adtn vss nmos_slvt l=42n nfin=4     $ low threshold so the pair works from mid-rail up
Nadnb adpb dump adtn vss nmos_slvt l=42n nfin=4      $ matches its partner
Nadp1 adpa adpa vdd vdd pmos_lvt l=42n nfin=2        $ mirror diode, twice minimum length for gain
Nadp2 dump adpa vdd vdd pmos_lvt l=42n nfin=2        $ output source, matches its diode
Nadp3 adpb adpb vdd vdd pmos_lvt l=42n nfin=2        $ mirror diode
Nadp4 adna adpb vdd vdd pmos_lvt l=42n nfin=2        $ folds the n-pair current down
Nadtp adtp pba vdd vdd pmos_lvt l=42n nfin=4         $ tail, 4 ua
Nadpa adna vctrl adtp vdd pmos_slvt l=42n nfin=4     $ low threshold so the pair works from mid-rail down
Nadpb adnb dump adtp vdd pmos_slvt l=42n nfin=4      $ matches its partner
Nadn5 adna adna vss vss nmos_lvt l=42n nfin=2        $ mirror diode
Nadn6 dump adna vss vss nmos_lvt l=42n nfin=2        $ output sink, matches its diode
Nadn9 adnb adnb vss vss nmos_lvt l=42n nfin=2        $ mirror diode
Nadn10 adpa adnb vss vss nmos_lvt l=42n nfin=2       $ folds the p-pair current up
Cdp dump vss {1p*cscale}                             $ holds the dump through a lone up or dn pulse

* amplifier bias
Rba vdd nba {180k*rscale}                            $ about 2 ua, independent of the trim so the reference starts
Nba nba nba vss vss nmos_lvt l=42n nfin=2            $ bias diode, matches the tails
Nbb pba nba vss vss nmos_lvt l=42n nfin=2            $ feeds the p bias diode
Nbp pba pba vdd vdd pmos_lvt l=42n nfin=2            $ p bias diode, matches the tails

* v/r reference, the amplifier drives the reference sink directly
Rref vdd refnode {12k*rscale}                        $ same kind as the filter resistor, so icp*r holds; 120 to 300 mv across it against the pair offset
Nafa refload refnode reftail vss nmos_lvt l=42n nfin=2 $ lvt puts the tail under nbias at code 0 and above ground at code 15
Nafb nbias tap reftail vss nmos_lvt l=42n nfin=2     $ matches its partner
Naft reftail nba vss vss nmos_lvt l=42n nfin=2       $ tail, 2 ua
Nafl refload refload vdd vdd pmos_slvt l=42n nfin=1  $ slvt leaves room for the pair with the tap at 0.58 v
Nafm nbias refload vdd vdd pmos_slvt l=42n nfin=1    $ output, matches its diode
Nref refnode nbias vss vss nmos_lvt l=42n nfin=2     $ 10 to 25 ua, 80 to 190 mv above threshold at tt
Cnbh nbias vdd {60f*cscale}                          $ dominant pole of the reference loop, split with cnbl
Cnbl nbias vss {40f*cscale}                          $ starts nbias at 0.6 vdd, near its settled value, so the sinks are on before the release

* trim ladder, taps at vdd*(1-x) with x = 0.1714*2.5^(code/15) for 20 ua * 2.5^(code/15),
* each x stretched by the error of the reference and mirrors measured at tt, from -0.3 % at
* code 0 to +7.2 % at code 15
Rl0 vdd t0 {11.96k*rscale}                           $ code 0, 120 mv across rref
Rl1 t0 t1 {0.9551k*rscale}
Rl2 t1 t2 {0.9751k*rscale}
Rl3 t2 t3 {1.003k*rscale}
Rl4 t3 t4 {1.039k*rscale}
Rl5 t4 t5 {1.085k*rscale}
Rl6 t5 t6 {1.138k*rscale}
Rl7 t6 t7 {1.201k*rscale}
Rl8 t7 t8 {1.272k*rscale}
Rl9 t8 t9 {1.347k*rscale}
Rl10 t9 t10 {1.435k*rscale}
Rl11 t10 t11 {1.527k*rscale}
Rl12 t11 t12 {1.629k*rscale}
Rl13 t12 t13 {1.74k*rscale}
Rl14 t13 t14 {1.862k*rscale}
Rl15 t14 t15 {1.994k*rscale}
Rl16 t15 vss {37.83k*rscale}                         $ rest of the 70 kohm ladder, 10 ua

* trim inverters and tap select tree, trim3 last, minimum devices that only carry gate current
Ntp0 tb0 trim0 vdd vdd pmos_lvt l=21n nfin=1
Ntn0 tb0 trim0 vss vss nmos_lvt l=21n nfin=1
Ntp1 tb1 trim1 vdd vdd pmos_lvt l=21n nfin=1
Ntn1 tb1 trim1 vss vss nmos_lvt l=21n nfin=1
Ntp2 tb2 trim2 vdd vdd pmos_lvt l=21n nfin=1
Ntn2 tb2 trim2 vss vss nmos_lvt l=21n nfin=1
Ntp3 tb3 trim3 vdd vdd pmos_lvt l=21n nfin=1
Ntn3 tb3 trim3 vss vss nmos_lvt l=21n nfin=1
Nx00a m10 trim0 t0 vdd pmos_lvt l=21n nfin=1
Nx00b m10 tb0 t1 vdd pmos_lvt l=21n nfin=1
Nx01a m11 trim0 t2 vdd pmos_lvt l=21n nfin=1
Nx01b m11 tb0 t3 vdd pmos_lvt l=21n nfin=1
Nx02a m12 trim0 t4 vdd pmos_lvt l=21n nfin=1
Nx02b m12 tb0 t5 vdd pmos_lvt l=21n nfin=1
Nx03a m13 trim0 t6 vdd pmos_lvt l=21n nfin=1
Nx03b m13 tb0 t7 vdd pmos_lvt l=21n nfin=1
Nx04a m14 trim0 t8 vdd pmos_lvt l=21n nfin=1
Nx04b m14 tb0 t9 vdd pmos_lvt l=21n nfin=1
Nx05a m15 trim0 t10 vdd pmos_lvt l=21n nfin=1
Nx05b m15 tb0 t11 vdd pmos_lvt l=21n nfin=1
Nx06a m16 trim0 t12 vdd pmos_lvt l=21n nfin=1
Nx06b m16 tb0 t13 vdd pmos_lvt l=21n nfin=1
Nx07a m17 trim0 t14 vdd pmos_lvt l=21n nfin=1
Nx07b m17 tb0 t15 vdd pmos_lvt l=21n nfin=1
Nx10a m20 trim1 m10 vdd pmos_lvt l=21n nfin=1
Nx10b m20 tb1 m11 vdd pmos_lvt l=21n nfin=1
Nx11a m21 trim1 m12 vdd pmos_lvt l=21n nfin=1
Nx11b m21 tb1 m13 vdd pmos_lvt l=21n nfin=1
Nx12a m22 trim1 m14 vdd pmos_lvt l=21n nfin=1
Nx12b m22 tb1 m15 vdd pmos_lvt l=21n nfin=1
Nx13a m23 trim1 m16 vdd pmos_lvt l=21n nfin=1
Nx13b m23 tb1 m17 vdd pmos_lvt l=21n nfin=1
Nx20a m30 trim2 m20 vdd pmos_lvt l=21n nfin=1
Nx20b m30 tb2 m21 vdd pmos_lvt l=21n nfin=1
Nx21a m31 trim2 m22 vdd pmos_lvt l=21n nfin=1
Nx21b m31 tb2 m23 vdd pmos_lvt l=21n nfin=1
Nx30a tap trim3 m30 vdd pmos_lvt l=21n nfin=1
Nx30b tap tb3 m31 vdd pmos_lvt l=21n nfin=1

* wiring
Cw_hizb hizb vss {cwire}
Cw_gupb gupb vss {cwire}
Cw_gup gup vss {cwire}
Cw_gdn gdn vss {cwire}
Cw_gdnb gdnb vss {cwire}
Cw_su1 su1 vss {cwire}
Cw_su2 su2 vss {cwire}
Cw_sd1 sd1 vss {cwire}
Cw_sd2 sd2 vss {cwire}
Cw_px px vss {cwire}
Cw_nx nx vss {cwire}
Cw_dump dump vss {cwire}
Cw_prp prp vss {cwire}
Cw_xr xr vss {cwire}
Cw_nrp nrp vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_pmain pmain vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_nba nba vss {cwire}
Cw_pba pba vss {cwire}
Cw_refnode refnode vss {cwire}
Cw_refload refload vss {cwire}
Cw_reftail reftail vss {cwire}
Cw_tap tap vss {cwire}
Cw_artn artn vss {cwire}
Cw_arpa arpa vss {cwire}
Cw_arpb arpb vss {cwire}
Cw_arna arna vss {cwire}
Cw_artp artp vss {cwire}
Cw_arnb arnb vss {cwire}
Cw_adtn adtn vss {cwire}
Cw_adpa adpa vss {cwire}
Cw_adpb adpb vss {cwire}
Cw_adna adna vss {cwire}
Cw_adtp adtp vss {cwire}
Cw_adnb adnb vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_tb0 tb0 vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_tb3 tb3 vss {cwire}
Cw_m10 m10 vss {cwire}
Cw_m11 m11 vss {cwire}
Cw_m12 m12 vss {cwire}
Cw_m13 m13 vss {cwire}
Cw_m14 m14 vss {cwire}
Cw_m15 m15 vss {cwire}
Cw_m16 m16 vss {cwire}
Cw_m17 m17 vss {cwire}
Cw_m20 m20 vss {cwire}
Cw_m21 m21 vss {cwire}
Cw_m22 m22 vss {cwire}
Cw_m23 m23 vss {cwire}
Cw_m30 m30 vss {cwire}
Cw_m31 m31 vss {cwire}

.ends cp
