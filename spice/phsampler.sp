.subckt phsampler VDD VSS REFI FBI FBEN CKREF EARLY OUTWIN

* arming, from the window opening until ckref falls
Nam1 am1 CKREF VDD VDD pmos_rvt L=20n nfin=2 $ series pair of the nor
Nam2 ARMB FBEN am1 VDD pmos_rvt L=20n nfin=2 $ series pair of the nor
Nam3 ARMB CKREF VSS VSS nmos_rvt L=20n nfin=1 $ nor pull-down
Nam4 ARMB FBEN VSS VSS nmos_rvt L=20n nfin=1 $ nor pull-down
Nam5 ARM ARMB VDD VDD pmos_rvt L=20n nfin=4 $ two feet and four precharge gates
Nam6 ARM ARMB VSS VSS nmos_rvt L=20n nfin=4 $ two feet and four precharge gates

* sign arbiter, xr falls when refi wins
Nsp1 XR ARM VDD VDD pmos_slvt L=20n nfin=2 $ precharge
Nsp2 XF ARM VDD VDD pmos_slvt L=20n nfin=2 $ precharge
Nsp3 XR XF VDD VDD pmos_slvt L=20n nfin=6 $ holds the loser high
Nsp4 XF XR VDD VDD pmos_slvt L=20n nfin=6 $ holds the loser high
Nsn1 XR XF sr VSS nmos_slvt L=20n nfin=12 $ regeneration, sized for offset
Nsn2 XF XR sf VSS nmos_slvt L=20n nfin=12 $ regeneration, sized for offset
Nsn3 sr REFI st VSS nmos_slvt L=20n nfin=24 $ request pair, sized for offset
Nsn4 sf FBI st VSS nmos_slvt L=20n nfin=24 $ request pair, sized for offset
Nsn5 st ARM VSS VSS nmos_slvt L=20n nfin=32 $ shared foot

* keepers and hold
* xr and xf stay static while armed: undecided, each is kept high; decided, the low one is held
* through its own inverter, since its request drops with the next edge of FBI
Nsi1 XRB XR VDD VDD pmos_rvt L=20n nfin=1 $ keeper and hold gates
Nsi2 XRB XR VSS VSS nmos_rvt L=20n nfin=1 $ keeper and hold gates
Nsi3 XFB XF VDD VDD pmos_rvt L=20n nfin=1 $ same as xr
Nsi4 XFB XF VSS VSS nmos_rvt L=20n nfin=1 $ same as xr
Nsk1 XR XRB VDD VDD pmos_rvt L=40n nfin=1 $ weak against the pair
Nsk2 XF XFB VDD VDD pmos_rvt L=40n nfin=1 $ weak against the pair
Nsh1 XR XF sh1 VSS nmos_rvt L=20n nfin=1 $ holds xr low once refi has won
Nsh2 sh1 XRB st VSS nmos_rvt L=20n nfin=1 $ off until xr has fallen
Nsh3 XF XR sh2 VSS nmos_rvt L=20n nfin=1 $ same as xr
Nsh4 sh2 XFB st VSS nmos_rvt L=20n nfin=1 $ same as xr

* window inputs, one inverter each so refi and fbi carry equal loads
Nbr1 RIB REFI VDD VDD pmos_rvt L=20n nfin=2 $ nand, nor and wire
Nbr2 RIB REFI VSS VSS nmos_rvt L=20n nfin=2 $ nand, nor and wire
Nbf1 FIB FBI VDD VDD pmos_rvt L=20n nfin=2 $ same as refi
Nbf2 FIB FBI VSS VSS nmos_rvt L=20n nfin=2 $ same as refi

