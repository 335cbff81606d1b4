.subckt pfd VDD VSS REFI FBI FBEN UP UPB DN DNB

* reference flop
Nua1 ARMU REFI VDD VDD pmos_rvt L=20n nfin=1 $ rearms while refi low
Nua2 ARMU UP ua VSS nmos_rvt L=20n nfin=5 $ reset, sets pulse width
Nua3 ua DN VSS VSS nmos_rvt L=20n nfin=5 $ reset, sets pulse width
Nuq1 QBU ARMU VDD VDD pmos_rvt L=20n nfin=9 $ reset, sets pulse width
Nuq2 QBU REFI VDD VDD pmos_rvt L=20n nfin=1 $ holds qbu while refi low
Nuq3 QBU REFI us1 VSS nmos_rvt L=20n nfin=4 $ set edge, 3-high stack
Nuq4 us1 VDD us2 VSS nmos_rvt L=20n nfin=4 $ matches the fben gate
Nuq5 us2 ARMU VSS VSS nmos_rvt L=20n nfin=4 $ set edge, 3-high stack

* arm keeper, so armu holds between the edges of refi without relying on leakage
Nuk1 ARMU QBU VDD VDD pmos_rvt L=80n nfin=1 $ holds armu high once set, weak against the reset
Nuk2 ARMU QBU uk VSS nmos_rvt L=40n nfin=1 $ holds armu low after reset
Nuk3 uk REFI VSS VSS nmos_rvt L=40n nfin=1 $ off while refi is low, so no fight with the rearm

* feedback flop, gated by fben
Nda1 ARMD FBI VDD VDD pmos_rvt L=20n nfin=1 $ rearms while fbi low
Nda2 ARMD UP da VSS nmos_rvt L=20n nfin=5 $ reset, sets pulse width
Nda3 da DN VSS VSS nmos_rvt L=20n nfin=5 $ reset, sets pulse width
Ndq1 QBD ARMD VDD VDD pmos_rvt L=20n nfin=9 $ reset, sets pulse width
Ndq2 QBD FBI VDD VDD pmos_rvt L=20n nfin=1 $ holds qbd while fbi low
Ndq3 QBD FBI ds1 VSS nmos_rvt L=20n nfin=4 $ set edge, 3-high stack
Ndq4 ds1 FBEN ds2 VSS nmos_rvt L=20n nfin=4 $ window gate
Ndq5 ds2 ARMD VSS VSS nmos_rvt L=20n nfin=4 $ set edge, 3-high stack

* arm keeper, as on the reference side
Ndk1 ARMD QBD VDD VDD pmos_rvt L=80n nfin=1 $ same as the reference side
Ndk2 ARMD QBD dk VSS nmos_rvt L=40n nfin=1 $ same as the reference side
Ndk3 dk FBI VSS VSS nmos_rvt L=40n nfin=1 $ same as the reference side

* up outputs, pass gate against inverter for equal delay
Nxu1 QU QBU VDD VDD pmos_rvt L=20n nfin=7 $ drives both outputs
Nxu2 QU QBU VSS VSS nmos_rvt L=20n nfin=7 $ drives both outputs
Nou1 QU VDD UP VSS nmos_rvt L=20n nfin=3 $ matches the inverter delay
Nou2 QU VSS UP VDD pmos_rvt L=20n nfin=3 $ matches the inverter delay
Nou3 UPB QU VDD VDD pmos_rvt L=20n nfin=6 $ 2 ff pump load
Nou4 UPB QU VSS VSS nmos_rvt L=20n nfin=6 $ 2 ff pump load

* dn outputs
Nxd1 QD QBD VDD VDD pmos_rvt L=20n nfin=7 $ drives both outputs
Nxd2 QD QBD VSS VSS nmos_rvt L=20n nfin=7 $ drives both outputs
Nod1 QD VDD DN VSS nmos_rvt L=20n nfin=3 $ matches the inverter delay
Nod2 QD VSS DN VDD pmos_rvt L=20n nfin=3 $ matches the inverter delay
Nod3 DNB QD VDD VDD pmos_rvt L=20n nfin=6 $ 2 ff pump load
Nod4 DNB QD VSS VSS nmos_rvt L=20n nfin=6 $ 2 ff pump load

cw_armu ARMU VSS {0.15f*wl}
cw_ua ua VSS {0.15f*wl}
cw_qbu QBU VSS {0.15f*wl}
cw_us1 us1 VSS {0.15f*wl}
cw_us2 us2 VSS {0.15f*wl}
cw_qu QU VSS {0.15f*wl}
cw_armd ARMD VSS {0.15f*wl}
cw_da da VSS {0.15f*wl}
cw_qbd QBD VSS {0.15f*wl}
cw_ds1 ds1 VSS {0.15f*wl}
cw_ds2 ds2 VSS {0.15f*wl}
cw_qd QD VSS {0.15f*wl}
cw_uk uk VSS {0.15f*wl}
cw_dk dk VSS {0.15f*wl}

.ends
