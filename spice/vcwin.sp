.subckt vcwin VDD VSS VCTRL VLO VHI CKREF VCLO VCHI

* low comparator, VLO against VCTRL
* no tail device, to fit the budget, so the input pair draws a few uA while CKREF is low
Nilp LA VLO VSS VSS nmos_lvt L=20n nfin=2 $ lvt, gain at 0.25 V
Niln LB VCTRL VSS VSS nmos_lvt L=20n nfin=2 $ same as vlo side
Nxla LX LY LA VSS nmos_rvt L=20n nfin=2 $ regenerates, cuts loser
Nxlb LY LX LB VSS nmos_rvt L=20n nfin=2 $ regenerates, cuts loser
Npla LX CKREF VDD VDD pmos_rvt L=20n nfin=2 $ beats input pair in reset
Nplb LY CKREF VDD VDD pmos_rvt L=20n nfin=2 $ beats input pair in reset

* low output latch
Nsl VCLO LX VDD VDD pmos_rvt L=20n nfin=2 $ must overpower latch nmos
Nrl VCLOB LY VDD VDD pmos_rvt L=20n nfin=2 $ must overpower latch nmos
* The pmos half of the hold gives the high output a DC path while CKREF is low. With nmos alone it
* floated on leakage, and below -20 C no operating point was found.
Nkl VCLO VCLOB VSS VSS nmos_rvt L=20n nfin=1 $ weak hold
Nklb VCLOB VCLO VSS VSS nmos_rvt L=20n nfin=1 $ weak hold
Nql VCLO VCLOB VDD VDD pmos_rvt L=20n nfin=1 $ weak hold
Nqlb VCLOB VCLO VDD VDD pmos_rvt L=20n nfin=1 $ weak hold

* high comparator, VCTRL against VHI
Nihp HA VCTRL VSS VSS nmos_rvt L=20n nfin=2 $ rvt, less reset current
Nihn HB VHI VSS VSS nmos_rvt L=20n nfin=2 $ same as vctrl side
Nxha HX HY HA VSS nmos_rvt L=20n nfin=2 $ regenerates, cuts loser
Nxhb HY HX HB VSS nmos_rvt L=20n nfin=2 $ regenerates, cuts loser
Npha HX CKREF VDD VDD pmos_rvt L=20n nfin=2 $ beats input pair in reset
Nphb HY CKREF VDD VDD pmos_rvt L=20n nfin=2 $ beats input pair in reset

* high output latch
Nsh VCHI HX VDD VDD pmos_rvt L=20n nfin=2 $ must overpower latch nmos
Nrh VCHIB HY VDD VDD pmos_rvt L=20n nfin=2 $ must overpower latch nmos
Nkh VCHI VCHIB VSS VSS nmos_rvt L=20n nfin=1 $ weak hold
Nkhb VCHIB VCHI VSS VSS nmos_rvt L=20n nfin=1 $ weak hold
Nqh VCHI VCHIB VDD VDD pmos_rvt L=20n nfin=1 $ weak hold
Nqhb VCHIB VCHI VDD VDD pmos_rvt L=20n nfin=1 $ weak hold

cw_la LA VSS {0.15f*wl}
cw_lb LB VSS {0.15f*wl}
cw_lx LX VSS {0.15f*wl}
cw_ly LY VSS {0.15f*wl}
cw_vclob VCLOB VSS {0.15f*wl}
cw_ha HA VSS {0.15f*wl}
cw_hb HB VSS {0.15f*wl}
cw_hx HX VSS {0.15f*wl}
cw_hy HY VSS {0.15f*wl}
cw_vchib VCHIB VSS {0.15f*wl}

.ends
