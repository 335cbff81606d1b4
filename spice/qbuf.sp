.subckt qbuf VDD VSS INP INN OUT

* input inverters
Npip XN INP VDD VDD pmos_rvt L=20n nfin=16 $ input cap near 0.4f
Nnip XN INP VSS VSS nmos_rvt L=20n nfin=12 $ sets xn crossing near mid
Npin XP INN VDD VDD pmos_rvt L=20n nfin=16 $ mirror of inp side
Nnin XP INN VSS VSS nmos_rvt L=20n nfin=12 $ mirror of inp side

* cross pair
* The delay cell's outputs fall fast and rise slowly, so an inverter alone switches late on a rising input and the duty
* error behind a real cell was 4.5% at tt. The nmos pull each node down as soon as the other one rises, so both edges
* of OUT follow the fast half of the crossing.
Npxn XN XP VDD VDD pmos_rvt L=20n nfin=4 $ weak, little contention
Npxp XP XN VDD VDD pmos_rvt L=20n nfin=4 $ weak, little contention
Nnxn XN XP VSS VSS nmos_rvt L=20n nfin=12 $ equal to the input nmos, outruns the 4-fin input pmos late in its edge
Nnxp XP XN VSS VSS nmos_rvt L=20n nfin=12 $ equal to the input nmos

* output driver
Npo OUT XN VDD VDD pmos_rvt L=20n nfin=64 $ 37 ps rise into 21f
Nno OUT XN VSS VSS nmos_rvt L=20n nfin=48 $ matches pmos edge

cw_xn XN VSS {0.15f*wl}
cw_xp XP VSS {0.15f*wl}

.ends
