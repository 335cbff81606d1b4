.subckt phsampler VDD VSS REFI FBI FBEN CKREF EARLY OUTWIN

* arming, from the window opening until ckref falls
Nam1 am1 CKREF VDD VDD pmos_rvt L=20n nfin=2 $ series pair of the nor
Nam2 ARMB FBEN am1 VDD pmos_rvt L=20n nfin=2 $ series pair of the nor
Nam3 ARMB CKREF VSS VSS nmos_rvt L=20n nfin=1 $ nor pull-down
Nam4 ARMB FBEN VSS VSS nmos_rvt L=20n nfin=1 $ nor pull-down
Nam5 ARM ARMB VDD VDD pmos_rvt L=20n nfin=2 $ drives six gates
Nam6 ARM ARMB VSS VSS nmos_rvt L=20n nfin=2 $ drives six gates

* sign arbiter, xr falls when refi wins
Nsp1 XR ARM VDD VDD pmos_rvt L=20n nfin=1 $ precharge
Nsp2 XF ARM VDD VDD pmos_rvt L=20n nfin=1 $ precharge
Nsp3 XR XF VDD VDD pmos_rvt L=20n nfin=1 $ holds the loser high
Nsp4 XF XR VDD VDD pmos_rvt L=20n nfin=1 $ holds the loser high
Nsn1 XR XF sr VSS nmos_rvt L=20n nfin=2 $ regeneration
Nsn2 XF XR sf VSS nmos_rvt L=20n nfin=2 $ regeneration
Nsn3 sr REFI st VSS nmos_rvt L=20n nfin=2 $ request, matched pair
Nsn4 sf FBI st VSS nmos_rvt L=20n nfin=2 $ request, matched pair
Nsn5 st ARM VSS VSS nmos_rvt L=20n nfin=4 $ shared foot
Nsd1 xfd XF VDD VDD pmos_rvt L=20n nfin=1 $ matches the flop load on xr
Nsd2 xfd XF VSS VSS nmos_rvt L=20n nfin=1 $ matches the flop load on xr

* first edge delayed by the window
* the channels are long because the window at ff is only about two thirds of its tt width and must stay above 20 ps there
Nwd1 wd1 REFI VDD VDD pmos_rvt L=20n nfin=1 $ resets between cycles only
Nwd2 FIRSTB FBI wd1 VDD pmos_rvt L=20n nfin=1 $ resets between cycles only
Nwd3 FIRSTB REFI VSS VSS nmos_rvt L=80n nfin=1 $ part of the window delay
Nwd4 FIRSTB FBI VSS VSS nmos_rvt L=80n nfin=1 $ part of the window delay
Nwd5 FIRSTD FIRSTB VDD VDD pmos_rvt L=80n nfin=1 $ part of the window delay
Nwd6 FIRSTD FIRSTB VSS VSS nmos_rvt L=20n nfin=1 $ reset edge only

* window arbiter, wo falls when the delayed first edge wins
Nwp1 WO ARM VDD VDD pmos_rvt L=20n nfin=1 $ precharge
Nwp2 WI ARM VDD VDD pmos_rvt L=20n nfin=1 $ precharge
Nwp3 WO WI VDD VDD pmos_rvt L=20n nfin=1 $ holds the loser high
Nwp4 WI WO VDD VDD pmos_rvt L=20n nfin=1 $ holds the loser high
Nwn1 WO WI wo1 VSS nmos_rvt L=20n nfin=2 $ regeneration
Nwn2 WI WO wi1 VSS nmos_rvt L=20n nfin=2 $ regeneration
Nwn3 wo1 FIRSTD wt VSS nmos_rvt L=20n nfin=2 $ request
Nwn4 wi1 REFI wi2 VSS nmos_rvt L=20n nfin=3 $ second edge, stacked pair
Nwn5 wi2 FBI wt VSS nmos_rvt L=20n nfin=3 $ second edge, stacked pair
Nwn6 wt ARM VSS VSS nmos_rvt L=20n nfin=4 $ shared foot

* early retimed on the falling edge of ckref
Nes1 e1 XR VDD VDD pmos_rvt L=20n nfin=1 $ tspc first stage
Nes2 e1 CKREF es1 VSS nmos_rvt L=20n nfin=1 $ tspc first stage
Nes3 es1 XR VSS VSS nmos_rvt L=20n nfin=1 $ tspc first stage
Nes4 es2 CKREF VDD VDD pmos_rvt L=20n nfin=1 $ tspc second stage
Nes5 e2 e1 es2 VDD pmos_rvt L=20n nfin=1 $ tspc second stage
Nes6 e2 CKREF VSS VSS nmos_rvt L=20n nfin=1 $ tspc second stage
Nes7 es3 e2 VDD VDD pmos_rvt L=20n nfin=2 $ drives the logic input
Nes8 EARLY CKREF es3 VDD pmos_rvt L=20n nfin=2 $ drives the logic input
Nes9 EARLY e2 VSS VSS nmos_rvt L=20n nfin=1 $ drives the logic input

* outwin retimed on the falling edge of ckref
Nos1 o1 WO VDD VDD pmos_rvt L=20n nfin=1 $ tspc first stage
Nos2 o1 CKREF os1 VSS nmos_rvt L=20n nfin=1 $ tspc first stage
Nos3 os1 WO VSS VSS nmos_rvt L=20n nfin=1 $ tspc first stage
Nos4 os2 CKREF VDD VDD pmos_rvt L=20n nfin=1 $ tspc second stage
Nos5 o2 o1 os2 VDD pmos_rvt L=20n nfin=1 $ tspc second stage
Nos6 o2 CKREF VSS VSS nmos_rvt L=20n nfin=1 $ tspc second stage
Nos7 os3 o2 VDD VDD pmos_rvt L=20n nfin=2 $ drives the logic input
Nos8 OUTWIN CKREF os3 VDD pmos_rvt L=20n nfin=2 $ drives the logic input
Nos9 OUTWIN o2 VSS VSS nmos_rvt L=20n nfin=1 $ drives the logic input

cw_am1 am1 VSS {0.15f*wl}
cw_armb ARMB VSS {0.15f*wl}
cw_arm ARM VSS {0.15f*wl}
cw_xr XR VSS {0.15f*wl}
cw_xf XF VSS {0.15f*wl}
cw_sr sr VSS {0.15f*wl}
cw_sf sf VSS {0.15f*wl}
cw_st st VSS {0.15f*wl}
cw_xfd xfd VSS {0.15f*wl}
cw_wd1 wd1 VSS {0.15f*wl}
cw_firstb FIRSTB VSS {0.15f*wl}
cw_firstd FIRSTD VSS {0.15f*wl}
cw_wo WO VSS {0.15f*wl}
cw_wi WI VSS {0.15f*wl}
cw_wo1 wo1 VSS {0.15f*wl}
cw_wi1 wi1 VSS {0.15f*wl}
cw_wi2 wi2 VSS {0.15f*wl}
cw_wt wt VSS {0.15f*wl}
cw_e1 e1 VSS {0.15f*wl}
cw_es1 es1 VSS {0.15f*wl}
cw_es2 es2 VSS {0.15f*wl}
cw_e2 e2 VSS {0.15f*wl}
cw_es3 es3 VSS {0.15f*wl}
cw_o1 o1 VSS {0.15f*wl}
cw_os1 os1 VSS {0.15f*wl}
cw_os2 os2 VSS {0.15f*wl}
cw_o2 o2 VSS {0.15f*wl}
cw_os3 os3 VSS {0.15f*wl}

.ends
