.subckt pfd VDD VSS REFI FBI FBEN UP UPB DN DNB

* reference flop
Nua1 ARMU REFI VDD VDD pmos_rvt L=20n nfin=1 $ rearms while refi low
Nua2 ARMU UPR ua VSS nmos_rvt L=20n nfin=8 $ reset, sized for the arm load of the doubled set path
Nua3 ua DNR VSS VSS nmos_rvt L=20n nfin=8 $ reset
Nuq1 QBU ARMU VDD VDD pmos_rvt L=20n nfin=18 $ reset, twice the first cut with the set stack
Nuq2 QBU REFI VDD VDD pmos_rvt L=20n nfin=1 $ holds qbu while refi low
Nuq3 QBU REFI us1 VSS nmos_rvt L=20n nfin=8 $ set edge, 3-high stack at twice the first cut
Nuq4 us1 VDD us2 VSS nmos_rvt L=20n nfin=8 $ matches the fben gate
Nuq5 us2 ARMU VSS VSS nmos_rvt L=20n nfin=8 $ set edge, 3-high stack

* arm keeper, so armu holds between the edges of refi without relying on leakage
Nuk1 ARMU QBU VDD VDD pmos_rvt L=80n nfin=1 $ holds armu high once set, weak against the reset
Nuk2 ARMU QBU uk VSS nmos_rvt L=40n nfin=1 $ holds armu low after reset
Nuk3 uk REFI VSS VSS nmos_rvt L=40n nfin=1 $ off while refi is low, so no fight with the rearm

* feedback flop, gated by fben
Nda1 ARMD FBI VDD VDD pmos_rvt L=20n nfin=1 $ rearms while fbi low
Nda2 ARMD UPR da VSS nmos_rvt L=20n nfin=8 $ as the reference side
Nda3 da DNR VSS VSS nmos_rvt L=20n nfin=8 $ as the reference side
Ndq1 QBD ARMD VDD VDD pmos_rvt L=20n nfin=18 $ as the reference side
Ndq2 QBD FBI VDD VDD pmos_rvt L=20n nfin=1 $ holds qbd while fbi low
Ndq3 QBD FBI ds1 VSS nmos_rvt L=20n nfin=8 $ as the reference side
Ndq4 ds1 FBEN ds2 VSS nmos_rvt L=20n nfin=8 $ window gate
Ndq5 ds2 ARMD VSS VSS nmos_rvt L=20n nfin=8 $ as the reference side

* arm keeper, as on the reference side
Ndk1 ARMD QBD VDD VDD pmos_rvt L=80n nfin=1 $ same as the reference side
Ndk2 ARMD QBD dk VSS nmos_rvt L=40n nfin=1 $ same as the reference side
Ndk3 dk FBI VSS VSS nmos_rvt L=40n nfin=1 $ same as the reference side

* up outputs, pass gate against inverter for equal delay
* The reset is taken from UPR and DNR, local copies of UP and DN, so the reset pulse does not wait for
* the wire to the pump (49 ps at ss with doubled wire loads when UP and DN drove the reset stacks).
Nxu1 QU QBU VDD VDD pmos_rvt L=20n nfin=14 $ drives both outputs, the reset copy and the charge return
Nxu2 QU QBU VSS VSS nmos_rvt L=20n nfin=14
Nou1 QU VDD UP VSS nmos_rvt L=20n nfin=3 $ matches the inverter delay
Nou2 QU VSS UP VDD pmos_rvt L=20n nfin=3 $ matches the inverter delay
Nru1 QU VDD UPR VSS nmos_rvt L=20n nfin=3 $ copy of the up pass gate, drives only the reset
Nru2 QU VSS UPR VDD pmos_rvt L=20n nfin=3
Nou3 UPB QU VDD VDD pmos_rvt L=20n nfin=6 $ 2 ff pump load
Nou4 UPB QU VSS VSS nmos_rvt L=20n nfin=6 $ 2 ff pump load

* dn outputs
Nxd1 QD QBD VDD VDD pmos_rvt L=20n nfin=14 $ as the up side
Nxd2 QD QBD VSS VSS nmos_rvt L=20n nfin=14
Nod1 QD VDD DN VSS nmos_rvt L=20n nfin=3 $ matches the inverter delay
Nod2 QD VSS DN VDD pmos_rvt L=20n nfin=3 $ matches the inverter delay
Nrd1 QD VDD DNR VSS nmos_rvt L=20n nfin=3 $ copy of the dn pass gate, drives only the reset
Nrd2 QD VSS DNR VDD pmos_rvt L=20n nfin=3
Nod3 DNB QD VDD VDD pmos_rvt L=20n nfin=6 $ 2 ff pump load
Nod4 DNB QD VSS VSS nmos_rvt L=20n nfin=6 $ 2 ff pump load

* charge return
* QB's fall couples charge out of the arm node through the pull-up and keeper gates, and the node
* recovers only through the long keeper, so the later flop met the reset lower than the earlier one
* and reset sooner. The output's rise puts the charge back. 0.8 fF, 0.96 fF at ss, is the most the
* reset pulse at ss allows, and the 0.7 fF and 0.5 fF steps below it left more extra charge at 10 ps.
cru ARMU QU {0.8f*cfac}
crd ARMD QD {0.8f*cfac}

cw_armu ARMU VSS {0.15f*wl}
cw_ua ua VSS {0.15f*wl}
cw_qbu QBU VSS {0.15f*wl}
cw_us1 us1 VSS {0.15f*wl}
cw_us2 us2 VSS {0.15f*wl}
cw_qu QU VSS {0.15f*wl}
cw_upr UPR VSS {0.15f*wl}
cw_armd ARMD VSS {0.15f*wl}
cw_da da VSS {0.15f*wl}
cw_qbd QBD VSS {0.15f*wl}
cw_ds1 ds1 VSS {0.15f*wl}
cw_ds2 ds2 VSS {0.15f*wl}
cw_qd QD VSS {0.15f*wl}
cw_dnr DNR VSS {0.15f*wl}
cw_uk uk VSS {0.15f*wl}
cw_dk dk VSS {0.15f*wl}

.ends
