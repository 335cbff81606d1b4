.subckt injmux VDD VSS INP INN FBP FBN SEL SELB OUTP OUTN

* input inverters
* every input sees the same gate load whether or not it is selected, because a select-dependent load would retime dcell4 in the injection cycle only
Nirp RP INN VSS VSS nmos_rvt L=20n nfin=4 $ drives one pass gate
Nirpp RP INN VDD VDD pmos_rvt L=20n nfin=4 $ equal to its nmos
Nifp FP FBN VSS VSS nmos_rvt L=20n nfin=4 $ same as the ref inverter
Nifpp FP FBN VDD VDD pmos_rvt L=20n nfin=4 $ equal to its nmos
Nirn RN INP VSS VSS nmos_rvt L=20n nfin=4 $ drives one pass gate
Nirnp RN INP VDD VDD pmos_rvt L=20n nfin=4 $ equal to its nmos
Nifn FN FBP VSS VSS nmos_rvt L=20n nfin=4 $ same as the fb inverter
Nifnp FN FBP VDD VDD pmos_rvt L=20n nfin=4 $ equal to its nmos

* select
Nprp OUTP SEL RP VSS nmos_rvt L=20n nfin=6 $ outruns the keeper
Npfp OUTP SELB FP VSS nmos_rvt L=20n nfin=6 $ same as the ref pass
Nprn OUTN SEL RN VSS nmos_rvt L=20n nfin=6 $ outruns the keeper
Npfn OUTN SELB FN VSS nmos_rvt L=20n nfin=6 $ same as the ref pass

* level restore
* the nmos pass gates stop near VDD - Vt, so each output is pulled to VDD once the other one has fallen
Nkp OUTP OUTN VDD VDD pmos_rvt L=20n nfin=2 $ weak, little contention
Nkn OUTN OUTP VDD VDD pmos_rvt L=20n nfin=2 $ weak, little contention

cw_rp RP VSS {0.15f*wl}
cw_fp FP VSS {0.15f*wl}
cw_rn RN VSS {0.15f*wl}
cw_fn FN VSS {0.15f*wl}

.ends
