.subckt receiver VDD VSS INP INN OUT

* input pair and latch
* the pair is dcell1's own, so a replica mux drives the load that mux A drives
Nip XN INP VSS VSS nmos_slvt L=20n nfin=40 $ equal to the dcell input pair
Nin XP INN VSS VSS nmos_slvt L=20n nfin=40 $ equal to the dcell input pair
Nxn XN XP VDD VDD pmos_slvt L=20n nfin=16 $ equal to the dcell latch
Nxp XP XN VDD VDD pmos_slvt L=20n nfin=16 $ equal to the dcell latch

* output and its mirror
Non OUT XN VSS VSS nmos_slvt L=20n nfin=48 $ pfd and sampler inputs
Nop OUT XN VDD VDD pmos_slvt L=20n nfin=64 $ pfd and sampler inputs
Ndn DUMMY XP VSS VSS nmos_slvt L=20n nfin=48 $ loads XP like XN
Ndp DUMMY XP VDD VDD pmos_slvt L=20n nfin=64 $ loads XP like XN

cw_xn XN VSS {0.15f*wl}
cw_xp XP VSS {0.15f*wl}
cw_dummy DUMMY VSS {0.15f*wl}

.ends