* first edge, delayed by the window
Nfa1 FIRST RIB VDD VDD pmos_rvt L=20n nfin=2 $ nand
Nfa2 FIRST FIB VDD VDD pmos_rvt L=20n nfin=2 $ nand
Nfa3 FIRST RIB fa VSS nmos_rvt L=20n nfin=2 $ nand
Nfa4 fa FIB VSS VSS nmos_rvt L=20n nfin=2 $ nand
Nfd1 FIRSTB FIRST VDD VDD pmos_rvt L=80n nfin=1 $ window delay
Nfd2 FIRSTB FIRST VSS VSS nmos_rvt L=80n nfin=1 $ window delay
Nfd3 FIRSTD FIRSTB VDD VDD pmos_rvt L=80n nfin=1 $ window delay
Nfd4 FIRSTD FIRSTB VSS VSS nmos_rvt L=80n nfin=1 $ window delay

* second edge
* the nor stack is split in two with the inputs in either order, so refi and fbi see equal loads
Nsa1 sa1 RIB VDD VDD pmos_rvt L=20n nfin=2 $ nor, first order
Nsa2 SECOND FIB sa1 VDD pmos_rvt L=20n nfin=2 $ nor, first order
Nsa3 sa2 FIB VDD VDD pmos_rvt L=20n nfin=2 $ nor, other order
Nsa4 SECOND RIB sa2 VDD pmos_rvt L=20n nfin=2 $ nor, other order
Nsa5 SECOND RIB VSS VSS nmos_rvt L=20n nfin=2 $ nor
Nsa6 SECOND FIB VSS VSS nmos_rvt L=20n nfin=2 $ nor

* window arbiter, wo falls when the delayed first edge wins
Nwp1 WO ARM VDD VDD pmos_rvt L=20n nfin=1 $ precharge
Nwp2 WI ARM VDD VDD pmos_rvt L=20n nfin=1 $ precharge
Nwp3 WO WI VDD VDD pmos_rvt L=20n nfin=1 $ holds the loser high
Nwp4 WI WO VDD VDD pmos_rvt L=20n nfin=1 $ holds the loser high
Nwi1 WOB WO VDD VDD pmos_rvt L=20n nfin=1 $ keeper and hold, as in the sign arbiter
Nwi2 WOB WO VSS VSS nmos_rvt L=20n nfin=1 $ keeper and hold, as in the sign arbiter
Nwi3 WIB WI VDD VDD pmos_rvt L=20n nfin=1 $ keeper and hold, as in the sign arbiter
Nwi4 WIB WI VSS VSS nmos_rvt L=20n nfin=1 $ keeper and hold, as in the sign arbiter
Nwk1 WO WOB VDD VDD pmos_rvt L=40n nfin=1 $ keeper, as in the sign arbiter
Nwk2 WI WIB VDD VDD pmos_rvt L=40n nfin=1 $ keeper, as in the sign arbiter
Nwh1 WO WI wh1 VSS nmos_rvt L=20n nfin=1 $ hold, as in the sign arbiter
Nwh2 wh1 WOB wt VSS nmos_rvt L=20n nfin=1 $ hold, as in the sign arbiter
Nwh3 WI WO wh2 VSS nmos_rvt L=20n nfin=1 $ hold, as in the sign arbiter
Nwh4 wh2 WIB wt VSS nmos_rvt L=20n nfin=1 $ hold, as in the sign arbiter
Nwn1 WO WI wo1 VSS nmos_rvt L=20n nfin=2 $ regeneration
Nwn2 WI WO wi1 VSS nmos_rvt L=20n nfin=2 $ regeneration
Nwn3 wo1 FIRSTD wt VSS nmos_rvt L=20n nfin=2 $ request
Nwn4 wi1 SECOND wt VSS nmos_rvt L=20n nfin=2 $ request
Nwn5 wt ARM VSS VSS nmos_rvt L=20n nfin=4 $ shared foot

* retiming clock
Nck1 CKB CKREF VDD VDD pmos_rvt L=20n nfin=2 $ eight clocked gates
Nck2 CKB CKREF VSS VSS nmos_rvt L=20n nfin=2 $ eight clocked gates

