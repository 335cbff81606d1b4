.subckt tapbuf VDD VSS INP INN OUTP OUTN

* first inverters, on the slow edges of the delay cell
* A and its replica F both take the edge from here, so the mismatch of this sensing is common to them
Nip1 XN INP VSS VSS nmos_slvt L=20n nfin=48 $ senses the slow rising edge, sized for offset
Npp1 XN INP VDD VDD pmos_slvt L=20n nfin=16 $ weak, the falling input edge comes early
Nin1 XP INN VSS VSS nmos_slvt L=20n nfin=48 $ same as the inp side
Npn1 XP INN VDD VDD pmos_slvt L=20n nfin=16 $ same as the inp side

* output inverters
Nip2 OUTP XN VSS VSS nmos_slvt L=20n nfin=48 $ two muxes, four buffers and wire
Npp2 OUTP XN VDD VDD pmos_slvt L=20n nfin=64 $ two muxes, four buffers and wire
Nin2 OUTN XP VSS VSS nmos_slvt L=20n nfin=48 $ same as outp
Npn2 OUTN XP VDD VDD pmos_slvt L=20n nfin=64 $ same as outp

cw_xn XN VSS {0.15f*wl}
cw_xp XP VSS {0.15f*wl}

.ends
