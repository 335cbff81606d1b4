.subckt div8 VDD VSS CKP CKN REFT INJ_EN ALIGN SEL SELB FBEN DIVPH0 DIVPH1 DIVPH2 DIVPH3

* release latch
* arm follows ALIGN low only while REFT is low, so park can fall on the next REFT rise and no earlier
Nar1 armtop ALIGN VDD VDD pmos_rvt L=20n nfin=1 $ min, slow path
Nar2 arm REFT armtop VDD pmos_rvt L=20n nfin=1 $ min, slow path
Nar3 arm ALIGN VSS VSS nmos_rvt L=20n nfin=1 $ min, clears at once
Npk1 park arm VDD VDD pmos_rvt L=20n nfin=1 $ min, sets at once
Npk2 park arm parkfoot VSS nmos_rvt L=20n nfin=1 $ min, release edge
Npk3 parkfoot REFT VSS VSS nmos_rvt L=20n nfin=1 $ min, release edge

* gated counter clock
* CKP is not used. The gate takes CKN, so clock rises with CKP while park is low.
* park has no pull-down leg here to save two devices. CKN pulls clock low every cycle and the hold devices keep the state anyway.
Nck1 clocktop park VDD VDD pmos_rvt L=20n nfin=4 $ stacked, drives clock net
Nck2 clock CKN clocktop VDD pmos_rvt L=20n nfin=4 $ stacked, drives clock net
Nck3 clock CKN VSS VSS nmos_rvt L=20n nfin=2 $ clock net fall
Nft foot clock VSS VSS nmos_lvt L=20n nfin=6 $ shared by five stacks

* stage 0
Na01 lat0top DIVPH3 VDD VDD pmos_rvt L=20n nfin=2 $ series pair
Na02 lat0 clock lat0top VDD pmos_rvt L=20n nfin=2 $ series pair
Na03 lat0 DIVPH3 VSS VSS nmos_rvt L=20n nfin=2 $ input pull-down
Nb01 pre0 clock VDD VDD pmos_rvt L=20n nfin=1 $ precharge, half period
Nb02 pre0 lat0 foot VSS nmos_rvt L=20n nfin=2 $ fast evaluate
Nc01 DIVPH0 pre0 VDD VDD pmos_rvt L=20n nfin=2 $ output rise
Nc02 DIVPH0 clock out0mid VSS nmos_rvt L=20n nfin=2 $ series pair
Nc03 out0mid pre0 VSS VSS nmos_rvt L=20n nfin=2 $ series pair

* stage 1
* lat1 is also a window input and starts to fall as soon as DIVPH0 rises, so its pull-down is kept weak
Na11 lat1top DIVPH0 VDD VDD pmos_rvt L=20n nfin=2 $ series pair
Na12 lat1 clock lat1top VDD pmos_rvt L=20n nfin=2 $ series pair
Na13 lat1 DIVPH0 VSS VSS nmos_rvt L=60n nfin=1 $ weak, holds window open
Nb11 pre1 clock VDD VDD pmos_rvt L=20n nfin=1 $ precharge, half period
Nb12 pre1 lat1 foot VSS nmos_rvt L=20n nfin=2 $ fast evaluate
Nc11 out1 pre1 VDD VDD pmos_rvt L=20n nfin=2 $ output rise
Nc12 out1 clock out1mid VSS nmos_rvt L=20n nfin=2 $ series pair
Nc13 out1mid pre1 VSS VSS nmos_rvt L=20n nfin=2 $ series pair

* stage 2, next Q2 = Q1 and (Q0 or Q2)
* lat1 and lat3 carry not Q0 and not Q2 while clock is low. The correction leg is ratioed against
* the pull-up and only conducts in illegal states, which saves two devices.
Na21 lat2top out1 VDD VDD pmos_rvt L=20n nfin=1 $ weak, loses to correction
Na22 lat2 clock lat2top VDD pmos_rvt L=20n nfin=1 $ weak, loses to correction
Na23 lat2 out1 VSS VSS nmos_rvt L=20n nfin=2 $ input pull-down
Na24 lat2 lat1 corrmid VSS nmos_rvt L=20n nfin=2 $ correction, beats pull-up
Na25 corrmid lat3 VSS VSS nmos_rvt L=20n nfin=2 $ correction, beats pull-up
Nb21 pre2 clock VDD VDD pmos_rvt L=20n nfin=1 $ precharge, half period
Nb22 pre2 lat2 foot VSS nmos_rvt L=20n nfin=2 $ fast evaluate
Nc21 DIVPH2 pre2 VDD VDD pmos_rvt L=20n nfin=2 $ output rise
Nc22 DIVPH2 clock out2mid VSS nmos_rvt L=20n nfin=2 $ series pair
Nc23 out2mid pre2 VSS VSS nmos_rvt L=20n nfin=2 $ series pair

