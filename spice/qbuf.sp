.subckt qbuf VDD VSS INP INN OUT

* input inverters
Npip XN INP VDD VDD pmos_rvt L=20n nfin=4 $ input cap near 0.4f
Nnip XN INP VSS VSS nmos_rvt L=20n nfin=3 $ sets xn crossing near mid
Npin XP INN VDD VDD pmos_rvt L=20n nfin=4 $ mirror of inp side
Nnin XP INN VSS VSS nmos_rvt L=20n nfin=3 $ mirror of inp side

* weak cross pair
* keeps XN and XP complementary, so OUT follows the INP/INN crossing and not one input alone
Npxn XN XP VDD VDD pmos_rvt L=20n nfin=1 $ weak, little contention
Npxp XP XN VDD VDD pmos_rvt L=20n nfin=1 $ weak, little contention

* output driver
Npo OUT XN VDD VDD pmos_rvt L=20n nfin=16 $ 37 ps rise into 21f
Nno OUT XN VSS VSS nmos_rvt L=20n nfin=12 $ matches pmos edge

cw_xn XN VSS {0.15f*wl}
cw_xp XP VSS {0.15f*wl}

.ends