* early, static master-slave capturing xf on the falling edge of ckref
* xf stays high when refi wins, so EARLY follows it
Nem1 em1 XF VDD VDD pmos_rvt L=20n nfin=1 $ master input
Nem2 EM CKB em1 VDD pmos_rvt L=20n nfin=1 $ master input, open while ckref high
Nem3 EM CKREF em2 VSS nmos_rvt L=20n nfin=1 $ master input, open while ckref high
Nem4 em2 XF VSS VSS nmos_rvt L=20n nfin=1 $ master input
Nem5 EMB EM VDD VDD pmos_rvt L=20n nfin=1 $ master
Nem6 EMB EM VSS VSS nmos_rvt L=20n nfin=1 $ master
Nem7 em3 EMB VDD VDD pmos_rvt L=20n nfin=1 $ master feedback
Nem8 EM CKREF em3 VDD pmos_rvt L=20n nfin=1 $ master feedback, closed while ckref low
Nem9 EM CKB em4 VSS nmos_rvt L=20n nfin=1 $ master feedback, closed while ckref low
Nem10 em4 EMB VSS VSS nmos_rvt L=20n nfin=1 $ master feedback
Nes1 es1 EMB VDD VDD pmos_rvt L=20n nfin=1 $ slave input
Nes2 ES CKREF es1 VDD pmos_rvt L=20n nfin=1 $ slave input, open while ckref low
Nes3 ES CKB es2 VSS nmos_rvt L=20n nfin=1 $ slave input, open while ckref low
Nes4 es2 EMB VSS VSS nmos_rvt L=20n nfin=1 $ slave input
Nes5 EARLY ES VDD VDD pmos_rvt L=20n nfin=2 $ drives the logic input
Nes6 EARLY ES VSS VSS nmos_rvt L=20n nfin=2 $ drives the logic input
Nes7 es3 EARLY VDD VDD pmos_rvt L=20n nfin=1 $ slave feedback
Nes8 ES CKB es3 VDD pmos_rvt L=20n nfin=1 $ slave feedback, closed while ckref high
Nes9 ES CKREF es4 VSS nmos_rvt L=20n nfin=1 $ slave feedback, closed while ckref high
Nes10 es4 EARLY VSS VSS nmos_rvt L=20n nfin=1 $ slave feedback

* the same input gate on xr, so xr and xf carry equal loads
Ned1 ed1 XR VDD VDD pmos_rvt L=20n nfin=1 $ matches the master input
Ned2 EDUMMY CKB ed1 VDD pmos_rvt L=20n nfin=1 $ matches the master input
Ned3 EDUMMY CKREF ed2 VSS nmos_rvt L=20n nfin=1 $ matches the master input
Ned4 ed2 XR VSS VSS nmos_rvt L=20n nfin=1 $ matches the master input

* outwin, the same flop on wi
Nom1 om1 WI VDD VDD pmos_rvt L=20n nfin=1 $ master input
Nom2 OM CKB om1 VDD pmos_rvt L=20n nfin=1 $ master input, open while ckref high
Nom3 OM CKREF om2 VSS nmos_rvt L=20n nfin=1 $ master input, open while ckref high
Nom4 om2 WI VSS VSS nmos_rvt L=20n nfin=1 $ master input
Nom5 OMB OM VDD VDD pmos_rvt L=20n nfin=1 $ master
Nom6 OMB OM VSS VSS nmos_rvt L=20n nfin=1 $ master
Nom7 om3 OMB VDD VDD pmos_rvt L=20n nfin=1 $ master feedback
Nom8 OM CKREF om3 VDD pmos_rvt L=20n nfin=1 $ master feedback, closed while ckref low
Nom9 OM CKB om4 VSS nmos_rvt L=20n nfin=1 $ master feedback, closed while ckref low
Nom10 om4 OMB VSS VSS nmos_rvt L=20n nfin=1 $ master feedback
Nos1 os1 OMB VDD VDD pmos_rvt L=20n nfin=1 $ slave input
Nos2 OS CKREF os1 VDD pmos_rvt L=20n nfin=1 $ slave input, open while ckref low
Nos3 OS CKB os2 VSS nmos_rvt L=20n nfin=1 $ slave input, open while ckref low
Nos4 os2 OMB VSS VSS nmos_rvt L=20n nfin=1 $ slave input
Nos5 OUTWIN OS VDD VDD pmos_rvt L=20n nfin=2 $ drives the logic input
Nos6 OUTWIN OS VSS VSS nmos_rvt L=20n nfin=2 $ drives the logic input
Nos7 os3 OUTWIN VDD VDD pmos_rvt L=20n nfin=1 $ slave feedback
Nos8 OS CKB os3 VDD pmos_rvt L=20n nfin=1 $ slave feedback, closed while ckref high
Nos9 OS CKREF os4 VSS nmos_rvt L=20n nfin=1 $ slave feedback, closed while ckref high
Nos10 os4 OUTWIN VSS VSS nmos_rvt L=20n nfin=1 $ slave feedback

