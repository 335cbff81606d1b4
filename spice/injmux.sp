.subckt injmux VDD VSS INP INN FBP FBN SEL SELB OUTP OUTN

* positive side picks the complements, the output inverter restores the sense
Nrp MUXP SEL INN VSS nmos_rvt L=20n nfin=3 $ ref pass, matches fb
Nrpp MUXP SELB INN VDD pmos_rvt L=20n nfin=3 $ equal to nmos, flat edges
Nfp MUXP SELB FBN VSS nmos_rvt L=20n nfin=3 $ fb pass, matches ref
Nfpp MUXP SEL FBN VDD pmos_rvt L=20n nfin=3 $ equal to nmos, flat edges
Nop OUTP MUXP VSS VSS nmos_rvt L=20n nfin=4 $ drives one dcell input
Nopp OUTP MUXP VDD VDD pmos_rvt L=20n nfin=4 $ equal to nmos, equal edges

* negative side, same devices
Nrn MUXN SEL INP VSS nmos_rvt L=20n nfin=3 $ ref pass, matches fb
Nrnp MUXN SELB INP VDD pmos_rvt L=20n nfin=3 $ equal to nmos, flat edges
Nfn MUXN SELB FBP VSS nmos_rvt L=20n nfin=3 $ fb pass, matches ref
Nfnp MUXN SEL FBP VDD pmos_rvt L=20n nfin=3 $ equal to nmos, flat edges
Non OUTN MUXN VSS VSS nmos_rvt L=20n nfin=4 $ drives one dcell input
Nonp OUTN MUXN VDD VDD pmos_rvt L=20n nfin=4 $ equal to nmos, equal edges

cw_muxp MUXP VSS {0.15f*wl}
cw_muxn MUXN VSS {0.15f*wl}

.ends
