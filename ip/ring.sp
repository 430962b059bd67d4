* three-stage ring on a current-fed rail
.subckt ring vbp o1 o2 o3 vdd vss
* header, mirrors vco_bias at 1 to 1
Nhead rail vbp vdd vdd pmos_slvt l=84n nfin=312 $ slvt at 84n keeps vbp but adds overdrive, so an offset to Nrefhead moves the ring a quarter less
crail rail vss {400f*cscale} $ holds the rail between edges so the header sees a dc load
cwrail rail vss {cwire}

* stages; slvt keeps the rail near 0.45 V at the ring's zero-drift current.
* Devices, current and bank are four times what the range needs, for 6 dB less phase noise.
Np1 o2 o1 rail vdd pmos_slvt l=21n nfin=192 $ 10 uA a fin at mid window, the rail's zero-drift density
Nn1 o2 o1 vss vss nmos_slvt l=21n nfin=192 $ matched to the pull-up for a centred swing
Np2 o3 o2 rail vdd pmos_slvt l=21n nfin=192 $ as stage 1
Nn2 o3 o2 vss vss nmos_slvt l=21n nfin=192 $ as stage 1
Np3 o1 o3 rail vdd pmos_slvt l=21n nfin=192 $ as stage 1
Nn3 o1 o3 vss vss nmos_slvt l=21n nfin=192 $ as stage 1
.ends
