.subckt qbuf VDD VSS INP INN OUT

* input inverters
Npip XN INP VDD VDD pmos_slvt L=40n nfin=24 $ twice minimum length for offset, slvt for speed
Nnip XN INP VSS VSS nmos_slvt L=40n nfin=12 $ twice minimum length for offset, slvt for speed
Npin XP INN VDD VDD pmos_slvt L=40n nfin=24 $ mirror of inp side
Nnin XP INN VSS VSS nmos_slvt L=40n nfin=12 $ mirror of inp side

* cross pair
* The tap buffer's outputs are not exactly complementary, so an inverter alone would pass their skew to the duty
* cycle. The nmos pull each node down as soon as the other one rises, so both edges of OUT follow the crossing.
Npxn XN XP VDD VDD pmos_slvt L=20n nfin=4 $ weak, little contention
Npxp XP XN VDD VDD pmos_slvt L=20n nfin=4 $ weak, little contention
Nnxn XN XP VSS VSS nmos_slvt L=20n nfin=16 $ from 12 up the fast corner's duty moves up to the others
Nnxp XP XN VSS VSS nmos_slvt L=20n nfin=16 $ equal to nnxn

* output driver
Npo OUT XN VDD VDD pmos_slvt L=20n nfin=56 $ ratio to the nmos sets the duty cycle at ss against tt and ff
Nno OUT XN VSS VSS nmos_slvt L=20n nfin=48 $ 20f pin and wire

cw_xn XN VSS {0.15f*wl}
cw_xp XP VSS {0.15f*wl}

.ends