* stage 3
Na31 lat3top DIVPH2 VDD VDD pmos_rvt L=20n nfin=2 $ series pair
Na32 lat3 clock lat3top VDD pmos_rvt L=20n nfin=2 $ series pair
Na33 lat3 DIVPH2 VSS VSS nmos_rvt L=20n nfin=2 $ input pull-down
Nb31 pre3 clock VDD VDD pmos_rvt L=20n nfin=1 $ precharge, half period
Nb32 pre3 lat3 foot VSS nmos_rvt L=20n nfin=2 $ fast evaluate
Nc31 out3 pre3 VDD VDD pmos_rvt L=20n nfin=2 $ output rise
Nc32 out3 clock out3mid VSS nmos_rvt L=20n nfin=2 $ series pair
Nc33 out3mid pre3 VSS VSS nmos_rvt L=20n nfin=2 $ series pair

* odd stages inverted
* stages 1 and 3 store the complement, so DIVPH1 and DIVPH3 are buffered and DIVPH3 also closes the ring
Ni11 DIVPH1 out1 VDD VDD pmos_rvt L=20n nfin=2 $ drives logic wire
Ni12 DIVPH1 out1 VSS VSS nmos_rvt L=20n nfin=2 $ drives logic wire
Ni31 DIVPH3 out3 VDD VDD pmos_rvt L=20n nfin=2 $ drives wire and stage 0
Ni32 DIVPH3 out3 VSS VSS nmos_rvt L=20n nfin=2 $ drives wire and stage 0

* hold in state 0001
Nh0 DIVPH0 arm VDD VDD pmos_rvt L=20n nfin=1 $ static hold only
Nh1 out1 arm VDD VDD pmos_rvt L=20n nfin=1 $ static hold only
Nh2 DIVPH2 park VSS VSS nmos_rvt L=20n nfin=1 $ static hold only
Nh3 out3 arm VDD VDD pmos_rvt L=20n nfin=1 $ static hold only

* window in state 0001
Nw1 windowb clock VDD VDD pmos_rvt L=20n nfin=1 $ weak, sets window close
Nw2 windowb lat1 winmid1 VSS nmos_rvt L=20n nfin=4 $ four-high stack, sets window open
Nw3 winmid1 lat0 winmid2 VSS nmos_rvt L=20n nfin=4 $ four-high stack, sets window open
Nw4 winmid2 INJ_EN foot VSS nmos_rvt L=20n nfin=4 $ four-high stack, sets window open

* output drivers
Nf1 FBEN windowb VDD VDD pmos_rvt L=20n nfin=4 $ drives pfd and sampler
Nf2 FBEN windowb VSS VSS nmos_rvt L=20n nfin=2 $ drives pfd and sampler
Nn1 selbtop park VDD VDD pmos_rvt L=20n nfin=3 $ stacked pair, sets SEL fall
Nn2 SELB FBEN selbtop VDD pmos_rvt L=20n nfin=3 $ stacked pair, sets SEL fall
Nn3 SELB FBEN VSS VSS nmos_rvt L=20n nfin=4 $ sets SEL rise
Nn4 SELB park VSS VSS nmos_rvt L=20n nfin=1 $ static park only
Ns1 SEL SELB VDD VDD pmos_rvt L=20n nfin=5 $ drives mux select
Ns2 SEL SELB VSS VSS nmos_rvt L=20n nfin=4 $ drives mux select

cw_armtop armtop VSS {0.15f*wl}
cw_arm arm VSS {0.15f*wl}
cw_park park VSS {0.15f*wl}
cw_parkfoot parkfoot VSS {0.15f*wl}
cw_clocktop clocktop VSS {0.15f*wl}
cw_clock clock VSS {0.15f*wl}
cw_foot foot VSS {0.15f*wl}
cw_lat0top lat0top VSS {0.15f*wl}
cw_lat1top lat1top VSS {0.15f*wl}
cw_lat2top lat2top VSS {0.15f*wl}
cw_lat3top lat3top VSS {0.15f*wl}
cw_lat0 lat0 VSS {0.15f*wl}
cw_lat1 lat1 VSS {0.15f*wl}
cw_lat2 lat2 VSS {0.15f*wl}
cw_lat3 lat3 VSS {0.15f*wl}
cw_corrmid corrmid VSS {0.15f*wl}
cw_pre0 pre0 VSS {0.15f*wl}
cw_pre1 pre1 VSS {0.15f*wl}
cw_pre2 pre2 VSS {0.15f*wl}
cw_pre3 pre3 VSS {0.15f*wl}
cw_out0mid out0mid VSS {0.15f*wl}
cw_out1mid out1mid VSS {0.15f*wl}
cw_out2mid out2mid VSS {0.15f*wl}
cw_out3mid out3mid VSS {0.15f*wl}
cw_out1 out1 VSS {0.15f*wl}
cw_out3 out3 VSS {0.15f*wl}
cw_windowb windowb VSS {0.15f*wl}
cw_winmid1 winmid1 VSS {0.15f*wl}
cw_winmid2 winmid2 VSS {0.15f*wl}
cw_selbtop selbtop VSS {0.15f*wl}

.ends