cw_am1 am1 VSS {0.15f*wl}
cw_armb ARMB VSS {0.15f*wl}
cw_arm ARM VSS {0.15f*wl}
cw_xr XR VSS {0.15f*wl}
cw_xf XF VSS {0.15f*wl}
cw_sr sr VSS {0.15f*wl}
cw_sf sf VSS {0.15f*wl}
cw_st st VSS {0.15f*wl}
cw_xrb XRB VSS {0.15f*wl}
cw_xfb XFB VSS {0.15f*wl}
cw_sh1 sh1 VSS {0.15f*wl}
cw_sh2 sh2 VSS {0.15f*wl}
cw_rib RIB VSS {0.15f*wl}
cw_fib FIB VSS {0.15f*wl}
cw_first FIRST VSS {0.15f*wl}
cw_fa fa VSS {0.15f*wl}
cw_firstb FIRSTB VSS {0.15f*wl}
cw_firstd FIRSTD VSS {0.15f*wl}
cw_sa1 sa1 VSS {0.15f*wl}
cw_sa2 sa2 VSS {0.15f*wl}
cw_second SECOND VSS {0.15f*wl}
cw_wo WO VSS {0.15f*wl}
cw_wi WI VSS {0.15f*wl}
cw_wo1 wo1 VSS {0.15f*wl}
cw_wi1 wi1 VSS {0.15f*wl}
cw_wt wt VSS {0.15f*wl}
cw_wob WOB VSS {0.15f*wl}
cw_wib WIB VSS {0.15f*wl}
cw_wh1 wh1 VSS {0.15f*wl}
cw_wh2 wh2 VSS {0.15f*wl}
cw_ckb CKB VSS {0.15f*wl}
cw_em1 em1 VSS {0.15f*wl}
cw_em EM VSS {0.15f*wl}
cw_em2 em2 VSS {0.15f*wl}
cw_emb EMB VSS {0.15f*wl}
cw_em3 em3 VSS {0.15f*wl}
cw_em4 em4 VSS {0.15f*wl}
cw_es1 es1 VSS {0.15f*wl}
cw_es ES VSS {0.15f*wl}
cw_es2 es2 VSS {0.15f*wl}
cw_es3 es3 VSS {0.15f*wl}
cw_es4 es4 VSS {0.15f*wl}
cw_ed1 ed1 VSS {0.15f*wl}
cw_ed2 ed2 VSS {0.15f*wl}
cw_edummy EDUMMY VSS {0.15f*wl}
cw_om1 om1 VSS {0.15f*wl}
cw_om OM VSS {0.15f*wl}
cw_om2 om2 VSS {0.15f*wl}
cw_omb OMB VSS {0.15f*wl}
cw_om3 om3 VSS {0.15f*wl}
cw_om4 om4 VSS {0.15f*wl}
cw_os1 os1 VSS {0.15f*wl}
cw_os OS VSS {0.15f*wl}
cw_os2 os2 VSS {0.15f*wl}
cw_os3 os3 VSS {0.15f*wl}
cw_os4 os4 VSS {0.15f*wl}

.ends
