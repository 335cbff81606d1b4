.subckt receiver VDD VSS INP INN OUT

* input pair and latch
* the pair, latch and node load are dcell1's, so R and F drive what mux A drives. dcell1's band
* capacitors and control pair are left out: on nodes that slow the receivers' mismatch and the
* sampler's offset turned into time, and the worst residue seed at ss read 1.21 ps with band 13's.
Nip XN INP VSS VSS nmos_slvt L=20n nfin=56 $ 14 fins x 4, as dcell1's pair
Nin XP INN VSS VSS nmos_slvt L=20n nfin=56 $ 14 fins x 4, as dcell1's pair
Nxn XN XP VDD VDD pmos_slvt L=20n nfin=24 $ 6 fins x 4, as dcell1's latch
Nxp XP XN VDD VDD pmos_slvt L=20n nfin=24 $ 6 fins x 4, as dcell1's latch

* output and its mirror
Non OUT XN VSS VSS nmos_slvt L=20n nfin=48 $ 12 fins x 4 for matching, drives the pfd and sampler inputs
Nop OUT XN VDD VDD pmos_slvt L=20n nfin=64 $ 16 fins x 4 for matching, drives the pfd and sampler inputs
Ndn DUMMY XP VSS VSS nmos_slvt L=20n nfin=48 $ loads XP like XN
Ndp DUMMY XP VDD VDD pmos_slvt L=20n nfin=64 $ loads XP like XN

* dcell1's output load
cfn XN VSS {3f*cfac}
cfp XP VSS {3f*cfac}

cw_xn XN VSS {1f*wl}
cw_xp XP VSS {1f*wl}
cw_dummy DUMMY VSS {0.15f*wl}

.ends
