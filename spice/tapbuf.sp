.subckt tapbuf VDD VSS INP INN OUTP OUTN

* first inverters, on the slow edges of the delay cell
* A and its replica F both take the edge from here, so the mismatch of this sensing is common to them
Nip1 XN INP VSS VSS nmos_slvt L=20n nfin=56 $ senses the slow rising edge, sized for offset and the latch, L=40n cost 6.6% of the line's speed at ss
Npp1 XN INP VDD VDD pmos_slvt L=20n nfin=20 $ weak, the falling input edge comes early
Nin1 XP INN VSS VSS nmos_slvt L=20n nfin=56 $ same as the inp side
Npn1 XP INN VDD VDD pmos_slvt L=20n nfin=20 $ same as the inp side

* latch
* The first inverters switch at their own thresholds on the cell's unequal edges, so alone they left each output
* low for longer than high (by 2.1% of the period at tt, 2.8% at ff) and the qbufs passed part of that to the duty
* cycle. Cross-coupled inverters hold XN and XP complementary.
Nkn1 XN XP VSS VSS nmos_slvt L=20n nfin=8 $ weak against the first inverters
Nkp1 XN XP VDD VDD pmos_slvt L=20n nfin=8 $ weak against the first inverters
Nkn2 XP XN VSS VSS nmos_slvt L=20n nfin=8 $ same as xn
Nkp2 XP XN VDD VDD pmos_slvt L=20n nfin=8 $ same as xn

* output inverters
Nip2 OUTP XN VSS VSS nmos_slvt L=20n nfin=60 $ two muxes, four buffers and wire
Npp2 OUTP XN VDD VDD pmos_slvt L=20n nfin=80 $ two muxes, four buffers and wire
Nin2 OUTN XP VSS VSS nmos_slvt L=20n nfin=60 $ same as outp
Npn2 OUTN XP VDD VDD pmos_slvt L=20n nfin=80 $ same as outp

cw_xn XN VSS {0.15f*wl}
cw_xp XP VSS {0.15f*wl}

.ends
