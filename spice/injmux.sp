.subckt injmux VDD VSS INP INN FBP FBN SEL SELB OUTP OUTN

* input inverters
* each input drives one inverter whatever SEL is, so the tap buffer sees the same load in the injected cycle
Nrpn RPB INP VSS VSS nmos_slvt L=20n nfin=64 $ senses the rising input, 16 fins x 4 for offset
Nrpp RPB INP VDD VDD pmos_slvt L=20n nfin=20 $ 5 fins x 4, weak, the falling input edge does not time the output
Nrnn RNB INN VSS VSS nmos_slvt L=20n nfin=64 $ same as the inp side
Nrnp RNB INN VDD VDD pmos_slvt L=20n nfin=20 $ same as the inp side
Nfpn FPB FBP VSS VSS nmos_slvt L=20n nfin=64 $ same as the ref side
Nfpp FPB FBP VDD VDD pmos_slvt L=20n nfin=20 $ same as the ref side
Nfnn FNB FBN VSS VSS nmos_slvt L=20n nfin=64 $ same as the ref side
Nfnp FNB FBN VDD VDD pmos_slvt L=20n nfin=20 $ same as the ref side

* select latch, sp is a nand of the selected input and sn
* sp or sn rises on the later input edge and the other falls after it, so the pair switches in
* the same order and with the same edges for REF and for the skewed, slow edges of dcell4
Nspr1 spr RPB VDD VDD pmos_slvt L=20n nfin=64 $ sets sp, 16 fins x 4 with the stages around it
Nspr2 SP SELB spr VDD pmos_slvt L=20n nfin=64 $ select next to the output
Nspf1 spf FPB VDD VDD pmos_slvt L=20n nfin=64 $ same as the ref side
Nspf2 SP SEL spf VDD pmos_slvt L=20n nfin=64 $ same as the ref side
Nsph SP SN VDD VDD pmos_slvt L=20n nfin=12 $ holds sp while both inputs are low, 3 fins x 4
Nsnh SP SN sph VSS nmos_slvt L=20n nfin=64 $ clears sp once sn has risen
Nsnr2 sph SEL snr VSS nmos_slvt L=20n nfin=64 $ select
Nsnr1 snr RPB VSS VSS nmos_slvt L=20n nfin=64 $ three high, so wider, 16 fins x 4
Nsnf2 sph SELB snf VSS nmos_slvt L=20n nfin=64 $ same as the ref side
Nsnf1 snf FPB VSS VSS nmos_slvt L=20n nfin=64 $ same as the ref side

* sn, the mirror of sp
Nrpr1 rpr RNB VDD VDD pmos_slvt L=20n nfin=64 $ same as sp
Nrpr2 SN SELB rpr VDD pmos_slvt L=20n nfin=64 $ same as sp
Nrpf1 rpf FNB VDD VDD pmos_slvt L=20n nfin=64 $ same as sp
Nrpf2 SN SEL rpf VDD pmos_slvt L=20n nfin=64 $ same as sp
Nrph SN SP VDD VDD pmos_slvt L=20n nfin=12 $ same as sp
Nrnh SN SP rnh VSS nmos_slvt L=20n nfin=64 $ same as sp
Nrnr2 rnh SEL rnr VSS nmos_slvt L=20n nfin=64 $ same as sp
Nrnr1 rnr RNB VSS VSS nmos_slvt L=20n nfin=64 $ same as sp
Nrnf2 rnh SELB rnf VSS nmos_slvt L=20n nfin=64 $ same as sp
Nrnf1 rnf FNB VSS VSS nmos_slvt L=20n nfin=64 $ same as sp

* output inverters into dcell1
Nopn OUTP SN VSS VSS nmos_slvt L=20n nfin=48 $ 12 fins x 4, dcell1's pair and the wire
Nopp OUTP SN VDD VDD pmos_slvt L=20n nfin=64 $ 16 fins x 4, dcell1's pair and the wire
Nonn OUTN SP VSS VSS nmos_slvt L=20n nfin=48 $ same as outp
Nonp OUTN SP VDD VDD pmos_slvt L=20n nfin=64 $ same as outp

cw_rpb RPB VSS {0.15f*wl}
cw_rnb RNB VSS {0.15f*wl}
cw_fpb FPB VSS {0.15f*wl}
cw_fnb FNB VSS {0.15f*wl}
cw_sp SP VSS {0.15f*wl}
cw_sn SN VSS {0.15f*wl}
cw_spr spr VSS {0.15f*wl}
cw_spf spf VSS {0.15f*wl}
cw_sph sph VSS {0.15f*wl}
cw_snr snr VSS {0.15f*wl}
cw_snf snf VSS {0.15f*wl}
cw_rpr rpr VSS {0.15f*wl}
cw_rpf rpf VSS {0.15f*wl}
cw_rnh rnh VSS {0.15f*wl}
cw_rnr rnr VSS {0.15f*wl}
cw_rnf rnf VSS {0.15f*wl}

.ends
