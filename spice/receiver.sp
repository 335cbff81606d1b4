.subckt receiver VDD VSS INP INN OUT

* input pair and latch
* the pair stands in for dcell1's, so a replica mux drives about the load that mux A drives
Nip XN INP VSS VSS nmos_slvt L=20n nfin=40 $ 10 fins x 4, dcell1's pair has 56
Nin XP INN VSS VSS nmos_slvt L=20n nfin=40 $ 10 fins x 4, dcell1's pair has 56
Nxn XN XP VDD VDD pmos_slvt L=20n nfin=16 $ 4 fins x 4, dcell1's latch has 24
Nxp XP XN VDD VDD pmos_slvt L=20n nfin=16 $ 4 fins x 4, dcell1's latch has 24

* output and its mirror
Non OUT XN VSS VSS nmos_slvt L=20n nfin=48 $ 12 fins x 4 for matching, drives the pfd and sampler inputs
Nop OUT XN VDD VDD pmos_slvt L=20n nfin=64 $ 16 fins x 4 for matching, drives the pfd and sampler inputs
Ndn DUMMY XP VSS VSS nmos_slvt L=20n nfin=48 $ loads XP like XN
Ndp DUMMY XP VDD VDD pmos_slvt L=20n nfin=64 $ loads XP like XN

cw_xn XN VSS {0.15f*wl}
cw_xp XP VSS {0.15f*wl}
cw_dummy DUMMY VSS {0.15f*wl}

.ends
